# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and the script stops when a device of the netlist has no place in the floorplan. Each stage is a cluster with its own passives, wired locally in signal order. There is no channel of global tracks and no router. The core measures 186 um by 150 um, and LVS gives its area as 27,834 um². The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`, with the regions framed from a file that the layout script writes beside the GDS.

The device rows lie in the middle of the core. The input stage, the M2/M3 array and the follower supply stand west to east, and C_A and C_B1 lie under them. The driver with its capacitors stands over the input and the array, C_BP over the follower, and the switches and bias resistors along the north edge. The regions are listed below in the script's coordinates, where the core spans x from -4 um to 182 um and y from -64.8 um to 85.7 um.

| region | contents | x (um) | y (um) | size (um) |
|---|---|---|---|---|
| input | M1 in a p+ ring, R_B and MFB beside it | 0 to 19.4 | 2.0 to 11.6 | 19 x 10 |
| coupling | C_A, 2 x 2 units on one bottom plate | 0 to 59.8 | -64.8 to -5.0 | 60 x 60 |
| auxiliary and combiner | M2/M3 array in a p+ ring | 23.7 to 52.5 | -0.1 to 15.3 | 29 x 15 |
| G2 switches | SA, SAP in their own n-well, R_GA | 23.5 to 52.1 | 15.5 to 21.6 | 29 x 6 |
| follower supply | M5 and MHF in one n-well with an n+ tap ring | 54.0 to 90.0 | -1.0 to 16.3 | 36 x 17 |
| driver | R_L, M4, R_S4, R_D, MHD in its n-well, with C_X, C_S4 and C_Y above | 0 to 73.6 | 22.6 to 66.7 | 74 x 44 |
| decoupling | C_B1, 4 x 2 units | 64.0 to 182.0 | -63.8 to -5.0 | 118 x 59 |
| decoupling | C_BP, 2 x 1 units | 75.6 to 134.4 | 35.5 to 64.7 | 59 x 29 |
| bias | inverters, SX, SXP, SY, SP, SPP, R_GX, R_GY, R_FP and the strip's lines | -4.0 to 66.6 | 66.9 to 85.7 | 71 x 19 |

C_A lies under M1 and the west part of the array. Its top plate reaches M1's source plate on a TopMetal1 tab 8.5 um wide, and its bottom plate rises on Metal5 under the array's south G2 line. C_X, C_S4 and C_Y stand over M4 with their top-plate tabs towards it, so X, G4, S4 and Y run a few um each. G3 runs on Metal5 from C_Y down the east side of the driver and along the north side of the array to the array's west end (about 65 um, the longest signal net).

VDD and VSS run on TopMetal1. The VSS strap covers the input and the array (y 2.2 to 21.0) and reaches C_B1's bottom plate along the south edge east of the array. The VDD strap covers MHF (x 64.2 to 90.0) and the driver's device row (y 22.6 to 29.9). Each stage reaches its strap through via stacks of Via1 to TopVia1. A p+ ring (VSS) surrounds M1 and the array, a p+ strip ties the driver's substrate, and the bias strip has its own p+ and n+ strips. VSS is the one net that taps the substrate.

## 2 Ports

Every port is labelled on metal in the top cell. The bias and control ports end on the west edge on the bias strip's lines, and lines of Metal2 down the west side bring VB1, EN, VBA, SETTLE and SETTLEB to the input and the G2 switches.

| port | place | layer |
|---|---|---|
| RF_IN | west edge, on the lead of M1's source plate | Metal5 (Metal2 to Metal5) |
| RF_OUT | TopMetal1 pad over M5, between the VSS and VDD straps | TopMetal1 |
| VSS | VSS strap over the array's north edge | TopMetal1 |
| VDD | VDD strap over MHF | TopMetal1 |
| EN, SETTLE, VB1, VBA, VBD, VBF, VBP | west edge, bias strip | Metal3 |

RF_OUT is a pad inside the core, not a lead to an edge, because the driver and C_BP stand north of the follower and C_B1 south of it.

## 3 M2/M3 array

M2 and M3 are one array of equal 4 um fingers in two rows, the north row a mirror of the south row. Each row reads, west to east, dummy, 6 M2, 3 M3, 12 M2, 3 M3, 6 M2, dummy. The pattern is symmetric about the centre of each row and of the array, and the second M3 island of each row is mirrored, so M3 has as many fingers with the source on the west as on the east. M2 takes 48 fingers against 12 of M3 (4:1, the ratio of the cancellation). Every M2 island ends in VSS on both sides. Each dummy has its gate, source and drain on VSS, and LVS drops it.

From each row's outer edge inwards lie the G2 line (Metal2 and Metal3 over the M2 islands' gate straps), the VSS band (Metal3 to Metal5 over the M2 islands, with TopVia1 to the strap), the HF band (M3 islands, on Metal3 and a Metal4 lane along the row) and the RF_OUT band. The RF_OUT bands of both rows and the gap between them form one sheet on Metal3 and Metal4, which leaves east to M5. M3's gates face the middle and meet on a Metal2 line that leaves past the west end. G2 is collected on the outer edges and RF_OUT in the middle, with the VSS bands between them in every row. The south G2 line is fed along its length from C_A's bottom plate (53 Via3 and 53 Via4 cuts). The north line is fed from both ends, on Metal3 and Metal4 at the west end and on Metal2 at the east end, where RF_OUT and HF cross it on Metal4.

## 4 Budgeted paths

The table gives how each path of the wiring budget is drawn. Cut counts were taken from the GDS.

| path | drawn as |
|---|---|
| RF_IN port to M1's sources | Via1 along 9 source strips (99 cuts) onto a plate of Metal2 to Metal5 over M1, 348 cuts of each of Via2 to Via4, a lead 5.7 um long and 4.9 um wide to the west edge |
| RF_IN to C_A's top plate | M1's Metal5 plate continued 8.5 um wide to a TopMetal1 tab, 21 TopVia1 cuts |
| C_A's bottom plate to M2's gates | Metal5 26 um wide from the plate to the south G2 line, 53 Via4 and 53 Via3 cuts, 25 Via2 cuts per G2 line, west feed of Metal3 and Metal4 1.5 um wide (90 Via3), east feed of Metal2 1.5 um wide |
| M2's sources to the VSS port | Via1 and Via2 along the source strips under the VSS bands (256 and 220 cuts), 186 Via3 and 186 Via4 cuts, 56 TopVia1 cuts into the strap |
| VDD port to HF through MHF | MHF's source band on Metal3 to Metal5 over the middle of both rows, 200 Via2, 780 Via3, 780 Via4 and 132 TopVia1 cuts; HF on Metal3 to Metal5 plates 2.6 um wide along the outer half of each row |
| VDD port to HD through MHD | MHD's source band on Metal3 to TopMetal1, 85 Via2, 175 Via3 and 30 TopVia1 cuts; HD on Metal3 and Metal4 1.5 um wide to R_D (25 Via3) |
| M2's drains, M3 and M5 to the RF_OUT collector | RF_OUT sheet of Metal3 and Metal4 4.6 um tall over the array (96 Via2, 484 Via3) and 6.2 um tall over M5 (48 Via2, 195 Via3) |
| R_B through MFB to VSS | R_B's head on a Metal3 bridge to MFB's drain band, MFB's source band on Metal3 to TopMetal1 (16 Via2, 56 Via3, 9 TopVia1) |
| M4's sources to R_S4 and C_S4 | Metal4 plate over M4's source band (28 Via3) and R_S4's head (9 Via3), C_S4's tab with 9 TopVia1 and 32 Via4 cuts straight above M4 |
| X, Y, G3, G4, P5, VB1 | X on a 1.5 um Metal4 lane from M1's drain bar to C_X (6 Via3, 24 Via4, 9 TopVia1); Y on 1 um Metal4 (16 Via3, 16 Via4); G3 on Metal5 2 um wide (8 Via2); G4 on Metal5 from C_X to M4's gate (4 cuts of each of Via2 to Via4); P5 on Metal4 2 um wide from C_BP's tab (9 TopVia1, 64 Via4) to a stack of 20 Via2 and 20 Via3 at M5; VB1 on Metal2 1 um wide to C_B1 (8 TopVia1) |

`make straps` solves two of these paths on the drawn metal with layout/strap_resistance.py, which leaves out the diffusion contacts and the Metal1 strips. It gives 0.190 ohm from the west edge to M1's source strips (budget 0.5 ohm) and 0.270 ohm from M2's source strips to the VSS port (budget 0.2 ohm). The via cuts alone come to 0.21 ohm of the latter, so that path misses its budget with this array's footprint.

The resistance of every budgeted path comes from the project's wiring check, a command bench `wiring` in signoff/lna_core.toml, which has not yet been run on this layout. Its figures go in the table below.

| path | budget (ohm) | wiring check (ohm) |
|---|---|---|
| RF_IN port to M1's sources | 0.5 | not yet run |
| RF_IN port through C_A to M2's gate contacts | 1.5 | not yet run |
| M2's sources to the VSS port | 0.2 | not yet run |
| VDD port to HF through MHF | 0.5 | not yet run |
| VDD port to HD through MHD | 0.5 | not yet run |
| M2's drains, M3 and M5 to the RF_OUT collector | 0.5 | not yet run |
| R_B through MFB to VSS | 2 | not yet run |
| M4's sources to R_S4 and C_S4 | 2 | not yet run |
| X, Y, G3, G4, P5, VB1 | 5 each | not yet run |

## 5 Currents in the device strips

The generators draw each source and drain strip on Metal1 0.26 um wide. A strip between two fingers carries the current of both where its band collects it. The table gives that peak for each device at typ. The currents of M2, M3 and M5 are the ac bench's device prints on the schematic (`make devices`), MHF carries I3 + I5, and the currents of M1 and M4, which the bench does not print, are the stage figures recorded for the first core (1.16 mA and 1.56 mA), not rerun here. MFB carries M1's current and MHD M4's. These strips lie inside the device cells, outside the house rule for wiring.

| device | current (mA) | fingers | current in one strip (mA) | density (mA/um) |
|---|---|---|---|---|
| M1 | 1.16 | 16 | 0.15 | 0.56 |
| MFB | 1.16 | 6 | 0.39 | 1.5 |
| M4 | 1.56 | 6 | 0.52 | 2.0 |
| MHD | 1.56 | 32 | 0.10 | 0.38 |
| M2 | 9.10 | 48 | 0.38 | 1.5 |
| M3 | 1.97 | 12 | 0.33 | 1.3 |
| M5 | 7.62 | 24 | 0.64 | 2.4 |
| MHF | 9.59 | 96 | 0.20 | 0.77 |

## 6 Main nets

The capacitances below are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets, from `signoff extract signoff/lna_core.toml` on this layout. The first core's figures are given for comparison.

| net | capacitance (fF) | of which to VSS (fF) | first core (fF) |
|---|---|---|---|
| RF_IN | 56.3 | 19.7 | 64.7 |
| G2 | 94.0 | 61.9 | 89.4 |
| RF_OUT | 97.6 | 41.6 | 86.4 |
| X | 27.3 | 6.7 | 28.6 |
| Y | 22.5 | 6.2 | 23.7 |
| G3 | 41.8 | 20.1 | 33.1 |
| G4 | 22.8 | 8.0 | 27.6 |
| S4 | 22.4 | 10.1 | 22.3 |
| HF | 200.3 | 19.6 | 153.5 |
| HD | 42.3 | 2.0 | 44.1 |
| P5 | 53.4 | 15.6 | 78.6 |

The couplings that matter are given next.

| pair | capacitance (fF) | first core (fF) | limit (fF) |
|---|---|---|---|
| G2 to RF_OUT | 4.60 | 3.7 | at most 5 |
| RF_IN to X | 14.0 | 14.9 | |
| G2 to RF_IN | 14.3 | 12.8 | |
| G2 to VBA | 7.7 | 13.5 | |
| S4 to Y | 7.2 | 6.0 | |
| RF_OUT to HF | 43.4 | | |

C_A's four units hold about 45 fF of G2 and 22 fF of RF_IN before any wire, and the G2 to RF_IN figure is mostly the fringe between its plates, which lies in parallel with C_A. G3 carries its long run from C_Y. HF and RF_OUT gained on the wide plates of the follower, whose RF_OUT and HF bands lie side by side. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 7 Adding a device

A device of the core is added to the schematic and then drawn in layout/lna_core.tcl in the section of its stage, where its terminals are joined to their neighbours with `rect`, `metals` (metals and via arrays over one box) and `vias`. The sizes come from the netlist through `fet`, `res` and `mim_array`, and `device` marks the device as drawn. A device that no section draws stops the script with 'NAME has no place in the floorplan'. A switch or inverter of the bias strip is one more name in the list of its group; its terminals rise on their own Metal4 lanes to the strip's lines, and the script stops when two lanes of different nets meet. A net new to the strip needs a place in `line_order`. A MIM array (an xschem bus instance such as XCA[3:0]) is placed by `mim_array` with its number of columns, and its top plate is reached by `mim_tab`.

## 8 Sign-off

DRC, LVS and the extraction come from `signoff run signoff/lna_core.toml --only drc,lvs,pex` on this layout, and the rejection rows from `signoff sim signoff/lna_core.toml nc --corner typ` and `--corner x_ff_cold_wcs,x_ff_hot_wcs --samples 0`.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation (antennas and density not run) |
| LVS, Magic and netgen | match |
| extraction | 873 fF of wiring capacitance |
| nc_extracted, 20 mismatch samples at typ | worst 17.9 dB, best 29.9 dB (limit at least 12 dB), met |
| nc_crossing, no mismatch | 22.8 dB at ff, 1.32 V, -40 C, wcs and 23.0 dB at ff, 1.32 V, 85 C, wcs, met |

The planted layout fault tests/faults/array_g2_via.patch was written against the first core's script and no longer applies to this one.
