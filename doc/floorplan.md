# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and each device is placed from the drawn extent of its neighbour, so a re-sized schematic needs no edit of the script. The core measures 359.0 um by 149.2 um (53,544 um²). The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`.

The devices stand in one row along the north side, west to east in signal order. Each terminal drops on its own Metal4 lane into a channel of Metal3 tracks, one track per net, and the MIM arrays lie south of the channel with their tabs on lanes from the other side. The MIM row reaches furthest east and sets the core's east edge. The tracks of the signal nets (X, Y, G4, S4, G3, RF_OUT, RF_IN, G2) lie at the top of the channel, just under the VSS track, with 1.2 um of space on each side, so their lanes are a few um long. The bias and control tracks lie below them. C_A lies in the MIM row under the driver and the gate bias, with its G2 lane 30 um west of the array's G2 collector, and the G2 track joins the two past the G2 lanes of SAP, R_GA and SA. The script places C_A from the collector by the width of three columns, so the two lanes meet in one line only when C_A has three. The regions are listed below (x from the west edge of the core).

| region | contents | x (um) | size (um) |
|---|---|---|---|
| input | M1, R_B, R_L | -3.0 to 18.9 | 22 x 6 |
| driver | C_X, R_GX, SX, n-well with SXP, M4, R_S4, R_D, n-well with MHD | 20.4 to 99.7 | 79 x 41 |
| gate bias | C_Y, R_GY, n-well with SY and SAP, R_GA, SA | 101.2 to 139.5 | 38 x 41 |
| auxiliary and combiner | M2/M3 array with four dummies and its collectors | 141.0 to 173.9 | 33 x 12 |
| follower supply | M5 and MHF in their own n-well with an n+ tap ring | 175.4 to 245.7 | 70 x 10 |
| VBP filter, R_B footer and inverters | R_FP, SP, MFB, IEN, ISN, n-well with SPP, IEP and ISP | 247.7 to 274.5 | 27 x 41 |
| channel | 23 Metal3 tracks | -3.0 to 355.9 | 359 x 34 |
| MIM row | C_A (2 x 2 units), C_B1 (4 x 2), C_BP (1 x 2), C_S4 (1 x 2) | 57.1 to 351.9 | 295 x 60 |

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

The capacitances below are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets. The first layout's figures are given for comparison. They were extracted on the schematic of that time, with six units in C_A and M4's source on VSS, so S4 has no figure.

| net | capacitance (fF) | of which to VSS (fF) | first layout (fF) | target (fF) |
|---|---|---|---|---|
| RF_IN | 58.2 | 19.2 | 76.2 | at most 50 |
| G2 | 89.6 | 53.2 | 128.5 | at most 70 |
| RF_OUT | 81.7 | 42.2 | 132.2 | at most 60 |
| X | 30.3 | 8.3 | 42.7 | at most 20 |
| Y | 21.4 | 9.6 | 24.9 | at most 20 |
| G3 | 33.6 | 13.0 | 41.7 | at most 20 |
| G4 | 28.3 | 10.1 | 37.2 | at most 20 |
| S4 | 48.8 | 30.4 | none | |
| HF | 152.1 | 10.8 | 245.5 | |
| HD | 44.3 | 5.7 | 70.3 | |
| P5 | 80.0 | 27.6 | 62.2 | |

The couplings that matter are given next.

| pair | capacitance (fF) | first layout (fF) | limit (fF) |
|---|---|---|---|
| G2 to RF_OUT | 3.8 | 5.0 | at most 5 |
| RF_IN to X | 16.8 | 28.5 | |
| G2 to RF_IN | 12.8 | 20.3 | |
| G2 to VBA | 13.9 | 25.1 | |

Most of what is left is in the devices themselves. Extracted alone, the four units of C_A give 32.2 fF from the bottom plate (G2) to the substrate, 9.3 fF from the top plate (RF_IN) and 12.8 fF of fringe between the plates, so G2 carries 45 fF and RF_IN 22 fF before any wire. The fringe lies in parallel with C_A and costs nothing, and it is all of the coupling from G2 to RF_IN. The Metal1 strips of the 48 M2 fingers give 34 fF between RF_OUT and VSS, and those of M3 and M5 about 20 fF between RF_OUT and HF. M1's strips give most of the coupling from RF_IN to X, and SAP and SA, extracted alone, 6.5 fF of the 13.9 fF from G2 to VBA. G2, RF_OUT and RF_IN therefore miss their targets by less than the devices hold. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 5 Strap resistance

The strap resistances are computed from the typical sheet resistances of Magic's extraction deck for the kit: 110 mΩ/sq on Metal1, 88 mΩ/sq on Metal2 to Metal5 and 18 mΩ/sq on TopMetal1. The extraction itself is capacitance only, so these figures are not in any simulation. A strap that collects a current spread evenly along its length counts one third of its end-to-end resistance when fed from one end, and one twelfth when fed from both.

| strap | geometry | resistance | target |
|---|---|---|---|
| M2 source, VSS band of each row | Metal3 and Metal4 in parallel, 1.21 um x 20 um, both ends | 0.088 ohm per row, 0.044 ohm for the array | |
| M2 source, collectors to the VSS track | Metal4, 4 um x 10 um, two in parallel | 0.11 ohm | |
| M2 source to the VSS track, total | | 0.15 ohm | at most 0.2 ohm, met |
| RF_IN, lead from the west edge | Metal3 and Metal5 in parallel, 2.2 um x 3.7 um | 0.07 ohm | |
| RF_IN, band over M1's sources | Metal3, Metal4 and Metal5 in parallel, 2.2 um x 8.5 um, one end | 0.04 ohm | |
| RF_IN, west edge to M1's sources | | 0.11 ohm | at most 0.2 ohm, met |
| RF_OUT band of each row | Metal3, 1.02 um x 20 um, one end | 0.58 ohm per row, 0.29 ohm for the array | |
| RF_OUT exit to the north edge | Metal5, 1 um x 35 um | 3.1 ohm | |
| S4, M4's source to R_S4 | Metal4 lanes of 0.3 um, 15 um and 13 um long, Metal3 track of 0.5 um, 9 um long | 10 ohm | |
| S4, M4's source to C_S4 | Metal4 lanes of 0.3 um, 15 um and 27 um long, Metal3 track of 0.5 um, 298 um long | 65 ohm | |

The VSS track runs 359 um on 2 um of Metal3 to the east edge, so the level above should join VSS near the array. The RF_OUT exit is in series with the mixer input only. The S4 straps are large against the driver's degeneration, because C_S4 lies at the east end of the MIM row and the S4 track runs 298 um from M4. They add about 10 ohm in series with R_S4 and 65 ohm in series with C_S4 (1.45 pF, 37 ohm at 3 GHz), and the extracted netlist carries neither.

## 6 Adding a device

A device of the core is added to the schematic and then to `row_plan` in layout/lna_core.tcl, at the place in the row where its nets are. A MOSFET is listed as `mos NAME`, an rppd as `res NAME`, a single MIM as `cap NAME`, and PMOS devices that may share an n-well as `well {NAME ...}`. An array of MIM units (an xschem bus instance such as XCA[3:0]) goes in `mim_plan` with its number of columns and the side of its top-plate tab. Each array is placed east of the one before it in `mim_plan`, wherever its device stands in the row, so its track can cross most of the core. A new net needs a place in `track_order`, and in `signal_nets` when it carries the signal, and the script stops with 'net NAME has no channel track' until it has one. Sizes are never written in the script. The switches (SA, SAP, SX, SXP, SY, SP, SPP) can shrink or grow in the schematic with no edit, and a MOSFET of more than one finger needs fingers of at least 3 um for its two bands.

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
