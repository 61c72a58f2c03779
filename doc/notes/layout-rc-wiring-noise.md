# Wiring noise of the redrawn core with resistance extracted

## 1 Design

The core placed by stage was screened with resistance extracted, on a copy of signoff/guava_front.toml in build/ whose lna_core cell sets parasitics = "rc". The targets were every row that the capacitance-only extraction meets, NF within 0.15 dB of the capacitance-only figure, gain within 0.2 dB, and rejection of at least 20 dB.

## 2 Failure

`signoff sim` of ac, noise, nc and stab at the five corners (`--samples 0`) on both extractions gave, with resistance against without, NF higher by 0.22 dB (slow_cold) to 0.72 dB (fast_hot), gain lower by 0.26 dB to 0.32 dB, and flatness higher by up to 0.26 dB. The gain at fast_hot (11.85 dB), the flatness at slow_cold (3.05 dB) and NF at fast_hot (5.03 dB) miss rows that the capacitance-only extraction meets. Rejection is 25.9 dB to 31.8 dB and S11 improves at every corner. The first core had given NF 5.8 dB to 7.6 dB and rejection 7.6 dB to 13.5 dB on the same kind of run.

## 3 Cause

The noise bench's raw output at typ, summed over the extracted wire resistors by net, gives 11.7% of the output noise at 1 GHz from wiring. VSS holds 7.1% of it. The largest VSS resistors (0.4 kohm to 33 kohm) join the substrate terminals of C_S4, R_GA, MFB, R_D and the array's NMOS to the VSS network, so most of it comes from the substrate paths that Magic's resistance extraction builds, not from the metal. G2 holds 1.4%, P5 0.7%, and RF_IN, G3, VDD, G4 and X 0.2% to 0.4% each. The strap solver (`make straps`) gives 0.27 ohm from M2's source strips to the VSS port, of which the via cuts alone are 0.21 ohm, against the budget of 0.2 ohm, which accounts for part of the gain lost.

## 4 Attempts

Substrate ties under the driver, made together with the move of the G2 lines, did not lower the VSS share (4.6% before, 7.2% after). A wider return of R_S4 and C_S4 (18 TopVia1 cuts instead of one) with a larger P5 stack (20 cuts per level instead of 4) raised the gain at typ from 12.45 dB to 12.53 dB and lowered NF from 4.43 dB to 4.37 dB.

A second pass on the wiring (doc/floorplan.md) added pads sized for their current on every rppd head, a VB1 channel of its own, p+ rings around C_A and C_B1 and p+ strips under the driver's capacitors, beside MFB and under the bias resistors. `make rc-record` on 2026-12-22 then gave NF higher by 0.27 dB (fast_hot) to 0.32 dB (typ), gain lower by 0.11 dB to 0.15 dB and rejection of 22.6 dB or more. The same record on a drawing without C_A's ring, which differed from it only in that ring and a 0.7 um shift of the VB1 channel, gave NF higher by 0.37 dB to 0.55 dB and gain lower by 0.27 dB to 0.31 dB. The ring, whose substrate lies under C_A's bottom plate (G2), alone took 0.09 dB to 0.28 dB off the NF difference and 0.13 dB to 0.19 dB off the gain difference.

A third pass brought the signal nodes X, Y, G3, G4 and VB1 within their 5 ohm budgets on via arrays and placed the power-down clamps. `make rc-record` on 2026-12-22 then gave NF higher by 0.26 dB (slow_cold) to 0.30 dB (typ) and gain lower by 0.13 dB to 0.17 dB, with rejection of 21.3 dB or more. Summed again from the noise bench's raw output at typ and 1 GHz, the wire resistors hold about 5% of the output noise, G2 1.4%, VSS 1.0%, P5 0.65%, G3 0.4%, RF_IN 0.35%, G4 and VDD 0.2% each.

## 5 Result

Not met after three passes. The gain target is met, the NF target is missed by 0.11 dB to 0.15 dB, and the gain at fast_hot (11.90 dB), the flatness at slow_cold (3.04 dB) and NF at fast_hot (4.59 dB) still miss rows that the capacitance-only extraction meets. The wire noise left is spread over G2, VSS and P5, and the paths that still miss their budgets are held at the device strips and resistor heads (doc/floorplan.md, section 4), so the next step is in the schematic (wider resistors, more fingers) or two contact columns on the strips, against their capacitance. A p+ strip in the gap between the array's rows has not been tried.
