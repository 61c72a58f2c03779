# Flatness at slow_cold

## 1 Failure

With the transistor bias in place the flatness row failed at slow_cold only: the gain fell 3.29 dB from its 1 GHz value to 2.5 GHz, against the specification's 3 dB. Every other implemented row was met at all five corners, with the noise figure at slow_hot (4.45 dB) and S11 at fast_hot (-10.40 dB) close to their limits.

## 2 Cause

Node responses at slow_cold showed that the droop comes from the RF_OUT pole. The output capacitance is 0.92 pF (the mixer's 0.5 pF and about 0.42 pF of M2, M5 and M3), and the output conductance falls from 21.4 mS at typ to 15.0 mS at slow_cold, because the constant-gm reference delivers 40% less current there and the follower current I3 falls to 0.9 mA. The pole moves from 3.7 GHz to 2.6 GHz.

## 3 Attempts

Each attempt was run on the schematic at all five corners with the ac, noise and nc benches.

| attempt | change | flatness at slow_cold | other effect |
|---|---|---|---|
| 1 | I3 raised 1.45 times (MC narrower) | 2.95 dB | rejection fell to 13.5 dB to 15.5 dB, which leaves no room for mismatch |
| 2 | as 1, and R_D lowered to 47 ohm to restore the cancellation | 2.83 dB | rejection back to 19 dB to 21 dB, gain down to 12.05 dB and NF 4.51 dB at slow_hot |
| 3 | reference current up 14% (RS 8.4 um), I1 kept by MP1, then M2 width, I2, I3, R_D and C_A searched over the five corners | 2.98 dB | every implemented row met, power 17.0 mW at typ |

## 4 Fix

The third attempt is the design. M2 runs at a higher current density (188 um, 8.7 mA at typ), C_A is 7.35 pF, R_D is 57 ohm, and the reference runs at 59 uA. The margins are small. With the two-stage VBP amplifier in place they are flatness 2.99 dB at slow_cold, NF 4.48 dB at slow_hot, S11 -10.64 dB at slow_hot and gain 13.19 dB at slow_hot, all on the schematic. The drawn and extracted core will add capacitance at RF_OUT and X, so these rows must be rerun on the extracted netlist before they count.
