# Follower current over the crossings

## 1 Failure

At ff, 1.32 V, -40 C with wcs passives the rejection of the common-gate channel noise at 1 GHz was 10.2 dB, and 10.9 dB at ff, 1.32 V, 85 C with wcs passives, against 18 dB to 21 dB at the five corners. Both crossings lie inside the specification's ranges, and the mismatch row asks for 12 dB.

## 2 Cause

The follower current I3 was the difference I2 + I_mix - I5 of three mirrors at unequal ratios (M2/20, M5/18.2 and M3/21.3, trimmed at typ). At ff with wcs passives I3 rose to 2.53 mA against 2.13 mA at typ while g_m2 followed the reference, so g_m3/g_m2 moved from 0.21 to 0.27.

## 3 Attempts

Each attempt was run on the schematic with the nc bench at the five corners and the six crossings.

| attempt | change | rejection at ff, 1.32 V, -40 C, wcs | worst elsewhere |
|---|---|---|---|
| 1 | replica at exactly 1/12 in unit devices (M3 12 fingers, M5 24, MO2, MO3, MO5, MHO and twelve series mixer resistors) | 5.1 dB | 11.0 dB at fast_cold |
| 2 | as 1, with VBF made by a unit M3 finger as a diode on the replica node, fed by a reference mirror | 11.3 dB | RF_OUT 47 mV below the replica node, the PMOS mirror in triode with VBF 0.1 V under VDD |
| 3 | as 1, with the replica node held at the level of MQ, a unit M3 finger as a diode from VDD fed by the reference mirror MQS | 15.8 dB | 15.7 dB at ff, 1.32 V, 85 C, wcs |

Attempt 1 showed that an exact replica puts RF_OUT within 1 mV of the replica node, but then I3 follows VDD - RF_OUT and M3's threshold (0.84 mA to 3.86 mA over the corners), since M3's gate sits at VDD.

## 4 Fix

The third attempt is the design. The loop holds the replica node, and so RF_OUT, at q = VDD - V_GS(MQ), where MQ carries twice the reference current. M3 and MO3 then run at MQ's current density, and I3 = 12 I_MO3 follows the constant-gm reference like I2. On the schematic the nc bench (no mismatch) gives a rejection at 1 GHz is 15.7 dB to 28.6 dB over the five corners and six crossings, and 12.3 dB to 17.9 dB at 2.5 GHz.
