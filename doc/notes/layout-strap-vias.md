# Via cuts in the RF_IN and M2 source straps

## 1 Design

The design review bounds the wiring in series with RF_IN and in M2's source to 0.2 ohm each, because 0.5 ohm in M2's source costs 3.6% of g_m2 and series resistance at RF_IN adds noise directly. Both straps were drawn on wide metal, and the floorplan counted them by hand.

## 2 Failure

Counted with Magic's 9 Ω for each cut of Via1 to Via4, the RF_IN strap came to 0.51 ohm and M2's source to 0.52 ohm. Solved on the drawn metal (layout/strap_resistance.py) they were 0.64 ohm and 0.55 ohm, since the Metal4 and Metal5 over M1's source band met the Metal3 through nine via columns only, which the count by hand had taken as joined throughout.

Each source strip of M1 and M2 held one column of Via1 and Via2 under the Metal3 band that collected it, 5 cuts on M1's 5 um fingers and 3 on M2's 4 um fingers. These columns alone were 0.40 ohm at RF_IN and 0.20 ohm in M2's source. M2's current then reached the VSS track only through the two 4 um collectors at the ends of the array.

Two DRC rules failed on the first redraw. Via2 columns of the lead and of M1's plate, drawn each from its own edge, came 0.11 um apart where they met (V2.b, V2.b1). The Metal3 plate stood 0.21 um under M1's Metal3 gate tab, where a wide line with a parallel run over 1 um needs 0.24 um (M3.e).

## 3 Fix

M1's sources have Via1 along their whole strips (12 cuts each) onto a plate of Metal2 to Metal5, with Via2 to Via4 in columns over the plate and the lead, and its drains leave on a Metal1 bar below the diffusion. In the array the VSS bands of the M2 islands reach up to 0.35 um under the RF_OUT band (6 cuts on each strip), Metal4 straps join the two rows, and a Metal4 sheet joins the south row to the VSS track over a Metal3 apron. Via arrays are drawn as columns one cut wide and 0.48 um apart, since Magic spaces every cut of a wider via box 0.29 um apart both ways, while the kit needs that only in one direction. The lead's Via2 columns stop 0.29 um short of the plate's, and the plate ends 0.24 um under the gate tab.

The straps now solve to 0.180 ohm at RF_IN and 0.162 ohm in M2's source, with Metal1 strips and diffusion contacts left out. RF_IN carries 1.6 fF more, G2 1.9 fF and RF_OUT 5.3 fF.
