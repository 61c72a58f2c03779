# guava_front_rnm real-number model

## 1 Design

guava_front_rnm is a SystemVerilog real-number model of the guava-front macro for a chip's simulations in Icarus Verilog (`iverilog -g2012`) and Verilator. It follows the signal path of the architecture: a common-gate input with R_B sets the input divider, the main path runs through X and the inverting driver to the follower gate, the auxiliary transconductance senses RF_IN, and the combiner node sums both currents into the output conductance and capacitance. Each stage carries a square and a cubic term taken from its transfer curve, the input node carries the curvature of the current that it draws, and M2's current at the combiner is a function of both its gate and RF_OUT. The model advances on each change of RF_IN, EN, SETTLE, VDD or VSS by the time since the last change, with exact exponential steps for every pole, and while it is awake it also updates itself every T_TICK. That update is a plain delay loop after a wait, and the model holds no timing check or fork. The model bench runs it in Icarus. It was also built once with Verilator 5.046 (`verilator --binary --timing`) with the tone testbench at its default parameters, and printed the same 25,000 output samples as Icarus. That Verilator run was made before the model had its own update and is not part of the test. The model as it stands, and the quiet-input bench around it, pass `verilator --lint-only --timing -Wall` with no warning, and they were not built or run in Verilator.

## 2 Ports

The model has the ports of the macro.

| port | type | description |
|---|---|---|
| VDD | input real | supply; below VDD_OFF the model is powered down |
| VSS | input real | ground, the reference of RF_OUT |
| RF_IN | input real | open-circuit voltage of the 50 ohm source, signal only (the board capacitor C_C is modelled, the bias level of RF_IN is not) |
| RF_OUT | output real | voltage at the pin into the mixer model (1 kOhm in parallel with 0.5 pF), operating level plus signal |
| EN | input logic | high enables the amplifier |
| SETTLE | input logic | high closes the gate-bias bypass switches, as guava_seq drives it |

RF_OUT is updated on every input change and every T_TICK while the model is awake, so the wake-up and the decay of the couplings proceed with a constant RF_IN. With a quiet input a step on RF_IN takes one update for each of the four sections, about 3 ns, to reach RF_OUT.

## 3 Equations

The signal voltages below are deviations from the operating point. The source drives the input through R_SOURCE and the board capacitor C_C, whose charge state is v_c, and the input node draws a current that bends with v_in:

    C_IN dv_in/dt = G_S (v_s - v_c - v_in) - i_in(v_in),   C_C dv_c/dt = G_S (v_s - v_c - v_in)

with i_in(v) = (1/R_B + G_M1) v + A2_RF v^2 + A3_RF v^3. In the linear limit and above the corner of C_C, v_in = v_s G_S / (G_S + 1/R_B + G_M1 + s C_IN).

The main path is v_x = (A1 v_in + A2_IN v_in^2 + A3_IN v_in^3) / (1 + s/w_X), v_g4 = K_X (v_x - w_x), and the driver gives v_y = (-A_D v_g4 + A2_D v_g4^2 + A3_D v_g4^3) (1 + s/w_ZD) / ((1 + s/w_PD)(1 + s/w_Y)) with the lead of its bypassed source resistor. The follower gate is v_g3 = K_Y (v_y - w_y), and the auxiliary gate v_g2 = K_A (v_in - w_a). Each w is the charge state of a coupling capacitor, described below, and is zero in steady operation. The combiner node is

    C_OUT dv_out/dt = i3(v_g3 - v_out) - i2(v_g2, v_out) - (G_OUT - G_M3) v_out - A2_OUT v_out^2 - A3_OUT v_out^3

with i3(u) = G_M3 u + A2_M3 u^2 + A3_M3 u^3 and i2(v, u) = G_M2 v + A2_M2 v^2 + A3_M2 v^3 + A11_M2 v u + A12_M2 v u^2 + A21_M2 v^2 u, so that the linear limit is v_out = (G_M3 v_g3 - G_M2 v_g2) / G_OUT. M2's drain is RF_OUT, which swings about four times its gate in antiphase, so M2's current is taken as a function of both. The last two terms are the curvature of the current that the rest of the node (M5, the drain of M3 and M2's output conductance) draws from RF_OUT, apart from M3's own terms in its v_gs. RF_OUT = VSS + V_OUT_OP + v_out when the model is awake.

The square terms matter as much as the cubic ones. In cascade, the second-order products of one stage pass the next stage's square term and return at 2f1 - f2 and 2f2 - f1. The same happens at the combiner, where M2's second-order current reaches RF_OUT and then M3's v_gs = v_g3 - v_out. Without the squares the model's IIP3 at typ was 4.1 dB above the transistors' two-tone figure. The couplings are high-passes with SETTLE low, so the difference-frequency products (20 MHz for the tones of the bench) pass C_X and C_Y, whose corners lie near 13 MHz, only in part, as on the transistors. The second-order products also reach RF_IN, because the current that the input draws bends with v_in, and at 20 MHz the source meets RF_IN through C_C, which is why the board capacitor is modelled. From RF_IN they pass into X and through C_A to G2. M2's cross terms with RF_OUT matter most where M2 is nearest the edge of saturation (slow_hot). Without the input curvature, the cross terms and the output curvature the model's IIP3 was 3.4 dB above the transistors' two-tone figure at slow_hot and 1.2 dB below it at fast_cold (the note Model IIP3 at the slow, hot corner). It now comes within 1 dB at every corner (section 6). The gate ratios K_A and K_Y are read with RF_OUT held, so the model leaves out the part of RF_OUT's swing that reaches G2 and G3 through the gate capacitances of M2 and M3. The gain still agrees, because the output admittance holds that feedback, but M2's and M3's own terms see G2 about 10% to 12% high and G3 about 8% to 10% low at slow_hot and fast_cold. That is the largest known part of the remaining difference.

With EN low or VDD - VSS below VDD_OFF, RF_OUT is VSS + V_OUT_PD and every state is cleared. VDD_OFF is a brown-out level below the operating range, so the slow corners' 1.08 V and a small droop below it leave the model awake. After EN rises, the signal currents and the DC level follow a bias envelope 1 - exp(-t/tau) that reaches 90% at T_WAKE.

While SETTLE is high (or unknown), the closed switches tie G2, G4 and G3 to their bias lines through their on-resistance. Each coupled gate then becomes a high-pass of its source, and the switch also loads the node that drives it through the coupling capacitor (RF_IN through C_A, X through C_X and Y through C_Y). Each path is therefore a first-order section with a gain KL below its corner and KH above it. The w states are low-passes of the sources,

    TAU_SA dw_a/dt = (KH_SA - KL_SA) v_in - w_a,   and likewise for w_x and w_y

and the gates are v_g2 = K_A (KH_SA v_in - w_a), v_g4 = K_X (KH_SX v_x - w_x) and v_g3 = K_Y (KH_SY v_y - w_y), so that v_g2 = K_A v_in (KL_SA + s TAU_SA KH_SA) / (1 + s TAU_SA). At 1 GHz and typ the closed switches cost 2.0 dB of gain (10.87 dB with the transistors against 12.88 dB). Most of it is the loading and not the gates' own high-pass. With RF_OUT held, the ratio v_x/v_in falls by 1.66 dB, v_y/v_g4 by 0.83 dB and v_in/v_s by 0.42 dB, while the three gate ratios alone account for a fall of only 1.07 dB in the short-circuit output current, against 1.62 dB on the transistors. When SETTLE falls, each w keeps its value, as the charge on the capacitor does, and then follows its source through the gate resistor (TAU_GA dw_a/dt = v_in - w_a, and likewise), while the path gain returns from KH to 1 at once. Each coupling is then a high-pass with its corner through R_GA, R_GX or R_GY, between 3 MHz and 15 MHz, so a DC step at its source decays at the gate as it does on the circuit's capacitors. Each w takes the mean of its source over the step. The charge that the switches inject when they open is not modelled, so the short step that the transistors show at SETTLE falling is missing.

## 4 Parameters

Every parameter is a real with a default at the first-cut target of the architecture at typ. The model bench overrides all of them from transistor runs of the same corner.

| parameter | default | unit | source in the model bench |
|---|---|---|---|
| R_SOURCE | 50 | ohm | fixed |
| R_B | 250 | ohm | input conductance of the DC curve less G_M1 |
| G_M1 | 16e-3 | S | slope of v_x against RF_IN over R_L |
| C_IN | 0.7e-12 | F | input admittance at 1 GHz with RF_OUT held |
| C_C | 100e-12 | F | fixed, the board capacitor of the benches |
| A2_RF | 0 | A/V^2 | square of the current drawn from RF_IN against RF_IN |
| A3_RF | 0 | A/V^3 | cubic of the same curve |
| A1 | 4.48 | V/V | one-pole fit of v_x/v_in, 0.3 GHz to 3 GHz |
| F_X | 8e9 | Hz | same fit |
| A2_IN | 0 | V/V^2 | square of the v_x curve, scaled to A1 |
| A3_IN | 0 | V/V^3 | cubic of the v_x curve, scaled to A1 |
| K_X | 1 | | v_g4/v_x at 1 GHz |
| A_D | 0.6 | V/V | lead fit of -v_y/v_g4, 0.3 GHz to 3 GHz |
| A2_D | 0 | V/V^2 | square of the v_y curve, scaled to A_D |
| A3_D | 0 | V/V^3 | cubic of the v_y curve, scaled to A_D |
| F_ZD, F_PD | 10e9, 10e9 | Hz | zero and nearer pole of the same fit (equal: no lead) |
| F_Y | 8e9 | Hz | other pole of the same fit |
| K_Y | 1 | | v_g3/v_y at 1 GHz |
| K_A | 1 | | v_g2/v_in at 1 GHz |
| G_M2 | 75e-3 | S | slope of M2's current against its gate |
| A2_M2 | 0 | A/V^2 | square of the same curve |
| A3_M2 | 0 | A/V^3 | cubic of the same curve |
| A11_M2, A12_M2, A21_M2 | 0, 0, 0 | A/V^2, A/V^3, A/V^3 | v_g2 v_out, v_g2 v_out^2 and v_g2^2 v_out terms of the current drawn from RF_OUT against M2's gate and RF_OUT |
| G_M3 | 18.6e-3 | S | slope of M3's current against its gate |
| A2_M3 | 0 | A/V^2 | square of the same curve |
| A3_M3 | 0 | A/V^3 | cubic of the same curve |
| G_OUT | 25e-3 | S | real part of the output admittance at 1 GHz |
| A2_OUT, A3_OUT | 0, 0 | A/V^2, A/V^3 | v_out^2 and v_out^3 terms of the same surface, less M3's own terms in v_gs = -v_out |
| C_OUT | 0.8e-12 | F | imaginary part of the same admittance over w |
| TAU_GA, TAU_GX, TAU_GY | 50e-9, 10e-9, 10e-9 | s | high-pass fit of v_g2/v_in, v_g4/v_x and v_g3/v_y from 0.1 MHz to 100 MHz |
| TAU_SA, TAU_SX, TAU_SY | 1e-9, 0.3e-9, 0.3e-9 | s | complex fit of v_g2/v_s, v_g4/v_s and v_g3/v_g4 with SETTLE high, over the same with SETTLE low, from 0.7 GHz to 1.4 GHz |
| KL_SA, KL_SX, KL_SY | 0, 0, 0 | | low-frequency gain of the same fit, zero or above |
| KH_SA, KH_SX, KH_SY | 1, 1, 1 | | high-frequency gain of the same fit |
| V_OUT_OP | 0.40 | V | RF_OUT at the operating point |
| V_OUT_PD | 0 | V | RF_OUT in power-down |
| T_WAKE | 60e-9 | s | EN to 90% of the enabled supply current (startup_en) |
| VDD_OFF | 1.0 | V | fixed, below the operating range |
| T_TICK | 1e-9 | s | fixed |

The defaults with no first-cut target (the square, cubic and cross terms) are zero, the coupling factors are 1, and KL and KH default to a plain high-pass. G_M3 follows from the cancellation condition at the other first-cut values. TAU_GA to TAU_GY are the drawn gate resistors against the coupling capacitors, and TAU_SA to TAU_SY assume a few hundred ohms of switch resistance.

The SETTLE-high ratios are fitted in complex form near 1 GHz, where the gain is read, because the output is the sum of two paths and a phase error moves the sum. The time constant is searched in log steps from 1 ps to 100 ns, with KL and KH solved by least squares at each, and a fit worse than 3% rms is refused. KL is held at zero or above, because a free fit of the nearly flat auxiliary path ran it to -14 with the time constant at the end of its range.

## 5 Model bench

The model bench (`signoff sim signoff/guava_front.toml model --corner typ`) runs three decks of benches/model on the extracted core under the bias schematic, one ngspice thread each. small_signal.sp takes the operating point, the transistor gain at 1 GHz, 0.3 GHz and 2.5 GHz, the forward node ratios from 0.1 GHz to 10 GHz with RF_OUT held at AC ground by a 1 F capacitor, the gate couplings from 0.1 MHz to 100 MHz, and the output admittance with the source quiet. It then raises SETTLE through the kit buffer and takes the gain at 1 GHz and the paths v_g2/v_s, v_g4/v_s and v_g3/v_g4 from 0.5 GHz to 2 GHz, with the bias settled. The ratios are taken with RF_OUT held because RF_OUT feeds back into G3 and G2, and the output admittance already holds that feedback. curves.sp sweeps each stage's input by +-30 mV in 3 mV steps about its bias point, with SETTLE high and an offset source in the bias line of the swept gate, and with RF_IN and RF_OUT held at their operating levels. It also sweeps M2's gate by +-30 mV in 3 mV steps against RF_OUT by +-60 mV in 6 mV steps, 441 points, for the combiner surface. wake.sp is the startup_en bench with the power-down level of RF_OUT added.

The curves are fitted at degree 5 over the whole +-30 mV. The cubic term of the nearly linear driver is then about twenty times the scatter of the solver at reltol 1e-6, while the fifth-order term keeps the curvature further out from biasing it. The surface is fitted at total degree 5 over the whole sweep. In a wider sweep at slow_hot on a 5 mV by 15 mV grid, fits over +-30 mV by +-60 mV, +-30 mV by +-90 mV and +-45 mV by +-150 mV gave cross and output terms within 3% of each other. The model then runs in Icarus with a fixed 2 ps step, starting 1 us after EN so that the bias envelope has settled, with a tone at -40 dBm at 1 GHz, 0.3 GHz and 2.5 GHz for the gain and two tones at 1.00 GHz and 1.02 GHz at -40, -35 and -30 dBm each for IIP3. Input power is the available power of the source, V_s^2/(8 x 50 ohm) for a peak source voltage V_s. Each record is a 50 ns window, a whole number of periods of every tone and product. IIP3 is read at the lowest level from the weaker fundamental and the stronger third-order product, and only when the products rise 3 +- 0.1 dB and the fundamentals 1 +- 0.03 dB per dB of input.

The gain with SETTLE high is read from a further model run that keeps SETTLE high past the record. The couplings' high-passes, and the DC that the square terms take from the tones, would leave a slow offset from the tone start in the record. The tones therefore fade in over 200 ns and hold for 300 ns on a 10 ps step, taken one step ahead so that it lags as the fine step does, and then run 100 ns on the 2 ps step before the record (the note Model couplings that block DC).

Two more runs use the fitted parameters. The model alone, with RF_IN quiet and EN rising, gives the time from EN to 90% of its operating level on RF_OUT (wake_ns), which equals T_WAKE when the model moves by its own updates. guava_seq around the model (rtl/tb/guava_seq_ready_tb.sv, EN 0.5 ns before a clock edge, a 1 GHz tone at 1 mV) gives the time from EN to READY (ready_ns) and the gain at READY against its final value (ready_gain_error_db), as rtl/tb/ready_gain.py reads them.

The bench prints gain_db (model), gain_tr_db (transistors), gain_error_db and iip3_dbm, with every fitted parameter, and the same three gains at 0.3 GHz and 2.5 GHz (gain_low_db, gain_tr_low_db, gain_error_low_db, and the same with high). It also prints wake_ns beside wake_tr_ns (T_WAKE), ready_ns and ready_gain_error_db, and the gain at 1 GHz with SETTLE high, gain_settle_db (model) and gain_settle_tr_db (transistors), and their difference gain_settle_error_db. This difference is a datasheet figure and has no limit. It exits non-zero when a run fails, a figure is missing, a fit is out of sense or the slopes are wrong.

## 6 Figures

The figures below come from the model bench runs of `signoff run signoff/guava_front.toml` on 2026-12-22, one at each corner beside the other benches, with the extracted core (capacitance only) under the bias schematic. They are model figures against transistor figures of the same run. CPU is the bench's own figure (ngspice and Icarus together).

| corner | gain, transistors (dB) | gain, model (dB) | gain_error_db | gain_error_low_db (0.3 GHz) | gain_error_high_db (2.5 GHz) | gain_settle_error_db | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 13.09 | 13.09 | 0.007 | 0.091 | 0.232 | 0.036 | 111.3 |
| slow_hot | 12.65 | 12.66 | 0.009 | 0.086 | 0.140 | 0.020 | 78.5 |
| slow_cold | 13.24 | 13.24 | 0.007 | 0.094 | 0.068 | 0.005 | 123.9 |
| fast_cold | 12.92 | 12.91 | 0.013 | 0.098 | 0.216 | 0.056 | 88.7 |
| fast_hot | 12.26 | 12.27 | 0.011 | 0.082 | 0.304 | 0.073 | 66.8 |

The next table gives the model's IIP3 beside the transistor two-tone record (doc/plots/linearity.md, `make linearity` on the same day), and the wake-up and READY figures of the same runs. wake_ns equals the transistors' start-up time (T_WAKE) within 0.01 ns at every corner, and READY rises 220.5 ns after EN at every corner.

| corner | iip3_dbm, model | IIP3, transistors (dBm) | model less transistors (dB) | wake_ns, model | ready_gain_error_db |
|---|---|---|---|---|---|
| typ | -0.95 | -1.33 | 0.38 | 41.39 | 0.000 |
| slow_hot | -3.37 | -4.26 | 0.89 | 64.54 | 0.004 |
| slow_cold | -3.43 | -3.66 | 0.23 | 82.10 | 0.020 |
| fast_cold | -0.10 | 0.63 | -0.73 | 26.32 | 0.000 |
| fast_hot | -0.41 | -0.43 | 0.02 | 29.40 | 0.000 |

The third-order products rise 2.994 to 3.003 dB per dB of input at every corner. The model's IIP3 is within 1 dB of the transistors at every corner, 0.89 dB above them at slow_hot and 0.73 dB below at fast_cold (the note Model IIP3 at the slow, hot corner).
