# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and each device is placed from the drawn extent of its neighbour, so a re-sized schematic needs no edit of the script. The script stops when a device of the netlist has no place in its plans. The core measures 364.4 um by 147.5 um, and LVS gives its area as 53,745 um². The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`.

The devices stand in one row along the north side, west to east in signal order. Each terminal drops on its own Metal4 lane into a channel of Metal3 tracks, one track per net, and the MIM arrays lie south of the channel with their tabs on lanes from the other side. The MIM row reaches furthest east and sets the core's east edge. The tracks of the signal nets (X, Y, G4, G3, RF_OUT, RF_IN, G2) lie at the top of the channel, just under the VSS track, with 1.2 um of space on each side, so their lanes are a few um long. The bias and control tracks lie below them.

S4 has no channel track. M4, R_S4 and C_S4 stand side by side in the driver, and S4 joins them on a 2 um Metal3 strap between the device row and the VSS track, which keeps the wiring from M4's sources to a few ohm (section 5). C_A lies in the MIM row under the gate bias and the west end of the array. Its G2 lane continues the array's G2 collector lane straight through the channel, because the script places C_A from the collector by the width of the columns that `mim_plan` gives it.

The regions are listed below (x from the west edge of the core).

| region | contents | x (um) | size (um) |
|---|---|---|---|
| input | M1, R_B, R_L | -3.0 to 18.9 | 22 x 6.5 |
| driver | C_X, R_GX, SX, n-well with SXP, M4, R_S4, C_S4, R_D, n-well with MHD | 20.4 to 132.4 | 112 x 41 |
| gate bias | C_Y, R_GY, n-well with SY and SAP, R_GA, SA | 133.9 to 172.2 | 38 x 41 |
| auxiliary and combiner | M2/M3 array with four dummies and its collectors | 173.7 to 206.6 | 33 x 12 |
| follower supply | M5 and MHF in their own n-well with an n+ tap ring | 208.1 to 278.4 | 70 x 10 |
| VBP filter, R_B footer and inverters | R_FP, SP, MFB, IEN, ISN, n-well with SPP, IEP and ISP | 280.4 to 307.2 | 27 x 41 |
| S4 strap | Metal3 under M4, R_S4 and C_S4 | 52.8 to 73.1 | 20 x 2 |
| VSS sheet | Metal4 over a Metal3 apron, from the array's south row to the VSS track | 179.3 to 200.6 | 21 x 7 |
| channel | 22 Metal3 tracks | -3.0 to 361.4 | 364 x 32 |
| MIM row | C_A (2 x 2 units), C_B1 (4 x 2), C_BP (1 x 2) | 119.9 to 357.4 | 238 x 60 |

The VDD rail runs on Metal3 along the north edge, and every n-well is tied 1 um above its devices. The VSS track is the northmost track of the channel and lies on a p+ tap strip over the whole width, so VSS is the one net that taps the substrate.

The multi-finger devices and the array are drawn without the generator's Metal2 strips. Each source and drain strip gets Via1 and Via2 only under the Metal3 band that collects it, so source and drain meet side by side on Metal1 alone. With full-length Metal2 strips beside each other the wiring capacitance between source and drain was twice as large (1.1 fF per finger of 4 um).

M1 is drawn otherwise, because its sources carry RF_IN. Each source strip has Via1 along its whole length (12 cuts) onto a plate of Metal2 to Metal5 over the device, with Via2 to Via4 in columns over the whole plate. The drain strips run past the diffusion onto a Metal1 bar 0.8 um wide, which meets the X lane through 6 Via1, 6 Via2 and 4 Via3 cuts, about 6 ohm in series with M1's drain only. Devices drawn this way are listed in `plated_devices`.

## 2 Ports

Every port is labelled on metal in the top cell. RF_IN enters on the west edge, on a lead of M1's own source plate, and RF_OUT leaves on the north edge on Metal5 from the array's RF_OUT collector. The other ports end on the east edge, on their tracks.

| port | edge | layer |
|---|---|---|
| RF_IN | west | Metal3 |
| RF_OUT | north | Metal5 |
| VDD, VSS, EN, SETTLE, VB1, VBA, VBD, VBF, VBP | east | Metal3 |

## 3 M2/M3 array

M2 and M3 are one array of equal 4 um fingers in two identical rows. Each row reads, west to east, dummy, 6 M2, 3 M3, 12 M2, 3 M3, 6 M2, dummy, so the pattern is symmetric about the centre of each row and of the array. M2 takes 48 fingers against 12 of M3 because the cancellation needs g_m2 = g_m3·A_D·R_L·G_in, which the schematic sets at 4:1. Every M2 island ends in VSS on both sides and shares its RF_OUT strips between neighbouring fingers. Each dummy has its gate, source and drain on VSS, and LVS drops it.

From north to south a row holds the G3 gate straps (M3 islands only), the RF_OUT band, the HF band (M3 islands only), the VSS band on Metal3 and Metal4, and the G2 gate line. G2 is collected on the west end of the array and RF_OUT on the east end, with the VSS band between them in every row. G3 and HF leave each M3 island on Metal5 lanes 1 um apart, straight down to the channel.

Over the M2 islands, which have no HF band, the VSS band reaches up to 0.35 um below the RF_OUT band, so each source strip holds 6 cuts of Via1 and Via2. Metal4 straps over the M2 islands join the VSS band of the north row to that of the south row. A Metal4 sheet as wide as the array joins the south row to the VSS track, through Via3 columns to a Metal3 apron that widens the track under the array. The collectors at both ends of the array remain in parallel.

## 4 Main nets

The capacitances below are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets. The previous layout's figures are given for comparison. That layout had M1's sources on a Metal3 band over half of each finger, with one column of cuts on each strip, and the array's VSS bands joined to the VSS track only through the collectors at its ends.

| net | capacitance (fF) | of which to VSS (fF) | previous layout (fF) | target (fF) |
|---|---|---|---|---|
| RF_IN | 64.7 | 24.0 | 63.1 | at most 50 |
| G2 | 89.4 | 54.6 | 87.5 | at most 70 |
| RF_OUT | 86.4 | 48.0 | 81.1 | at most 60 |
| X | 28.6 | 8.6 | 30.4 | at most 20 |
| Y | 23.7 | 12.6 | 23.7 | at most 20 |
| G3 | 33.1 | 15.4 | 31.8 | at most 20 |
| G4 | 27.6 | 10.0 | 27.6 | at most 20 |
| S4 | 22.3 | 14.2 | 22.3 | |
| HF | 153.5 | 13.7 | 151.0 | |
| HD | 44.1 | 5.3 | 44.1 | |
| P5 | 78.6 | 27.7 | 78.6 | |

The low-resistance straps of section 5 cost 1.6 fF on RF_IN, 1.9 fF on G2 and 5.3 fF on RF_OUT. RF_IN gained on its plate and lead, and lost 1.9 fF to X, whose Metal3 band under M1 is gone. G2 gained where the sheet and the straps cross the G2 lines on Metal4. Most of the RF_OUT figure lies between the raised VSS bands of the M2 islands and the RF_OUT band 0.35 um above them, along 26 um of Metal3. With the bands 0.25 um apart RF_OUT carried 88.0 fF for 0.159 ohm, and 0.5 um apart 85.3 fF for 0.182 ohm. The straps between the rows add about 1.3 fF on RF_OUT and save about 0.03 ohm.

The couplings that matter are given next.

| pair | capacitance (fF) | previous layout (fF) | limit (fF) |
|---|---|---|---|
| G2 to RF_OUT | 3.7 | 3.8 | at most 5 |
| RF_IN to X | 14.9 | 16.8 | |
| G2 to RF_IN | 12.8 | 12.8 | |
| G2 to VBA | 13.5 | 13.5 | |
| S4 to Y | 6.0 | 6.0 | |

Most of what is left is in the devices themselves. Extracted alone, the four units of C_A give 32.2 fF from the bottom plate (G2) to the substrate, 9.3 fF from the top plate (RF_IN) and 12.8 fF of fringe between the plates, so G2 carries 45 fF and RF_IN 22 fF before any wire. The fringe lies in parallel with C_A and costs nothing, and it is all of the coupling from G2 to RF_IN. The Metal1 strips of the 48 M2 fingers give 34 fF between RF_OUT and VSS, and those of M3 and M5 about 20 fF between RF_OUT and HF. M1's strips give most of the coupling from RF_IN to X, and SAP and SA, extracted alone, 6.5 fF of the 13.5 fF from G2 to VBA. G2, RF_OUT and RF_IN therefore miss their targets by less than the devices hold. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 5 Strap resistance

The straps of RF_IN and of M2's source are solved on the drawn metal by `make straps`, which runs layout/strap_resistance.py on the GDS. Each strap is one net cut to a window around it. Its metals lie on a 0.05 um grid with the typical values of Magic's extraction deck for the kit (110 mΩ/sq on Metal1, 88 mΩ/sq on Metal2 to Metal5, 18 mΩ/sq on TopMetal1), and each via cut is one resistor of 9 Ω (Via1 to Via4) or 2.2 Ω (TopVia1). The device's Metal1 source strips are held at one potential and the port edge or the VSS track at the other, so the figure leaves out the diffusion contacts and the Metal1 strips. The layout script writes these terminals and windows to build/layout/lna_core.straps. The kit's OpenROAD configuration gives 2 Ω and 0.4 Ω for the same cuts, so the via parts may be up to 4.5 times lower. The sign-off extraction is capacitance only, so none of these figures is in any simulation.

The table gives both straps with the via cuts of each part, where the cuts alone come to 9 Ω divided by their number.

| strap | part | cuts | cuts alone (ohm) |
|---|---|---|---|
| RF_IN | Via1 along M1's 9 source strips, 12 on each | 108 | 0.083 |
| RF_IN | Via2 columns over the source plate and the lead | 275 | 0.033 |
| RF_IN | Via3 and Via4 columns over the plate and the edge pad, each level | 253 | 0.036 |
| RF_IN | west edge to M1's source strips, solved | | 0.180 |
| M2 source | Via1 and Via2 on the 30 source strips, 6 on each, each level | 180 | 0.050 |
| M2 source | Via3 columns between the VSS bands on Metal3 and Metal4 | 388 | 0.023 |
| M2 source | Via3 columns from the sheet to the apron and the VSS track | 619 | 0.015 |
| M2 source | source strips to the VSS track, solved | | 0.162 |

Both straps meet the target of at most 0.2 ohm. The previous layout solves to 0.64 ohm and 0.55 ohm. A count by hand had given it 0.51 ohm and 0.52 ohm. It took the Metal3 to Metal5 of M1's source band as joined along their whole length, while their vias stood in nine columns.

Magic's own resistance extraction of the same GDS (lna_core with parasitics = "rc", run once outside the sign-off, with the network reduced between the port or the VSS track and the source terminals) agrees. With the diffusion contacts set to zero in a copy of the deck it gives 0.19 ohm for RF_IN, and 0.14 ohm to 0.17 ohm for M2's source, the span coming from where on the VSS track the network is taken. With the deck's 17 Ω for each diffusion contact it gives 0.34 ohm and 0.20 ohm to 0.23 ohm. The contacts (13 on each 5 um strip of M1, 9 on each 4 um strip of M2) belong to the devices, and no strap can reduce them.

The VSS track runs on 2 um of Metal3 from the array to the east edge, about 7.5 ohm, so the level above should join VSS near the array.

The other straps are counted by hand with the same values. A strap that collects a current spread evenly along its length counts one third of its end-to-end resistance when fed from one end, and one twelfth when fed from both.

| strap | geometry | resistance (ohm) | of which vias (ohm) |
|---|---|---|---|
| RF_OUT bands | Metal3, 1.02 um x 20 um, one end, two rows, on Via1 and Via2 of 144 cuts each | 0.42 | 0.13 |
| RF_OUT exit to the north edge | 2 Via3 and 2 Via4 cuts on the collector, Metal5 of 1 um x 35 um | 12.1 | 9.0 |
| S4, M4's sources to R_S4 | Via1 and Via2 of 16 cuts on four strips, Via3 of 12 cuts to a 2 um Metal4 lane 5.5 um long, Via3 of 16 cuts to the strap, 4.3 um of strap to R_S4's low pad, which lies on the strap, Via2 and Via1 of 19 cuts at the head | 3.9 | 3.4 |
| S4, M4's sources to C_S4 | the same path to the strap, 18.2 um of strap, Via3 of 16 cuts to a 2 um lane 3.8 um long, Via4 of 16 cuts, TopVia1 of 4 cuts | 5.2 | 4.1 |

The S4 figures are small against R_S4 (36 ohm) and against the 38 ohm of C_S4 (1.4 pF) at 3 GHz. Magic's resistance extraction, which also counts the diffusion contacts and the Metal1 strips, gives 5.2 ohm from M4's source strips to R_S4 and 5.6 ohm to C_S4. The RF_OUT exit is in series with the mixer input only, and its four cuts make most of it.

## 6 Adding a device

A device of the core is added to the schematic and then to `row_plan` in layout/lna_core.tcl, at the place in the row where its nets are. A MOSFET is listed as `mos NAME`, an rppd as `res NAME`, a single MIM as `cap NAME` (or `cap {NAME west}` for its top-plate tab on the west side), and PMOS devices that may share an n-well as `well {NAME ...}`. An array of MIM units (an xschem bus instance such as XCA[3:0]) goes in `mim_plan` with its number of columns and the side of its top-plate tab. Each array is placed east of the one before it in `mim_plan`, wherever its device stands in the row, so its track can cross most of the core. A device that is in neither plan stops the script with 'NAME has no place in row_plan or mim_plan'.

A new net needs a place in `track_order`, and in `signal_nets` when it carries the signal, and the script stops with 'net NAME has no channel track' until it has one. A net whose devices stand side by side can go in `local_nets` instead, and its lanes then end on a Metal3 strap under the device row. A strap is at most 2.2 um wide, and the script stops when two straps meet. Sizes are never written in the script. The switches (SA, SAP, SX, SXP, SY, SP, SPP) can shrink or grow in the schematic with no edit, and a MOSFET of more than one finger needs fingers of at least 3 um for its two bands. A MOSFET whose sources must stay a fraction of an ohm from their port goes in `plated_devices`, and its drain then leaves on the Metal1 bar below it.

## 7 Sign-off

The table gives the checks of signoff/lna_core.toml on this layout. DRC, LVS, extraction and the fault are from `signoff run signoff/lna_core.toml --only drc,lvs,pex` and `--only faults`, and the rejection rows from `signoff sim signoff/lna_core.toml nc --corner typ,x_ff_cold_wcs,x_ff_hot_wcs` on 2026-12-21. The whole configuration runs in `make test`.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation (antennas and density not run) |
| LVS, Magic and netgen | match |
| extraction | 1137 fF of wiring capacitance |
| nc_extracted, 20 mismatch samples at typ | worst 19.0 dB, best 29.9 dB (limit at least 12 dB), met |
| nc_crossing, no mismatch | 22.1 dB at ff, 1.32 V, -40 C, wcs and 22.4 dB at ff, 1.32 V, 85 C, wcs, met |
| fault array_g2_via | caught by LVS |

The macro's rows on this extracted core, with lna_bias as its schematic, are given at every corner in the README. At slow_hot the gain is 12.54 dB, the flatness 2.45 dB, S11 -10.03 dB and NF 4.65 dB, which misses the specification's 4.5 dB and stands on the pending list. S11 peaks at 2.5 GHz, where the wiring at RF_IN and G2 is small against M2's gate capacitance with its Miller part.
