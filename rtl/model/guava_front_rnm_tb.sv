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
    parameter int  LEAD_NS   = 10,       // tone before the first sample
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

    // The tones fade in over the lead, so that a run with SETTLE high starts
    // the switches' high-pass with no offset on the gates
    initial begin : tones
        real t;
        real envelope;
        int  steps;
        int  first;

        first = (LEAD_NS * 1000) / STEP_PS;
        steps = ((LEAD_NS + WINDOW_NS) * 1000) / STEP_PS;
        #((START_NS - LEAD_NS) * 1000);

        for (int k = 0; k < steps; k++) begin
            t = $realtime * 1.0e-12;
            envelope = (k >= first) ? 1.0 : 0.5 - 0.5 * $cos(PI * k / first);
            rf_in = AMPLITUDE * $sin(2.0 * PI * TONE_1 * t);
            if (TONES > 1)
                rf_in = rf_in + AMPLITUDE * $sin(2.0 * PI * TONE_2 * t);
            rf_in = envelope * rf_in;
            #1;
            if (k >= first)
                $display("sample %0d %.15e %.15e", k - first, rf_in, rf_out);
            #(STEP_PS - 1);
        end
        $finish;
    end

endmodule
