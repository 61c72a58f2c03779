# Wiring noise of the redrawn core with resistance extracted

## 1 Design

The core placed by stage was screened with resistance extracted, on a copy of signoff/guava_front.toml in build/ whose lna_core cell sets parasitics = "rc". The targets were every row that the capacitance-only extraction meets, NF within 0.15 dB of the capacitance-only figure, gain within 0.2 dB, and rejection of at least 20 dB.

## 2 Failure

`signoff sim` of ac, noise, nc and stab at the five corners (`--samples 0`) on both extractions gave, with resistance against without, NF higher by 0.22 dB (slow_cold) to 0.72 dB (fast_hot), gain lower by 0.26 dB to 0.32 dB, and flatness higher by up to 0.26 dB. The gain at fast_hot (11.85 dB), the flatness at slow_cold (3.05 dB) and NF at fast_hot (5.03 dB) miss rows that the capacitance-only extraction meets. Rejection is 25.9 dB to 31.8 dB and S11 improves at every corner. The first core had given NF 5.8 dB to 7.6 dB and rejection 7.6 dB to 13.5 dB on the same kind of run.

## 3 Cause

The noise bench's raw output at typ, summed over the extracted wire resistors by net, gives 11.7% of the output noise at 1 GHz from wiring. VSS holds 7.1% of it. The largest VSS resistors (0.4 kohm to 33 kohm) join the substrate terminals of C_S4, R_GA, MFB, R_D and the array's NMOS to the VSS network, so most of it comes from the substrate paths that Magic's resistance extraction builds, not from the metal. G2 holds 1.4%, P5 0.7%, and RF_IN, G3, VDD, G4 and X 0.2% to 0.4% each. The strap solver (`make straps`) gives 0.27 ohm from M2's source strips to the VSS port, of which the via cuts alone are 0.21 ohm, against the budget of 0.2 ohm, which accounts for part of the gain lost.

## 4 Attempts

Substrate ties under the driver, made together with the move of the G2 lines, did not lower the VSS share (4.6% before, 7.2% after). A wider return of R_S4 and C_S4 (18 TopVia1 cuts instead of one) with a larger P5 stack (20 cuts per level instead of 4) raised the gain at typ from 12.45 dB to 12.53 dB and lowered NF from 4.43 dB to 4.37 dB.

## 5 Result

Not met. The next steps are substrate ties inside the array (a p+ strip in the gap between the rows, under the G3 line), more TopVia1 and Via4 cuts on M2's sources by moving the HF lanes off Metal4 over the M2 islands, a G4 stack of more than 4 cuts, and a check of the substrate resistors against a drawing with a tap beside every device.
