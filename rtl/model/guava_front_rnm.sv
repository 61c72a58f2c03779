// ============================================================================
// guava_front_rnm.sv    Real-number model of the LNA macro
// ============================================================================

`timescale 1ps / 1fs

module guava_front_rnm #(
    // Defaults are the first-cut targets at typ, never fitted values. The
    // model bench overrides every one from transistor runs of its corner.

    // input match
    parameter real R_SOURCE = 50.0,      // source behind RF_IN (ohm)
    parameter real R_B      = 250.0,     // input bias resistor (ohm)
    parameter real G_M1     = 16.0e-3,   // g_m1' of the common-gate device (S)
    parameter real C_IN     = 0.7e-12,   // input capacitance budget (F)
    parameter real C_C      = 100.0e-12, // board coupling capacitor (F)
    parameter real A2_RF    = 0.0,       // square of the input current against RF_IN (A/V^2), no first cut
    parameter real A3_RF    = 0.0,       // cubic of the input current against RF_IN (A/V^3), no first cut

    // main path
    parameter real A1       = 4.48,      // v_x / v_in, g_m1' * R_L with R_L = 280 ohm
    parameter real F_X      = 8.0e9,     // X pole (Hz)
    parameter real A2_IN    = 0.0,       // square of v_x(v_in) (V/V^2), no first cut
    parameter real A3_IN    = 0.0,       // cubic of v_x(v_in) (V/V^3), no first cut
    parameter real K_X      = 1.0,       // v_g4 / v_x across C_X
    parameter real A_D      = 0.6,       // driver gain, inverting
    parameter real A2_D     = 0.0,       // square of v_y(v_g4) (V/V^2), no first cut
    parameter real A3_D     = 0.0,       // cubic of v_y(v_g4) (V/V^3), no first cut
    parameter real F_ZD     = 10.0e9,    // driver lead zero (Hz)
    parameter real F_PD     = 10.0e9,    // driver lead pole (Hz), equal to the zero: no lead
    parameter real F_Y      = 8.0e9,     // Y pole (Hz)
    parameter real K_Y      = 1.0,       // v_g3 / v_y across C_Y

    // auxiliary path and combiner
    parameter real K_A      = 1.0,       // v_g2 / v_in across C_A
    parameter real G_M2     = 75.0e-3,   // auxiliary transconductance (S)
    parameter real A2_M2    = 0.0,       // square of i2(v_g2) (A/V^2), no first cut
    parameter real A3_M2    = 0.0,       // cubic of i2(v_g2) (A/V^3), no first cut
    parameter real A11_M2   = 0.0,       // v_g2 v_out term of i2 (A/V^2), no first cut
    parameter real A12_M2   = 0.0,       // v_g2 v_out^2 term of i2 (A/V^3), no first cut
    parameter real A21_M2   = 0.0,       // v_g2^2 v_out term of i2 (A/V^3), no first cut
    parameter real G_M3     = 18.6e-3,   // follower, from the cancellation condition (S)
    parameter real A2_M3    = 0.0,       // square of i3(v_gs3) (A/V^2), no first cut
    parameter real A3_M3    = 0.0,       // cubic of i3(v_gs3) (A/V^3), no first cut
    parameter real G_OUT    = 25.0e-3,   // output conductance, mixer model included (S)
    parameter real A2_OUT   = 0.0,       // square of the current drawn from RF_OUT beyond M3 (A/V^2), no first cut
    parameter real A3_OUT   = 0.0,       // cubic of the same (A/V^3), no first cut
    parameter real C_OUT    = 0.8e-12,   // mixer 0.5 pF plus devices (F)

    // coupling corners, gate resistor or closed switch against its capacitor
    parameter real TAU_GA   = 50.0e-9,   // R_GA 10.4 kohm, C_A 4.9 pF (s)
    parameter real TAU_GX   = 10.0e-9,   // R_GX 20.8 kohm, C_X 0.49 pF (s)
    parameter real TAU_GY   = 10.0e-9,   // R_GY 20.8 kohm, C_Y 0.49 pF (s)
    parameter real TAU_SA   = 1.0e-9,    // SA and SAP closed, C_A (s)
    parameter real TAU_SX   = 0.3e-9,    // SX and SXP closed, C_X (s)
    parameter real TAU_SY   = 0.3e-9,    // SY closed, C_Y (s)

    // path gains with the switches closed, below and above TAU_S
    parameter real KL_SA    = 0.0,
    parameter real KH_SA    = 1.0,
    parameter real KL_SX    = 0.0,
    parameter real KH_SX    = 1.0,
    parameter real KL_SY    = 0.0,
    parameter real KH_SY    = 1.0,

    // levels and wake-up
    parameter real V_OUT_OP = 0.40,      // RF_OUT operating level (V)
    parameter real V_OUT_PD = 0.0,       // RF_OUT level in power-down (V)
    parameter real T_WAKE   = 60.0e-9,   // EN to 90% of the bias (s)
    parameter real VDD_OFF  = 1.0,       // brown-out, below the 1.08 V of the slow corners (V)
    parameter real T_TICK   = 1.0e-9     // own update while awake and the inputs are quiet (s)
) (
    input  real  VDD,
    input  real  VSS,
    input  real  RF_IN,     // open-circuit voltage of the 50 ohm source, signal only
    output real  RF_OUT,    // pin voltage into the mixer model, level plus signal
    input  logic EN,
    input  logic SETTLE
);

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Time constants
    // ------------------------------------------------------------------------

    localparam real G_SOURCE = 1.0 / R_SOURCE;
    localparam real G_IN     = 1.0 / R_B + G_M1;
    localparam real TAU_IN   = C_IN / (G_SOURCE + G_IN);
    localparam real TAU_C    = C_C * (R_SOURCE + 1.0 / G_IN);
    localparam real TAU_X    = 1.0 / (2.0 * PI * F_X);
    localparam real TAU_PD   = 1.0 / (2.0 * PI * F_PD);
    localparam real TAU_Y    = 1.0 / (2.0 * PI * F_Y);
    localparam real TAU_OUT  = C_OUT / G_OUT;
    localparam real TAU_WAKE = T_WAKE / 2.302585092994046;
    localparam real TICK_PS  = (T_TICK > 1.0e-12) ? T_TICK * 1.0e12 : 1.0;

    // Lead (1 + s/wz) / (1 + s/wp) split into a direct part and a low-pass
    localparam real LEAD     = F_PD / F_ZD;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real v_source;      // RF_IN held since the last event
    real v_c;           // charge state of the board capacitor
    real v_in;
    real v_x;
    real v_lead;        // low-pass part of the driver lead
    real v_y;
    real v_out;
    real w_a;           // low-pass parts of the three gate couplings
    real w_x;
    real w_y;
    real bias;
    real t_last;
    real t_enable;
    logic awake;

    // ------------------------------------------------------------------------
    // Power-down state
    // ------------------------------------------------------------------------

    task automatic clear_signals();
        bias   = 0.0;
        v_c    = 0.0;
        v_in   = 0.0;
        v_x    = 0.0;
        v_lead = 0.0;
        v_y    = 0.0;
        v_out  = 0.0;
        w_a    = 0.0;
        w_x    = 0.0;
        w_y    = 0.0;
    endtask

    initial begin
        clear_signals();
        v_source = 0.0;
        t_last   = 0.0;
        t_enable = 0.0;
        awake    = 1'b0;
        RF_OUT   = 0.0;
    end

    // ------------------------------------------------------------------------
    // Exact step of a first-order section whose target is held over dt
    // ------------------------------------------------------------------------

    function automatic real settle_to(input real state, input real target,
                                      input real dt, input real tau);
        if (tau <= 0.0)
            return target;
        return target + (state - target) * $exp(-dt / tau);
    endfunction

    // ------------------------------------------------------------------------
    // Event update
    // ------------------------------------------------------------------------

    // The sources of every section are the values held since the last event,
    // so each step is exact for a piecewise-constant RF_IN.
    task automatic update();
        real now;
        real dt;
        real x_target;
        real g4;
        real drive;
        real y_target;
        real in_target;
        real g3;
        real g2;
        real gate_source;
        real i2;
        real i3;
        real i_rest;
        real in_held;
        real x_held;
        real y_held;
        logic on;
        logic held;

        now = $realtime * 1.0e-12;
        dt  = now - t_last;
        on  = (EN === 1'b1) && (VDD - VSS >= VDD_OFF);

        if (!on) begin
            awake = 1'b0;
            clear_signals();
        end else begin
            if (!awake) begin
                awake    = 1'b1;
                t_enable = now;
            end
            bias = 1.0 - $exp(-(now - t_enable) / TAU_WAKE);

            // stage targets from the held values
            held     = (SETTLE !== 1'b0);
            x_target = A1 * v_in + (A2_IN + A3_IN * v_in) * v_in * v_in;
            g4       = K_X * ((held ? KH_SX : 1.0) * v_x - w_x);
            drive    = -A_D * g4 + (A2_D + A3_D * g4) * g4 * g4;
            y_target = LEAD * drive + (1.0 - LEAD) * v_lead;
            g3       = K_Y * ((held ? KH_SY : 1.0) * v_y - w_y);
            g2       = K_A * ((held ? KH_SA : 1.0) * v_in - w_a);

            // Combiner node C_OUT dv/dt = i3(g3 - v_out) - i2(g2, v_out) - G_REST v_out
            // - i_rest(v_out).
            // The linear part of i3 in v_out joins G_REST to make G_OUT, and
            // the curved parts are taken at the held output.
            gate_source = g3 - v_out;
            i3 = G_M3 * g3 + (A2_M3 + A3_M3 * gate_source) * gate_source * gate_source;
            i2 = G_M2 * g2 + (A2_M2 + A3_M2 * g2) * g2 * g2
                 + (A11_M2 + A12_M2 * v_out + A21_M2 * g2) * g2 * v_out;
            i_rest = (A2_OUT + A3_OUT * v_out) * v_out * v_out;

            // Input node G_S (v_s - v_c - v_in) = i_in(v_in) + C_IN dv_in/dt,
            // with the curved part of i_in taken at the held input. C_C
            // charges through the source and the input conductance in series
            // with v_in taken as settled, because its time constant is some
            // thousand times TAU_IN and a coupled step at the 1 ns update
            // stretched it by 10%.
            in_target = (G_SOURCE * (v_source - v_c) - (A2_RF + A3_RF * v_in) * v_in * v_in)
                        / (G_SOURCE + G_IN);

            in_held = v_in;
            x_held  = v_x;
            y_held  = v_y;

            v_out  = settle_to(v_out, bias * (i3 - i2 - i_rest) / G_OUT, dt, TAU_OUT);
            v_y    = settle_to(v_y, y_target, dt, TAU_Y);
            v_lead = settle_to(v_lead, drive, dt, TAU_PD);
            v_x    = settle_to(v_x, x_target, dt, TAU_X);
            v_in   = settle_to(v_in, in_target, dt, TAU_IN);
            v_c    = settle_to(v_c, v_source + (A2_RF + A3_RF * in_held) * in_held * in_held / G_IN,
                               dt, TAU_C);

            // Each high-pass takes the mean source over the step, because a
            // held source lags half a step, which at 2 ps and 1 GHz moves the
            // gain at the corner by 0.05 dB.
            // The closed switches also load X, Y and RF_IN through the
            // coupling capacitors, so each path keeps KL below its corner
            // and KH above it rather than a plain high-pass.
            if (held) begin
                w_a = settle_to(w_a, (KH_SA - KL_SA) * 0.5 * (in_held + v_in), dt, TAU_SA);
                w_x = settle_to(w_x, (KH_SX - KL_SX) * 0.5 * (x_held + v_x), dt, TAU_SX);
                w_y = settle_to(w_y, (KH_SY - KL_SY) * 0.5 * (y_held + v_y), dt, TAU_SY);
            end else begin
                w_a = settle_to(w_a, 0.5 * (in_held + v_in), dt, TAU_GA);
                w_x = settle_to(w_x, 0.5 * (x_held + v_x), dt, TAU_GX);
                w_y = settle_to(w_y, 0.5 * (y_held + v_y), dt, TAU_GY);
            end
        end

        v_source = RF_IN;
        t_last   = now;
        RF_OUT   = VSS + (on ? V_OUT_PD + bias * (V_OUT_OP - V_OUT_PD) + v_out : V_OUT_PD);
    endtask

    always @(RF_IN or EN or SETTLE or VDD or VSS)
        update();

    // Own update while awake, so that the bias envelope and the couplings
    // move with a quiet RF_IN. It is a plain delay loop, which Verilator takes
    // with --timing.
    always begin
        wait (awake);
        #(TICK_PS);
        update();
    end

endmodule
