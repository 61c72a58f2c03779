# Head contacts read as via cuts

## 1 Design

Each rppd head of lna_core now carries Metal1 beyond the generator's head strip with extra Via1 rows under its Metal2 pad, which took 0.5 ohm to 1.2 ohm off x_ohm, s4_ohm, rb_return_ohm and vdd_hd_ohm. The wiring check reads the current density of each extracted resistor, and for a resistor between two coincident nodes it also reads the cut count that its value gives, on any cut array within 0.1 um of it (doc/wiring.md, section 3).

## 2 Failure

`signoff sim signoff/lna_core.toml wiring --corner typ` then read new places above the rule on the heads themselves: 1.59 times on RF_IN (Via2, 1.2 cuts by value, R_B's RF_IN head), 1.58 times on X (Via3, then Via2, 0.6 cuts by value, R_L's X head), 1.58 times on VDD (Via2, R_L's VDD head) and 1.2 times on HD (Metal1 1.25 um wide with 1.5 mA, R_D's HD head). Magic splits the head's contact row into resistors of 7.5 ohm and 15 ohm between nodes at the same place, and with a cut array now over that place the check takes each contact as a fraction of a cut. The current in each real cut is a few tens of microamperes.

## 3 Fix

Partly fixed. R_B's RF_IN head and R_L's VDD head, which lie on no budgeted path, keep the generator's head alone, and the Via3 of R_L's X join start 0.4 um above the head. The readings on RF_IN and VDD returned to 0.68 and 1.14 (two TopVia1 cuts of R_L's VDD stack). The readings on X (1.58, Via2) and HD (1.2, Metal1) stay. Both lie below the strip pads (3.09), which set density_ratio, and they would need the Via2 of the pads kept off the head, which costs the Via2 cuts that x_ohm and vdd_hd_ohm need.
