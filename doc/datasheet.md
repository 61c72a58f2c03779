# guava_front datasheet

Wideband noise-cancelling LNA hard macro, IHP SG13G2, 0.3 GHz to 2.5 GHz

## 1 Description

guava_front is an inductorless low-noise amplifier for a receiver below 3 GHz, built only with the kit's sg13_lv devices. A common-gate input stage (M1 with R_L and R_B) sets the 50 ohm match. A common-source auxiliary stage (M2), AC-coupled to the same input through C_A, senses the input voltage. The common-gate drain X is inverted by a driver (M4 with R_D and a capacitor-bypassed source resistor) and drives a source follower (M3), whose source meets M2's drain at RF_OUT. The channel noise of M1 reaches X and RF_IN with opposite signs, so the two paths cancel it at the output while they add the signal. A constant-gm bias with start-up (lna_bias) feeds every stage, and EN powers the whole macro down. The synchronous sequencer guava_seq raises READY a fixed number of 50 MHz periods after EN and holds the coupled gates on their bias lines with SETTLE while they charge.

The block diagram below shows the signal path.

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

The output drives the mixer, modelled as 1 kOhm of rppd in parallel with 0.5 pF of cap_cmim. Gain is 2 Vout/Vs from a 50 ohm source into that load. Every figure in this datasheet is marked by its source: extracted (lna_core simulated from its drawn layout, capacitance only as in the sign-off, under the lna_bias schematic), extracted with resistance (the same with Magic's resistance extraction, section 10), schematic, or model (the real-number model with parameters from transistor runs of the same corner).

## 2 Ports

The macro guava_front has these ports.

| port | direction | description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and return |
| RF_IN | input | 50 ohm RF input, biased inside at 0.27 V to 0.50 V over the corners (0.38 V at typ), so it needs a board coupling capacitor C_C |
| RF_OUT | output | drives the mixer input, DC level 0.36 V to 0.63 V over the corners (0.49 V at typ) |
| EN | input | CMOS level, high enables the amplifier, low powers it down |
| SETTLE | input | from guava_seq through a kit buffer, high closes the gate-bias bypass switches |

The sequencer guava_seq is synthesised from SystemVerilog and placed beside the macro. Its ports are given below.

| port | direction | description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | asynchronous reset, active low, held low until VDD reaches 1.08 V |
| en | input | the EN pin, asynchronous to clk |
| ready | output | registered, high WAKE_CYCLES (10) periods after en is synchronised |
| settle | output | registered, high while en is low and for SETTLE_CYCLES (6) periods after en is synchronised |

en & rst_n is the asynchronous clear of both synchroniser flops, the counter, ready and settle, so an EN-low pulse of any width restarts the whole count.

## 3 Operating conditions

The macro is specified over the conditions below. It is simulated at the five corners of section 4, which combine their extremes, at typical transistors and passives with 1.08 V and 85 C (section 4), and once at twelve further crossings of the ranges (doc/crossings.md).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| source impedance | | 50 | | ohm |
| board coupling capacitor C_C at RF_IN | 100 | 100 | 300 | pF |
| load at RF_OUT | | 1 kOhm in parallel with 0.5 pF | | |
| sequencer clock | | 50 | | MHz |

The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). The slow corners take the kit's worst-case resistor, capacitor and HBT models and the fast corners the best-case ones. The power-down current is given with no input signal, because a large signal at RF_IN in power-down forward-biases the input devices.

## 4 Electrical characteristics

The table gives the specification's signal-path and model rows at the five corners, and section 5 gives its power-down and wake-up rows. The figures come from `signoff run signoff/guava_front.toml` on 2026-12-24 with the committed cells and layout, the run that `make test` makes, and are extracted unless marked. S11 is taken at the source side of C_C, looking into the board capacitor and the macro. Section 10 gives the same benches with resistance extracted as well.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| gain at 1 GHz (dB) | >= 12 | 13.09 | 12.65 | 13.24 | 12.92 | 12.26 | extracted |
| gain flatness, 0.3 GHz to 2.5 GHz (dB) | <= 3 | 2.12 | 2.49 | 2.95 | 1.88 | 1.56 | extracted |
| S11, 0.3 GHz to 2.5 GHz (dB) | <= -10 | -10.51 | -10.08 | -10.96 | -10.78 | -10.09 | extracted |
| noise figure, 0.5 GHz to 2.5 GHz (dB) | <= 4.5 | 3.81 | **4.58** | 3.57 | 3.26 | 4.24 | extracted |
| noise figure at typ, stretch (dB) | <= 3.5 | **3.81** | | | | | extracted |
| stability factor mu, 10 MHz to 20 GHz | >= 1 | 1.019 | 1.010 | 1.008 | 1.028 | 1.038 | extracted |
| supply power at typ (mW) | <= 18 | 17.84 | | | | | extracted |
| model gain against the transistors at 1 GHz (dB) | <= 0.5 | 0.007 | 0.009 | 0.007 | 0.013 | 0.011 | model and extracted |
| model IIP3 at 1 GHz, stretch (dBm) | >= -5 | -0.95 | -3.37 | -3.43 | -0.10 | -0.41 | model |

Figures in bold miss the specification's limit and stand in the list of open items (section 11). At typical transistors and passives with 1.08 V and 85 C, a corner that `signoff run signoff/lna_core.toml` holds to the gain and noise limits, the gain is 12.16 dB, the noise figure 4.48 dB and S11 -10.04 dB (extracted, 2026-12-24). The noise figure at slow_hot peaks at 2.5 GHz. It trades against S11 at the same corner through the input resistance and M2's gate capacitance, which holds two thirds of the input capacitance.

The gain, S11 and noise figure against frequency at the five corners are drawn below. They were made by `make plots` on 2026-12-24 from `signoff sim signoff/guava_front.toml ac noise --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 --at plot_data=1` (extracted), as recorded in doc/plots/runs.md.

![Gain against frequency](plots/gain.png)

![S11 against frequency](plots/s11.png)

![Noise figure against frequency](plots/nf.png)

## 5 Power-down and wake-up

With EN low the bias and every stage are off, RF_IN falls to 0 V and RF_OUT to VSS, and small clamps give every node a DC path to a rail. After EN rises, the constant-gm reference starts, the stage currents follow, and guava_seq holds SETTLE high for SETTLE_CYCLES periods after synchronising EN, so the coupled gates charge through the bypass switches rather than through their gate resistors. READY rises WAKE_CYCLES periods after synchronisation, that is 220 ns to 240 ns after EN at 50 MHz.

The table gives the wake-up figures, extracted, from the same runs as section 4. The EN row is the project's own, and the others are the specification's. The whole-circuit rows come from the wake bench, which runs the transistor macro with the sequencer in Icarus through ngspice's d_cosim, the board capacitor in place and EN and SETTLE through kit buffers.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| power-down current at fast_hot (uA) | <= 2 | | | | | 0.72 | extracted |
| start-up after a supply ramp (ns) | <= 200 | 26.8 | 46.7 | 67.5 | 9.8 | 4.8 | extracted |
| EN to 90% of the enabled supply current (ns) | <= 200 | 41.4 | 64.5 | 82.1 | 26.3 | 29.4 | extracted |
| READY after EN (ns) | <= 300 | 220.4 | 220.4 | 220.4 | 220.3 | 220.4 | extracted |
| gain error at READY against the final gain (dB) | <= 1 | 0.01 | 0.01 | 0.30 | 0.01 | 0.00 | extracted |
| gain after wake-up, whole circuit (dB) | >= 12 | 13.08 | 12.64 | 13.23 | 12.92 | 12.26 | extracted |

With EN 0.5 ns after a clock edge, which gives the latest READY, READY rises 239.4 ns after EN at typ. With the largest board capacitor (300 pF) the gain error at READY is at most 0.53 dB (slow_cold). The start-up row times a supply ramp from an all-zero state, and the EN row starts from power-down with the supply up. The second is the one that needs the start-up device, since a supply ramp alone also kicks the reference. Its power-down operating point is reached without a shunt, on the drawn core at slow_cold through ngspice's transient fallback (section 11).

One wake-up at typ is drawn below: EN, SETTLE and READY, the gain at 1 GHz and the supply current. It was made by `make plots` on 2026-12-24 from the wake bench with EN 0.5 ns before a clock edge (extracted). While SETTLE is high the signal already passes at about 11 dB, because each closed switch and its coupling capacitor form a high-pass rather than a held node, and the gain steps to its final value when SETTLE falls, before READY. The model carries this state too (section 8).

![Wake-up at typ](plots/wake.png)

## 6 Noise cancellation

The rejection is the ratio, at the output, of the same small current injected into RF_IN and across M1's channel. The table gives it without mismatch at the five corners, from `make rc-record` on 2026-12-24 (doc/rc-extracted.md, capacitance-only part), and over 20 mismatch samples at typ, from `signoff run signoff/lna_core.toml` on 2026-12-24. Both are extracted.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| rejection at 1 GHz, no mismatch (dB) | | 25.9 | 22.7 | 20.0 | 32.6 | 27.3 | extracted |
| rejection at 1 GHz, no mismatch (dB) | | 27.4 | 23.5 | 20.8 | 31.1 | 25.7 | extracted with resistance |
| rejection at 2.5 GHz, no mismatch (dB) | | 15.6 | 12.7 | 12.7 | 18.0 | 17.7 | extracted |
| rejection at 1 GHz, worst of 20 mismatch samples (dB) | >= 12 | 17.1 | | | | | extracted |
| rejection at 1 GHz, worst of 20 mismatch samples (dB) | | 18.0 | | | | | extracted with resistance |

At the twelve crossings of the specification's ranges that the five corners miss (section 11), the rejection at 1 GHz stays at 16.5 dB or more (`make crossings`, doc/crossings.md, extracted). The rejection against frequency at typ is drawn below, from `make plots` on 2026-12-24 (nc bench, extracted, no mismatch).

![Rejection against frequency](plots/rejection.png)

## 7 Linearity

The transistor two-tone run gives the input intercepts below. Two tones of equal available power at 1.00 GHz and 1.02 GHz were applied at -30 dBm and -25 dBm from the 50 ohm source through C_C = 100 pF into the mixer model, and the third-order products rose 3.00 dB to 3.18 dB per dB. The runs are `make linearity` on 2026-12-24 (`signoff sim tools/guava_front-plots.toml twotone --corner C`, extracted), recorded in doc/plots/linearity.md. They are a record outside CI.

The model's IIP3 is printed at every corner by the model bench from a two-tone run of the model at 1 GHz (section 4). The model carries a square and a cubic term for each stage from its static transfer curve, the curvature of the input current at RF_IN with the board capacitor, M2's current as a function of both its gate and RF_OUT, and the curvature of the rest of the output node. M2's drain swings about four times its gate in antiphase and sits only 0.14 V above saturation at slow_hot, so its cross terms with RF_OUT are the largest difference between the corners (doc/notes, model IIP3 at the slow, hot corner). The transistor figure is the one to plan a receiver with.

The table gives both figures at each corner.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| IIP3 at 1 GHz, transistor two-tone (dBm) | | -1.33 | -4.26 | -3.66 | 0.63 | -0.43 | extracted |
| IIP3 at 1 GHz, model, stretch (dBm) | >= -5 | -0.95 | -3.37 | -3.43 | -0.10 | -0.41 | model |
| model less transistors (dB) | | 0.38 | 0.89 | 0.23 | -0.73 | 0.02 | |

## 8 Real-number model

guava_front_rnm (rtl/model/guava_front_rnm.sv) is a SystemVerilog real-number model with the macro's ports for a chip's simulations in Icarus Verilog or Verilator. RF_IN is the open-circuit voltage of the 50 ohm source (signal only), and RF_OUT is the pin voltage into the mixer model, operating level plus signal. It follows the equations of the signal path: the input divider of R_SOURCE against 1/R_B + g_m1' and C_IN, the main path through X and the inverting driver with their poles, the auxiliary transconductance, and the combiner node

    C_OUT dv_out/dt = i3(v_g3 - v_out) - i2(v_g2, v_out) - (G_OUT - G_M3) v_out - A2_OUT v_out^2 - A3_OUT v_out^3

with a square and a cubic term in each stage, M2's current taken as a function of its gate and of v_out, and the input current's curvature at RF_IN behind the board capacitor. EN low or a supply below 1.0 V, under the operating range, gives the power-down level, and after EN rises the signal and level follow an envelope that reaches 90% at the transistor wake-up time of the corner. While SETTLE is low each coupled gate is a high-pass through its gate resistor, so the couplings block DC as the circuit's capacitors do. While SETTLE is high, each coupled gate follows a first-order section fitted to the transistors with the switches closed, which also carries the switches' loading of RF_IN, X and Y. The model advances on each change of its inputs, and by itself every nanosecond while it is awake, with exact exponential steps, so it reaches its operating point with a quiet input.

The model bench takes every parameter from transistor runs of the same corner on the extracted core: node ratios and the output admittance from ac runs, each stage's transfer curve around its bias point from a DC sweep of an offset source in that stage's bias line with SETTLE high and RF_OUT held, M2's gate swept against RF_OUT for its cross terms, and the wake-up time from the EN start-up transient. It writes them into the model at run time and runs it in Icarus. The parameter list and the bench are described in rtl/model/guava_front_rnm.md. The agreement with the transistors is given below, from the model bench runs of section 4. The project's rows hold the model's gain at 0.3 GHz and 2.5 GHz within 0.5 dB of the transistors as well, and its gain at 1 GHz to the specification's 12 dB. The gain with SETTLE high is printed by the bench and has no limit. After the fit the bench runs guava_seq around the model with the corner's parameters and judges READY against 300 ns.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| gain at 1 GHz, transistors (dB) | | 13.09 | 12.65 | 13.24 | 12.92 | 12.26 | extracted |
| gain at 1 GHz, model (dB) | >= 12 | 13.09 | 12.66 | 13.24 | 12.91 | 12.27 | model |
| model against transistors at 1 GHz (dB) | <= 0.5 | 0.007 | 0.009 | 0.007 | 0.013 | 0.011 | model and extracted |
| model against transistors at 0.3 GHz (dB) | <= 0.5 | 0.091 | 0.086 | 0.094 | 0.098 | 0.082 | model and extracted |
| model against transistors at 2.5 GHz (dB) | <= 0.5 | 0.232 | 0.140 | 0.068 | 0.216 | 0.304 | model and extracted |
| gain with SETTLE high, transistors (dB) | | 10.70 | 10.91 | 11.45 | 9.89 | 9.21 | extracted |
| gain with SETTLE high, model (dB) | | 10.73 | 10.93 | 11.46 | 9.94 | 9.28 | model |
| READY after EN, guava_seq around the model (ns) | <= 300 | 220.5 | 220.5 | 220.5 | 220.5 | 220.5 | model |
| model gain error at READY (dB) | <= 1 | 0.000 | 0.004 | 0.020 | 0.000 | 0.000 | model |
| model bench CPU (s) | | 111.3 | 78.5 | 123.9 | 88.7 | 66.8 | |

An earlier version of the model was built with Verilator 5.046, and its tone testbench printed the same output samples as in Icarus. The present version passes `verilator --lint-only` with every warning on, and has not been built or run in Verilator. Neither run is part of the test.

## 9 Sequencer

guava_seq (rtl/guava_seq.sv) is a two-flop synchroniser and a saturating counter with registered outputs. Its verification is given below. The figures come from `signoff run signoff/guava_front.toml` on 2026-12-24.

| check | figure | limit | result |
|---|---|---|---|
| self-checking bench around the model (EN at 20 phases around each clock edge, EN-low pulses between and across edges, EN toggling with the clock stopped, reset in every state, READY against the model's gain); checks counted at every EN and rst_n edge, every expected READY and SETTLE edge and each timing window, and any unexpected output edge fails | failed checks | 0 | 0 of 323 |
| guava_seq around the model with each corner's fitted parameters (model bench, section 8) | READY after EN | <= 300 ns | 220.5 ns |
| reset test in Icarus (30 cases: 18 asserted by an rst_n edge after time zero, with en and clk at 0, 1 or unknown, and mid-count, and 12 with en at 0 or unknown and rst_n high or low from their declarations, clk running, stopped or unknown) | unknown output bits | 0 | 0 |
| stock OpenROAD flow, ihp-sg13g2, 50 MHz, slow and fast Liberty corners with a 5% derate | routing and DRC violations | 0 | 0 |
| same flow, slow corner | worst setup or hold slack | >= 0 ns | 0.395 ns (hold) |
| same flow, fast corner | worst setup or hold slack | >= 0 ns | 0.101 ns (hold) |

The setup slack is 15.1 ns at both corners. The block is 110 um by 110 um. The flow's KLayout DRC also reports 13 items of the chip-level density and coverage rules, each spanning the whole block. They belong to a named list of chip-level density rules, are printed apart (flow.drc_density_items) and are not counted as violations, because a block of this size cannot meet a chip's fill density alone. They must be met by the chip's fill.

## 10 Layout

lna_core is drawn by a Magic script with the kit's device generators, each stage a cluster with its own passives, placed in signal order and wired locally, and measures about 188 um by 152 um. VDD and VSS run on TopMetal1 straps over the stages with the ports on them. M2 and M3 form one array of 48 and 12 fingers of 4 um in two rows, in common centroid with M3's islands mirrored and dummies at the ends of every row, with G2 and RF_OUT collected on opposite sides and VSS between them. C_A lies against the array's G2 line, and its top plate is fed from M1's source plate on TopMetal1. The follower supply sits in its own n-well with a tap ring, and p+ rings surround M1, the array and the large capacitors. `signoff run signoff/lna_core.toml` gives zero DRC errors and an LVS match, and the wide-line space rules, which the kit's deck does not report where both lines are wide, were read apart with shielding off and hold on Metal1 to Metal5; its row, the rejection over 20 mismatch samples on the extracted core, is met (17.1 dB worst sample against 12 dB). The floorplan, net capacitances and wiring are given in doc/floorplan.md. lna_bias is simulated as its schematic and is not drawn.

![lna_core layout](lna_core_layout.png)

The sign-off extracts capacitance only. The wiring bench of the same configuration reads each budgeted path from Magic's resistance extraction with the kit's deck (doc/wiring.md). Nine of its fourteen path rows are met, among them RF_IN to M1's sources (0.391 ohm) and RF_IN through C_A to M2's gate contacts (1.169 ohm), and the five that miss are held by the devices' own strips and resistor heads (section 11). The table gives the benches with resistance extracted beside the capacitance-only figures, from `make rc-record` on 2026-12-24 (doc/rc-extracted.md).

| parameter | extraction | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain at 1 GHz (dB) | capacitance only | 13.09 | 12.65 | 13.24 | 12.92 | 12.26 |
| gain at 1 GHz (dB) | with resistance | 12.92 | 12.51 | 13.09 | 12.74 | 12.08 |
| flatness (dB) | capacitance only | 2.12 | 2.49 | 2.95 | 1.88 | 1.56 |
| flatness (dB) | with resistance | 2.25 | 2.63 | **3.09** | 1.98 | 1.65 |
| S11 (dB) | capacitance only | -10.51 | -10.08 | -10.96 | -10.78 | -10.09 |
| S11 (dB) | with resistance | -11.03 | -10.39 | -11.31 | -11.43 | -10.64 |
| noise figure (dB) | capacitance only | 3.81 | **4.58** | 3.57 | 3.26 | 4.24 |
| noise figure (dB) | with resistance | 4.10 | **4.87** | 3.82 | 3.53 | 4.49 |
| stability factor mu | capacitance only | 1.019 | 1.010 | 1.008 | 1.028 | 1.038 |
| stability factor mu | with resistance | 1.034 | 1.026 | 1.023 | 1.043 | 1.052 |

## 11 Open items

The items below are not met. Each stands in signoff/pending with its reason.

| item | figure | limit | reason |
|---|---|---|---|
| noise figure at slow_hot | 4.58 dB | <= 4.5 dB | trades against S11 at the same corner, ten recorded attempts in doc/notes (input match against noise) |
| noise figure at typ, stretch | 3.81 dB | <= 3.5 dB | same cause |
| noise figure at ss, 1.08 V, 85 C with bcs passives | 4.84 dB | <= 4.5 dB | the noise figure follows R_B's absolute value, which the bcs resistors lower, and no change was made for the crossings |
| gain at the hot, low-supply crossings with bcs passives | 11.46 dB (ss) and 11.57 dB (ff) | >= 12 dB | the reference's mirror line is in triode at 1.08 V, so with the earlier bias the stage currents rose only 9% to 12% while the bcs resistors fall 18%, and the g_m R products of the main path fall; one attempt recorded, not kept (doc/notes, gain at the slow, hot crossing); the driver change raised them from 11.32 dB and 11.41 dB (doc/notes, gain and noise at typical transistors, 1.08 V, 85 C) |
| S11 at ff, 1.32 V, 85 C, wcs | -9.86 dB | <= -10 dB | recorded, not mended |
| wiring of M2's sources, the two headers, R_B's return and M4's sources | 0.318, 0.727, 2.24, 8.33 and 3.98 ohm | 0.2, 0.5, 0.5, 2 and 2 ohm | the devices' own strips and resistor heads hold 0.16, 0.58, 1.28, 6.2 and 2.2 ohm of them, the last read with M4's earlier six 4 um fingers (doc/floorplan.md, section 4); wider resistors or more fingers are set by the schematic |
| DC current against the house rule | 3.09 | <= 1 | the via pads on M5's strips, which the kit's Metal1 rules keep narrow; Metal2 over the strips was tried and did not lower the reading (doc/notes, via pads on the device strips) |
| benches with resistance extracted | NF 0.25 dB to 0.29 dB above the capacitance-only figure; flatness at slow_cold lost | NF within 0.15 dB, and every row met with capacitance only also met | on the layout before the driver change about 5% of the output noise lay in the extracted wire resistors, spread over G2, VSS and P5; three layout passes recorded (doc/notes, wiring noise of the redrawn core with resistance extracted) |
| power-down operating point | reached through ngspice's transient fallback at slow_cold on the drawn core | converges on its own | the clamps are in place, and the point converges on the schematic and at the twelve crossings (doc/notes, power-down operating point on the redrawn core) |
| density and coverage rules on the sequencer block | 13 items | none at chip level | a 110 um block cannot meet the chip's fill density alone, so the chip's fill must meet them |

The crossing figures are from the last `make crossings` run (doc/crossings.md, extracted, capacitance only). lna_bias is not drawn.
