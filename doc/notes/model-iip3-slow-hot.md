# Model IIP3 at the slow, hot corner

## 1 Failure

The transistor two-tone record at the five corners (doc/plots/linearity.md, `make linearity`, extracted core with capacitance only) and the model bench at the same corners (`signoff sim signoff/guava_front.toml model --corner C --samples 0`, one run each, with the couplings that block DC) give the intercepts in the table. The model is 3.42 dB optimistic at slow_hot and 1.20 dB pessimistic at fast_cold, outside 1 dB of the transistors, and within 0.63 dB at the other corners.

| corner | transistors (dBm) | model (dBm) | model less transistors (dB) |
|---|---|---|---|
| typ | -1.17 | -0.54 | 0.63 |
| slow_hot | -4.00 | -0.58 | 3.42 |
| slow_cold | -3.50 | -2.91 | 0.59 |
| fast_cold | 0.85 | -0.35 | -1.20 |
| fast_hot | 0.05 | 0.33 | 0.28 |

With flat couplings the model read -1.04 dBm at typ and -0.96 dBm at slow_hot, so the high-passes at the 20 MHz difference raised it by about 0.4 dB to 0.5 dB, as the note Model IIP3 without the square terms estimated.

## 2 Cause

The cause is open. Three checks ruled out the static curves over the swing that the stages see at the transistors' -30 dBm level, where the stage inputs swing about 11 mV (RF_IN), 32 mV (G4), 11 mV (G2) and 18 mV (M3's v_gs) per tone at slow_hot. They come from one model bench run each at slow_hot and typ with the sweeps of curves.sp widened to +-120 mV, which was not kept.

| check | slow_hot | typ |
|---|---|---|
| driver, M2 and M3 cubic terms fitted at degree 7 over +-60 mV and +-90 mV, against the +-30 mV fit | within 1% | within 1% |
| input stage fifth-order term over +-30 mV to +-60 mV, and its share of the stage's cubic product at 11 mV per tone | -700 to -830 V/V^5, 8% | -1200 to -1500 V/V^5, 4% |
| output current against RF_OUT with the gates held, beyond M3's own terms | 11.3 mA/V^2, -20.9 mA/V^3 | 10.8 mA/V^2, -17.1 mA/V^3 |

No stage bends more at slow_hot than at typ over its swing, so fits over a wider range would not move the slow, hot figure by the 3.4 dB needed (about a factor of 2.2 in the product). The transistors' own intercepts at -30 dBm and -25 dBm differ by 0.23 dB at slow_hot, and their products rise 3.07 dB per dB, so the transistor figure is a small-signal one and not a compression effect. The model holds the bias lines (VB1, VBA, VBD, VBF and the VBP replica loop) ideal, and the second-order products at 20 MHz can move them on the transistors. That is the main suspect, together with the nonlinear capacitances, and neither was tested.

## 3 Fix

None yet. The model's IIP3 stays a printed figure judged only by the stretch row, and the transistor record is the figure to plan with. A test of the suspect needs the two-tone transistor run at slow_hot with the bias lines held by ideal sources at their operating levels.
