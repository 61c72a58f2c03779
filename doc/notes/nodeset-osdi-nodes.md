# Node set on nodes of OSDI devices

## 1 Design

The start-up benches take the enabled supply current of lna_bias from an operating point with EN high. The beta multiplier has a second solution with no current (vp at VDD, n1 at VSS), so that operating point was to be steered to the running state by `.nodeset v(xdut.xbias.vp)` and `.nodeset v(xdut.xbias.n1)`.

## 2 Failure

ngspice 45 printed "Nodeset on non-existent node - xdut.xbias.vp, ignored" for both lines, and the run went on. The table gives what was seen with other nodes of the same deck.

| node | what it connects | node set |
|---|---|---|
| `rf_out`, `xdut.vbp` | kit resistors, capacitors or top-level elements | accepted |
| `xdut.xcore.x` | R_L (rppd) and MOS devices | accepted |
| `xdut.xbias.vp`, `xdut.xbias.n1`, `xdut.xbias.ha`, `xdut.xbias.enb` | only sg13_lv MOS devices | ignored |
| `xdut.xbias.n1` with a 0 A current source added at the top level | MOS devices and the source | accepted |

The kit's MOS devices are OSDI models, whose nodes do not yet exist when ngspice binds the node sets, so a node that only MOS devices reach cannot be set.

## 3 Fix

No node set is used. The operating point with EN high is taken as it lands, and each start-up measure reads the reference node n1 there and refuses to print a time when it is below 0.2 V. n1 is 0.49 V to 0.60 V in the running state over the five corners and -7 mV in the zero-current state. With the start-up device removed (the planted fault startup_device) the operating point still lands on the running state at every corner, 14.19 mA at typ, while the transient from EN stays at 0.59 mA. The cases startup_not_running and startup_en_not_running cover the refusal.
