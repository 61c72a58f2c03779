# Model IIP3 without the square terms

## 1 Failure

The model bench printed an IIP3 of 2.91 dBm at typ, while the two-tone run of the transistor macro (tones at 1.00 GHz and 1.02 GHz, -30 dBm and -25 dBm, DFT over 100 ns) gives -1.17 dBm. The model was 4.1 dB optimistic.

## 2 Cause

Each stage of the model carried only the cubic term of its transfer curve, although the degree-5 fits of the same curves give large square terms (at typ v_x = 3.74 v - 10.6 v^2 about the bias point, and M2's current 69.6 mS v + 0.157 A/V^2 v^2). In cascade, the second-order products of one stage reach the square term of a later one and come back at 2f1 - f2. The model was run with one term or one pair of square terms at a time, at -30 dBm and typ, and the product at 2f1 - f2 was taken as a phasor. The contributions below add to the total within 0.02 dB, and the share is the part of each in phase with the total.

| term | product (dBV) | share |
|---|---|---|
| M2's square through v_out into M3's square | -92.9 | 0.41 |
| input stage's square into the driver's square | -93.9 | 0.36 |
| driver cubic | -96.7 | 0.26 |
| input stage's square into M3's square | -97.5 | 0.24 |
| input stage cubic | -103.6 | 0.12 |
| M3 and M2 cubics | -122.0, -126.8 | 0.02 |
| driver's square into M3's square | -98.3 | -0.22 |
| M3's square on its own v_out | -98.5 | -0.19 |
| total | -85.1 | 1 |

The cubic terms alone give 0.40 of the product. The square terms give the rest, and the largest single path is the one through the follower's v_gs = v_g3 - v_out.

## 3 Fix

The model carries A2_IN, A2_D, A2_M2 and A2_M3 from the same curve fits, scaled to the RF gains as the cubic terms are. The IIP3 at typ is then -1.04 dBm against -1.17 dBm on the transistors, and the gain does not move (12.86 dB).

The agreement at typ is closer than the model's physics supports. Further terms were read from DC sweeps at typ and tried in a copy of the model, one group at a time on top of the squares. None of them was kept, because together they move the IIP3 away from the transistors.

| added to the model with squares | IIP3 at typ (dBm) |
|---|---|
| nothing (the model as kept) | -1.04 |
| input conductance, -33.7 mA/V^2 and -54.9 mA/V^3 at RF_IN | 0.83 |
| output current against RF_OUT with the gates held, beyond M3's own terms (10.8 mA/V^2 and -17.1 mA/V^3) | -1.52 |
| M2's transconductance against RF_OUT (23.5 mA/V^2 and 49 mA/V^3 cross terms) | -0.51 |
| both RF_OUT groups | 0.07 |
| all three groups | 0.33 |

The model's couplings are flat with SETTLE low, so the 20 MHz difference products pass C_X and C_Y unattenuated, whereas on the transistors the gate resistors set corners near 13 MHz. A trial with true high-passes there, which needed a 400 ns fade-in of the tones to keep the offsets of the tone start out of the record, lowered the model's products by 1.0 dB to 1.4 dB, so about 0.6 dB of IIP3. With every term that the DC curves give, the model would therefore read about 2 dB above the transistors.

To test whether nonlinear capacitances make up the difference, the transistor two-tone deck was run once more at typ with the tones moved to 0.50 GHz and 0.52 GHz (same levels, step and window, outside the project's benches). The table compares it with the model at the same tones.

| tones | transistors, -30 dBm and -25 dBm (dBm) | model as kept (dBm) | model with the three groups above (dBm) |
|---|---|---|---|
| 1.00 GHz and 1.02 GHz | -1.00, -1.17 | -1.04 | 0.33 |
| 0.50 GHz and 0.52 GHz | -0.83, -1.08 | -1.05 | 1.63 |

The transistors' intercept moves by only 0.1 dB to 0.2 dB when the capacitive currents halve, so the capacitances do not make up the 2 dB. The missing pessimistic part is more likely at the 20 MHz difference frequency, where the second-order products can move the bias lines and the coupled gates, and the model has neither. This was not tested further. A transistor two-tone run with a stage made linear was not made, because the extracted core has no such switch. The fade-in would have cost about eight times the Icarus steps of each two-tone run, so the couplings stay flat.
