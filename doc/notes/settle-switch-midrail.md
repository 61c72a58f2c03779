# SETTLE bypass at mid-rail

## 1 Failure

In the first wake runs the gain at READY was 1.08 dB above its final value at slow_cold. M2's gate was still 26 mV low when READY rose. The board capacitor moves RF_IN on wake-up, C_A carries that step onto M2's gate, and the gate then recovered through R_GA alone (about 78 ns with C_A).

## 2 Cause

The bypass across R_GA was a 2 um NMOS driven by SETTLE. M2's gate sits near 0.6 V to 0.68 V, so at ss, 1.08 V and -40 C the switch had about 0.4 V to 0.5 V of gate drive and barely conducted. A 4u/8u transmission gate still measured 8.4 kOhm at 0.6 V in that corner.

## 3 Fix

The bypasses across R_GA and R_GX are transmission gates driven by SETTLE and SETTLEB, 16u/32u for M2's gate (2.1 kOhm at 0.6 V, ss, -40 C) and 8u/16u for M4's gate (4.2 kOhm). The bypass across the VBP filter stays a single NMOS because VBP lies between 0.08 V and 0.52 V, where an NMOS has full drive. The bypass across R_GY stays a single PMOS because M3's gate sits at VDD.
