# Wiring check of lna_core

## 1 Check

The bench wiring of signoff/lna_core.toml (benches/wiring.py) holds the drawn core to the wiring budgets and the current-density rule of the architecture (section 6.2). It runs at typ only, because the budgets are stated with the kit's typical extraction deck.

The bench reads build/layout/lna_core.gds from the directory in which it is started, so a planted layout fault is read from signoff's patched copy. The layout is flattened first, because the rppd marker that is drawn in the top cell must meet the poly of the generator's cell. Magic then extracts it with the kit's Magic deck and its resistance extraction (`extresist`, threshold 0), and every figure below comes from that resistor network.

Nets are named by connection, not by label. Starting from the labelled ports, each schematic device of build/netlist/lna_core.spice is matched to the drawn devices of its model and finger size whose nets agree with the nets already named, until every net has its drawn name. Dummies, whose terminals all lie on one net, match nothing. The drawn fingers of each device must add up to the schematic's, and the bench stops when they do not, when a net cannot be named, or when its device count differs from the sign-off's own extraction of the same layout.

## 2 Paths

Each figure is the resistance between two ends in the extracted network of one net, with all terminals of an end joined and every device and capacitor left out. A terminal is the node at which Magic's network meets a device (a finger's source, drain or gate, a resistor's end, a MIM plate), so the contacts of each finger lie in the figure in parallel. M2's gate end is the exception, as the budget asks: it is joined one resistor beyond each gate terminal, which leaves out each finger's own cut and ladder. A port is the node at its label. The table gives each path with its ends.

| figure | from | to | at most (ohm) |
|---|---|---|---|
| rf_in_m1_ohm | RF_IN port | M1's source terminals | 0.5 |
| rf_in_m2_gate_ohm | RF_IN port, then C_A's bottom plates | C_A's top plates, then M2's gate contacts (sum) | 1.5 |
| m2_source_ohm | M2's source terminals | VSS port | 0.2 |
| vdd_hf_ohm | VDD port, then MHF's drain terminals | MHF's source terminals, then M3's drains and M5's sources (sum) | 0.5 |
| vdd_hd_ohm | VDD port, then MHD's drain terminals | MHD's source terminals, then R_D's HD end (sum) | 0.5 |
| rf_out_ohm | M2's drains, M3's sources and M5's drains | RF_OUT port | 0.5 |
| rb_return_ohm | R_B's FB end, then MFB's source terminals | MFB's drain terminals, then VSS port (sum) | 2 |
| s4_ohm | M4's source terminals | R_S4's S4 end, and C_S4's top plate (the larger) | 2 |
| x_ohm | M1's drain terminals | R_L's X end, and C_X's top plate (the larger) | 5 |
| y_ohm | M4's drain terminals | R_D's Y end, and C_Y's top plate (the larger) | 5 |
| g3_ohm | C_Y's bottom plate | M3's gate terminals | 5 |
| g4_ohm | C_X's bottom plate | M4's gate terminals | 5 |
| p5_ohm | C_BP's top plate | M5's gate terminals | 5 |
| vb1_ohm | C_B1's top plates | M1's gate terminals | 5 |

The RF_OUT path ends at the port rather than at a collector, because a collector is a feature of one drawing and the port is where the mixer is connected. The six signal nodes are held between the device that drives each and the devices that take its signal current. The gate-bias resistors (10 kOhm to 20 kOhm), the SETTLE switches and the VB1 port feed those nodes at DC only, so the few tens of ohm ahead of them (a single cut stack on a resistor head of 0.5 um is about 50 ohm) stay below 0.5% of the feed and are not held to 5 ohm.

## 3 Current density

The current of every extracted resistor comes from an operating point at typ of the core extracted with resistance, under the schematic of lna_bias and the benches' fixture (benches/wiring.sp). Widths and cut counts come from the top cell of the GDS, so every shape drawn inside a generator's device cell is left out, among them the 0.16 um Metal1 strips, the contacts and the MIM plates. The shapes of each net are found by connectivity over Metal1 to TopMetal1 and their vias, and each connected piece belongs to the net whose extracted nodes it holds most often. Cuts closer than 0.5 um to each other form one array.

Magic's network gives node positions but no layer names, and one extracted resistor often spans a metal run and the cut arrays at its ends. Each resistor is therefore read on the pieces of its own net that it can contain, each piece taken to carry the resistor's whole current, and the largest ratio to the rule is kept:

- the metal that covers most of the likelier of its two L-shaped routes, at its narrowest width across the route, and any other metal that covers at least half of that length and alone would make up no more than twice the resistor's value;
- each cut array within 0.1 um of its span that alone would make up no more than twice what that metal leaves of its value, and for a resistor between two coincident nodes also the cut count that its value gives;
- between two wiring nodes, the cut arrays and inner metal pieces of the routes with the fewest hops between the pieces under the two nodes.

A resistor that lies on one metal, makes up most of its value there and spans no cut is taken no wider than its own value gives (sheet resistance times length over resistance, never under the layer's minimum width), because a wide sheet is split into parallel resistors. Every reading is conservative where the drawing leaves a choice, for example where two metals of a net are stacked or where two routes have the same number of hops. The bench prints the worst ratio as density_ratio and writes the worst place of each net into its log (command.log in the run folder), with the net, layer, width or cut count, current and position in um.

The check leaves out the currents of any other operating point (power-down, start-up, the RF swing and the transients of SETTLE), the current in the device cells, the spreading of current inside a cut array, and metal that a lumped resistor crosses away from both its routes and its hops. Resistors that cannot reach 5% of the rule at the narrowest Metal1 are not read.

## 4 Figures on the first core

The figures below come from `signoff sim signoff/lna_core.toml wiring --corner typ` on 2026-12-22 on the first drawn core, extracted with resistance. At that time x_ohm to vb1_ohm were read as the worst pair of devices on each net, the DC bias feeds included, which section 2 now leaves out. The figures of the present core are given in doc/floorplan.md, section 4. A copy of its GDS with every inner label removed, run by hand through the same script, gave the same path figures and the same worst ratio, so the nets are named by connection. The worst places of Y and HD moved on that copy, because Magic splits the network at other nodes without the labels.

| figure | first core (ohm) | at most (ohm) | parts (ohm) |
|---|---|---|---|
| rf_in_m1_ohm | 0.340 | 0.5 | |
| rf_in_m2_gate_ohm | 52.9 | 1.5 | 20.4 to C_A, 32.5 to M2's gate contacts |
| m2_source_ohm | 1.93 | 0.2 | |
| vdd_hf_ohm | 19.4 | 0.5 | 8.79 to MHF, 10.6 to M3 and M5 |
| vdd_hd_ohm | 28.0 | 0.5 | 13.7 to MHD, 14.3 to R_D |
| rf_out_ohm | 12.8 | 0.5 | |
| rb_return_ohm | 107 | 2 | 102 to MFB, 4.91 to the VSS port |
| s4_ohm | 5.60 | 2 | 5.22 to R_S4, 5.60 to C_S4 |
| x_ohm | 44.3 | 5 | M1 to R_L |
| y_ohm | 46.4 | 5 | M4 to R_D |
| g3_ohm | 75.1 | 5 | C_Y to R_GY |
| g4_ohm | 86.2 | 5 | M4 to R_GX |
| p5_ohm | 121 | 5 | M5 to R_FP |
| vb1_ohm | 111 | 5 | C_B1 to M1 |

The worst current density is 9.64 times the rule, on a Via3 array of 4 cuts in HF at x 211.9 um, y -16.9 um, which carries 7.71 mA of MHF's current. The worst place of the other nets is given next.

| net | ratio to the rule | place |
|---|---|---|
| HF | 9.64 | Via3, 4 cuts, 7.71 mA, x 211.9 y -16.9 |
| RF_OUT | 8.34 | Via3, 2 cuts at the array's collector, 3.33 mA, x 201.7 y -0.25 |
| Y | 6.60 | Via3, 1 cut, 1.32 mA, x 55.5 y -9.3 |
| VDD | 4.97 | Metal3 track 2 um wide, 9.91 mA, x 302.7 to 306.0, y -28.5 |
| VSS | 4.77 | Metal3 track 2 um wide at the port, 9.54 mA, x 359.7 to 360.9, y -6.0 to -5.0 |
| FB, X | 4.38 | Via3, 1 cut, 0.877 mA |
| S4 | 3.30 | Metal2 0.4 um wide, 1.32 mA |
| HD | 1.65 | Via3, 4 cuts, 1.32 mA |
| RF_IN | 1.10 | Via3, 4 cuts, 0.877 mA |

Only rf_in_m1_ohm meets its budget on this core, and every other row misses. The design review gives round figures for comparable paths of this core (about 49 ohm through C_A, 94 ohm in R_B's return, 5.9 ohm from the VDD pin to MHF and 4.3 ohm from the array to the VSS pin) without defining their end points, so they need not agree with the figures here.
