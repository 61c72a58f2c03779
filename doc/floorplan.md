# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and the script stops when a device of the netlist has no place in the floorplan. Each stage is a cluster with its own passives, wired locally in signal order. There is no channel of global tracks and no router. The core measures 188 um by 152 um, and LVS gives its area as 28,697 um². The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`, with the regions framed from a file that the layout script writes beside the GDS.

The device rows lie in the middle of the core. The input stage, the M2/M3 array and the follower supply stand west to east, and C_A and C_B1 lie under them. The driver with its capacitors stands over the input and the array, C_BP over the follower, and the switches and bias resistors along the north edge. The regions are listed below in the script's coordinates, where the core spans x from -4 um to 184.3 um and y from -68.3 um to 84.0 um.

| region | contents | x (um) | y (um) | size (um) |
|---|---|---|---|---|
| input | M1 in a p+ ring, R_B and MFB beside it, a p+ strip east of MFB | 0 to 19.4 | 2.0 to 12.0 | 19 x 10 |
| coupling | C_A, 2 x 2 units on one bottom plate, in a p+ ring | 0 to 59.8 | -64.8 to -5.0 | 60 x 60 |
| auxiliary and combiner | M2/M3 array in a p+ ring | 23.7 to 52.5 | -0.1 to 15.3 | 29 x 15 |
| G2 switches | SA, SAP in their own n-well, R_GA | 23.5 to 52.1 | 15.5 to 21.6 | 29 x 6 |
| follower supply | M5 and MHF in one n-well with an n+ tap ring | 54.0 to 90.0 | -1.0 to 16.3 | 36 x 17 |
| driver | R_L, M4, R_S4, R_D, MHD in its n-well, with C_X, C_S4 and C_Y above | 0 to 73.6 | 22.6 to 66.7 | 74 x 44 |
| decoupling | C_B1, 4 x 2 units, in a p+ ring | 64.0 to 182.0 | -63.8 to -5.0 | 118 x 59 |
| decoupling | C_BP, 2 x 1 units | 75.6 to 134.4 | 35.5 to 64.7 | 59 x 29 |
| bias | inverters, SX, SXP, SY, SP, SPP, R_GX, R_GY, R_FP and the strip's lines | -4.0 to 67.9 | 66.9 to 84.0 | 72 x 17 |

C_A lies under M1 and the west part of the array. Its top plate reaches M1's source plate on a TopMetal1 tab 8.5 um wide, and its bottom plate rises on Metal5 under the array's south G2 line. C_X, C_S4 and C_Y stand over M4 with their top-plate tabs towards it, so X, G4, S4 and Y run a few um each. G3 runs on Metal5 from C_Y down the east side of the driver and along the north side of the array to the array's west end (about 65 um, the longest signal net).

VDD and VSS run on TopMetal1. The VSS strap covers the input and the array (y 2.2 to 21.0) and reaches C_B1's bottom plate along the south edge east of the array. The VDD strap covers MHF (x 64.2 to 90.0) and the driver's device row (y 22.6 to 29.9). Each stage reaches its strap through via stacks of Via1 to TopVia1. VSS is the one net that taps the substrate. A p+ ring surrounds M1 and the array, and p+ rings 0.8 um wide stand 2.7 um off C_A's bottom plate and 1.5 um off C_B1's, tied to the VSS strap along the south edge. p+ strips run under the driver's devices, along the south side of C_X, C_S4, C_Y and C_BP (tied to R_S4's VSS column), 1.2 um under the lying bias resistors (tied to C_S4's plate) and beside MFB. The strips keep 1.2 um from the resistors' implant (doc/notes, substrate ties beside an rppd). C_A's bottom plate is G2, and its ring adds about 0.6 fF to G2 by fringe. Without that ring the record with resistance gave NF 0.37 dB to 0.55 dB above the capacitance-only figure instead of 0.27 dB to 0.32 dB, and gain 0.27 dB to 0.31 dB lower instead of 0.11 dB to 0.15 dB (`make rc-record`, 2026-12-22, on this layout and on one without the ring and with the VB1 channel 0.7 um higher), so the ring stays and stands 2.7 um off to hold the fringe down.

## 2 Ports

Every port is labelled on metal in the top cell. The bias and control ports end on the west edge, EN, SETTLE, VBA, VBD, VBF and VBP on the bias strip's lines, and lines of Metal2 down the west side bring EN, VBA, SETTLE and SETTLEB to the input and the G2 switches. VB1 has its own port on the west edge under M1. A Metal2 plate joins M1's gate strap to a channel of Metal2 and Metal3 1.5 um tall along the south edge of the input and the array. The channel runs on Metal2 1 um tall alone under C_A's rising bottom plate, 2.6 um from the array's south G2 line, and comes down to C_B1's top plate on a Metal2 lane 1 um wide, 1.8 um from C_A's plate, both to hold G2's load.

| port | place | layer |
|---|---|---|
| RF_IN | west edge, on the lead of M1's source plate | Metal5 (Metal2 to Metal5) |
| RF_OUT | TopMetal1 pad over M5, between the VSS and VDD straps | TopMetal1 |
| VSS | VSS strap over the array's north edge | TopMetal1 |
| VDD | VDD strap over MHF | TopMetal1 |
| VB1 | west edge, on the channel under M1 | Metal3 |
| EN, SETTLE, VBA, VBD, VBF, VBP | west edge, bias strip | Metal3 |

RF_OUT is a pad over M5 inside the follower, not a lead to the stage's edge. The driver and C_BP stand north of the follower and C_B1 south of it, and MHF fills its east side, so a lead can only cross the north edge between the VSS and VDD straps. Such a lead on TopMetal1, 5.8 um wide to y 21 um, was drawn and measured. It lengthened the RF_OUT path from 0.415 ohm to 0.446 ohm and added 4.9 fF to RF_OUT, so the pad was kept.

## 3 M2/M3 array

M2 and M3 are one array of equal 4 um fingers in two rows, the north row a mirror of the south row. Each row reads, west to east, dummy, 6 M2, 3 M3, 12 M2, 3 M3, 6 M2, dummy. The pattern is symmetric about the centre of each row and of the array, and the second M3 island of each row is mirrored, so M3 has as many fingers with the source on the west as on the east. M2 takes 48 fingers against 12 of M3 (4:1, the ratio of the cancellation). Every M2 island ends in VSS on both sides. Each dummy has its gate, source and drain on VSS, and LVS drops it.

From each row's outer edge inwards lie the G2 line (Metal2 and Metal3 over the M2 islands' gate straps), the VSS band (Metal3 to Metal5 over the M2 islands, with TopVia1 to the strap), the HF band (M3 islands, on Metal3 and a Metal4 lane along the row) and the RF_OUT band. The RF_OUT bands of both rows and the gap between them form one sheet on Metal3 and Metal4, which leaves east to M5. M3's gates face the middle and meet on a Metal2 line that leaves past the west end. G2 is collected on the outer edges and RF_OUT in the middle, with the VSS bands between them in every row. The south G2 line is fed along its length from C_A's bottom plate (53 Via3 and 53 Via4 cuts). The north line is fed from both ends, on Metal3 and Metal4 at the west end and on Metal2 at the east end, where RF_OUT and HF cross it on Metal4.

## 4 Budgeted paths

The table gives how each path of the wiring budget is drawn. The cut counts were taken from the GDS of the core placed by stage, and the rows without counts were redrawn since. Each rppd head has the generator's one row of contacts and one Via1 on a 0.5 um resistor, and the pads of Metal2 and Metal3 reach outwards from it with a Via2 array.

| path | drawn as |
|---|---|
| RF_IN port to M1's sources | Via1 along 9 source strips (99 cuts) onto a plate of Metal2 to Metal5 over M1, 348 cuts of each of Via2 to Via4, a lead 5.7 um long and 4.9 um wide to the west edge |
| RF_IN to C_A's top plate | M1's Metal5 plate continued 8.5 um wide to a TopMetal1 tab, 21 TopVia1 cuts |
| C_A's bottom plate to M2's gates | Metal5 26 um wide from the plate to the south G2 line, 53 Via4 and 53 Via3 cuts, 25 Via2 cuts per G2 line, west feed of Metal3 and Metal4 1.5 um wide (90 Via3), east feed of Metal2 1.5 um wide |
| M2's sources to the VSS port | Via1 and Via2 along the source strips under the VSS bands (256 and 220 cuts), 186 Via3 and 186 Via4 cuts, 56 TopVia1 cuts into the strap |
| VDD port to HF through MHF | MHF's source band on Metal3 to Metal5 over the middle of both rows, 200 Via2, 780 Via3, 780 Via4 and 132 TopVia1 cuts; HF on Metal3 to Metal5 plates 2.6 um wide along the outer half of each row |
| VDD port to HD through MHD | MHD's source band on Metal3 to TopMetal1, 85 Via2, 175 Via3 and 30 TopVia1 cuts; HD on Metal3 and Metal4 1.5 um wide to R_D (25 Via3) |
| M2's drains, M3 and M5 to the RF_OUT collector | RF_OUT sheet of Metal3 and Metal4 4.6 um tall over the array (96 Via2, 484 Via3) and 6.2 um tall over M5 (48 Via2, 195 Via3) |
| R_B through MFB to VSS | R_B's heads on pads 1.4 um tall, the RF_IN end on a Metal2 and Metal3 bridge from M1's plate, the FB end on a bridge 2.1 um tall to MFB's drain band, MFB's source band on Metal3 to TopMetal1 (16 Via2, 56 Via3, 9 TopVia1) |
| M4's sources to R_S4 and C_S4 | Metal4 plate over M4's source band (28 Via3) to a Metal3 pad under R_S4's S4 head, C_S4's tab with 9 TopVia1 and 32 Via4 cuts straight above M4; R_S4's VSS head on a pad 2 um tall to the Metal5 column down to the VSS strap |
| X, Y, G3, G4, P5, VB1 | X on a 1.5 um Metal4 lane from M1's drain bar (1.2 um tall) to C_X, R_L's X head on a pad 1.6 um tall; Y on Metal4 1.7 um wide from M4's drain band to R_D's Y head (pad 2 um tall) and on 1 um Metal4 to C_Y; G3 on Metal5 2 um wide (8 Via2); G4 on Metal5 from C_X to M4's gate (4 cuts of each of Via2 to Via4); P5 on Metal4 2 um wide from C_BP's tab (9 TopVia1, 64 Via4) to a stack of 20 Via2 and 20 Via3 at M5; G3, G4 and P5 reach their switches and resistors on the bias strip's lines with one Via3 and one Via4 at each lane; VB1 on the channel of section 2 and a Metal2 lane 1 um wide between C_A and C_B1 (8 TopVia1) |

The resistance of every budgeted path comes from the project's wiring check, the command bench `wiring` of signoff/lna_core.toml (doc/wiring.md). The figures below come from `signoff sim signoff/lna_core.toml wiring --corner typ` on 2026-12-22 on this layout, beside those of the core placed by stage before this pass. The parts are the two halves that the check prints for a summed path, or the worst pair of devices.

| row | budget (ohm) | before (ohm) | now (ohm) | parts now (ohm) |
|---|---|---|---|---|
| wiring_rf_in_m1 | 0.5 | 0.392 | 0.390 | |
| wiring_rf_in_m2_gate | 1.5 | 1.168 | 1.168 | 0.301 to C_A, 0.868 to M2's gate contacts |
| wiring_m2_source | 0.2 | 0.318 | 0.318 | |
| wiring_vdd_hf | 0.5 | 0.727 | 0.727 | 0.170 to MHF, 0.558 to M3 and M5 |
| wiring_vdd_hd | 0.5 | 3.64 | 2.80 | 0.508 to MHD, 2.29 to R_D |
| wiring_rf_out | 0.5 | 0.415 | 0.415 | |
| wiring_rb_return | 2 | 11.1 | 9.50 | 7.35 to MFB, 2.16 to the VSS port |
| wiring_s4 | 2 | 5.13 | 4.31 | 4.31 to R_S4, 2.74 to C_S4 |
| wiring_x | 5 | 16.1 | 9.66 | M1 to R_L |
| wiring_y | 5 | 6.57 | 5.62 | C_Y to M4 |
| wiring_g3 | 5 | 91.1 | 90.8 | M3 to R_GY |
| wiring_g4 | 5 | 87.9 | 87.9 | M4 to R_GX |
| wiring_p5 | 5 | 98.9 | 99.2 | R_FP to SP |
| wiring_vb1 | 5 | 49.2 | 7.70 | C_B1 to M1 |
| wiring_density | 1 | 3.67 | 3.09 | RF_OUT, the via pads on M5's strips |

Three rows meet their budgets. VB1 misses by 2.7 ohm, on the 1 um Metal2 that its channel keeps under C_A's rising plate and beside it to hold G2's capacitance, and reached 5.3 ohm with that metal 1.5 um wide on two layers, which added 0.7 fF to G2. Five of the misses have a floor in the devices themselves, because Magic's deck counts 15 ohm a poly contact and 17 ohm a diffusion contact and the check takes each end at the device. The table gives that floor for each. Its reasons are in doc/notes (contacts in the rppd heads).

| row | floor (ohm) | from |
|---|---|---|
| wiring_g3, wiring_g4, wiring_p5 | 15 | one contact in each head of R_GY, R_GX and R_FP (0.5 um wide), 24 ohm with the generator's one Via1 over it |
| wiring_rb_return | 3.4 | six contacts in R_B's FB head (2.5 ohm), MFB's drain and source contacts (0.9 ohm) |
| wiring_vdd_hd | 0.8 | 23 contacts in R_D's HD head (0.65 ohm), MHD's contacts (0.15 ohm) |

The kit allows one row of contacts in an rppd head (Rppd.c), so these floors fall only with wider resistors, which the schematic sets. The other misses (M2's source, HF, R_B's return above its floor, S4, X, Y) need more cuts on the device strips, where each strip carries one column of Via1 and Via2 under its band, and wider runs, with the capacitance that these bring.

## 5 Currents in the device strips

The generators draw each source and drain strip on Metal1 0.26 um wide. A strip between two fingers carries the current of both where its band collects it. The table gives that peak for each device at typ, as the schematic's device prints (`make devices`, with MHF carrying I3 + I5 and M1 and M4 from the first core's stage figures) and as the wiring check's operating point of the core extracted with resistance (the largest current of a strip's resistor in `signoff sim signoff/lna_core.toml wiring --corner typ` on 2026-12-22). MFB carries M1's current and MHD M4's. M3, MHD and MHF stay under 0.21 mA a strip and are not printed by the check.

| device | current (mA) | fingers | current in one strip, schematic (mA) | current in one strip, wiring check (mA) |
|---|---|---|---|---|
| M1 | 1.16 | 16 | 0.15 | 0.142 |
| MFB | 1.16 | 6 | 0.39 | 0.381 |
| M4 | 1.56 | 6 | 0.52 | 0.497 (drains), 0.494 (sources) |
| MHD | 1.56 | 32 | 0.10 | |
| M2 | 9.10 | 48 | 0.38 | 0.369 (drains), 0.368 (sources) |
| M3 | 1.97 | 12 | 0.33 | |
| M5 | 7.62 | 24 | 0.64 | 0.616 |
| MHF | 9.59 | 96 | 0.20 | |

The strips themselves lie inside the device cells, outside the house rule. The check reads each strip's current on the Via1 and Via2 pads that the layout script draws over it in the top cell, 0.21 um of Metal1 and 0.2 um to 0.29 um of Metal2, so every strip above 0.21 mA exceeds the rule there. These pads give the whole density figure of 3.09 (M5), with M4 at 2.36, MFB and M2 at 1.8. The kit's M1.e rule keeps a pad on the 0.51 um strip pitch of a 4 um finger to 0.32 um, and two contact columns on each strip would allow pads that carry 0.66 mA at the cost of more diffusion on RF_OUT, HF and the array's nets (doc/notes, via pads on the device strips). The check prints only the worst place of each net. Listed from the same run's files with the bench's own reading functions, the other places above the rule are the RF_OUT sheet between the array and M5 (Metal3 and Metal4 4.6 um tall with 6.9 mA, 1.50 times the rule), R_S4's pads (1 um with 1.49 mA, 1.49), R_L's VDD head (two TopVia1 cuts with 1.14 mA, 1.14), the RF_OUT plate over M5 (Metal5 5.6 um with 6.1 mA, 1.09) and the array's HF lanes (Metal4 0.91 um with 0.97 mA, 1.06).

## 6 Main nets

The capacitances below are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets, from `signoff extract signoff/lna_core.toml` on this layout (2026-12-22). The core placed by stage, before this pass, is given for comparison.

| net | capacitance (fF) | of which to VSS (fF) | before (fF) |
|---|---|---|---|
| RF_IN | 56.2 | 19.9 | 56.3 |
| G2 | 95.4 | 62.8 | 94.3 |
| RF_OUT | 98.2 | 41.6 | 98.2 |
| X | 28.4 | 7.3 | 27.3 |
| Y | 24.8 | 7.6 | 22.8 |
| G3 | 42.1 | 19.8 | 42.2 |
| G4 | 22.9 | 8.2 | 22.8 |
| S4 | 24.4 | 11.3 | 22.5 |
| HF | 201.1 | 19.1 | 201.3 |
| HD | 43.4 | 2.8 | 42.3 |
| P5 | 58.2 | 17.7 | 57.3 |
| VB1 | 84.1 | 72.2 | 87.1 |

The couplings that matter are given next.

| pair | capacitance (fF) | before (fF) | limit (fF) |
|---|---|---|---|
| G2 to RF_OUT | 4.60 | 4.60 | at most 5 |
| RF_IN to X | 14.1 | 14.0 | |
| G2 to RF_IN | 14.3 | 14.3 | |
| G2 to VBA | 7.7 | 7.7 | |
| S4 to Y | 8.0 | 7.2 | |
| RF_OUT to HF | 43.4 | 43.4 | |

G2 gained 1.1 fF, 0.9 fF of it to VSS, where C_A's ring now stands, and 0.2 fF to VB1. Y and S4 gained on the larger pads of R_D and R_S4, and X on the taller drain bar of M1. C_A's four units hold about 45 fF of G2 and 22 fF of RF_IN before any wire, and the G2 to RF_IN figure is mostly the fringe between its plates, which lies in parallel with C_A. G3 carries its long run from C_Y. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 7 Adding a device

A device of the core is added to the schematic and then drawn in layout/lna_core.tcl in the section of its stage, where its terminals are joined to their neighbours with `rect`, `metals` (metals and via arrays over one box) and `vias`. The sizes come from the netlist through `fet`, `res` and `mim_array`, and `device` marks the device as drawn. `res` takes the height of the pads that reach outwards from each head, which sets the width that the head's current meets on Metal2 and Metal3. A device that no section draws stops the script with 'NAME has no place in the floorplan'. A switch or inverter of the bias strip is one more name in the list of its group; its terminals rise on their own Metal4 lanes to the strip's lines, and the script stops when two lanes of different nets meet. A net new to the strip needs a place in `line_order`. A MIM array (an xschem bus instance such as XCA[3:0]) is placed by `mim_array` with its number of columns, and its top plate is reached by `mim_tab`.

## 8 Sign-off

DRC, LVS and the extraction come from `signoff run signoff/lna_core.toml --only drc,lvs,pex` on this layout, the rejection rows from `signoff sim signoff/lna_core.toml nc --corner typ -j 2` and `--corner x_ff_cold_wcs,x_ff_hot_wcs --samples 0 -j 2`, and the fault from `signoff run signoff/lna_core.toml --only faults -j 2`, all on 2026-12-22.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation (antennas and density not run) |
| LVS, Magic and netgen | match |
| extraction | 883 fF of wiring capacitance |
| nc_extracted, 20 mismatch samples at typ | worst 18.5 dB, best 29.0 dB (limit at least 12 dB), met |
| nc_crossing, no mismatch | 22.7 dB at ff, 1.32 V, -40 C, wcs and 22.9 dB at ff, 1.32 V, 85 C, wcs, met |
| planted fault ca_tab_one_via | caught by wiring_rf_in_m2_gate (3.29 ohm against at most 1.5 ohm) |

The planted layout fault, tests/faults/ca_tab_one_via.patch, draws C_A's top-plate tab by hand with one TopVia1 cut instead of the array of 21 that `mim_tab` draws. The nets stay the same, and a copy of the layout with the patch applied passes DRC and LVS (`signoff run signoff/lna_core.toml --only drc,lvs` in that copy), so only the wiring check can catch it.

The capacitance-only rows of signoff/guava_front.toml that bound this layout were run with `signoff sim signoff/guava_front.toml ac stab --corner slow_hot,slow_cold --samples 0` on this layout and on the core placed by stage before this pass. S11 at slow_hot is -10.100 dB against -10.101 dB, and mu at slow_cold 1.00743 against 1.00745. The record with both extractions is doc/rc-extracted.md (`make rc-record`).
