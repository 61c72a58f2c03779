# Gain and noise at typical transistors, 1.08 V, 85 C

## 1 Failure

Typical transistors and passives at 1.08 V and 85 C are a corner of the specification's ranges that neither the five locked corners nor the first six crossings held. On the extracted core (capacitance only) under the bias schematic, with the committed ac and noise benches, the gain at 1 GHz was 11.95 dB against 12 dB and the noise figure 4.61 dB at 2.5 GHz against 4.5 dB. The corner now stands in signoff/lna_core.toml with the rows gain_tt_hot_lv and nf_tt_hot_lv.

## 2 Cause

The reference (MNB) and the PMOS mirror line on vp leave saturation at low supply and high temperature. At tt and 85 C, MNB ran at 0.13 V of V_DS against 0.22 V of saturation voltage at 1.08 V, and MP4 at 0.31 V against 0.39 V, so the reference current was 62.4 uA at 1.08 V and 78.9 uA at 1.32 V, and the supply current 13.9 mA and 18.6 mA. At 1.08 V the stage currents stay near their typ values while mobility has fallen, so g_m4 R_D and g_m2 fall.

Restoring the currents alone does not restore the gain. With the reference and the PMOS mirror line fed 0.12 V above VDD (the state they have at 1.2 V), the noise figure at the corner fell to 4.44 dB, but the gain fell to 11.86 dB and S11 rose to -9.94 dB, with 2.5 mA more supply current. At 1.08 V RF_OUT sits at VDD - V_GS3 (0.40 V), where M2's g_ds is 5.4 mS against 4.3 mS at typ, and a larger follower current lowers RF_OUT further. A higher I2 also needs a larger M5 current, and at ss, 1.08 V, 85 C with bcs passives VBP was already at 41 mV.

One change at a time (+15%, extracted, at the corner) gave the following. I4 (MP4): +0.08 dB of gain and -0.03 dB of NF. I2 (MP2): +0.01 dB and -0.07 dB, S11 0.08 dB worse and 0.86 mA more at typ. I3 (MQS): -0.20 dB. I1 (MP1 twice as wide): no gain or NF, and S11 at fast_hot -9.02 dB.

## 3 Attempts

Each attempt was run on the extracted core with the ac and noise benches at the five corners, this corner and the crossings that bind (`signoff sim` with `--samples 0`).

| attempt | change | gain, NF at tt, 1.08 V, 85 C | what else moved | kept |
|---|---|---|---|---|
| 1 | reference and PMOS line in saturation: MPA, MPB and every vp mirror twice as wide, RS 8.9 um to hold 14.0 mA at typ | 11.91 dB, 4.48 dB | S11 at fast_hot -9.92 dB; at ss, 1.08 V, 85 C, bcs VBP at 3 mV and the gain 10.24 dB | no |
| 2 | reference pair at lower inversion: MNA 8 um, MNB 32 um, their n1 mirrors scaled, RS 6.6 um | 11.94 dB, 4.58 dB | VBP 21 mV at ss, bcs | no |
| 3 | mirror ratios re-centred by a search over the bias (112 runs): MP4 28 um (I4 +47%), MP2 40.3 um, MPA and MPB 8.7 um, MP1 50 um, MQS 8.1 um, RS 8.53 um, MH4 and MS4 96 um | 12.18 dB, 4.47 dB | every row held, but M4's six strips carried 0.77 mA each and the wiring check's density rose from 3.09 to 3.49 | no |
| 4 | as 3 with MP4 29 um, and M4 as eight 3 um fingers (same width) drawn 1.2 um further west | 12.16 dB, 4.48 dB | strips 0.57 mA, density 3.09; wiring_s4 3.84 to 3.98 ohm, wiring_y 4.62 to 4.59 ohm, wiring_g4 4.40 to 3.30 ohm | yes |

M4 as eight 4 um fingers (32 um) was also tried with attempt 3's bias. It raised the gain by 0.2 dB, but its gate capacitance at X took the flatness at slow_cold to 3.06 dB. R_D 25% longer with the old bias gave the gain (12.35 dB) but not the noise figure (4.60 dB), and the flatness at slow_cold rose to 3.07 dB.

## 4 Result

The driver now runs at 2.29 mA at typ (1.56 mA before), and the model bench fits A_D at 1.03 at typ. The rejection without mismatch is 20.0 dB to 32.6 dB over the five corners (21.9 dB to 26.2 dB before) and 16.5 dB or more at the twelve crossings. At the corner the extracted core gives 12.16 dB and 4.48 dB, and S11 -10.04 dB (`signoff run signoff/lna_core.toml`, 2026-12-22). Power at typ is 17.84 mW against 18 mW. The noise figure at slow_hot fell from 4.70 dB to 4.58 dB and stays in the pending list. The margins that bind are the noise figure at the corner (0.02 dB), S11 there and at slow_hot and fast_hot (0.04 dB to 0.09 dB), the flatness at slow_cold (2.95 dB) and power at typ (0.16 mW). The reference itself still leaves saturation at low supply and high temperature. Holding it in saturation needs range in the replica loop at ss with bcs passives, that is, more headroom for M5.
