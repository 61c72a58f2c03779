# Enabled operating point of the start-up benches

## 1 Design

The start-up benches take the enabled supply current of lna_bias from an operating point with EN high, and print no time unless the transient ends within 10% of it. The beta multiplier also has a state with no current (vp at VDD, n1 at VSS), so an operating point in that state would let a dead reference pass.

## 2 Failure

Node sets on the reference were tried first. A deck that signoff had written was rerun by hand, and ngspice printed "Nodeset on non-existent node - xdut.xbias.vp, ignored" for every node of lna_bias that only MOS devices reach. The cause was the hand run, not the node set: signoff points ngspice to a start-up file (SPICE_USERINIT_DIR) that loads the kit's OSDI models, and without it every sg13_lv device was dropped as an unknown model. Under signoff the node sets are accepted.

They do not steer this circuit, though. With the start-up device removed (the planted fault startup_device) and node sets at the zero-current state, the operating point at typ still landed on the running state (14.19 mA), as it did with no node set. The table gives the enabled operating point with the fault in place.

| corner | enabled current, operating point (mA) | final current of the EN transient against it |
|---|---|---|
| typ | 14.19 | 0.042 |
| slow_hot | 11.80 | 0.039 |
| slow_cold | 8.44 | 0.105 |
| fast_cold | 14.33 | 0.057 |
| fast_hot | 22.00 | 1.002 (start by leakage after 259 ns) |

## 3 Fix

No node set is used. The operating point with EN high is taken as it lands, and each start-up measure reads the reference's mirror gate n1 there and refuses to print a time when n1 is below 0.2 V. n1 is 0.49 V to 0.60 V in the running state over the five corners and -7 mV in the zero-current state. The cases startup_not_running and startup_en_not_running cover the refusal.

A deck from a signoff run folder is rerun by hand with SPICE_USERINIT_DIR set to a folder whose .spiceinit loads every .osdi file of the kit, as signoff's own does.
