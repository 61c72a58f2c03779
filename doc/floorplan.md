# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and the script stops when a device of the netlist has no place in the floorplan. Each stage is a cluster with its own passives, wired locally in signal order. There is no channel of global tracks and no router. The core measures 188 um by 152 um, and LVS gives its area as 28,697 um². The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`, with the regions framed from a file that the layout script writes beside the GDS.

The device rows lie in the middle of the core. The input stage, the M2/M3 array and the follower supply stand west to east, and C_A and C_B1 lie under them. The driver with its capacitors stands over the input and the array, C_BP over the follower, and the switches and bias resistors along the north edge. The regions are listed below in the script's coordinates, where the core spans x from -4 um to 184.3 um and y from -68.3 um to 84.0 um.

| region | contents | x (um) | y (um) | size (um) |
|---|---|---|---|---|
| input | M1 in a p+ ring, R_B, CLB and MFB beside it, a p+ strip east of MFB | 0 to 19.4 | 2.0 to 13.2 | 19 x 11 |
| coupling | C_A, 2 x 2 units on one bottom plate, in a p+ ring | 0 to 59.8 | -64.8 to -5.0 | 60 x 60 |
| auxiliary and combiner | M2/M3 array in a p+ ring | 23.7 to 52.5 | -0.1 to 15.3 | 29 x 15 |
| G2 switches | SA, SAP in their own n-well, R_GA | 23.5 to 52.1 | 15.5 to 21.6 | 29 x 6 |
| follower supply | M5 and MHF in one n-well with an n+ tap ring | 54.0 to 90.0 | -1.0 to 16.3 | 36 x 17 |
| driver | R_L, M4, R_S4, R_D, MHD and CLD in their n-well, with C_X, C_S4 and C_Y above | 0 to 73.6 | 22.6 to 66.7 | 74 x 44 |
| decoupling | C_B1, 4 x 2 units, in a p+ ring | 64.0 to 182.0 | -63.8 to -5.0 | 118 x 59 |
| decoupling | C_BP, 2 x 1 units | 75.6 to 134.4 | 35.5 to 64.7 | 59 x 29 |
| bias | inverters, SX, SXP, SY, SP, SPP, R_GX, R_GY, R_FP and the strip's lines | -4.0 to 67.9 | 66.9 to 84.0 | 72 x 17 |

C_A lies under M1 and the west part of the array. Its top plate reaches M1's source plate on a TopMetal1 tab 8.5 um wide, and its bottom plate rises on Metal5 under the array's south G2 line. C_X, C_S4 and C_Y stand over M4 with their top-plate tabs towards it, so X, G4, S4 and Y run a few um each. G3 runs on Metal5 from C_Y down the east side of the driver and along the north side of the array to the array's west end (about 65 um, the longest signal net), where a stack of Metal2 to Metal5 5.8 um tall takes it down to the array's middle line.

The power-down clamps stand beside the devices that they hold. CLD (PMOS, 1 um) lies east of MHD in MHD's n-well, with HD on its west strip from MHD's HD band and VDD on its east strip down to the well tie. CLB (NMOS, 1 um) lies north of R_B, with FB on its east strip down to R_B's FB pad and VSS on its west strip up to the VSS strap. EN reaches CLD on a Metal2 lane from the bias strip down the gap between C_Y and C_BP, and ENB reaches CLB on a Metal2 line down the west edge beside the other control lines.

VDD and VSS run on TopMetal1. The VSS strap covers the input and the array (y 2.2 to 21.0) and reaches C_B1's bottom plate along the south edge east of the array. The VDD strap covers MHF (x 64.2 to 90.0) and the driver's device row (y 22.6 to 29.9). Each stage reaches its strap through via stacks of Via1 to TopVia1. VSS is the one net that taps the substrate. A p+ ring surrounds M1 and the array, and p+ rings 0.8 um wide stand 2.7 um off C_A's bottom plate and 1.5 um off C_B1's, tied to the VSS strap along the south edge. p+ strips run under the driver's devices, along the south side of C_X, C_S4, C_Y and C_BP (tied to R_S4's VSS column), 1.2 um under the lying bias resistors (tied to C_S4's plate) and beside MFB. The strips keep 1.2 um from the resistors' implant (doc/notes, substrate ties beside an rppd). C_A's bottom plate is G2, and its ring adds about 0.6 fF to G2 by fringe. Without that ring the record with resistance gave NF 0.37 dB to 0.55 dB above the capacitance-only figure instead of 0.27 dB to 0.32 dB, and gain 0.27 dB to 0.31 dB lower instead of 0.11 dB to 0.15 dB (`make rc-record`, 2026-12-22, on the second-pass layout and on one without the ring and with the VB1 channel 0.7 um higher), so the ring stays and stands 2.7 um off to hold the fringe down.

## 2 Ports

Every port is labelled on metal in the top cell. The bias and control ports end on the west edge, EN, SETTLE, VBA, VBD, VBF and VBP on the bias strip's lines, and lines of Metal2 down the west side bring EN, ENB, VBA, SETTLE and SETTLEB to the input, CLB and the G2 switches. VB1 has its own port on the west edge under M1. A Metal2 plate joins M1's gate strap to a channel of Metal2 and Metal3 1.5 um tall along the south edge of the input and the array. The channel runs on Metal2 2 um tall alone under C_A's rising bottom plate, 1.6 um from the array's south G2 line, and comes down to the north-west corner of C_B1's top plate on a lane of Metal2 to Metal4 1 um wide, 1.8 um from C_A's plate, both to hold G2's load.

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

From each row's outer edge inwards lie the G2 line (Metal2 and Metal3 over the M2 islands' gate straps), the VSS band (Metal3 to Metal5 over the M2 islands, with TopVia1 to the strap), the HF band (M3 islands, on Metal3 and a Metal4 lane along the row) and the RF_OUT band. The RF_OUT bands of both rows and the gap between them form one sheet on Metal3 and Metal4, which leaves east to M5. M3's gates face the middle and meet on a Metal2 line 1.5 um tall that leaves past the west end. Each M3 gate strap has a second row of Via1 on Metal1 beside it. G2 is collected on the outer edges and RF_OUT in the middle, with the VSS bands between them in every row. The south G2 line is fed along its length from C_A's bottom plate (53 Via3 and 53 Via4 cuts). The north line is fed from both ends, on Metal3 and Metal4 at the west end and on Metal2 at the east end, where RF_OUT and HF cross it on Metal4.

## 4 Budgeted paths

The table gives how each path of the wiring budget is drawn. The cut counts of the rows that this pass left alone were taken from the GDS of the core placed by stage. Each rppd head has the generator's one row of contacts and its one row of Via1. On the 2 um and 8 um resistors the head's Metal1 reaches up to 1.1 um outwards (2.2 um at R_L's X head) with more Via1 rows, and the pads of Metal2 and Metal3 reach outwards from it with a Via2 array. R_B's RF_IN head and R_L's VDD head keep the generator's row alone (doc/notes, head contacts read as via cuts).

| path | drawn as |
|---|---|
| RF_IN port to M1's sources | Via1 along 9 source strips (99 cuts) onto a plate of Metal2 to Metal5 over M1, 348 cuts of each of Via2 to Via4, a lead 5.7 um long and 4.9 um wide to the west edge |
| RF_IN to C_A's top plate | M1's Metal5 plate continued 8.5 um wide to a TopMetal1 tab, 21 TopVia1 cuts |
| C_A's bottom plate to M2's gates | Metal5 26 um wide from the plate to the south G2 line, 53 Via4 and 53 Via3 cuts, 25 Via2 cuts per G2 line, west feed of Metal3 and Metal4 1.5 um wide (90 Via3), east feed of Metal2 1.5 um wide |
| M2's sources to the VSS port | Via1 and Via2 along the source strips under the VSS bands (256 and 220 cuts), 186 Via3 and 186 Via4 cuts, 56 TopVia1 cuts into the strap |
| VDD port to HF through MHF | MHF's source band on Metal3 to Metal5 over the middle of both rows, 200 Via2, 780 Via3, 780 Via4 and 132 TopVia1 cuts; HF on Metal3 to Metal5 plates 2.6 um wide along the outer half of each row |
| VDD port to HD through MHD | MHD's source band on Metal3 to TopMetal1, 85 Via2, 175 Via3 and 30 TopVia1 cuts; HD on Metal3 and Metal4 1.5 um wide to R_D (25 Via3), R_D's HD head with Via1 rows 1.1 um out |
| M2's drains, M3 and M5 to the RF_OUT collector | RF_OUT sheet of Metal3 and Metal4 4.6 um tall over the array (96 Via2, 484 Via3) and 6.2 um tall over M5 (48 Via2, 195 Via3) |
| R_B through MFB to VSS | R_B's heads on pads 1.4 um tall, the RF_IN end on a Metal2 and Metal3 bridge from M1's plate, the FB end with Via1 rows 1.1 um out on a bridge 2.1 um tall to MFB's drain band, MFB's source band on Metal3 to TopMetal1 (16 Via2, 56 Via3, 9 TopVia1) |
| M4's sources to R_S4 and C_S4 | Metal4 plate over M4's source band (28 Via3) to a Metal3 pad under R_S4's S4 head, C_S4's tab with 9 TopVia1 and 32 Via4 cuts straight above M4; R_S4's VSS head on a pad 2 um tall to the Metal5 column down to the VSS strap |
| X | M1's drain bar of Metal1 2.4 um tall, Metal2 to Metal4 with via arrays over its upper 1.5 um along its whole length, a Metal4 lane 1.5 um wide up to C_X and 3 um wide below R_L, R_L's X head on a pad 2.4 um tall |
| Y | Metal4 1.7 um wide from M4's drain band to R_D's Y head (pad 2 um tall), Metal4 2 um tall on to C_Y's tab |
| G3 | C_Y's bottom plate down the east side on Metal5 2 um wide and 7.5 um wide east of the VSS strap, Metal5 3.1 um tall along the north side of the array, a stack of Metal2 to Metal5 1.8 um wide and 5.8 um tall at the west end, the middle line on Metal2 1.5 um tall, a second Via1 row at each M3 gate strap |
| G4 | C_X's bottom plate on Metal5 2 um wide down to a stack of Metal2 to Metal5 over the whole of M4's gate strap (3 um by 2.1 um), Metal1 beside the strap with a second Via1 row |
| P5 | Metal4 2 um wide from C_BP's tab (9 TopVia1, 64 Via4) to a stack of 20 Via2 and 20 Via3 at M5 |
| VB1 | the channel of section 2 and a lane of Metal2 to Metal4 1 um wide to C_B1's top plate 4 um below its north edge |

G3, G4 and P5 reach their switches and resistors on the bias strip's lines with one Via3 and one Via4 at each lane, and VB1 its port on the channel. These bias feeds lie outside the budget (doc/wiring.md, section 2).

The resistance of every budgeted path comes from the project's wiring check, the command bench `wiring` of signoff/lna_core.toml (doc/wiring.md). The figures below come from `signoff sim signoff/lna_core.toml wiring --corner typ` on 2026-12-24 on this layout, beside those of the second pass (the row definitions of doc/wiring.md, with the clamps placed). The parts are the two halves that the check prints for a summed path, or the two ends of a path that takes the larger.

| row | budget (ohm) | second pass (ohm) | now (ohm) | parts now (ohm) |
|---|---|---|---|---|
| wiring_rf_in_m1 | 0.5 | 0.390 | 0.391 | |
| wiring_rf_in_m2_gate | 1.5 | 1.168 | 1.169 | 0.301 to C_A, 0.868 to M2's gate contacts |
| wiring_m2_source | 0.2 | 0.318 | 0.318 | |
| wiring_vdd_hf | 0.5 | 0.727 | 0.727 | 0.170 to MHF, 0.558 to M3 and M5 |
| wiring_vdd_hd | 0.5 | 2.80 | 2.24 | 0.508 to MHD, 1.74 to R_D |
| wiring_rf_out | 0.5 | 0.415 | 0.415 | |
| wiring_rb_return | 2 | 9.52 | 8.33 | 6.17 to MFB, 2.16 to the VSS port |
| wiring_s4 | 2 | 4.31 | 3.98 | 3.98 to R_S4, 2.88 to C_S4 |
| wiring_x | 5 | 9.66 | 4.92 | 4.92 to R_L, 2.20 to C_X |
| wiring_y | 5 | 5.62 | 4.59 | 4.29 to R_D, 4.59 to C_Y |
| wiring_g3 | 5 | 10.9 | 4.91 | |
| wiring_g4 | 5 | 11.3 | 3.30 | |
| wiring_p5 | 5 | 4.88 | 4.88 | |
| wiring_vb1 | 5 | 7.70 | 4.60 | |
| wiring_density | 1 | 3.09 | 3.09 | the via pads on M5's strips |

Nine rows meet their budgets. The five paths that miss have a floor in the devices themselves. Magic's deck counts 15 ohm a poly contact and 17 ohm a diffusion contact, and its network gives each 4 um source or drain strip about 6.3 ohm between the strip's via pad and the device terminal (5.1 ohm on MHD's 5 um strips, 4.7 ohm on M2's strips, whose pads are longer). The table gives the part of each figure that lies in resistors ending at a device terminal, from the same run's files with the bench's own reading and solving functions. The wiring alone cannot take a figure below it.

| row | at the device terminals (ohm) | now (ohm) | from |
|---|---|---|---|
| wiring_m2_source | 0.16 | 0.318 | M2's 30 source strips |
| wiring_vdd_hf | 0.58 | 0.727 | MHF's strips (0.12 on VDD, 0.13 on HF), M3's and M5's HF strips |
| wiring_vdd_hd | 1.28 | 2.24 | MHD's strips (0.30 on VDD, 0.33 on HD), 23 contacts in R_D's HD head (0.65) |
| wiring_rb_return | 6.16 | 8.33 | six contacts in R_B's FB head (2.5), MFB's three FB strips (2.1) and four VSS strips (1.6) |
| wiring_s4 | 2.22 | 3.98 | read with M4's earlier six 4 um fingers: its four source strips (1.6), 23 contacts in R_S4's S4 head (0.65); not read again for eight 3 um fingers |

The floors of vdd_hf, vdd_hd, rb_return and s4 already lie above their budgets, and that of m2_source leaves 0.04 ohm for the wiring. The floors of the second pass (3.4 ohm for rb_return, 0.8 ohm for vdd_hd) counted the strips' contacts alone and left out the strips' own resistance up to their pads. They fall only with pads along the whole of each strip or two contact columns, at the capacitance of section 5, or with wider resistors and more fingers, which the schematic sets. The kit allows one row of contacts in an rppd head (Rppd.c).

Meeting X, G3, G4, Y and VB1 cost capacitance on the signal nets (section 6). G3 was the dearest. In trial drawings measured with `signoff extract` and the wiring bench, its Metal5 along the array 3.1 um tall instead of 1.6 um added 3.1 fF for 0.88 ohm, the stack at the west end 5.8 um tall instead of 2.3 um 1.2 fF for 0.89 ohm, the Metal5 plate east of the VSS strap 0.9 fF for 0.39 ohm, and the middle line 1.5 um tall instead of 1 um 0.9 fF for 0.35 ohm. The capacitance-only rows at their binding corners are given in section 8.

## 5 Currents in the device strips

The generators draw each source and drain strip on Metal1 0.26 um wide. A strip between two fingers carries the current of both where its band collects it. The table gives that peak for each device at typ, as the schematic's device prints (`make devices`, with MHF carrying I3 + I5 and M1 and M4 from the first core's stage figures) and as the wiring check's operating point of the core extracted with resistance (the largest current of a strip's resistor in `signoff sim signoff/lna_core.toml wiring --corner typ` on 2026-12-22). MFB carries M1's current and MHD M4's. M3, MHD and MHF stay under 0.21 mA a strip, and the check prints only the worst place of each net, so the drains of M2 (RF_OUT, where M5's drains are worse) are not printed. The clamps carry no current when enabled.

| device | current (mA) | fingers | current in one strip, schematic (mA) | current in one strip, wiring check (mA) |
|---|---|---|---|---|
| M1 | 1.16 | 16 | 0.15 | 0.142 |
| MFB | 1.16 | 6 | 0.39 | 0.382 |
| M4 | 2.29 | 8 | 0.57 | 0.549 (drains), 0.545 (sources) |
| MHD | 2.29 | 32 | 0.14 | |
| M2 | 9.10 | 48 | 0.38 | 0.368 (sources) |
| M3 | 1.97 | 12 | 0.33 | |
| M5 | 7.62 | 24 | 0.64 | 0.619 (drains), 0.616 (sources) |
| MHF | 9.59 | 96 | 0.20 | |

The strips themselves lie inside the device cells, outside the house rule. The check reads each strip's current on the Via1 and Via2 pads that the layout script draws over it in the top cell, 0.21 um of Metal1 and 0.2 um to 0.29 um of Metal2, so every strip above 0.21 mA exceeds the rule there. These pads give the whole density figure of 3.09 (M5's drains, 2.93 on its sources), with M4 at 2.61, M2 at 1.84 and MFB at 1.80. The kit's M1.e rule keeps a pad on the 0.51 um strip pitch of a 4 um finger to 0.32 um. Metal2 along M5's strips, drawn by the generator, was tried and did not lower the figure (3.10), because the check still reads the Metal2 around the top cell's Via2 columns, while it added 14 fF to RF_OUT and to HF (doc/notes, via pads on the device strips). Two contact columns on each strip would allow pads that carry 0.66 mA at the cost of more diffusion on RF_OUT, HF and the array's nets, and were not tried.

The other worst places of this run's log above the rule are X (1.56, on the Via2 of R_L's X pad, where the check reads the head's contacts as cuts), HD (1.76, on the Metal1 of R_D's HD head) and VDD (1.12, two TopVia1 cuts at R_L's VDD head, which a wider stack beside them did not change). The first two come from the extra Via1 rows of the heads (doc/notes, head contacts read as via cuts). The second pass also listed the RF_OUT sheet between the array and M5 (1.50), R_S4's pads (1.49), the RF_OUT plate over M5 (1.09) and the array's HF lanes (1.06). They were not redrawn, and they were not listed again in this pass.

## 6 Main nets

The capacitances below are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets, from `signoff extract signoff/lna_core.toml` on this layout (2026-12-24). The second pass is given for comparison.

| net | capacitance (fF) | of which to VSS (fF) | second pass (fF) |
|---|---|---|---|
| RF_IN | 55.8 | 19.4 | 56.2 |
| G2 | 96.0 | 61.8 | 95.4 |
| RF_OUT | 99.0 | 41.3 | 98.2 |
| X | 32.8 | 10.0 | 28.4 |
| Y | 26.5 | 8.2 | 24.8 |
| G3 | 49.9 | 24.1 | 42.1 |
| G4 | 25.7 | 9.1 | 22.9 |
| S4 | 25.8 | 11.0 | 24.4 |
| HF | 201.2 | 19.0 | 201.1 |
| HD | 44.7 | 3.6 | 43.4 |
| P5 | 58.8 | 17.5 | 58.2 |
| VB1 | 85.1 | 72.7 | 84.1 |

The couplings that matter are given next.

| pair | capacitance (fF) | second pass (fF) | limit (fF) |
|---|---|---|---|
| G2 to RF_OUT | 4.58 | 4.60 | at most 5 |
| RF_IN to X | 14.7 | 14.1 | |
| G2 to RF_IN | 14.3 | 14.3 | |
| G2 to VBA | 7.7 | 7.7 | |
| S4 to Y | 8.3 | 8.0 | |
| RF_OUT to HF | 43.4 | 43.4 | |
| G2 to G3 | 2.16 | | |
| G3 to RF_OUT | 4.49 | | |

G3 gained 7.8 fF, 4.4 fF of it to VSS, most of it under the VSS strap, 1.0 fF to G2 where its Metal5 runs along the array's north G2 line, and 1.0 fF to RF_OUT under the middle sheet. X gained 4.4 fF on the taller drain bar and its stack, the wider lane and R_L's taller pad, 0.6 fF of it to RF_IN. G4, Y and VB1 gained 1 fF to 2 fF each on their wider stacks and runs, and G2 0.6 fF, to G3 along the north G2 line. C_A's four units hold about 45 fF of G2 and 22 fF of RF_IN before any wire, and the G2 to RF_IN figure is mostly the fringe between its plates, which lies in parallel with C_A. The extraction gives 923 fF of wiring capacitance. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 7 Adding a device

A device of the core is added to the schematic and then drawn in layout/lna_core.tcl in the section of its stage, where its terminals are joined to their neighbours with `rect`, `metals` (metals and via arrays over one box) and `vias`. The sizes come from the netlist through `fet`, `res` and `mim_array`, and `device` marks the device as drawn. `res` takes the height of the pads that reach outwards from each head (one for both heads, or one for each), which sets the width that the head's current meets on Metal2 and Metal3, and how far the head's Metal1 and its extra Via1 rows may reach (1.1 um unless given, 0 for none). A device that no section draws stops the script with 'NAME has no place in the floorplan'. A switch or inverter of the bias strip is one more name in the list of its group; its terminals rise on their own Metal4 lanes to the strip's lines, and the script stops when two lanes of different nets meet. A net new to the strip needs a place in `line_order`. A MIM array (an xschem bus instance such as XCA[3:0]) is placed by `mim_array` with its number of columns, and its top plate is reached by `mim_tab`.

## 8 Sign-off

DRC, LVS, the extraction, the fault and the rows of signoff/lna_core.toml come from `signoff run signoff/lna_core.toml` on this layout (2026-12-24). The rejection over mismatch at typ is that run's nc_extracted row, and the capacitance-only run of `make rc-record` gives the same samples (doc/rc-extracted.md, section 5). The wiring capacitance total was read on the third pass.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation (antennas and density not run) |
| LVS, Magic and netgen | match, with CLD and CLB |
| extraction | 923 fF of wiring capacitance (third pass) |
| rejection, 20 mismatch samples at typ, capacitance only | worst 17.1 dB, best 28.4 dB (limit at least 12 dB) |
| planted fault ca_tab_one_via | caught by wiring_rf_in_m2_gate (3.29 ohm against at most 1.5 ohm) |

The planted layout fault, tests/faults/ca_tab_one_via.patch, draws C_A's top-plate tab by hand with one TopVia1 cut instead of the array of 21 that `mim_tab` draws. The nets stay the same, and a copy of the layout with the patch applied passes DRC and LVS (`signoff run signoff/lna_core.toml --only drc,lvs` in that copy, second pass), so only the wiring check can catch it.

The capacitance-only rows of signoff/guava_front.toml that bound this layout were run with `signoff sim signoff/guava_front.toml ac --corner slow_hot,fast_hot -j 2`, `stab --corner slow_cold` and `ac --corner slow_cold` on the third pass with only the clamps placed and with its wiring, both on 2026-12-22, and by `signoff run signoff/guava_front.toml` after the driver change (M4 as eight 3 um fingers drawn 1.2 um further west, and the driver current raised from 1.56 mA to 2.29 mA at typ, doc/notes, gain and noise at typical transistors, 1.08 V, 85 C). The table gives them. Every row is met.

| row | corner | clamps placed (second-pass wiring) | third pass | driver change (this layout) | limit |
|---|---|---|---|---|---|
| S11 (dB) | slow_hot | -10.099 | -10.117 | -10.083 | at most -10 |
| gain at 1 GHz (dB) | fast_hot | 12.122 | 12.064 | 12.261 | at least 12 |
| flatness (dB) | slow_cold | 2.862 | 2.910 | 2.951 | at most 3 |
| mu | slow_cold | 1.0074 | 1.0072 | 1.0082 | at least 1 |

Of the 0.058 dB of gain lost at fast_hot, 0.041 dB came from the G3 wiring, measured before X was redrawn on a copy with G3 drawn as in the second pass (12.111 dB against 12.070 dB). On this layout `signoff run signoff/guava_front.toml` gives 0.719 uA of power-down current at fast_hot (at most 2 uA) and 82.1 ns for startup_en at slow_cold (at most 200 ns), but its power-down operating point is reached through ngspice's transient fallback (doc/notes, power-down operating point on the redrawn core). The record with both extractions is doc/rc-extracted.md (`make rc-record`, 2026-12-24, this layout). With resistance, NF lies 0.252 dB to 0.294 dB above the capacitance-only figure (0.256 dB to 0.300 dB on the third pass) and the gain 0.143 dB to 0.187 dB below it (0.128 dB to 0.167 dB). The flatness at slow_cold (3.086 dB) is lost with resistance, and the rejection without mismatch is 20.8 dB or more with resistance.
