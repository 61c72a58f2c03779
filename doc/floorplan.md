# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and each device is placed from the drawn extent of its neighbour, so a re-sized schematic needs no edit of the script. The script stops when a device of the netlist has no place in its plans. The core measures 364.4 um by 147.5 um, and LVS gives its area as 53,745 um². The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`.

The devices stand in one row along the north side, west to east in signal order. Each terminal drops on its own Metal4 lane into a channel of Metal3 tracks, one track per net, and the MIM arrays lie south of the channel with their tabs on lanes from the other side. The MIM row reaches furthest east and sets the core's east edge. The tracks of the signal nets (X, Y, G4, G3, RF_OUT, RF_IN, G2) lie at the top of the channel, just under the VSS track, with 1.2 um of space on each side, so their lanes are a few um long. The bias and control tracks lie below them.

S4 has no channel track. M4, R_S4 and C_S4 stand side by side in the driver, and S4 joins them on a 2 um Metal3 strap between the device row and the VSS track, which keeps the wiring from M4's sources to a few ohm (section 5). C_A lies in the MIM row under the gate bias and the west end of the array. Its G2 lane continues the array's G2 collector lane straight through the channel, because the script places C_A from the collector by the width of the columns that `mim_plan` gives it.

The regions are listed below (x from the west edge of the core).

| region | contents | x (um) | size (um) |
|---|---|---|---|
| input | M1, R_B, R_L | -3.0 to 18.9 | 22 x 6 |
| driver | C_X, R_GX, SX, n-well with SXP, M4, R_S4, C_S4, R_D, n-well with MHD | 20.4 to 132.4 | 112 x 41 |
| gate bias | C_Y, R_GY, n-well with SY and SAP, R_GA, SA | 133.9 to 172.2 | 38 x 41 |
| auxiliary and combiner | M2/M3 array with four dummies and its collectors | 173.7 to 206.6 | 33 x 12 |
| follower supply | M5 and MHF in their own n-well with an n+ tap ring | 208.1 to 278.4 | 70 x 10 |
| VBP filter, R_B footer and inverters | R_FP, SP, MFB, IEN, ISN, n-well with SPP, IEP and ISP | 280.4 to 307.2 | 27 x 41 |
| S4 strap | Metal3 under M4, R_S4 and C_S4 | 52.8 to 73.1 | 20 x 2 |
| channel | 22 Metal3 tracks | -3.0 to 361.4 | 364 x 32 |
| MIM row | C_A (2 x 2 units), C_B1 (4 x 2), C_BP (1 x 2) | 119.9 to 357.4 | 238 x 60 |

The VDD rail runs on Metal3 along the north edge, and every n-well is tied 1 um above its devices. The VSS track is the northmost track of the channel and lies on a p+ tap strip over the whole width, so VSS is the one net that taps the substrate.

The multi-finger devices and the array are drawn without the generator's Metal2 strips. Each source and drain strip gets Via1 and Via2 only under the Metal3 band that collects it, so source and drain meet side by side on Metal1 alone. With full-length Metal2 strips beside each other the wiring capacitance between source and drain was twice as large (1.1 fF per finger of 4 um).

## 2 Ports

Every port is labelled on metal in the top cell. RF_IN enters on the west edge, on M1's own source band, and RF_OUT leaves on the north edge on Metal5 from the array's RF_OUT collector. The other ports end on the east edge, on their tracks.

| port | edge | layer |
|---|---|---|
| RF_IN | west | Metal3 |
| RF_OUT | north | Metal5 |
| VDD, VSS, EN, SETTLE, VB1, VBA, VBD, VBF, VBP | east | Metal3 |

## 3 M2/M3 array

M2 and M3 are one array of equal 4 um fingers in two identical rows. Each row reads, west to east, dummy, 6 M2, 3 M3, 12 M2, 3 M3, 6 M2, dummy, so the pattern is symmetric about the centre of each row and of the array. M2 takes 48 fingers against 12 of M3 because the cancellation needs g_m2 = g_m3·A_D·R_L·G_in, which the schematic sets at 4:1. Every M2 island ends in VSS on both sides and shares its RF_OUT strips between neighbouring fingers. Each dummy has its gate, source and drain on VSS, and LVS drops it.

From north to south a row holds the G3 gate straps (M3 islands only), the RF_OUT band, the HF band (M3 islands only), the VSS band on Metal3 and Metal4, and the G2 gate line. G2 is collected on the west end of the array and RF_OUT on the east end, with the VSS band between them in every row. G3 and HF leave each M3 island on Metal5 lanes 1 um apart, straight down to the channel.

## 4 Main nets

The capacitances below are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets. The previous layout's figures are given for comparison. That layout had C_S4 as two units at the east end of the MIM row and C_A 30 um west of the G2 collector.

| net | capacitance (fF) | of which to VSS (fF) | previous layout (fF) | target (fF) |
|---|---|---|---|---|
| RF_IN | 63.1 | 22.5 | 58.2 | at most 50 |
| G2 | 87.5 | 52.5 | 89.6 | at most 70 |
| RF_OUT | 81.1 | 42.3 | 81.7 | at most 60 |
| X | 30.4 | 8.3 | 30.3 | at most 20 |
| Y | 23.7 | 12.6 | 21.4 | at most 20 |
| G3 | 31.8 | 14.0 | 33.6 | at most 20 |
| G4 | 27.6 | 10.0 | 28.3 | at most 20 |
| S4 | 22.3 | 14.2 | 48.8 | |
| HF | 151.0 | 10.9 | 152.1 | |
| HD | 44.1 | 5.3 | 44.3 | |
| P5 | 78.6 | 27.7 | 80.0 | |

RF_IN gained 4.9 fF because its track must now reach C_A further east. C_S4 adds 32 um to the device row west of the array, and C_A moved 30 um east to meet the G2 collector. The same layout with C_A 30 um west gives 60.1 fF on RF_IN and 88.6 fF on G2, so the straight G2 lane saves 1.1 fF on G2 and costs 3.0 fF on RF_IN. S4 lost its 298 um track. Y gained 2.3 fF, because its track now passes C_S4 on the way to R_D.

The couplings that matter are given next.

| pair | capacitance (fF) | previous layout (fF) | limit (fF) |
|---|---|---|---|
| G2 to RF_OUT | 3.8 | 3.8 | at most 5 |
| RF_IN to X | 16.8 | 16.8 | |
| G2 to RF_IN | 12.8 | 12.8 | |
| G2 to VBA | 13.5 | 13.9 | |
| S4 to Y | 6.0 | | |

Most of what is left is in the devices themselves. Extracted alone, the four units of C_A give 32.2 fF from the bottom plate (G2) to the substrate, 9.3 fF from the top plate (RF_IN) and 12.8 fF of fringe between the plates, so G2 carries 45 fF and RF_IN 22 fF before any wire. The fringe lies in parallel with C_A and costs nothing, and it is all of the coupling from G2 to RF_IN. The Metal1 strips of the 48 M2 fingers give 34 fF between RF_OUT and VSS, and those of M3 and M5 about 20 fF between RF_OUT and HF. M1's strips give most of the coupling from RF_IN to X, and SAP and SA, extracted alone, 6.5 fF of the 13.5 fF from G2 to VBA. G2, RF_OUT and RF_IN therefore miss their targets by less than the devices hold. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 5 Strap resistance

The strap resistances are computed by hand from the typical values of Magic's extraction deck for the kit: 110 mΩ/sq on Metal1, 88 mΩ/sq on Metal2 to Metal5, 18 mΩ/sq on TopMetal1, 9 Ω for each cut of Via1 to Via4 and 2.2 Ω for each TopVia1 cut. The kit's OpenROAD configuration gives 2 Ω and 0.4 Ω for the same cuts, so the via parts may be up to 4.5 times lower. A strap that collects a current spread evenly along its length counts one third of its end-to-end resistance when fed from one end, and one twelfth when fed from both. Vias that join metals lying in parallel are left out. The sign-off extraction is capacitance only, so none of these figures is in any simulation.

| strap | geometry | resistance (ohm) | of which vias (ohm) | target (ohm) |
|---|---|---|---|---|
| M2 source, strip vias | Via1 and Via2, 3 cuts on each of 30 source strips, Via3 to the Metal4 band | 0.23 | 0.23 | |
| M2 source, VSS band of each row | Metal3 and Metal4 in parallel, 1.21 um x 20 um, both ends | 0.044 for the array | | |
| M2 source, collectors to the VSS track | Metal4, 4 um x 10 um, two in parallel, each on 32 Via3 cuts at the track | 0.25 | 0.14 | |
| M2 source to the VSS track, total | | 0.52 | 0.37 | at most 0.2, not met |
| RF_IN, lead from the west edge | Metal3 and Metal5 in parallel, 2.2 um x 3.7 um | 0.07 | | |
| RF_IN, band over M1's sources | Metal3, Metal4 and Metal5 in parallel, 2.2 um x 8.5 um, one end, on Via1 and Via2 of 5 cuts on each of 9 strips | 0.44 | 0.40 | |
| RF_IN, west edge to M1's sources | | 0.51 | 0.40 | at most 0.2, not met |
| RF_OUT bands | Metal3, 1.02 um x 20 um, one end, two rows, on Via1 and Via2 of 144 cuts each | 0.42 | 0.13 | |
| RF_OUT exit to the north edge | 2 Via3 and 2 Via4 cuts on the collector, Metal5 of 1 um x 35 um | 12.1 | 9.0 | |
| S4, M4's sources to R_S4 | Via1 and Via2 of 16 cuts on four strips, Via3 of 12 cuts to a 2 um Metal4 lane 5.5 um long, Via3 of 16 cuts to the strap, 4.3 um of strap to R_S4's low pad, which lies on the strap, Via2 and Via1 of 19 cuts at the head | 3.9 | 3.4 | |
| S4, M4's sources to C_S4 | the same path to the strap, 18.2 um of strap, Via3 of 16 cuts to a 2 um lane 3.8 um long, Via4 of 16 cuts, TopVia1 of 4 cuts | 5.2 | 4.1 | |

The S4 figures are small against R_S4 (36 ohm) and against the 38 ohm of C_S4 (1.4 pF) at 3 GHz. Magic's resistance extraction (lna_core with parasitics = "rc", run once outside the sign-off) also counts the diffusion contacts and the Metal1 strips. Reduced between the groups of terminals, it gives 5.2 ohm from M4's source strips to R_S4, 5.6 ohm to C_S4, and 0.86 ohm from the RF_IN port to M1's source strips.

Both targets of at most 0.2 ohm were met on metal alone and are missed once the cuts count. With the OpenROAD values for the cuts they come to 0.24 ohm and 0.20 ohm. Each source strip holds one column of Via1 and Via2 under its band, so more cuts need taller bands. The VSS track runs 364 um on 2 um of Metal3 to the east edge, so the level above should join VSS near the array. The RF_OUT exit is in series with the mixer input only, and its four cuts make most of it.

## 6 Adding a device

A device of the core is added to the schematic and then to `row_plan` in layout/lna_core.tcl, at the place in the row where its nets are. A MOSFET is listed as `mos NAME`, an rppd as `res NAME`, a single MIM as `cap NAME` (or `cap {NAME west}` for its top-plate tab on the west side), and PMOS devices that may share an n-well as `well {NAME ...}`. An array of MIM units (an xschem bus instance such as XCA[3:0]) goes in `mim_plan` with its number of columns and the side of its top-plate tab. Each array is placed east of the one before it in `mim_plan`, wherever its device stands in the row, so its track can cross most of the core. A device that is in neither plan stops the script with 'NAME has no place in row_plan or mim_plan'.

A new net needs a place in `track_order`, and in `signal_nets` when it carries the signal, and the script stops with 'net NAME has no channel track' until it has one. A net whose devices stand side by side can go in `local_nets` instead, and its lanes then end on a Metal3 strap under the device row. A strap is at most 2.2 um wide, and the script stops when two straps meet. Sizes are never written in the script. The switches (SA, SAP, SX, SXP, SY, SP, SPP) can shrink or grow in the schematic with no edit, and a MOSFET of more than one finger needs fingers of at least 3 um for its two bands.

## 7 Sign-off

The table gives the results of `signoff run signoff/lna_core.toml` on the extracted core.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation (antennas and density not run) |
| LVS, Magic and netgen | match |
| extraction | 1110 fF of wiring capacitance |
| nc_extracted, 20 mismatch samples at typ | worst 11.99 dB (sample 7, limit at least 12 dB), best 22.85 dB, failed |
| fault array_g2_via | caught by LVS |

The rejection without mismatch is 17.17 dB at 1 GHz (`signoff sim signoff/lna_core.toml nc --corner typ --samples 0`). The first layout gives 11.07 dB on sample 12 on the same schematic, so the miss comes with the re-centred schematic (M3 of 12 fingers, M4 of 24 um), and the lighter wiring moves it up by 0.9 dB.

The macro's rows on the extracted core, with lna_bias as its schematic, were run one corner at a time with `signoff sim signoff/guava_front.toml ac noise stab --corner CORNER`. The table gives them for this layout and, in parentheses, for the first layout on the same schematic.

| row | limit | typ | slow_hot | slow_cold |
|---|---|---|---|---|
| gain at 1 GHz (dB) | at least 12 | 13.40 (13.21) | 13.06 (12.88) | 13.87 (13.68) |
| flatness (dB) | at most 3 | 2.48 (2.64) | 2.86 (3.03) | 3.44 (3.62) |
| S11 (dB) | at most -10 | -10.09 (-10.19) | -9.47 (-9.47) | -10.17 (-10.15) |
| NF (dB) | at most 4.5 | 3.87 (3.96) | 4.62 (4.72) | 3.65 (3.73) |
| mu, 10 MHz to 20 GHz | at least 1 | 1.005 (1.002) | 0.9995 (0.997) | 0.994 (0.992) |

S11 peaks at 2.5 GHz and barely moves, because the wiring taken off RF_IN and G2 is small against M2's gate capacitance with its Miller part, which grows with the gain at 2.5 GHz. The flatness at slow_cold is the droop to 2.5 GHz.
