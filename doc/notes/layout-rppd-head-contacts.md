# Contacts in the rppd heads

## 1 Design

The wiring budget holds G3, G4 and P5 to 5 ohm between any two devices of each net, R_B's return to 2 ohm and the path from VDD through MHD to R_D to 0.5 ohm. Each of these paths ends on a head of an rppd, and the wiring check takes the resistor's end at its poly, so the head contacts lie in the figure.

## 2 Failure

The kit's generator draws one row of contacts in each head, and Magic's deck counts 15 ohm a poly contact. A 0.5 um resistor (R_GX, R_GY, R_FP, R_GA) has one contact in each head (15 ohm) and the generator's one Via1 over it (9 ohm), so g3_ohm, g4_ohm and p5_ohm cannot reach 5 ohm. R_B (2 um, six contacts) gives 2.5 ohm at its FB end, and MFB's drain and source contacts (17 ohm a diffusion contact, 11 on each 4 um strip) add 0.9 ohm, so rb_return_ohm cannot reach 2 ohm. R_D (8 um, 23 contacts) gives 0.65 ohm at its HD end, above the 0.5 ohm of vdd_hd_ohm.

Heads 2 um long (the generator's end_contact_size of 2.0) were tried to put 36 contacts in each head. The generator draws such a head inside the length it is given, so every body came out 1.58 um short (R_B 0.52 um instead of 2.1 um, R_S4 with no body at all), and the kit's deck refused the heads, because a contact must stand exactly 0.20 um from the salicide block (Rppd.c).

## 3 Fix

The heads stay as the generator draws them. Each head has Metal2 and Metal3 pads as wide as the resistor, drawn outwards from the body and as tall as the head's current needs, with a Via2 array. The budgets of G3, G4, P5, R_B's return and VDD through MHD stay missed with these resistor widths.
