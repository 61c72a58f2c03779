// ============================================================================
// guava_seq_reset_tb.sv    Unknown outputs of the sequencer after reset
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One reset case
// ----------------------------------------------------------------------------

// EN_START and CLOCK take '0', '1' or 'x' ('r' runs the clock). MID_EDGES
// below zero asserts rst_n 1 ns after time zero, with EN set to EN_START by
// the same edge, and otherwise asserts it that many rising edges after a
// clean start with EN high. RST_START '1' or '0' instead declares EN at
// EN_START and rst_n at RST_START, so that neither has an edge at time
// zero, and a high rst_n falls at 2 ns while EN stays where it is.
module guava_seq_reset_case #(
    parameter int  WAKE_CYCLES   = 10,
    parameter int  SETTLE_CYCLES = 6,
    parameter byte EN_START      = "0",
    parameter byte CLOCK         = "r",
    parameter int  MID_EDGES     = -1,
    parameter byte RST_START     = "-"
) (
    output int unknowns,
    output int samples
);

    localparam realtime PERIOD  = 20.0;
    localparam realtime RELEASE = 60.0;
    localparam realtime FINISH  = 500.0;

    localparam bit   DECLARED = (RST_START == "0" || RST_START == "1");
    localparam logic EN_INIT  = !DECLARED ? 1'bx : EN_START == "0" ? 1'b0 : EN_START == "1" ? 1'b1 : 1'bx;
    localparam logic RST_INIT = !DECLARED ? 1'bx : RST_START == "0" ? 1'b0 : 1'b1;

    logic clk;
    logic rst_n = RST_INIT;
    logic en    = EN_INIT;
    logic ready;
    logic settle;
    bit   clock_on;

    guava_seq #(
        .WAKE_CYCLES  (WAKE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .ready (ready),
        .settle(settle)
    );

    function automatic logic level(input byte code);
        case (code)
            "0":     return 1'b0;
            "1":     return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        clock_on = (CLOCK == "r" || MID_EDGES >= 0);
        clk = (CLOCK == "r") ? 1'b0 : level(CLOCK);
        forever begin
            #(PERIOD / 2.0);
            if (clock_on)
                clk = (clk === 1'b1) ? 1'b0 : 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------

    task automatic sample();
        samples++;
        if ($isunknown(ready))
            unknowns++;
        if ($isunknown(settle))
            unknowns++;
    endtask

    initial begin
        unknowns = 0;
        samples  = 0;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    realtime asserted;

    initial begin
        if (DECLARED) begin
            if (RST_START == "1")
                #2.0 rst_n = 1'b0;
            asserted = $realtime;
        end else if (MID_EDGES < 0) begin
            rst_n = 1'b1;
            en    = 1'b1;
            #1.0;
            rst_n = 1'b0;
            en    = level(EN_START);
            asserted = $realtime;
        end else begin
            rst_n = 1'b1;
            en    = 1'b1;
            #1.0 rst_n = 1'b0;
            #2.0 rst_n = 1'b1;
            repeat (MID_EDGES) @(posedge clk);
            #4.0;
            if (CLOCK != "r")
                clock_on = 1'b0;
            rst_n = 1'b0;
            if (CLOCK == "x")
                clk = 1'bx;
            asserted = $realtime;
        end

        // while reset is held
        #0.001 sample();
        #0.5   sample();
        repeat (5) begin
            #(PERIOD / 2.0 - 0.3) sample();
        end

        // EN unknown during reset is known again before release
        if (MID_EDGES < 0 && EN_START == "x")
            en = 1'b1;
        #(RELEASE - ($realtime - asserted));
        sample();
        rst_n = 1'b1;
        if (!clock_on) begin
            clk = 1'b0;
            #(PERIOD - 1.0);
            clock_on = 1'b1;
        end

        // after release, through the whole count
        while ($realtime < asserted + FINISH) begin
            #(PERIOD / 2.0 - 0.3) sample();
        end
        if (unknowns > 0)
            $display("%m: %0d unknown output bits in %0d samples", unknowns, samples);
    end

endmodule

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

module guava_seq_reset_tb;

    parameter int WAKE_CYCLES   = 10;
    parameter int SETTLE_CYCLES = 6;

    localparam int CASES = 30;

    int unknowns [CASES];
    int samples  [CASES];

    function automatic byte level_code(input int index);
        case (index)
            0:       return "0";
            1:       return "1";
            default: return "x";
        endcase
    endfunction

    function automatic byte clock_code(input int index);
        case (index)
            0:       return "r";
            1:       return "0";
            2:       return "1";
            default: return "x";
        endcase
    endfunction

    function automatic int mid_edges(input int index);
        case (index)
            0:       return 1;
            1:       return 3;
            2:       return 2 + SETTLE_CYCLES + 1;
            4:       return 5;
            default: return 2 + WAKE_CYCLES + 2;
        endcase
    endfunction

    // reset just after time zero, EN at 0, 1 and x, clock running, stopped or x
    for (genvar e = 0; e < 3; e++) begin : from_zero
        for (genvar c = 0; c < 4; c++) begin : clock
            guava_seq_reset_case #(
                .WAKE_CYCLES  (WAKE_CYCLES),
                .SETTLE_CYCLES(SETTLE_CYCLES),
                .EN_START     (level_code(e)),
                .CLOCK        (clock_code(c))
            ) run (
                .unknowns(unknowns[4 * e + c]),
                .samples (samples[4 * e + c])
            );
        end
    end

    // reset mid-count: synchronising, counting with SETTLE high and low,
    // READY high, with the clock running and with it stopped or x
    for (genvar m = 0; m < 6; m++) begin : mid_count
        guava_seq_reset_case #(
            .WAKE_CYCLES  (WAKE_CYCLES),
            .SETTLE_CYCLES(SETTLE_CYCLES),
            .CLOCK        (m < 4 ? "r" : (m == 4 ? "0" : "x")),
            .MID_EDGES    (mid_edges(m))
        ) run (
            .unknowns(unknowns[12 + m]),
            .samples (samples[12 + m])
        );
    end

    // EN at 0 or x and rst_n high or low from their declarations, with no
    // edge at time zero, a high rst_n falling at 2 ns, the clock running,
    // stopped or x
    for (genvar e = 0; e < 2; e++) begin : declared
        for (genvar c = 0; c < 3; c++) begin : clock
            for (genvar r = 0; r < 2; r++) begin : reset
                guava_seq_reset_case #(
                    .WAKE_CYCLES  (WAKE_CYCLES),
                    .SETTLE_CYCLES(SETTLE_CYCLES),
                    .EN_START     (level_code(2 * e)),
                    .CLOCK        (clock_code(c == 2 ? 3 : c)),
                    .RST_START    (level_code(1 - r))
                ) run (
                    .unknowns(unknowns[18 + 6 * e + 2 * c + r]),
                    .samples (samples[18 + 6 * e + 2 * c + r])
                );
            end
        end
    end

    initial begin
        int total, count;
        #700.0;
        total = 0;
        count = 0;
        for (int i = 0; i < CASES; i++) begin
            total += unknowns[i];
            count += samples[i];
        end
        $display("reset_samples = %0d", count);
        $display("unknowns = %0d", total);
        $finish;
    end

endmodule
