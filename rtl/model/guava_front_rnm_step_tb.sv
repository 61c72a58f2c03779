// ============================================================================
// guava_front_rnm_step_tb.sv    Quiet-input bench of the real-number model
// ============================================================================

`timescale 1ps / 1fs

module guava_front_rnm_step_tb #(
    parameter real VDD_LEVEL = 1.2,      // V
    parameter int  EN_NS     = 10,
    parameter int  SETTLE_NS = 150,      // SETTLE falls; past STOP_NS it stays high
    parameter int  STEP_NS   = 400,      // RF_IN steps by STEP_V
    parameter real STEP_V    = 0.0,
    parameter int  PRINT_NS  = 1,
    parameter int  STOP_NS   = 600
);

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
    // Inputs, each changed once
    // ------------------------------------------------------------------------

    initial begin
        vdd    = VDD_LEVEL;
        vss    = 0.0;
        rf_in  = 0.0;
        en     = 1'b0;
        settle = 1'b1;
    end

    initial begin
        #(EN_NS * 1000);
        en = 1'b1;
    end

    initial begin
        #(SETTLE_NS * 1000);
        settle = 1'b0;
    end

    initial begin
        #(STEP_NS * 1000);
        rf_in = STEP_V;
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    // Read 1 ps after each whole nanosecond, when an input change or an
    // update of the model at that time has been taken
    initial begin
        #1;
        for (int k = 0; k <= STOP_NS / PRINT_NS; k++) begin
            $display("level %0d %.15e", k * PRINT_NS, rf_out);
            #(PRINT_NS * 1000);
        end
        $finish;
    end

endmodule
