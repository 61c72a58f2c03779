# Space beside wide Metal2 and Metal3 lines

## 1 Rule

The kit's rules M2.e to M5.e ask for 0.24 um between two lines where at least one is wider than 0.39 um and they run side by side for more than 1.0 um (M1.e: 0.22 um beside a line wider than 0.3 um). The plain minimum space, M2.b to M5.b, is 0.21 um.

## 2 Failure

Two pairs of lines, both wider than 0.39 um, stood closer than 0.24 um. On Metal2, M1's source plate (RF_IN) was 0.215 um above VB1's Metal2, which covers M1's gate strap, over 7.7 um. On Metal3, R_S4's S4 link was 0.21 um below the pad of its VSS head, over 4.4 um. Both were drawn with the plain minimum in mind.

`signoff run signoff/lna_core.toml` passed its DRC, and so did the kit's KLayout deck run alone through its run_drc.py (the maximal rules without density in deep mode, and the Metal1 and Metaln tables in flat mode). The deck writes Mn.e as a shielded separation of the metal against its own wide part (the metal sized down and up by half the width threshold), and M1.e, M1.f and Mn.f in the same form. On two lines 0.21 um apart over 5 um, in KLayout's Python, that form reports the pair when one line is 0.2 um wide and not when both are 1 um wide; with shielding off it reports both. On the core, the same separation with shielding off found these two pairs and no other under M1.e, M1.f, M2.e to M5.e and M2.f to M5.f.

## 3 Fix

The source plate's bottom edge is 0.165 um above M1's diffusion, 0.24 um above VB1's Metal2, and its Via1 strips start above it as before. The S4 link's Metal3 ends 0.44 um below the centre of R_S4's VSS head, 0.24 um short of its pad, with the link's two rows of Via3 kept. The same reading then finds no pair on Metal1 to Metal5, and the kit's deck, LVS and the extraction pass as before. At typ the wiring bench gives 0.391 ohm from RF_IN to M1 (was 0.390), 1.169 ohm through C_A to M2's gate (was 1.168) and 3.98 ohm on S4 (unchanged), and the ac bench on the extracted core moves S11 by 0.002 dB.
