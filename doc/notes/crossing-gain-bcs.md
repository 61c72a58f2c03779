# Gain at the slow, hot crossing with fast passives

## 1 Design

The constant-gm reference sets every stage current, and each gain of the signal path is a product of a transconductance and an rppd resistance (g_m1' R_L, g_m4 R_D, the combiner's g_m against the mixer's 1 kOhm). The products hold over the corners only while each g_m rises as fast as the resistors fall.

## 2 Failure

At ss, 1.08 V, 85 C with bcs passives the gain on the extracted core is 11.42 dB against the specification's 12 dB (doc/crossings.md), and 11.52 dB at ff with the same supply, temperature and passives. Both are crossings, not locked corners. The schematic, run with `signoff sim crossings/guava_front-crossings.toml ac --schematic --corner slow_hot,x_ss_hot_bcs --samples 0 --at probe_devices=1`, gives 13.13 dB at slow_hot and 11.98 dB at the crossing.

The operating points of that run are given below.

| figure | slow_hot (wcs) | ss, 1.08 V, 85 C, bcs | change |
|---|---|---|---|
| supply current (mA) | 11.74 | 13.05 | +11% |
| M2 current (mA) | 7.79 | 8.66 | +11% |
| M3 current (mA) | 1.66 | 1.85 | +11% |
| RF_IN level, I1 R_B (V) | 0.322 | 0.307 | -5% |
| gain at 1 GHz (dB) | 13.13 | 11.98 | -1.15 dB |

## 3 Cause

The bcs rppd values at 85 C are 17% to 18% below the wcs ones for every width in the design (RS 2.47 kOhm to 2.03 kOhm, R_L 342 ohm to 286 ohm, R_D 133 ohm to 110 ohm). A constant-gm reference in saturation would raise its current by 22% (weak inversion) to 48% (strong inversion). The schematic's device prints at the two points are given below.

| figure | slow_hot (wcs) | ss, 1.08 V, 85 C, bcs | change |
|---|---|---|---|
| I_REF in MNB (uA) | 53.2 | 60.2 | +13% |
| vp (V) | 0.264 | 0.234 | |
| MNB V_DS against its saturation voltage (V) | 0.127 and 0.207 | 0.105 and 0.224 | |
| MP4 V_DS against its saturation voltage (V) | 0.285 and 0.371 | 0.275 and 0.391 | |
| MP1 V_DS against its saturation voltage (V) | 0.160 and 0.373 | 0.169 and 0.393 | |
| I1, I4 (mA) | 0.865, 1.264 | 0.965, 1.378 | +12%, +9% |
| g_m1, g_m4 (mS) | 10.30, 8.42 | 11.08, 8.82 | +8%, +5% |

MPB (8 um by 1 um) needs 0.81 V to 0.84 V of source-gate voltage at ss and 85 C, so vp sits only 0.23 V to 0.26 V above VSS and MNB runs in triode under RS's drop. I_REF then rises with 1/R by only 13%, and the supply moves it too. At ff and 85 C with bcs passives I_REF is 93.2 uA at 1.32 V and 73.6 uA at 1.08 V, which is most of the gap between fast_hot and the ff crossing. The stage mirrors on vp share that saturation voltage, so MP4 is in triode at slow_hot and at the three low-supply crossings with bcs passives, and MP1 at every locked corner but fast_cold (by design, since I1 is 4.2 times the MP1 current through the VB1 replica). The short signal devices then turn the 9% to 12% of current into 5% to 8% of g_m.

Mending the reference alone does not restore the gain. The schematic runs below were made at ss, 1.08 V, 85 C with bcs passives, one change at a time.

| change | I_REF | gain |
|---|---|---|
| none | 60.2 uA | 11.98 dB |
| RS 21% longer (I_REF at its slow_hot value) | 53.4 uA | 12.05 dB |
| RS 30% shorter | 69.9 uA | 11.76 dB |
| PMOS mirror three times wider (MNB in saturation) | 86.4 uA | 9.27 dB, I3 4.4 mA with VBP at its floor |
| MP4 20% wider | 60.2 uA | 12.07 dB |
| MQS 20% wider (I3 up 20%) | 60.2 uA | 11.67 dB |
| R_L at its wcs value | 60.2 uA | 12.49 dB |
| R_D at its wcs value | 60.2 uA | 12.47 dB |

The gain follows g_m4 R_D and g_m1' R_L of the main path. A higher I_REF mostly raises I2 and I3, since MP1 and MP4 barely follow it, and a higher I3 raises G_out. M2's current cannot rise at this crossing either, because VBP is already at 0.04 V and the replica loop has no range left to hold I3 when I2 grows.

## 4 Attempts

Each attempt was screened on the schematic at the five corners and six crossings and then run on the extracted core with `signoff sim signoff/guava_front.toml ac noise nc stab power pdown startup startup_en loop --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 -j 2` and `signoff sim crossings/guava_front-crossings.toml ac noise nc --corner x_ss_hot_bcs,x_ff_hot_lv,x_ss_cold_bcs,x_ss_cold_hv,x_ff_cold_wcs,x_ff_hot_wcs --samples 0 -j 2`. The table gives the gain at the two crossings and the locked figures that bind, with the committed design in the first row.

| attempt | change | gain, ss bcs and ff 1.08 V (dB) | gain, slow_hot and fast_hot (dB) | flatness, slow_hot and fast_hot (dB) | S11, slow_hot and fast_hot (dB) | NF, slow_hot and fast_hot (dB) | lowest mu | power at typ (mW) | rejection at typ, no mismatch (dB) |
|---|---|---|---|---|---|---|---|---|---|
| design | long reference (MNA 4/1, MNB 16/1, RS 8.4 um), MP4 16 um, MQS 8/1 | 11.42, 11.52 | 12.54, 12.19 | 2.45, 1.51 | -10.03, -10.09 | 4.65, 4.30 | 1.008 | 16.93 | 29.3 |
| 1 | MNA 2/0.13, MNB 8/0.13 (M4's length and density), RS 6.3 um (1.7 kOhm), MQS 3.2/0.13 (I3 down 17%), MNL 0.8/0.13, MP4 24 um (I4 up 37%) | 12.01, 11.98 | 13.07, 12.51 | 2.74, 1.62 | -10.17, -10.19 | 4.67, 4.36 | 1.005 | 17.95 | 28.6 |

Attempt 1 trades g_m3 for A_D, which keeps the cancellation balance and lowers G_out. It mends the crossing at ss, 1.08 V, 85 C and leaves the ff crossing 0.02 dB short. It was not kept for three reasons. At slow_cold the enabled operating point of the startup and startup_en benches was the reference's zero-current state (0.6 nA of supply current), so both rows had no value there. The noise figure at slow_hot rose from 4.65 dB to 4.67 dB. Power at typ stood within 0.05 mW of the specification's 18 mW. The short reference also turns the temperature behaviour round (I_REF 47.5 uA at slow_hot and 44.1 uA at slow_cold, against 53.2 uA and 36.2 uA), and the lower slow_hot currents are what cost the noise figure. The other crossing figures of attempt 1 were S11 -9.88 dB at ff, 1.32 V, 85 C with wcs passives (-9.82 dB in the design), rejection 14.1 dB to 23.5 dB, and NF 4.91 dB and 4.63 dB at the two hot, low-supply crossings.

The screens that led to attempt 1 set the limits for any further one. Without the short reference, MP4 40% wider and MQS 15% narrower gave 12.38 dB at both crossings on the schematic (about 11.8 dB extracted) with the flatness at slow_cold at its margin. With the short reference but I3 left at 2 I_REF and MP4 doubled, the noise figure at slow_hot held, but the crossings reached only 12.36 dB and 12.44 dB on the schematic and power at typ rose to 18.4 mW.

## 5 Result

The schematic was left as committed. The gain at the two hot, low-supply crossings with fast passives stays in the pending list at 11.42 dB and 11.52 dB. A fix inside lna_bias needs a mirror line that stays saturated at 1.08 V, a reference that starts at slow_cold, and more I4 at the crossings without more power at typ or less I2 at slow_hot. The supply and power budgets leave little room for all three, and R_L or R_D in the core, whose ratio to the external 50 ohm sets the main path's gain, would be the more direct lever.
