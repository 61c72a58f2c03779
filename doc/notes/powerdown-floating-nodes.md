# Floating nodes in power-down

## 1 Design

With EN low every branch of lna_core and lna_bias is cut by series switches, so the nodes between two open switches settle where the leakage of the devices above and below them balances. The startup_en bench starts from the operating point with EN low, and ngspice finds it only through its transient fallback at slow_cold and at the cold crossings (doc/notes, power-down operating point at slow, cold and high supply).

## 2 Cause

The power-down operating point was run as a plain ngspice deck of the whole macro (extracted lna_core, schematic lna_bias, EN low, SETTLE high) outside the project. It converges with `.option gshunt=1e-12` and fails with 3e-13 or less. Dynamic gmin stepping reaches a 1 pS shunt on every node and then solves once with none, so every node whose own conductance to a rail is far below 1 pS must jump to its leakage level in that last step. The table lists the largest such jumps at slow_cold with the clamps of section 4 in place, taken as the difference between the solutions with gshunt=1e-12 and 1e-11.

| nodes | cell | jump (V) |
|---|---|---|
| h4, hb, ha, a4, hf, an, h1, a1, ht, a2, h2, hl | lna_bias, between a header and the next open switch | 0.39 to 0.51 |
| HD, Y and C_Y's inner node | lna_core, between MHD and M4 | 0.43 |
| HF | lna_core, between MHF and M3, M5 | 0.25 |
| vq, hv, vl, q, sw, tl, fg, xa, va, su | lna_bias | 0.08 to 0.20 |
| rs, fs | lna_bias, between MNB and MFS | 0.04 |
| RF_IN, FB and C_A's inner nodes | lna_core, between M1 and MFB | 0.02 |

Before the change below the string ro to fo also jumped by 0.74 V. The resistor strings are the worst case, because rppd (r3_cmc) has no conductance to its body and cap_cmim has 55 mOhm in series with its top plate. An island of kilohms or millisiemens is then held by femtoamperes of leakage, and ngspice names the inner nodes of ROA and ROB in its "singular matrix" warnings.

## 3 Attempts

Unless stated otherwise each attempt was run as a plain ngspice operating point with EN low at slow_cold and at the two cold crossings (ss, 1.32 V, -40 C, wcs; ss, 1.08 V, -40 C, bcs). The current is the supply current of the same operating point at fast_hot.

| attempt | operating point | power-down current at fast_hot |
|---|---|---|
| as drawn | transient fallback, and lna_bias alone falls back at slow_cold and at 1.08 V with bcs and fails at 1.32 V | 0.528 uA |
| NMOS clamps of 1 um, gate ENB, from HF and from Y to VSS in lna_core | transient fallback | 2.35 uA (limit 2 uA) |
| 1 TOhm from each named node to ground (diagnosis only) | transient fallback | not run |
| `.option rshunt=1e12` (diagnosis only) | lna_bias alone converges | not run |
| clamps on fo, fs, fd and f1 in lna_bias | lna_bias alone converges at all five corners and both crossings, the macro falls back | 0.739 uA |
| clamp on fs alone | not run | 0.756 uA |
| clamps on fo, fd and f1 in lna_bias (kept) | lna_bias alone converges at all five corners and both crossings, the macro falls back | 0.512 uA |
| clamps on fo, fs, fd and f1, and 1 GOhm to ground from FB and from HD (diagnosis only) | converges at the three cold corners | not run |
| kept clamps, and clamps in lna_core on HD only, or on HD and HF | transient fallback | 0.512 uA, 0.670 uA |
| kept clamps, and a clamp in lna_core on FB only | falls back at slow_cold and at ss, 1.08 V, -40 C, bcs | 0.721 uA |
| kept clamps, and clamps in lna_core on FB (NMOS to VSS) and HD (PMOS to VDD) | converges at all five corners and both crossings | 0.722 uA |
| kept clamps, and clamps in lna_core on FB and Y (NMOS to VSS) | converges at the three cold corners | 1.20 uA |

The clamp on fs costs 0.23 uA, because rs then sits at VSS and MNB leaks with its gate and source at the same level, where the floating rs held it 0.12 V back at fast_hot. The clamps on fo, fd and f1 cost nothing, and the one on fd lowers the current because the amplifier's inner nodes no longer float near 0.4 V.

## 4 Fix

MZO, MZD and MZB (1 um, gate ENB) hold fo, fd and f1 at VSS in power-down, so the resistor strings ROA to ROB, RBC and RB1 have a real path to a rail. In the enabled state they are off with a few millivolts across them, and the operating point of the macro at typ, the device prints of the ac bench, the replica loop at the five corners and the startup bench did not move. The startup_en bench starts about 0.1 ns to 0.9 ns later, because fo and fd now start from VSS.

## 5 Status

lna_core now carries both clamps: CLD, a PMOS of 1 um from VDD to HD with gate EN, and CLB, an NMOS of 1 um from FB to VSS with gate ENB. The clamp on HD costs nothing because HD already floats within 15 mV of VDD at fast_hot, while the one on FB moves RF_IN from 99 mV to VSS and lets M1 leak with its gate and source at the same level, so the power-down current at fast_hot is 0.72 uA. The startup_en bench no longer carries `.option rshunt`. On the schematic core and at the six crossings of the drawn core its power-down operating point converges without the fallback, while at slow_cold on the drawn core it still takes it (doc/notes, power-down operating point on the redrawn core), and that item stays on the pending list.
