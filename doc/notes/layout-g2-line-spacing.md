# G2 capacitance of the redrawn array

## 1 Design

In the redrawn core the M2/M3 array has two mirrored rows, with the G2 gate lines on the outer edges, C_A's bottom plate rising on Metal5 under the south line, and the north line fed from both ends.

## 2 Failure

The first complete drawing carried 107.5 fF on G2 (89.4 fF in the first core), 74.5 fF of it to VSS, and G2 to RF_OUT was 5.47 fF against the limit of 5 fF. S11 at slow_hot fell to -9.96 dB on the capacitance-only extraction (`signoff sim signoff/guava_front.toml ac --corner slow_hot`). The G2 lines on Metal3 to Metal5 stood 0.28 um from the VSS bands of the rows, the TopMetal1 VSS strap lay over the rising bottom plate, and the east feed crossed the RF_OUT exit on Metal3.

## 3 Fix

The G2 lines were moved 0.4 um outwards (0.68 um from the VSS bands), the VSS strap was kept off the rising plate and joined to C_B1 east of the array, and the east feed stays on Metal2 under RF_OUT's Metal4. G2 fell to 94.0 fF (61.9 fF to VSS), G2 to RF_OUT to 4.60 fF, and S11 at slow_hot came to -10.10 dB on the same run.
