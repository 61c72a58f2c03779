// ============================================================================
// guava_seq_ready_tb.sv    READY against the model's gain settling
// ============================================================================

`timescale 1ns / 1ps

module guava_seq_ready_tb;

    parameter int  WAKE_CYCLES   = 10;
    parameter int  SETTLE_CYCLES = 6;
    parameter real T_WAKE_NS     = 60.0;    // EN to 90% of the model's bias
    parameter real VDD_LEVEL     = 1.2;     // V
    parameter real TONE_HZ       = 1.0e9;
    parameter real AMPLITUDE     = 1.0e-3;  // open-circuit source, peak (V)
    parameter int  STEP_PS       = 25;
    parameter real STOP_NS       = 1400.0;

    localparam real     PI     = 3.14159265358979;
    localparam realtime PERIOD = 20.0;

    // EN rises 0.5 ns before a clock edge, which gives the earliest READY
    // and so the least settled gain
    localparam realtime EN_AT = 5 * PERIOD - 0.5;

    logic clk   = 1'b1;
    logic rst_n = 1'b1;
    logic en    = 1'b1;
    logic ready;
    logic settle;
    real  vdd   = VDD_LEVEL;
    real  vss   = 0.0;
    real  rf_in = 0.0;
    real  rf_out;

    guava_seq #(
        .WAKE_CYCLES  (WAKE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .ready (ready),
        .settle(settle)
    );

    guava_front_rnm #(
        .T_WAKE(T_WAKE_NS * 1.0e-9)
    ) front (
        .VDD   (vdd),
        .VSS   (vss),
        .RF_IN (rf_in),
        .RF_OUT(rf_out),
        .EN    (en),
        .SETTLE(settle)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Wake-up
    // ------------------------------------------------------------------------

    initial begin
        #1.0 rst_n = 1'b0;
        #2.0 rst_n = 1'b1;
        en = 1'b0;
        #(EN_AT - $realtime);
        en = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Tone and samples
    // ------------------------------------------------------------------------

    // RF_IN changes on the step grid and RF_OUT is read 1 ps later, when the
    // model has taken the new value
    initial begin : tone
        int      file;
        int      steps;
        realtime step;

        step  = STEP_PS * 1.0e-3;
        steps = $rtoi(STOP_NS / step);
        file  = $fopen("ready_samples.txt", "w");
        if (file == 0) begin
            $display("ready bench: cannot write ready_samples.txt");
            $finish;
        end
        $fdisplay(file, "# tone_hz %.6e step_ps %0d t_wake_ns %.3f", TONE_HZ, STEP_PS, T_WAKE_NS);
        $fdisplay(file, "# time_ns en ready settle rf_in rf_out");

        for (int k = 0; k < steps; k++) begin
            rf_in = AMPLITUDE * $sin(2.0 * PI * TONE_HZ * k * step * 1.0e-9);
            #0.001;
            $fdisplay(file, "%.3f %b %b %b %.9e %.9e", k * step, en, ready, settle, rf_in, rf_out);
            #(step - 0.001);
        end
        $fclose(file);
        $display("ready bench: %0d samples", steps);
        $finish;
    end

endmodule
