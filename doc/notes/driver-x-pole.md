# Flatness after the array's 48th finger

## 1 Failure

With M2 at 48 fingers (192 um) for the common-centroid array, the flatness at slow_cold rose from 2.99 dB to 3.02 dB, over the specification's 3 dB.

## 2 Cause

Node responses at slow_cold put 1.2 dB of the 2.9 dB droop from 1 GHz to 2.5 GHz at X, 0.9 dB at RF_IN and the rest at RF_OUT. The X pole sat near 3 GHz, because the 42 um driver M4 loaded X through C_X with its gate and Miller capacitance.

## 3 Fix

M4 is 24 um (six 4 um fingers) at 1.71 mA, and R_D rises to about 84 ohm, which keeps A_D at 0.94. The flatness at slow_cold is 2.75 dB on the schematic, and the supply current at typ falls by 0.6 mA. The driver's noise share rises slightly (NF 4.35 dB at slow_hot, from 4.31 dB).
