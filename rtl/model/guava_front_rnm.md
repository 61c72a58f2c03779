# guava_front_rnm real-number model

## 1 Design

guava_front_rnm is a SystemVerilog real-number model of the guava-front macro for a chip's simulations in Icarus Verilog (`iverilog -g2012`) and Verilator. It follows the signal path of the architecture: a common-gate input with R_B sets the input divider, the main path runs through X and the inverting driver to the follower gate, the auxiliary transconductance senses RF_IN, and the combiner node sums both currents into the output conductance and capacitance. Each stage carries a cubic term taken from its transfer curve. The model advances on each change of RF_IN, EN, SETTLE, VDD or VSS by the time since the last change, with exact exponential steps for every pole, so it holds no delay, timing check or fork.

## 2 Ports

The model has the ports of the macro.

| port | type | description |
|---|---|---|
| VDD | input real | supply; below VDD_MIN the model is powered down |
| VSS | input real | ground, the reference of RF_OUT |
| RF_IN | input real | open-circuit voltage of the 50 ohm source, signal only (the board capacitor and the bias level of RF_IN are not modelled) |
| RF_OUT | output real | voltage at the pin into the mixer model (1 kOhm in parallel with 0.5 pF), operating level plus signal |
| EN | input logic | high enables the amplifier |
| SETTLE | input logic | high closes the gate-bias bypass switches, as guava_seq drives it |

RF_OUT is updated only when an input changes, so with a constant RF_IN it keeps its last value.

## 3 Equations

The signal voltages below are deviations from the operating point. The source drives the input through R_SOURCE, so

    v_in = v_s G_S / (G_S + 1/R_B + G_M1 + s C_IN)

The main path is v_x = (A1 v_in + A3_IN v_in^3) / (1 + s/w_X), v_g4 = K_X (v_x - w_x), and the driver gives v_y = (-A_D v_g4 + A3_D v_g4^3) (1 + s/w_ZD) / ((1 + s/w_PD)(1 + s/w_Y)) with the lead of its bypassed source resistor. The follower gate is v_g3 = K_Y (v_y - w_y), and the auxiliary gate v_g2 = K_A (v_in - w_a). Each w is the charge state of a coupling capacitor, described below, and is zero in steady operation. The combiner node is

    C_OUT dv_out/dt = i3(v_g3 - v_out) - i2(v_g2) - (G_OUT - G_M3) v_out

with i3(u) = G_M3 u + A3_M3 u^3 and i2(v) = G_M2 v + A3_M2 v^3, so that the linear limit is v_out = (G_M3 v_g3 - G_M2 v_g2) / G_OUT. RF_OUT = VSS + V_OUT_OP + v_out when the model is awake.

With EN low or VDD - VSS below VDD_MIN, RF_OUT is VSS + V_OUT_PD and every state is cleared. After EN rises, the signal currents and the DC level follow a bias envelope 1 - exp(-t/tau) that reaches 90% at T_WAKE.

While SETTLE is high (or unknown), the closed switches tie G2, G4 and G3 to their bias lines through their on-resistance, so each coupled gate is a first-order high-pass of its source. The w states are then low-passes of the sources,

    TAU_SA dw_a/dt = v_in - w_a,   TAU_SX dw_x/dt = v_x - w_x,   TAU_SY dw_y/dt = v_y - w_y

so that v_g2 = K_A v_in s TAU_SA / (1 + s TAU_SA), and likewise for G4 and G3. At 1 GHz and typ this costs about 2 dB of gain (10.9 dB with the transistors against 12.9 dB). When SETTLE falls, each w keeps its value, as the charge on the capacitor does, and decays to zero with the gate resistor's time constant (TAU_GA dw_a/dt = -w_a, and likewise). The couplings are otherwise taken as flat, because their corners through R_GA, R_GX and R_GY lie between 3 MHz and 15 MHz. The charge that the switches inject when they open is not modelled, so the short step that the transistors show at SETTLE falling is missing.

## 4 Parameters

Every parameter is a real with a default at the first-cut target of the architecture at typ. The model bench overrides all of them from transistor runs of the same corner.

| parameter | default | unit | source in the model bench |
|---|---|---|---|
| R_SOURCE | 50 | ohm | fixed |
| R_B | 250 | ohm | input conductance of the DC curve less G_M1 |
| G_M1 | 16e-3 | S | slope of v_x against RF_IN over R_L |
| C_IN | 0.7e-12 | F | input admittance at 1 GHz with RF_OUT held |
| A1 | 4.48 | V/V | one-pole fit of v_x/v_in, 0.3 GHz to 3 GHz |
| F_X | 8e9 | Hz | same fit |
| A3_IN | 0 | V/V^3 | cubic of the v_x curve, scaled to A1 |
| K_X | 1 | | v_g4/v_x at 1 GHz |
| A_D | 0.6 | V/V | lead fit of -v_y/v_g4, 0.3 GHz to 3 GHz |
| A3_D | 0 | V/V^3 | cubic of the v_y curve, scaled to A_D |
| F_ZD, F_PD | 10e9, 10e9 | Hz | zero and nearer pole of the same fit (equal: no lead) |
| F_Y | 8e9 | Hz | other pole of the same fit |
| K_Y | 1 | | v_g3/v_y at 1 GHz |
| K_A | 1 | | v_g2/v_in at 1 GHz |
| G_M2 | 75e-3 | S | slope of M2's current against its gate |
| A3_M2 | 0 | A/V^3 | cubic of the same curve |
| G_M3 | 18.6e-3 | S | slope of M3's current against its gate |
| A3_M3 | 0 | A/V^3 | cubic of the same curve |
| G_OUT | 25e-3 | S | real part of the output admittance at 1 GHz |
| C_OUT | 0.8e-12 | F | imaginary part of the same admittance over w |
| TAU_GA, TAU_GX, TAU_GY | 50e-9, 10e-9, 10e-9 | s | high-pass fit of v_g2/v_in, v_g4/v_x and v_g3/v_y from 0.1 MHz to 100 MHz |
| TAU_SA, TAU_SX, TAU_SY | 1e-9, 0.3e-9, 0.3e-9 | s | magnitude fit of the same ratios with SETTLE high, over those with SETTLE low, from 0.7 GHz to 1.4 GHz |
| V_OUT_OP | 0.40 | V | RF_OUT at the operating point |
| V_OUT_PD | 0 | V | RF_OUT in power-down |
| T_WAKE | 60e-9 | s | EN to 90% of the enabled supply current (startup_en) |
| VDD_MIN | 1.08 | V | fixed |

The defaults with no first-cut target (the cubic terms) are zero, and the coupling factors are 1. G_M3 follows from the cancellation condition at the other first-cut values. TAU_GA to TAU_GY are the drawn gate resistors against the coupling capacitors, and TAU_SA to TAU_SY assume a few hundred ohms of switch resistance.

The ratios with SETTLE high are not clean first-order sections, because the bias line behind each switch adds its own impedance (at typ the apparent time constant of G3 falls from 0.58 ns at 0.1 GHz to 0.30 ns at 10 GHz). The time constants are therefore fitted to the magnitude near 1 GHz, where the gain is read, and a fit worse than 1 dB rms there is refused.

## 5 Model bench

The model bench (`signoff sim signoff/guava_front.toml model --corner typ`) runs three decks of benches/model on the extracted core under the bias schematic, one ngspice thread each. small_signal.sp takes the operating point, the transistor gain at 1 GHz, the forward node ratios from 0.1 GHz to 10 GHz with RF_OUT held at AC ground by a 1 F capacitor, the gate couplings from 0.1 MHz to 100 MHz, and the output admittance with the source quiet. It then raises SETTLE through the kit buffer and takes the gain at 1 GHz and the gate couplings from 0.5 GHz to 2 GHz again, with the bias settled. The ratios are taken with RF_OUT held because RF_OUT feeds back into G3 and G2, and the output admittance already holds that feedback. curves.sp sweeps each stage's input by +-30 mV in 3 mV steps about its bias point, with SETTLE high and an offset source in the bias line of the swept gate, and with RF_IN and RF_OUT held at their operating levels. wake.sp is the startup_en bench with the power-down level of RF_OUT added.

The curves are fitted at degree 5 over the whole +-30 mV. The cubic term of the nearly linear driver is then about twenty times the scatter of the solver at reltol 1e-6, while the fifth-order term keeps the curvature further out from biasing it. The model then runs in Icarus with a fixed 2 ps step, starting 1 us after EN so that the bias envelope has settled, with a 1 GHz tone at -40 dBm for the gain and two tones at 1.00 GHz and 1.02 GHz at -40, -35 and -30 dBm each for IIP3. Input power is the available power of the source, V_s^2/(8 x 50 ohm) for a peak source voltage V_s. Each record is a 50 ns window, a whole number of periods of every tone and product. IIP3 is read at the lowest level from the weaker fundamental and the stronger third-order product, and only when the products rise 3 +- 0.1 dB and the fundamentals 1 +- 0.03 dB per dB of input.

The gain with SETTLE high is read from a third model run that keeps SETTLE high past the record. The tones fade in over the 10 ns before the record, so that the high-pass starts with no offset on the gates.

The bench prints gain_db (model), gain_tr_db (transistors), gain_error_db and iip3_dbm, with every fitted parameter. It also prints the gain at 1 GHz with SETTLE high, gain_settle_db (model) and gain_settle_tr_db (transistors), and their difference gain_settle_error_db. This difference is a datasheet figure and has no limit. It exits non-zero when a run fails, a figure is missing, a fit is out of sense or the slopes are wrong.
