# guava-front

guava-front is a wideband, inductorless, noise-cancelling low-noise amplifier hard macro in IHP SG13G2 for a sub-3 GHz receiver. It is built only with sg13_lv devices. A common-gate input stage sets the 50 ohm match, a common-source auxiliary stage senses the same input, and a source-follower combiner subtracts the two paths so that the channel noise of the common-gate device cancels at the output. An inverting driver between the common-gate drain and the follower gate gives the two signals the same sign, and its capacitor-bypassed source resistor lifts its gain above 3 GHz against the pole at the common-gate drain. A constant-gm bias with start-up feeds every stage and powers the macro down from EN. A synchronous sequencer, guava_seq, raises READY a fixed number of 50 MHz periods after EN and holds the coupled gates on their bias lines while they settle.

The macro drives the mixer, which is modelled as 1 kOhm of rppd in parallel with 0.5 pF of cap_cmim. Gain is 2 Vout/Vs from a 50 ohm source into that load.

```
 board C_C              +------------------+    X    +---------------------+    Y    +----------------+
 RS --||-- RF_IN ---+-->| input (CG)       |-------->| driver (CS, inv)    |-------->| combiner (SF)  |--+--> RF_OUT
                    |   | M1, R_L, R_B     |   C_X   | M4, R_D, R_S4||C_S4 |   C_Y   | M3, M5         |  |
                    |   +------------------+         +---------------------+         +-------^--------+  mixer model
                    |   +------------------+                                                 |
                    +C_A| auxiliary (CS)   |-------- drain on the follower source -----------+
                        | M2, R_GA         |
                        +------------------+
 EN -------+--> lna_bias: constant-gm reference, start-up, replicas, VBP loop --> VB1 VBA VBD VBF VBP
 CLK, RST_N --> guava_seq --> READY, SETTLE (bypasses R_GA, R_GX, R_GY and the VBP filter)
```

## 1 Ports

The macro guava_front has these ports.

| port | direction | description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and return |
| RF_IN | input | 50 ohm RF input, biased inside at 0.27 V to 0.50 V over the corners (0.38 V at typ), so it needs a board coupling capacitor C_C of 100 pF to 300 pF (the benches use 100 pF) |
| RF_OUT | output | drives the mixer input, DC level 0.36 V to 0.63 V over the corners (0.49 V at typ) |
| EN | input | CMOS level, high enables the amplifier, low powers it down |
| SETTLE | input | from guava_seq through a kit buffer, high closes the gate-bias bypass switches |

The sequencer guava_seq is synthesisable SystemVerilog and is placed beside the macro.

| port | direction | description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asynchronous reset, active low, held low until VDD reaches 1.08 V |
| en | input | the EN pin, asynchronous to clk |
| ready | output | registered, high WAKE_CYCLES (10) periods after en is synchronised |
| settle | output | registered, high while en is low and for SETTLE_CYCLES (6) periods after en is synchronised |

## 2 Results

The table gives each row of the specification with its value at every corner. lna_core is drawn and extracted, and lna_bias stays schematic, so "extracted" below means the extracted core under the schematic bias. The sign-off extracts capacitance only, and the same benches with resistance extracted as well are given after the table. The figures come from `signoff run signoff/guava_front.toml` and `signoff run signoff/lna_core.toml` on 2026-12-24 with the committed cells and layout, the same runs that `make test` makes. The datasheet, doc/datasheet.md, gives the same figures with the curves.

| row | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| gain at 1 GHz (dB) | >= 12 | 13.09 | 12.65 | 13.24 | 12.92 | 12.26 | met, extracted |
| flatness 0.3 GHz to 2.5 GHz (dB) | <= 3 | 2.12 | 2.49 | 2.95 | 1.88 | 1.56 | met, extracted |
| S11 0.3 GHz to 2.5 GHz (dB) | <= -10 | -10.51 | -10.08 | -10.96 | -10.78 | -10.09 | met, extracted |
| NF 0.5 GHz to 2.5 GHz (dB) | <= 4.5 | 3.81 | 4.58 | 3.57 | 3.26 | 4.24 | missed at slow_hot, extracted, pending |
| NF at typ, stretch (dB) | <= 3.5 | 3.81 | | | | | missed, extracted |
| stability factor mu, 10 MHz to 20 GHz | >= 1 | 1.019 | 1.010 | 1.008 | 1.028 | 1.038 | met, extracted |
| power at typ (mW) | <= 18 | 17.84 | | | | | met, extracted |
| READY after EN (ns) | <= 300 | 220.4 | 220.4 | 220.4 | 220.3 | 220.4 | met, extracted |
| gain error at READY (dB) | <= 1 | 0.01 | 0.01 | 0.30 | 0.01 | 0.00 | met, extracted |
| gain after wake-up, whole circuit (dB) | >= 12 | 13.08 | 12.64 | 13.23 | 12.92 | 12.26 | met, extracted |
| power-down current at fast_hot (uA) | <= 2 | | | | | 0.72 | met, extracted |
| start-up after a supply ramp (ns) | <= 200 | 26.8 | 46.7 | 67.5 | 9.8 | 4.8 | met, extracted |
| rejection at 1 GHz, 20 mismatch samples at typ (dB) | >= 12 | 17.1 (worst sample) | | | | | met, extracted |
| model gain against transistors at 1 GHz (dB) | <= 0.5 | 0.007 | 0.009 | 0.007 | 0.013 | 0.011 | met, model against extracted |
| model IIP3 at 1 GHz, stretch (dBm) | >= -5 | -0.95 | -3.37 | -3.43 | -0.10 | -0.41 | met, model |
| sequencer bench failures | 0 | 0 | | | | | met, Icarus |
| unknown outputs after reset | 0 | 0 | | | | | met, Icarus |
| flow routing and DRC violations | 0 | 0 | | | | | met, OpenROAD flow |
| flow worst slack at the slow and fast corners, 5% derate (ns) | >= 0 | 0.395 and 0.101 | | | | | met, OpenROAD flow |

The noise figure at slow_hot peaks at 2.5 GHz. It trades against S11 at the same corner through the input resistance and M2's gate capacitance, and the records of ten attempts are in doc/notes (input match against noise).

The project's own rows, from the same runs, are met at every corner. With EN rising from power-down and VDD up, the supply current reaches 90% of its enabled value 26.3 ns to 82.1 ns after EN (startup_en), and the planted fault that removes the start-up device fails that row. With EN 0.5 ns after a clock edge READY rises after 239.4 ns at typ, and with the largest allowed board capacitor (300 pF) the gain error at READY is at most 0.53 dB (slow_cold). The VBP replica loop, broken at its amplifier input, has a phase margin of 88.6 to 94.0 degrees and a DC gain of 48.9 dB to 74.4 dB. The model's gain is also held at 12 dB or more at 1 GHz (12.27 dB to 13.24 dB) and within 0.5 dB of the transistors at 0.3 GHz (at most 0.10 dB) and at 2.5 GHz (at most 0.30 dB), and guava_seq around the model with each corner's fitted parameters raises READY after 220.5 ns with a gain error of at most 0.020 dB.

The drawn core has its own configuration, signoff/lna_core.toml, of kind analog: DRC and LVS of the layout, the wiring bench, the rejection over 20 mismatch samples at typ on the extracted core (nc_extracted, worst sample 17.1 dB), the rejection at the two crossings of fast transistors with slow passives (nc_crossing, 16.5 dB and 19.5 dB), the gain and noise figure at typical transistors and passives, 1.08 V and 85 C (gain_tt_hot_lv and nf_tt_hot_lv, 12.16 dB and 4.48 dB), and the planted layout fault. lna_core is drawn by stage, each stage a cluster with its own passives and local wiring, with VDD and VSS on TopMetal1 straps over the stages, and measures about 188 um by 152 um (doc/floorplan.md, doc/lna_core_layout.png). The planted layout fault, C_A's top-plate tab on one TopVia1 cut, passes DRC and LVS and is caught by the wiring row wiring_rf_in_m2_gate (3.29 ohm against 1.5 ohm).

The wiring bench (doc/wiring.md) reads each budgeted path from Magic's resistance extraction of the drawn core with the kit's deck, and the worst ratio of DC current to the house rule from an operating point of the same network. The table gives its figures from `signoff run signoff/lna_core.toml` on 2026-12-24, at typ.

| path | at most (ohm) | drawn core (ohm) | status |
|---|---|---|---|
| RF_IN port to M1's sources | 0.5 | 0.391 | met |
| RF_IN port through C_A to M2's gate contacts | 1.5 | 1.169 | met |
| M2's sources to the VSS port | 0.2 | 0.318 | missed, pending |
| VDD port through MHF to M3 and M5 | 0.5 | 0.727 | missed, pending |
| VDD port through MHD to R_D | 0.5 | 2.24 | missed, pending |
| M2, M3 and M5 to the RF_OUT port | 0.5 | 0.415 | met |
| R_B through MFB to the VSS port | 2 | 8.33 | missed, pending |
| M4's sources to R_S4 and C_S4 | 2 | 3.98 | missed, pending |
| X, Y, G3, G4, P5, VB1 | 5 | 4.92, 4.59, 4.91, 3.30, 4.88, 4.60 | met |
| worst DC current against the house rule | 1 | 3.09 | missed, pending |

The five paths that miss are held by the devices' own strips and resistor heads, which alone come to 0.16 ohm, 0.58 ohm, 1.28 ohm, 6.2 ohm and 2.2 ohm of them (doc/floorplan.md, section 4, the last read with M4's earlier six 4 um fingers), and the density reading is on the via pads of M5's strips. The first drawn core, with one device row over a channel of 22 tracks, had 52.9 ohm through C_A and 107 ohm in R_B's return.

With resistance extracted as well (`make rc-record`, doc/rc-extracted.md, 2026-12-24), the gain falls by 0.14 dB to 0.19 dB, the NF rises by 0.25 dB to 0.29 dB, the rejection without mismatch stays at 20.8 dB or more, and the worst of 20 mismatch samples at typ is 18.0 dB. The flatness at slow_cold (3.09 dB) then misses, and the NF target of 0.15 dB is missed. On the layout before the driver change, about 5% of the output noise at typ lay in the extracted wire resistors (doc/notes, wiring noise of the redrawn core with resistance extracted). These figures stand in the pending list. The first drawn core had given NF 5.8 dB to 7.6 dB and gain 10.9 dB to 11.7 dB on the same record.

The noise cancellation is shown by the nc bench. Without mismatch, a current across the common-gate channel reaches the output 25.9 dB weaker at typ than the same current injected into RF_IN at 1 GHz (20.0 dB to 32.6 dB over the five corners, extracted, `make rc-record`), and 12.7 dB to 18.0 dB weaker at 2.5 GHz.

The short benches were also run once at twelve crossings of the specification's ranges that the five corners miss (`make crossings`, doc/crossings.md, extracted, capacitance only): slow and fast transistors against the other passives, slow and cold at high supply, fast and hot and fast and cold at low supply, slow and hot at high supply, and typical transistors and passives at each end of the supply and temperature ranges. The rejection stays at 16.5 dB or more there. The gain at the hot, low-supply crossings with fast passives (11.46 dB at ss and 11.57 dB at ff), the noise figure at ss there (4.84 dB), and S11 (-9.86 dB) at ff, 1.32 V, 85 C with slow passives miss the specification's limits and stand in the pending list. Typical transistors and passives at 1.08 V and 85 C give 12.16 dB and 4.48 dB, and that corner is held in signoff/lna_core.toml.

The real-number model guava_front_rnm takes its parameters from transistor runs of the extracted core at each corner and agrees with the transistor gain at 1 GHz within 0.013 dB. It wakes on its own with a quiet input at the corner's transistor wake-up time, and its couplings block DC as the circuit's capacitors do. Its IIP3 (-3.43 dBm to -0.10 dBm) comes from the square and cubic terms of each stage's curve, the curvature of the input current, M2's current as a function of its gate and RF_OUT, and the output's own curvature. It lies within 1 dB of the transistor two-tone record at every corner (-4.26 dBm to 0.63 dBm, `make linearity`, doc/plots/linearity.md), 0.89 dB above it at slow_hot and 0.73 dB below it at fast_cold, and the transistor figure is the one to plan with. The planted driver-load slip (R_D 2.45 um long instead of 3.45 um) fails the gain row on the transistors and the model's gain row model_gain_1ghz.

The sequencer's self-checking bench counts its checks by events: every EN and rst_n edge, every expected READY and SETTLE edge and each timing window, 323 checks with no failure, and an unexpected output edge fails it. The planted synchroniser slip (its flops cleared by rst_n alone) fails it. The reset test finds no unknown output in 30 reset cases. In 18 of them rst_n falls after time zero, with en at 0, 1 or unknown or mid-count, and in 12 en (0 or unknown) and rst_n (high, falling at 2 ns, or low) are set by their declarations with no edge at time zero, with the clock running, stopped or unknown. The stock OpenROAD flow routes guava_seq with no violation and with 0.395 ns and 0.101 ns of hold slack at the slow and fast corners under a 5% derate. Its KLayout DRC also lists 13 items of a named list of chip-level density rules, printed apart as flow.drc_density_items, which the chip's fill must meet.

With EN low, every node of lna_core and lna_bias has a DC path to a rail through small clamps (CLD, CLB, MZO, MZD, MZB), and the power-down current at fast_hot is 0.72 uA. The startup_en bench runs without a shunt. Its power-down operating point converges on its own on the schematic and at the twelve crossings, but at slow_cold on the drawn core ngspice still reaches it through its transient fallback, which stands in the pending list.

Every open item, with its reason, is listed in `signoff/pending`.

Known issues, for what the sign-off command does not show: none is missed now. The kit's KLayout deck, which the sign-off runs for DRC, writes the wide-line space rules (M1.e, M2.e to M5.e: 0.22 um and 0.24 um beside a line wider than 0.3 um and 0.39 um over a run of more than 1.0 um; M1.f, M2.f to M5.f: 0.6 um beside a line wider than 10 um over more than 10 um) as a shielded separation of the metal against its own wide part; on two test lines 0.21 um apart over 5 um that form reports the pair when one line is 0.2 um wide, but not when both are 1 um wide. On build/layout/lna_core.gds the same separation with shielding off, run in KLayout's Python on 2026-12-24 outside CI, finds no pair under these rules on Metal1 to Metal5 (doc/notes, space beside wide Metal2 and Metal3 lines). A change to the layout needs that reading again.

## 3 Tools

The project needs the installed sign-off command `signoff`, which judges every row, the drawn core's DRC and LVS, and the planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. The benches run in ngspice 45 with the kit's models, the cells are netlisted by xschem with the kit's xschemrc, the core is drawn by Magic with the kit's device generators, and the sequencer runs in Icarus Verilog through ngspice's d_cosim. A Python with the klayout module (`$PYTHON_EXE`, else `python3`) adds the resistor blocking layer to the GDS and draws the layout picture. The real-number model and the sequencer benches run in Icarus Verilog, and the sequencer goes through the stock OpenROAD flow under `$FLOW_HOME` (Yosys, OpenROAD and KLayout). The datasheet curves need matplotlib, which `make plots` installs from PyPI into a virtual environment under build/. The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`.

## 4 Build and test

`make` netlists the xschem cells into `build/netlist/` and compiles the sequencer image for d_cosim, and `make layout` draws lna_core into `build/layout/`. The test command is

```
make test
```

It runs the known-answer tests of the bench measurements (`tests/run_measures.py`, `tests/run_loop_break.py`, `tests/run_wake.py`), of the model bench's fits and tone measurements (`tests/run_model.py`), of the sequencer benches and the flow report reader (`tests/run_seq.py`, `tests/run_flow.py`), of the two-tone measurement (`tests/run_linearity.py`) of the wiring check (`tests/run_wiring.py`) and of the resistance record's readers (`tests/run_rc_record.py`), draws the core, and then runs `signoff run signoff/lna_core.toml` (DRC, LVS, extraction, the wiring bench with its path resistances and current density, the rejection over mismatch on the extracted core, the crossing rows and the layout fault) and `signoff run signoff/guava_front.toml` (every row at every corner with the extracted core, the model bench, the sequencer benches and flow, and the start-up, driver-load and synchroniser faults). CI runs `.ci/run`, which prints the pending list and calls the same command. A clean run of `.ci/run` on 2026-12-24, in a clone with an empty HOME, took 34 min 57 s on 8 cores, above the 30 minutes that the project aims at; its CPU time was not measured. The clean run of 2026-12-22, on the layout before the wide-line spacing, took 15 min 18 s and 55 min of CPU, above the 50 minutes of CPU that the project aims at, so a 2-core machine needs about 28 minutes. On 2026-12-24 the wiring bench alone took 42 s before the run and 38 s after it; the slower run is thought to come from slower parallel simulation on the machine that day, which was not measured. An earlier run on the same machine spent about 27 min of CPU in the wake transients on the extracted core, about 14 min in the model bench with the fault aimed at it, about 6 min in the model's known-answer tests and about 1 min in the sequencer flow.

Several targets stay outside the test. `make rc-record` runs ac, noise, nc and stab at the five corners, and nc over 20 mismatch samples at typ, on the core extracted with resistance beside the capacitance-only extraction, and rewrites `doc/rc-extracted.md` (about 5 minutes). `make crossings` runs the short benches at twelve crossings of the specification's ranges and rewrites `doc/crossings.md`. `make devices` prints the device currents of the headroom table from the schematic. `make layout-png` redraws `doc/lna_core_layout.png`. `make plots` reruns the benches with curve output and redraws the datasheet's pictures in `doc/plots/` (about 3 minutes), and `make linearity` runs the two-tone transistor run at the five corners, two at a time, and rewrites `doc/plots/linearity.md` (about 13 minutes). `make seq-bench` and `make seq-flow` run the sequencer benches and the flow into build/.

## 5 Contents

The table lists where each part lies.

| path | content |
|---|---|
| `cells/lna_core` | xschem leaf cell of the input, driver, auxiliary and combiner stages |
| `cells/lna_bias` | xschem leaf cell of the constant-gm bias, start-up, replicas and VBP loop |
| `netlist/guava_front.spice` | hand-written top level over the two cells |
| `layout/` | Magic script of lna_core, the GDS post-step and the picture script |
| `rtl/guava_seq.sv` | wake-up sequencer |
| `rtl/model/` | real-number model guava_front_rnm, its tone and quiet-input testbenches and its description |
| `rtl/tb/` | sequencer testbenches (self-checking, reset, READY against the model) and their runner |
| `flow/` | stock OpenROAD flow script of guava_seq, its configuration, constraints and report reader |
| `tools/` | datasheet curves and the linearity record |
| `benches/` | ngspice benches, the wiring bench, their measurements in `benches/measure/` and the d_cosim harness |
| `crossings/` | configuration and script of the crossing runs |
| `rc-record/` | script of the record on the core extracted with resistance |
| `tests/` | known-answer tests of the measurements, with their cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | locked limits, the two sign-off configurations and the pending list |
| `doc/datasheet.md` | datasheet, with its curves in `doc/plots/` (generated by `tools/plots.py`) |
| `doc/floorplan.md` | floorplan, net capacitances and wiring of the drawn core |
| `doc/wiring.md` | the wiring check: path ends, the current-density reading and what it leaves out |
| `doc/rc-extracted.md` | figures of the last record with resistance extracted, beside the capacitance-only ones (generated) |
| `doc/crossings.md` | figures of the last crossing run (generated) |
| `doc/design_review.rst` | review findings and the runs that cover them |
| `doc/notes/` | design failures met, each with its cause and fix |
