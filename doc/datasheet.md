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

The output drives the mixer, modelled as 1 kOhm of rppd in parallel with 0.5 pF of cap_cmim. Gain is 2 Vout/Vs from a 50 ohm source into that load. Every figure in this datasheet is marked by its source: extracted (lna_core simulated from its drawn layout, capacitance only, under the lna_bias schematic), schematic, or model (the real-number model with parameters from transistor runs of the same corner).

## 2 Ports

The macro guava_front has these ports.

| port | direction | description |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V |
| VSS | ground | substrate and return |
| RF_IN | input | 50 ohm RF input, biased inside at 0.27 V to 0.51 V over the corners (0.39 V at typ), so it needs a board coupling capacitor C_C |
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

The macro is specified over the conditions below. It is simulated at the five corners of section 4, which combine their extremes, and once at six further crossings of the ranges (doc/crossings.md).

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| source impedance | | 50 | | ohm |
| board coupling capacitor C_C at RF_IN | 56 | 100 | 300 | pF |
| load at RF_OUT | | 1 kOhm in parallel with 0.5 pF | | |
| sequencer clock | | 50 | | MHz |

The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C), fast_cold (ff, 1.32 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). The slow corners take the kit's worst-case resistor, capacitor and HBT models and the fast corners the best-case ones. The power-down current is given with no input signal, because a large signal at RF_IN in power-down forward-biases the input devices.

## 4 Electrical characteristics

The table gives the specification's signal-path and model rows at the five corners, and section 5 gives its power-down and wake-up rows. The transistor figures are extracted and come from `signoff sim signoff/guava_front.toml BENCH --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0` on 2026-12-21 with the committed cells and layout, and `signoff run signoff/guava_front.toml` judges the same rows in `make test`. A clean run of `.ci/run` on 2026-12-22 printed the same figures for every row of this section and of section 5. The model rows come from `signoff sim signoff/guava_front.toml model --corner C --samples 0`, one corner at a time, on 2026-12-22.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| gain at 1 GHz (dB) | >= 12 | 12.88 | 12.54 | 13.07 | 12.68 | 12.19 | extracted |
| gain flatness, 0.3 GHz to 2.5 GHz (dB) | <= 3 | 2.04 | 2.45 | 2.84 | 1.80 | 1.51 | extracted |
| S11, 0.3 GHz to 2.5 GHz (dB) | <= -10 | -10.49 | -10.03 | -10.86 | -10.79 | -10.09 | extracted |
| noise figure, 0.5 GHz to 2.5 GHz (dB) | <= 4.5 | 3.87 | **4.65** | 3.61 | 3.35 | 4.30 | extracted |
| noise figure at typ, stretch (dB) | <= 3.5 | **3.87** | | | | | extracted |
| stability factor mu, 10 MHz to 20 GHz | >= 1 | 1.020 | 1.010 | 1.008 | 1.029 | 1.038 | extracted |
| supply power at typ (mW) | <= 18 | 16.93 | | | | | extracted |
| model gain against the transistors at 1 GHz (dB) | <= 0.5 | 0.023 | 0.016 | 0.035 | 0.046 | 0.016 | model and extracted |
| model IIP3 at 1 GHz, stretch (dBm) | >= -5 | -1.04 | -0.96 | -3.32 | -1.06 | 0.07 | model |

Figures in bold miss the specification's limit and stand in the list of open items (section 11). The noise figure at slow_hot peaks at 2.5 GHz and is 4.38 dB at 1 GHz. It trades against S11 at the same corner through the input resistance and M2's gate capacitance, which holds two thirds of the input capacitance.

The gain, S11 and noise figure against frequency at the five corners are drawn below. They were made by `make plots` on 2026-12-22 from `signoff sim signoff/guava_front.toml ac noise --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 --at plot_data=1` (extracted), as recorded in doc/plots/runs.md.

![Gain against frequency](plots/gain.png)

![S11 against frequency](plots/s11.png)

![Noise figure against frequency](plots/nf.png)

## 5 Power-down and wake-up

With EN low the bias and every stage are off, RF_IN falls to 0 V and RF_OUT to VSS. After EN rises, the constant-gm reference starts, the stage currents follow, and guava_seq holds SETTLE high for SETTLE_CYCLES periods after synchronising EN, so the coupled gates charge through the bypass switches rather than through their gate resistors. READY rises WAKE_CYCLES periods after synchronisation, that is 220 ns to 240 ns after EN at 50 MHz.

The table gives the wake-up figures, extracted, from the same runs as section 4. The EN row is the project's own, and the others are the specification's. The whole-circuit rows come from the wake bench, which runs the transistor macro with the sequencer in Icarus through ngspice's d_cosim, the board capacitor in place and EN and SETTLE through kit buffers.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| power-down current at fast_hot (uA) | <= 2 | | | | | 0.53 | extracted |
| start-up after a supply ramp (ns) | <= 200 | 22.7 | 41.8 | 62.7 | 6.4 | 0.3 | extracted |
| EN to 90% of the enabled supply current (ns) | <= 200 | 39.9 | 60.6 | 76.7 | 25.8 | 26.6 | extracted, from the model bench's runs of the startup_en deck |
| READY after EN (ns) | <= 300 | 220.4 | 220.4 | 220.4 | 220.3 | 220.4 | extracted |
| gain error at READY against the final gain (dB) | <= 1 | 0.02 | 0.02 | 0.09 | 0.02 | 0.01 | extracted |
| gain after wake-up, whole circuit (dB) | >= 12 | 12.88 | 12.53 | 13.06 | 12.67 | 12.18 | extracted |

With EN 0.5 ns after a clock edge, which gives the latest READY, READY rises 239.4 ns after EN at typ. With the largest board capacitor (300 pF) the gain error at READY is at most 0.35 dB (slow_cold). The start-up row times a supply ramp from an all-zero state, and the EN row starts from power-down with the supply up. The second is the one that needs the start-up device, since a supply ramp alone also kicks the reference.

One wake-up at typ is drawn below: EN, SETTLE and READY, the gain at 1 GHz and the supply current. It was made by `make plots` on 2026-12-22 from the wake bench with EN 0.5 ns before a clock edge (extracted). While SETTLE is high the signal already passes at about 11 dB, because each closed switch and its coupling capacitor form a high-pass rather than a held node, and the gain steps to its final value when SETTLE falls, before READY. The model carries this state too (section 8).

![Wake-up at typ](plots/wake.png)

## 6 Noise cancellation

The rejection is the ratio, at the output, of the same small current injected into RF_IN and across M1's channel. The table gives it without mismatch at the five corners, from `signoff sim signoff/guava_front.toml nc --corner typ,slow_hot,slow_cold,fast_cold,fast_hot --samples 0` on 2026-12-22, and over 20 mismatch samples at typ, from `signoff sim signoff/lna_core.toml nc --corner typ` on 2026-12-21. Both are extracted.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| rejection at 1 GHz, no mismatch (dB) | | 29.3 | 25.2 | 25.6 | 24.2 | 25.7 | extracted |
| rejection at 2.5 GHz, no mismatch (dB) | | 16.2 | 13.4 | 13.5 | 17.3 | 18.1 | extracted |
| rejection at 1 GHz, worst of 20 mismatch samples (dB) | >= 12 | 19.0 | | | | | extracted |

At the six crossings of the specification's ranges that the five corners miss, the rejection at 1 GHz stays at 16.5 dB or more (`make crossings`, doc/crossings.md, extracted). The rejection against frequency at typ is drawn below, from `make plots` on 2026-12-22 (nc bench, extracted, no mismatch).

![Rejection against frequency](plots/rejection.png)

## 7 Linearity

The transistor two-tone run at typ gives an input intercept of -1.17 dBm. Two tones of equal available power at 1.00 GHz and 1.02 GHz were applied at -30 dBm and -25 dBm from the 50 ohm source through C_C = 100 pF into the mixer model, and the third-order products rose 3.06 dB per dB. The run is `make linearity` on 2026-12-22 (`signoff sim tools/guava_front-plots.toml twotone --corner typ`, extracted), recorded in doc/plots/linearity.md. It is a record outside CI.

The model's IIP3 is printed at every corner by the model bench from a two-tone run of the model at 1 GHz (section 4). At typ it reads -1.04 dBm, 0.13 dB above the transistor run. The model carries a square and a cubic term for each stage from its static transfer curve, and the square terms in cascade give 60% of the third-order product at typ, the largest single path being M2's square term at RF_OUT into the follower's. The close agreement rests partly on errors of opposite sign: the curvature of the input conductance and of the output current against RF_OUT, and the gate couplings' high-pass at the 20 MHz difference frequency, are not in the model, and with all of them the model would read about 2 dB high. The transistor figure is the one to plan a receiver with, and it has been run at typ only.

The table gives both figures at typ.

| parameter | limit | typ | source |
|---|---|---|---|
| IIP3 at 1 GHz, transistor two-tone (dBm) | | -1.17 | extracted |
| IIP3 at 1 GHz, model, stretch (dBm) | >= -5 | -1.04 | model |

## 8 Real-number model

guava_front_rnm (rtl/model/guava_front_rnm.sv) is a SystemVerilog real-number model with the macro's ports for a chip's simulations in Icarus Verilog or Verilator. RF_IN is the open-circuit voltage of the 50 ohm source (signal only), and RF_OUT is the pin voltage into the mixer model, operating level plus signal. It follows the equations of the signal path: the input divider of R_SOURCE against 1/R_B + g_m1' and C_IN, the main path through X and the inverting driver with their poles, the auxiliary transconductance, and the combiner node

    C_OUT dv_out/dt = i3(v_g3 - v_out) - i2(v_g2) - (G_OUT - G_M3) v_out

with a square and a cubic term in each stage. EN low or a supply below 1.08 V gives the power-down level, and after EN rises the signal and level follow an envelope that reaches 90% at the transistor wake-up time of the corner. While SETTLE is high, each coupled gate follows a first-order section fitted to the transistors with the switches closed, which also carries the switches' loading of RF_IN, X and Y. The model advances on each change of its inputs with exact exponential steps and contains no delay or timing construct.

The model bench takes every parameter from transistor runs of the same corner on the extracted core: node ratios and the output admittance from ac runs, each stage's transfer curve around its bias point from a DC sweep of an offset source in that stage's bias line with SETTLE high and RF_OUT held, and the wake-up time from the EN start-up transient. It writes them into the model at run time and runs it in Icarus. The parameter list and the bench are described in rtl/model/guava_front_rnm.md. The agreement with the transistors is given below, from the model bench runs of section 4. The gain with SETTLE high is printed by the bench and has no limit.

| parameter | limit | typ | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| gain at 1 GHz, transistors (dB) | | 12.88 | 12.54 | 13.07 | 12.68 | 12.19 | extracted |
| gain at 1 GHz, model (dB) | | 12.86 | 12.52 | 13.03 | 12.63 | 12.17 | model |
| model against transistors (dB) | <= 0.5 | 0.023 | 0.016 | 0.035 | 0.046 | 0.016 | model and extracted |
| gain with SETTLE high, transistors (dB) | | 10.87 | 11.06 | 11.64 | 9.88 | 9.27 | extracted |
| gain with SETTLE high, model (dB) | | 10.91 | 11.08 | 11.65 | 9.94 | 9.35 | model |
| model bench CPU (s) | | 52.6 | 50.5 | 57.5 | 50.0 | 50.0 | |

The model was built once with Verilator 5.046 as well, and its tone testbench printed the same output samples as in Icarus. That run is not part of the test.

## 9 Sequencer

guava_seq (rtl/guava_seq.sv) is a two-flop synchroniser and a saturating counter with registered outputs. Its verification is given below. The figures come from `signoff sim signoff/guava_front.toml seq flow --corner typ` on 2026-12-22.

| check | figure | limit | result |
|---|---|---|---|
| self-checking bench around the model (EN at 20 phases around each clock edge, EN-low pulses between and across edges, EN toggling with the clock stopped, reset in every state, READY against the model's gain) | failed checks | 0 | 0 of 36,131 |
| READY against the model's gain settling, with the model's wake-up time at 60 ns and at the specification's 200 ns start-up limit | gain error at READY | <= 1 dB | 0.002 dB and 0.74 dB |
| reset test in Icarus (18 cases, reset from time zero with en and clk at 0, 1 or unknown, and mid-count) | unknown output bits | 0 | 0 |
| stock OpenROAD flow, ihp-sg13g2, 50 MHz, slow and fast Liberty corners with a 5% derate | routing and DRC violations | 0 | 0 |
| same flow, slow corner | worst setup or hold slack | >= 0 ns | 0.395 ns (hold) |
| same flow, fast corner | worst setup or hold slack | >= 0 ns | 0.101 ns (hold) |

The setup slack is 15.1 ns at both corners. The block is 110 um by 110 um. The flow's KLayout DRC also reports 13 items of the chip-level density and coverage rules, each spanning the whole block. They are printed apart (flow.drc_density_items) and are not counted as violations, because a block of this size cannot meet a chip's fill density alone. They must be met by the chip's fill.

## 10 Layout

lna_core is drawn by a Magic script with the kit's device generators and measures 364 um by 148 um. M2 and M3 form one array of 48 and 12 fingers of 4 um in two rows, in common centroid with dummies at both ends, with G2 and RF_OUT collected on opposite ends and VSS between them. The follower supply sits in its own n-well with a tap ring, and the MIM capacitors are arrays of units of at most 30 um. `signoff run signoff/lna_core.toml` gives zero DRC errors and an LVS match, and its row, the rejection over 20 mismatch samples on the extracted core, is met (19.0 dB worst sample against 12 dB). The floorplan, net capacitances and strap resistances are given in doc/floorplan.md. lna_bias is simulated as its schematic and is not drawn.

![lna_core layout](lna_core_layout.png)

## 11 Open items

The items below are not met. Each stands in signoff/pending with its reason.

| item | figure | limit | reason |
|---|---|---|---|
| noise figure at slow_hot | 4.65 dB | <= 4.5 dB | trades against S11 at the same corner, ten recorded attempts in doc/notes (input match against noise) |
| noise figure at typ, stretch | 3.87 dB | <= 3.5 dB | same cause |
| noise figure at the hot, low-supply crossings with bcs passives | 4.92 dB and 4.59 dB | <= 4.5 dB | the noise figure follows R_B's absolute value, which the bcs resistors lower, and no change was made for the crossings |
| gain at the same crossings | 11.42 dB and 11.52 dB | >= 12 dB | the reference's mirror line is in triode at 1.08 V, so the stage currents rise only 9% to 12% while the bcs resistors fall 18%, and the g_m R products of the main path fall; one attempt recorded, not kept (doc/notes, gain at the slow, hot crossing) |
| S11 at ff, 1.32 V, 85 C, wcs | -9.82 dB | <= -10 dB | recorded, not mended |
| density and coverage rules on the sequencer block | 13 items | none at chip level | a 110 um block cannot meet the chip's fill density alone, so the chip's fill must meet them |

The crossing figures are from the last `make crossings` run (doc/crossings.md, extracted). lna_bias is not drawn, and the extraction of lna_core holds capacitance only. Wire resistance of the main straps is solved separately (`make straps`) and is not simulated.
