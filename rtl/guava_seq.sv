// ============================================================================
// guava_seq.sv    Wake-up sequencer for READY and SETTLE
// ============================================================================

// Keep the timescale. Without it vvp counts in seconds, and the d_cosim
// harness never advances the logic.
`timescale 1ns / 1ps

module guava_seq #(
    parameter int WAKE_CYCLES   = 10,
    parameter int SETTLE_CYCLES = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic ready,
    output logic settle
);

    localparam int LAST  = (WAKE_CYCLES > SETTLE_CYCLES ? WAKE_CYCLES : SETTLE_CYCLES) - 1;
    localparam int WIDTH = (LAST > 0) ? $clog2(LAST + 1) : 1;

    // A low EN clears everything at once, so an EN-low pulse of any width,
    // even one between two clock edges, restarts the whole count.
    logic clear_n;

    // always_comb rather than assign, because it is evaluated once at time
    // zero after the flops wait. A clear that is low from power-up then still
    // reaches them as an edge in simulation, and silicon clears on the level.
    always_comb clear_n = en & rst_n;

    // ------------------------------------------------------------------------
    // Synchroniser
    // ------------------------------------------------------------------------

    logic meta;
    logic awake;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            meta  <= 1'b0;
            awake <= 1'b0;
        end else begin
            meta  <= 1'b1;
            awake <= meta;
        end
    end

    // ------------------------------------------------------------------------
    // Saturating counter
    // ------------------------------------------------------------------------

    logic [WIDTH-1:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            count <= '0;
        else if (awake && count != WIDTH'(LAST))
            count <= count + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            ready <= 1'b0;
        else
            ready <= awake && count >= WIDTH'(WAKE_CYCLES - 1);
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            settle <= 1'b1;
        else
            settle <= !(awake && count >= WIDTH'(SETTLE_CYCLES - 1));
    end

endmodule
