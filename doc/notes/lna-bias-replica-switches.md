# lna_bias replica switches and core currents

## 1 Design

The output-branch replica of lna_bias copies M5, M3, M2 and the mixer resistor at 1/20 scale, and the VB1 replica copies M1 and R_B at 1/4 scale. Both carry a copy of the core's power-down switch (MHF over M3 and M5, MFB in the return of R_B), so that the replica sees the same drops as the core.

## 2 Failure

With the switch copies drawn at the exact density of MHF and MFB and every other device at its exploration size, the core currents left the exploration values by far more than 5%. The table gives the change against the exploration bias, with an ideal amplifier on VBP.

| corner | I1 | I3 | VBP |
|---|---|---|---|
| typ | +6.1% | -36% | 0.229 V |
| slow_hot | +4.8% | -42% | 0.022 V |
| slow_cold | +7.6% | -45% | 0.155 V |
| fast_cold | +6.8% | -21% | 0.488 V |
| fast_hot | +5.5% | -24% | 0.357 V |

## 3 Cause

The exploration replica had no header, and its M5 copy saw 22 mV to 44 mV more gate drive than the core's M5 behind MHF. Its narrower fingers (M3 copy 1.6 um, M2 copy 5.4 um, against 4 um in the core) happened to offset that error. I3 is the small difference I2 + I_mix - I5, so a few percent on I5 moves it by tens of percent. The MFB copy adds about 25 mV to VB1.

## 4 Fix

The switch copies stay in place and the replica was trimmed against the exploration currents at all five corners. The table lists the trimmed devices.

| device | exact copy | trimmed |
|---|---|---|
| MHO (MHF copy) | 24 um | 48 um, half the drop of MHF |
| MO5 (M5 copy) | 4 um | 4.4 um |
| MO3 (M3 copy) | 1.6 um | 1.5 um |
| RB1 (4·R_B) | l = 9.6 um | l = 8.7 um |

With the transistor amplifier in the loop, I1 stays within 1.2% and I3 within -4.0% to +0.5% of the exploration values. The trim holds only for this core. A change of the finger widths of M2, M3 or M5 needs a new trim, or better a replica with the core's finger width.
