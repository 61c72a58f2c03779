# lna_bias VBP amplifier gain at slow_hot

## 1 Design

A single-stage amplifier compares the replica node ro with the wide-swing node b2 and drives VBP, which carries the dominant pole (CBP to VDD). VBP must sit at the gate voltage that M5 needs, which is 0.09 V at slow_hot and 0.52 V at fast_cold.

## 2 Failure

A plain five-transistor OTA left a systematic offset between ro and b2 that followed the distance between VBP and the mirror's diode voltage. The table gives ro - b2 for a version with L = 1 um devices.

| corner | VBP | ro - b2 |
|---|---|---|
| typ | 0.235 V | -2.5 mV |
| slow_hot | 0.064 V | -34 mV |
| slow_cold | 0.163 V | -9 mV |
| fast_cold | 0.482 V | +10 mV |
| fast_hot | 0.355 V | +7 mV |

One millivolt of this offset moves the core's I3 by about 0.55%.

## 3 Cause

The lv devices of this kit have an intrinsic gain of only 20 to 30 at L = 0.5 um to 2 um and 30 uA, and 5 to 11 at V_DS = 0.1 V. At slow_hot the NMOS that pulls VBP down runs at 0.06 V to 0.09 V, below its saturation voltage, while the mirror's diode runs at 0.3 V.

## 4 Fix

The pair drains are cascoded (MCA, MCB) from the tap rt at 0.6 of the mixer replica, so the two input devices see the same drain voltage at every output level. The mirror devices (MDA, MLA) run at high gate voltage, so their diode node da stays above VBP at every corner. An NMOS cascode (MDC) under the diode, whose gate is VBP shifted up by a PMOS follower (MVS), holds the diode's drain at VBP. The table gives the remaining offset and the loop's DC gain.

| corner | VBP | ro - b2 | loop DC gain |
|---|---|---|---|
| typ | 0.279 V | -0.2 mV | 41.6 dB |
| slow_hot | 0.092 V | -6.1 mV | 15.3 dB |
| slow_cold | 0.194 V | -2.3 mV | 43.6 dB |
| fast_cold | 0.519 V | +3.3 mV | 36.8 dB |
| fast_hot | 0.408 V | +4.3 mV | 66.0 dB |

The remaining offset is part of the replica trim. At slow_hot both mirror devices are in triode and the result depends on how well MVS matches MDC: MVS drawn with two fingers instead of one moved I3 at slow_hot by -21%. MVS must therefore be drawn as one finger and the slow_hot corner rechecked after extraction. A VBP of at least 0.2 V at slow_hot, from a wider M5 or a lower I5, would remove this sensitivity.

The two-stage amplifier described in the note on the replica loop gain at slow_hot has since replaced this one, and MVS is gone with it.
