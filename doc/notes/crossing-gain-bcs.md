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

The bcs resistors are about 18% lower, while the reference raises the stage currents by only 11%. A transconductance rises at most as fast as its current, so each g_m R product falls by at least 8%, which is about 0.7 dB in each of the main path's two products and in the combiner. The reference devices are 1 um long while the signal devices are 0.13 um long, and the reference does not hold the short devices' g_m at 1/R.

## 4 Fix

Not made. A reference whose devices share the length and inversion level of the signal devices, or a bias that holds I R rather than g_m for the resistor-loaded stages, would be the change, and it moves every bias current of lna_bias at every corner. The row stands in the pending list with its figures, and no attempt has been recorded.
