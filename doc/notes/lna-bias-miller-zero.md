# lna_bias Miller capacitor without a nulling resistor

## 1 Design

The two-stage VBP amplifier drives the gate va of a wide NMOS (MNG) from the mirror of its input pair, and MNG pulls VBP down against a PMOS current source (MPG). A Miller capacitor from VBP to va sets the dominant pole of the replica loop.

## 2 Failure

The first cut had a 2.4 pF Miller capacitor straight from VBP to va and kept CBP (1.2 pF to VDD) on VBP. The table gives the loop bench's crossover and phase margin with SETTLE low.

| corner | crossover | phase margin |
|---|---|---|
| typ | 64 MHz | 17 deg |
| slow_hot | 26 MHz | 49 deg |
| slow_cold | 68 MHz | -10 deg |
| fast_cold | 99 MHz | 4 deg |
| fast_hot | 54 MHz | 44 deg |

## 3 Cause

MNG carries 26 uA to 77 uA near weak inversion, and its transconductance is only 0.9 mS to 1.7 mS. The right-half-plane zero g_m/C_C then sits between 60 MHz and 110 MHz, next to the crossover. CBP lowered the output pole g_m/C_VBP into the same range.

## 4 Fix

A 1.5 kOhm rppd resistor (RZ) in series with the Miller capacitor moves the zero into the left half-plane, and CBP was removed. The Miller capacitor (CC) is now 1.35 pF. The core's 20 kOhm and 2.4 pF still filter VBP at RF, and the noise figure did not move. The phase margin is 88 to 96 degrees with SETTLE low, and 68 to 79 degrees with SETTLE high.
