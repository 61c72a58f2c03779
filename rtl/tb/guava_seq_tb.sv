// ============================================================================
// guava_seq_tb.sv    Self-checking bench of the wake-up sequencer
// ============================================================================

`timescale 1ns / 1ps

module guava_seq_tb;

    parameter int WAKE_CYCLES   = 10;
    parameter int SETTLE_CYCLES = 6;

    localparam realtime PERIOD = 20.0;
    localparam realtime HALF   = PERIOD / 2.0;

    logic clk   = 1'b1;
    logic rst_n = 1'b1;
    logic en    = 1'b1;
    logic ready;
    logic settle;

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

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // Edges stay on a fixed grid (rising at whole periods), so a stopped
    // clock resumes in phase and every case can name its phase.
    bit clock_on = 1'b1;

    initial begin
        forever begin
            #(HALF);
            if (clock_on)
                clk = ~clk;
        end
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // en & rst_n low clears everything, at any width. After it is released the
    // first rising edge sets the first synchroniser flop and the second
    // synchronises en. READY rises WAKE_CYCLES periods after that edge and
    // SETTLE falls SETTLE_CYCLES periods after it.
    int  edges = 0;
    wire clear = !(en === 1'b1 && rst_n === 1'b1);

    always @(posedge clk or posedge clear) begin
        if (clear)
            edges <= 0;
        else if (edges < 1000)
            edges <= edges + 1;
    end

    function automatic logic expected_ready();
        return !clear && edges >= 2 + WAKE_CYCLES;
    endfunction

    function automatic logic expected_settle();
        return clear || edges < 2 + SETTLE_CYCLES;
    endfunction

    // ------------------------------------------------------------------------
    // Scoreboard
    // ------------------------------------------------------------------------

    int    en_edges     = 0;
    int    reset_edges  = 0;
    int    ready_edges  = 0;
    int    settle_edges = 0;
    int    windows      = 0;
    int    failures     = 0;
    string case_name    = "start";
    bit    started      = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL %.3f ns, %s: %s", $realtime, case_name, message);
    endtask

    task automatic compare(input string where);
        if (ready !== expected_ready())
            fail($sformatf("%s ready = %b, expected %b", where, ready, expected_ready()));
        if (settle !== expected_settle())
            fail($sformatf("%s settle = %b, expected %b", where, settle, expected_settle()));
    endtask

    // Each EN and rst_n edge, and each edge that the reference model expects
    // on READY or SETTLE, is one check of both outputs 1 ps later. An output
    // edge that the reference does not expect fails at once, so the outputs
    // need no sampling between events.
    logic expect_ready;
    logic expect_settle;

    always_comb begin
        expect_ready  = expected_ready();
        expect_settle = expected_settle();
    end

    always @(en) begin
        #0.001;
        if (started) begin
            en_edges++;
            compare("after EN");
        end
    end

    always @(rst_n) begin
        #0.001;
        if (started) begin
            reset_edges++;
            compare("after rst_n");
        end
    end

    always @(expect_ready) begin
        #0.001;
        if (started) begin
            ready_edges++;
            compare("at an expected READY edge");
        end
    end

    always @(expect_settle) begin
        #0.001;
        if (started) begin
            settle_edges++;
            compare("at an expected SETTLE edge");
        end
    end

    always @(ready or settle) begin
        #0.001;
        if (started && (ready !== expect_ready || settle !== expect_settle))
            compare("at an unexpected output edge");
    end

    // ------------------------------------------------------------------------
    // Timing against the wake-up window
    // ------------------------------------------------------------------------

    // Independent of the reference model, READY must rise between
    // WAKE_CYCLES + 1 and WAKE_CYCLES + 2 periods after EN (220 ns to 240 ns
    // at 10), and SETTLE fall likewise after SETTLE_CYCLES.
    task automatic check_window(input realtime rise, input realtime ready_at,
                                input realtime settle_at);
        realtime ready_delay  = ready_at - rise;
        realtime settle_delay = settle_at - rise;
        windows += 2;
        if (ready_delay <= (WAKE_CYCLES + 1) * PERIOD || ready_delay > (WAKE_CYCLES + 2) * PERIOD)
            fail($sformatf("READY %.3f ns after EN", ready_delay));
        if (settle_delay <= (SETTLE_CYCLES + 1) * PERIOD || settle_delay > (SETTLE_CYCLES + 2) * PERIOD)
            fail($sformatf("SETTLE fell %.3f ns after EN", settle_delay));
    endtask

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic realtime next_rise();
        return ($floor($realtime / PERIOD) + 1.0) * PERIOD;
    endfunction

    task automatic wait_until(input realtime when);
        if (when > $realtime)
            #(when - $realtime);
    endtask

    // The clock restarts so that its next edge falls on the grid with the
    // level it would have had
    task automatic resume_clock();
        realtime phase = $realtime - $floor($realtime / PERIOD) * PERIOD;
        if (clk && (phase < 0.5 || phase > HALF - 0.5))
            wait_until(next_rise() + 1.0);
        else if (!clk && phase < HALF + 0.5)
            wait_until(next_rise() - HALF + 1.0);
        clock_on = 1'b1;
    endtask

    task automatic power_down(input int periods);
        en = 1'b0;
        #(periods * PERIOD);
    endtask

    task automatic wake_fully();
        en = 1'b1;
        #((WAKE_CYCLES + 4) * PERIOD);
        windows++;
        if (ready !== 1'b1)
            fail("READY not high after a full wake-up");
    endtask

    // EN rises at an offset from a clock edge, and the READY and SETTLE
    // edges that follow are timed
    task automatic wake_at(input realtime offset);
        realtime rise, ready_at, settle_at;
        power_down(3);
        wait_until(next_rise() + PERIOD + offset);
        rise = $realtime;
        en = 1'b1;
        ready_at = -1.0;
        settle_at = -1.0;
        fork
            @(posedge ready) ready_at = $realtime;
            @(negedge settle) settle_at = $realtime;
        join_none
        #((WAKE_CYCLES + 4) * PERIOD);
        disable fork;
        if (ready_at < 0.0 || settle_at < 0.0)
            fail("READY or SETTLE never moved after EN");
        else
            check_window(rise, ready_at, settle_at);
    endtask

    // EN or rst_n low for a pulse starting at an offset from a clock edge,
    // after which the whole count must restart
    task automatic pulse_low(input bit on_reset, input realtime offset,
                             input realtime width, input int after_edges);
        realtime release_at, ready_at;
        wait_until(next_rise() + after_edges * PERIOD + offset);
        if (on_reset)
            rst_n = 1'b0;
        else
            en = 1'b0;
        #(width);
        if (on_reset)
            rst_n = 1'b1;
        else
            en = 1'b1;
        release_at = $realtime;
        ready_at = -1.0;
        fork
            @(posedge ready) ready_at = $realtime;
        join_none
        #((WAKE_CYCLES + 4) * PERIOD);
        disable fork;
        windows++;
        if (ready_at < 0.0)
            fail("READY never returned after the pulse");
        else if (ready_at - release_at <= (WAKE_CYCLES + 1) * PERIOD)
            fail($sformatf("READY returned %.3f ns after the pulse", ready_at - release_at));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    realtime offsets[] = '{-5.0, -1.0, -0.1, -0.01, -0.001, 0.001, 0.01, 0.1, 1.0, 5.0};
    realtime widths[]  = '{0.01, 0.5, 3.0, 9.0, 15.0};

    initial begin
        // Checks start at the first reset, 1 ns in with EN high
        #1.0 rst_n = 1'b0;
        started = 1'b1;
        #5.0 rst_n = 1'b1;
        en = 1'b0;

        case_name = "EN near a rising edge";
        foreach (offsets[i])
            wake_at(offsets[i]);

        case_name = "EN near a falling edge";
        foreach (offsets[i])
            wake_at(HALF + offsets[i]);

        // EN-low pulses with READY high, between edges and across one
        case_name = "EN-low pulse between edges";
        foreach (widths[i])
            if (widths[i] < HALF - 1.0)
                pulse_low(1'b0, 0.5, widths[i], 1);

        case_name = "EN-low pulse across an edge";
        foreach (widths[i])
            pulse_low(1'b0, -widths[i] / 2.0, widths[i], 1);

        // the same pulses while synchronising and counting
        case_name = "EN-low pulse while synchronising";
        power_down(2);
        wait_until(next_rise() + 3.0);
        en = 1'b1;
        pulse_low(1'b0, 3.0, 2.0, 1);

        case_name = "EN-low pulse before SETTLE falls";
        pulse_low(1'b0, -1.0, 4.0, SETTLE_CYCLES - 1);

        case_name = "EN-low pulse after SETTLE falls";
        pulse_low(1'b0, 7.0, 0.2, SETTLE_CYCLES + 3);

        // EN toggles with the clock stopped low and stopped high
        case_name = "EN toggling, clock stopped low";
        wake_fully();
        wait_until(next_rise() + 12.0);
        clock_on = 1'b0;
        #50.0 en = 1'b0;
        #30.0 en = 1'b1;
        #7.0  en = 1'b0;
        #0.2  en = 1'b1;
        #60.0;
        windows++;
        if (ready !== 1'b0 || settle !== 1'b1)
            fail("outputs not cleared while the clock was stopped");
        resume_clock();
        #((WAKE_CYCLES + 4) * PERIOD);

        case_name = "EN toggling, clock stopped high";
        wait_until(next_rise() + 3.0);
        clock_on = 1'b0;
        #40.0 en = 1'b0;
        #40.0 en = 1'b1;
        #4.0  en = 1'b0;
        #44.0 en = 1'b1;
        #20.0;
        resume_clock();
        #((WAKE_CYCLES + 4) * PERIOD);

        case_name = "EN rising with the clock stopped";
        power_down(2);
        wait_until(next_rise() + 12.0);
        clock_on = 1'b0;
        #33.0 en = 1'b1;
        #100.0;
        resume_clock();
        #((WAKE_CYCLES + 4) * PERIOD);

        // reset asserted in every state
        case_name = "reset while idle";
        power_down(2);
        wait_until(next_rise() + 4.0);
        rst_n = 1'b0;
        #25.0 rst_n = 1'b1;
        #7.0 en = 1'b1;
        #((WAKE_CYCLES + 4) * PERIOD);

        case_name = "reset while synchronising";
        power_down(2);
        wait_until(next_rise() + 6.0);
        en = 1'b1;
        pulse_low(1'b1, 2.0, 3.0, 1);

        case_name = "reset while counting, SETTLE high";
        power_down(2);
        en = 1'b1;
        pulse_low(1'b1, -0.01, 0.02, SETTLE_CYCLES);

        case_name = "reset while counting, SETTLE low";
        power_down(2);
        en = 1'b1;
        pulse_low(1'b1, 9.0, 30.0, SETTLE_CYCLES + 3);

        case_name = "reset with READY high";
        wake_fully();
        pulse_low(1'b1, -0.001, 0.002, 1);

        case_name = "reset with the clock stopped";
        wake_fully();
        wait_until(next_rise() + 12.0);
        clock_on = 1'b0;
        #20.0 rst_n = 1'b0;
        #20.0 rst_n = 1'b1;
        #20.0;
        resume_clock();
        #((WAKE_CYCLES + 4) * PERIOD);

        case_name = "reset and EN low together";
        rst_n = 1'b0;
        en = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(2 * PERIOD);
        en = 1'b1;
        #((WAKE_CYCLES + 4) * PERIOD);

        $display("en_edges = %0d", en_edges);
        $display("reset_edges = %0d", reset_edges);
        $display("ready_edges = %0d", ready_edges);
        $display("settle_edges = %0d", settle_edges);
        $display("windows = %0d", windows);
        $display("checks = %0d", en_edges + reset_edges + ready_edges + settle_edges + windows);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
