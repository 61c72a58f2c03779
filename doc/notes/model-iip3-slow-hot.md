# Model IIP3 at the slow, hot corner

## 1 Failure

The transistor two-tone record at the five corners (doc/plots/linearity.md, `make linearity`, extracted core with capacitance only) and the model bench at the same corners (`signoff sim signoff/guava_front.toml model --corner C --samples 0`, one run each, with the couplings that block DC) gave the intercepts in the table. The model was 3.42 dB optimistic at slow_hot and 1.20 dB pessimistic at fast_cold, outside 1 dB of the transistors, and within 0.63 dB at the other corners.

| corner | transistors (dBm) | model (dBm) | model less transistors (dB) |
|---|---|---|---|
| typ | -1.17 | -0.54 | 0.63 |
| slow_hot | -4.00 | -0.58 | 3.42 |
| slow_cold | -3.50 | -2.91 | 0.59 |
| fast_cold | 0.85 | -0.35 | -1.20 |
| fast_hot | 0.05 | 0.33 | 0.28 |

An earlier round of checks had ruled out the static curves over the swing that the stages see at -30 dBm. Fits at degree 7 over +-60 mV and +-90 mV moved the cubic terms of the driver, M2 and M3 by less than 1%, and no stage bends more at slow_hot than at typ.

## 2 Cause

Copies of benches/twotone.sp were run through `signoff sim` on a copy of signoff/guava_front.toml, so that signoff supplied the models, corner and cells, with one suspect changed at a time. Each intercept is taken as twotone.inc takes it (tones at 1.00 GHz and 1.02 GHz, -30 dBm and -25 dBm, 150 ns on a 5 ps step, DFT over the last 100 ns). The runs on the extracted core are compared with the committed bench. The runs that need a change inside lna_core use a renamed copy of its schematic netlist, so they are compared with the same copy unchanged.

| variant | core | slow_hot IIP3 (dBm) | slow_hot gain (dB) | fast_cold IIP3 (dBm) | fast_cold gain (dB) |
|---|---|---|---|---|---|
| committed bench | extracted | -3.97 | 12.43 | 0.88 | 12.59 |
| VB1, VBA, VBD, VBF and VBP held by ideal sources at their operating levels | extracted | -4.01 | 12.43 | 0.74 | 12.59 |
| series trap (1 uH, 63.3 pF, 1 ohm) from RF_IN to ground at the 20 MHz difference | extracted | -3.48 | 12.44 | 1.17 | 12.60 |
| 150 ns of settling before the window instead of 50 ns | extracted | -3.93 | 12.44 | not run | |
| schematic copy of lna_core | schematic | -4.68 | 13.06 | -0.06 | 13.30 |
| M2's drain held by 1 uF, fed from RF_OUT through 1 mH, and its signal current copied into RF_OUT | schematic | -0.76 | 15.93 | 0.70 | 15.33 |
| the same with M2's output conductance put back as a linear 211 ohm (slow_hot) or 288 ohm (fast_cold), AC-coupled by 1 uF | schematic | -0.99 | 13.67 | -0.37 | 13.95 |

Holding the bias lines moves the intercept by 0.04 dB at slow_hot and 0.14 dB at fast_cold, so the 20 MHz products on the lines are not the cause. On VBA, VBD and VBF they are 3% to 7% of the products on the gates that these lines feed. A longer settling moves it by 0.04 dB. The trap shows that the difference-frequency product on RF_IN itself is worth about 0.5 dB at slow_hot and 0.3 dB at fast_cold.

M2's drain swing is the largest effect, and it is the one that differs between the corners. Holding the drain alone also takes M2's output conductance (4.7 mS at slow_hot, 3.5 mS at fast_cold, read from the schematic's operating point) out of the node, which raises the gain by 2.9 dB at slow_hot and 2.0 dB at fast_cold. With that conductance put back as a linear resistor the gain is within 0.65 dB of the copy, and the intercept rises by 3.7 dB at slow_hot but falls by 0.3 dB at fast_cold. At slow_hot M2's v_ds is 0.374 V against a v_dsat of 0.238 V, and at fast_cold 0.626 V against 0.221 V, so at slow_hot its current bends with RF_OUT far more.

The node voltages of the committed bench at slow_hot and -30 dBm were then read as phasors and set beside the same nodes of the model, run in Icarus at the same level with the corner's parameters from the model bench and a 100 ns record. The table gives the amplitudes for one tone of 12.0 mV at RF_IN.

| node | product | transistors (uV) | model before (uV) | model with the terms below (uV) |
|---|---|---|---|---|
| RF_IN | 20 MHz | 213 | 0 | 230 |
| RF_IN | 2 GHz | 75 | 0 | 70 |
| X | 2f1 - f2 | 22.5 | 6.6 | 29.1 |
| G3 | 2f1 - f2 | 65.4 | 65.1 | 62.5 |
| G2 | 20 MHz | 204 | 0 | 215 |
| RF_OUT | 20 MHz | 329 | 456 | 471 |
| RF_OUT | 2f1 - f2 | 98.9 | 44.5 | 87.5 |

Three terms that the model left out make up the difference. The current that RF_IN draws bends with RF_IN (at slow_hot -29.8 mA/V^2), so RF_IN carries products at 20 MHz and 2 GHz. At 20 MHz the source meets the node through the board capacitor, about 80 ohm at 100 pF, so the node impedance there is about 1.6 times what a 50 ohm source alone would leave. It reaches X, where it cancels part of the input stage's own product, and G2 through C_A. M2's drain is RF_OUT, which swings about four times its gate in antiphase, and M2's current has cross terms with it (27.7 mA/V^2 in v_g2 v_out, -59.9 and 69.3 mA/V^3 in v_g2 v_out^2 and v_g2^2 v_out at slow_hot). The square cross term cancels most of M2's own 20 MHz current (about 12 uA against 13 uA). The rest of the node draws a current that bends with RF_OUT (-11.3 mA/V^2 and 20.9 mA/V^3 beyond M3's own terms). Each group was added alone to the model at slow_hot and -30 dBm, and the table gives how far it moves the product at 2f1 - f2 on RF_OUT, as a phasor against the model without them.

| terms added | slow_hot product (uV) | change (uV) | fast_cold product (uV) | change (uV) |
|---|---|---|---|---|
| none | 44.5 | | 44.3 | |
| input current (A2_RF, A3_RF) | 32.5 | 14.4 | 26.9 | 18.1 |
| M2's cross terms (A11_M2, A12_M2, A21_M2) | 77.4 | 34.2 | 43.2 | 3.9 |
| output curvature (A2_OUT, A3_OUT) | 59.5 | 21.9 | 51.9 | 15.1 |
| all three | 87.5 | 48.4 | 42.9 | 14.3 |
| transistors | 98.9 | 57.0 | 34.5 | 12.4 |

At fast_cold the three groups nearly cancel, and M2's cross terms are small. At slow_hot the cross terms dominate and add to the output curvature.

## 3 Fix

The model carries the board capacitor C_C (100 pF, the benches' value) and the curvature of the input current (A2_RF, A3_RF), M2's cross terms with RF_OUT (A11_M2, A12_M2, A21_M2) and the output's own curvature (A2_OUT, A3_OUT). The model bench takes the input terms from the RF_IN sweep that it already made, and the others from a new sweep in curves.sp of M2's gate by +-30 mV against RF_OUT by +-60 mV, fitted at total degree 5. The intercepts are in the table below, against the transistor record made the same day (`make linearity`).

| corner | transistors (dBm) | model (dBm) | model less transistors (dB) |
|---|---|---|---|
| typ | -1.14 | -0.99 | 0.15 |
| slow_hot | -3.97 | -3.18 | 0.79 |
| slow_cold | -3.49 | -3.41 | 0.08 |
| fast_cold | 0.88 | -0.04 | -0.92 |
| fast_hot | 0.13 | -0.02 | -0.15 |

The model now comes within 1 dB at every corner, with 0.08 dB of margin at fast_cold.

The gain agreement holds (gain_error_db 0.002 dB to 0.017 dB at the five corners, section 6 of the model description). What remains has not been split into its parts. The largest known error is linear. The model reads the gate ratios K_A and K_Y with RF_OUT held, and on the transistors RF_OUT's swing reaches G2 and G3 through the gate capacitances of M2 and M3. At -30 dBm G2 swings 10.6 mV on the transistors against 11.7 mV in the model at slow_hot (8.7 mV against 9.8 mV at fast_cold), and G3 27.1 mV against 25.0 mV (28.7 mV against 25.8 mV). The gain still agrees, because the output admittance holds that feedback, but the stages' own terms see the wrong swing. The second-order products on RF_OUT differ as well. At slow_hot the 20 MHz and 2 GHz products are 43% and 47% larger in the model, and at fast_cold the 20 MHz product is 34 uV in the model against 482 uV on the transistors. That points to an output admittance at 20 MHz, where G3 can follow RF_OUT through M3's gate capacitance, unlike the one read at 1 GHz that the model uses for every frequency. This was not tested.
