# Gain settling at the slow corners

## 1 Design

The wake bench runs the whole macro (the reference lna_core and the exploration lna_bias, which has no power-down yet) with guava_seq in d_cosim. EN rises 0.5 ns before a clock edge, READY rises about 220.5 ns later, and the gain at 1 GHz over the 5 ns before READY is compared with the .ac gain at the enabled operating point and with the gain over the last 5 ns of a 700 ns run.

## 2 Failure

The table gives the wake figures at each corner with the 100 pF board capacitor.

| corner | ready_ns | gain at READY (dB) | gain_final_db | .ac gain (dB) | gain_err_db |
|---|---|---|---|---|---|
| typ | 220.52 | 13.80 | 13.78 | 13.79 | 0.02 |
| slow_hot | 220.55 | 14.00 | 13.44 | 13.45 | 0.56 |
| slow_cold | 220.55 | 15.00 | 13.91 | 13.92 | 1.08 |
| fast_cold | 220.50 | 13.14 | 13.14 | 13.15 | 0.01 |
| fast_hot | 220.50 | 13.21 | 13.21 | 13.22 | 0.01 |

With 300 pF, gain_err_db is 1.19 dB at slow_hot and 0.69 dB at slow_cold, and below 0.2 dB at the other corners. The late transient gain agrees with the .ac gain within 0.01 dB at every corner, so the tail has ended by 700 ns.

Node voltages at slow_cold show the cause. In power-down RF_IN sits at 0.74 V, held by M1 from the running bias. When EN rises, RF_IN falls to 0.22 V, and C_A pulls the gate of M2 from its bias VBA (0.679 V) down to 0.42 V. The table gives that gate's recovery.

| time after EN | M2 gate | RF_OUT |
|---|---|---|
| 20 ns | 0.423 V | 1.021 V |
| 100 ns | 0.559 V | 0.934 V |
| 220 ns (READY) | 0.653 V | 0.463 V |
| 390 ns | 0.676 V | 0.363 V |
| 590 ns | 0.679 V | 0.353 V |

The gate recovers with a time constant of about 78 ns, which is R_GA·C_A alone. The SETTLE switch across R_GA is a 2 um NMOS whose gate is at 1.08 V and whose source is near 0.68 V, and at ss and -40 C it barely conducts.

## 3 Fix

The bypasses across R_GA and R_GX became transmission gates (see the note SETTLE bypass at mid-rail), and the bias cell gained its power-down, so RF_IN now starts near 0.1 V instead of 0.74 V. With both in place gain_err_db is at most 0.15 dB with 100 pF and at most 0.48 dB with 300 pF, both at slow_cold.
