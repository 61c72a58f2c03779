# Planted fault in the driver load

## 1 Design

The driver M4 inverts the signal at X and drives the follower gate through C_Y. Its load R_D (rppd, 8 um wide, 3.45 um long, about 121 ohm) sets A_D, which the cancellation condition g_m2 = g_m3·A_D·R_L·G_in ties to the auxiliary transconductance.

## 2 Failure

The planted fault driver_load_length enters R_D as 2.45 um long, a slip of one digit, which gives about 88 ohm. The model bench read A_D falling from 0.917 to 0.705 at typ, and the gain fell by about 0.65 dB on the transistors and in the model alike. The figures below come from `signoff sim signoff/guava_front.toml ac model --corner C --samples 0` on the extracted core under the schematic bias, on a patched copy and on the committed cells.

The table gives the gain at 1 GHz with and without the fault.

| corner | transistors, clean (dB) | model, clean (dB) | transistors, fault (dB) | model, fault (dB) | model against transistors, fault (dB) |
|---|---|---|---|---|---|
| typ      | 12.88 | 12.86 | 12.23 | 12.22 | 0.016 |
| slow_hot | 12.54 | 12.52 | 11.98 | 11.98 | 0.006 |
| fast_hot | 12.19 | 12.17 | 11.54 | 11.52 | 0.012 |

The gain row fails at slow_hot and fast_hot, and S11 at slow_hot also moved to -9.93 dB. The model still follows the transistors, because its parameters are taken from the same faulty core, so model_gain does not catch this slip. The gain row does.

## 3 Fix

None in the design. The fault is aimed at the gain row (ac bench) and rebuilds the netlists and the layout, so the extracted core carries the slip.
