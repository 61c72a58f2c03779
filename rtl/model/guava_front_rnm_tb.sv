// ============================================================================
// guava_front_rnm_tb.sv    Tone bench of the real-number model
// ============================================================================

`timescale 1ps / 1fs

module guava_front_rnm_tb #(
    parameter real TONE_1    = 1.00e9,   // Hz
    parameter real TONE_2    = 1.02e9,   // Hz
    parameter int  TONES     = 2,
    parameter real AMPLITUDE = 10.0e-3,  // peak source voltage of each tone (V)
    parameter real VDD_LEVEL = 1.2,      // V
    parameter int  STEP_PS   = 2,
    parameter int  START_NS  = 1000,     // first printed sample, after the wake-up
    parameter int  FADE_NS   = 200,      // tones fading in, coarse steps
    parameter int  HOLD_NS   = 300,      // full tones, coarse steps
    parameter int  COARSE_PS = 10,
    parameter int  LEAD_NS   = 100,      // full tones, fine steps before the first sample
    parameter int  WINDOW_NS = 50,
    parameter int  SETTLE_NS = 141       // SETTLE falls, 140 ns after EN
);

    localparam real PI = 3.14159265358979;

    real  vdd;
    real  vss;
    real  rf_in;
    real  rf_out;
    logic en;
    logic settle;

    guava_front_rnm dut (
        .VDD    (vdd),
        .VSS    (vss),
        .RF_IN  (rf_in),
        .RF_OUT (rf_out),
        .EN     (en),
        .SETTLE (settle)
    );

    // ------------------------------------------------------------------------
    // Wake-up as guava_seq gives it
    // ------------------------------------------------------------------------

    initial begin
        vdd    = VDD_LEVEL;
        vss    = 0.0;
        rf_in  = 0.0;
        en     = 1'b0;
        settle = 1'b1;
        #1000;
        en = 1'b1;
        #((SETTLE_NS - 1) * 1000);
        settle = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Tones and samples
    // ------------------------------------------------------------------------

    // The couplings are high-passes of 10 ns to 60 ns, and the square terms
    // give each tone start a DC step that they pass and then bleed away. The
    // tones therefore fade in and hold for about ten coupling time constants
    // before the record, on a coarse step, which those slow states do not
    // need finer. A run with SETTLE high starts its switches' high-pass with
    // no offset on the gates for the same reason.
    function automatic real tones_at(input real t);
        real value;
        value = AMPLITUDE * $sin(2.0 * PI * TONE_1 * t);
        if (TONES > 1)
            value = value + AMPLITUDE * $sin(2.0 * PI * TONE_2 * t);
        return value;
    endfunction

    initial begin : tones
        real t;
        real envelope;
        int  coarse;
        int  fade;
        int  fine;
        int  first;

        fade   = (FADE_NS * 1000) / COARSE_PS;
        coarse = ((FADE_NS + HOLD_NS) * 1000) / COARSE_PS;
        first  = (LEAD_NS * 1000) / STEP_PS;
        fine   = ((LEAD_NS + WINDOW_NS) * 1000) / STEP_PS;
        #((START_NS - LEAD_NS - HOLD_NS - FADE_NS) * 1000);

        // The coarse steps hold the tone from half a coarse step less half a
        // fine step ahead, so that both staircases lag the tone alike.
        // Sampled at the start of each step, the coarse staircase left a
        // phase error in the slow states that decayed through the record.
        for (int k = 0; k < coarse; k++) begin
            t = ($realtime + COARSE_PS - STEP_PS) * 1.0e-12;
            envelope = (k >= fade) ? 1.0 : 0.5 - 0.5 * $cos(PI * k / fade);
            rf_in = envelope * tones_at(t);
            #(COARSE_PS);
        end

        // fine lead and record
        for (int k = 0; k < fine; k++) begin
            rf_in = tones_at($realtime * 1.0e-12);
            #1;
            if (k >= first)
                $display("sample %0d %.15e %.15e", k - first, rf_in, rf_out);
            #(STEP_PS - 1);
        end
        $finish;
    end

endmodule
