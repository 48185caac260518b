// ==============================================================================
// scan_sequencer_tb.sv
// Self-checking sequencer testbench against a reference model
// ==============================================================================

`timescale 1ns / 1ps

module scan_sequencer_tb;

    localparam int POSITIONS      = 17;
    localparam int RANDOM_CYCLES  = 4000;
    localparam int RECOVERY_LIMIT = 17;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        hold  = 1'b0;
    logic        frame;
    logic [16:0] sel;

    scan_sequencer dut (.clk, .rst_n, .hold, .frame, .sel);

    integer seed     = 1729;
    integer failures = 0;
    bit     verbose  = 1'b0;

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------

    logic [1:0] model_reset_stages = 2'b00;
    logic [1:0] model_hold_stages  = 2'b00;
    integer     model_position     = 0;
    bit         model_valid        = 1'b0;
    bit         model_reload       = 1'b0;

    integer     recovery_edges     = -1;

    function automatic bit known_one_hot(input logic [16:0] value);
        return !$isunknown(value) && $countones(value) == 1;
    endfunction

    task automatic fail(input string message);
        failures = failures + 1;
        if (verbose)
            $display("%t  %s  sel=%b frame=%b position=%0d", $time, message, sel, frame,
                     model_position);
    endtask

    task automatic model_reset();
        model_reset_stages = 2'b00;
        model_hold_stages  = 2'b00;
        model_position     = 0;
        model_reload       = 1'b0;
        model_valid        = 1'b1;
    endtask

    // Next state from the values seen just before the rising edge
    task automatic model_step();
        logic [1:0] next_reset_stages;
        logic [1:0] next_hold_stages;
        integer     next_position;

        if (!rst_n) begin
            model_reset();
            return;
        end

        next_reset_stages = {model_reset_stages[0], 1'b1};
        if (!model_reset_stages[1]) begin
            next_hold_stages = 2'b00;
            next_position    = 0;
        end
        else begin
            next_hold_stages = {model_hold_stages[0], hold};
            if (model_reload)
                next_position = 0;
            else if (model_hold_stages[1])
                next_position = model_position;
            else
                next_position = (model_position + 1) % POSITIONS;
        end

        model_reset_stages = next_reset_stages;
        model_hold_stages  = next_hold_stages;
        model_position     = next_position;
        model_reload       = 1'b0;
    endtask

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    task automatic compare();
        logic [16:0] expected_sel;

        if (!model_valid)
            return;
        expected_sel = 17'd1 << model_position;
        if (sel !== expected_sel)
            fail("sel differs from model");
        if (frame !== expected_sel[0])
            fail("frame differs from model");
    endtask

    task automatic watch_recovery();
        if (recovery_edges < 0)
            return;
        recovery_edges = recovery_edges + 1;
        if (known_one_hot(sel))
            recovery_edges = -1;
        else if (recovery_edges >= RECOVERY_LIMIT) begin
            fail("no single token within 17 clocks");
            recovery_edges = -1;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    function automatic integer random_below(input integer limit);
        return {$random(seed)} % limit;
    endfunction

    task automatic rising_edge(input integer high_time);
        model_step();
        clk = 1'b1;
        #1;
        compare();
        watch_recovery();
        #(high_time - 1);
        clk = 1'b0;
    endtask

    // One clock with HOLD and RST_N moved at random inside the low phase
    task automatic random_cycle();
        integer high_time;
        integer low_time;
        integer change_time;

        high_time   = 3 + random_below(18);
        low_time    = 4 + random_below(18);
        change_time = 1 + random_below(low_time - 2);

        rising_edge(high_time);
        #(change_time);
        if (random_below(4) == 0)
            hold = ~hold;
        if (rst_n && random_below(150) == 0) begin
            rst_n = 1'b0;
            model_reset();
        end
        else if (!rst_n && random_below(3) == 0)
            rst_n = 1'b1;
        #(low_time - change_time);
    endtask

    // Register overwritten between edges, then released to the logic. The value
    // sits in a static variable because force cannot take an automatic one.
    logic [16:0] deposit_value;

    task automatic deposit(input logic [16:0] value, input bit hold_level);
        integer index;

        hold = hold_level;
        #5;
        for (index = 0; index < 4; index = index + 1) begin
            rising_edge(10);
            #10;
        end
        #5;
        deposit_value = value;
        force dut.sel = deposit_value;
        #1;
        release dut.sel;
        model_reload   = 1'b1;
        recovery_edges = 0;
        #4;
        for (index = 0; index < RECOVERY_LIMIT + 2; index = index + 1) begin
            rising_edge(10);
            #10;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    integer cycle;
    integer pick;
    logic [16:0] pattern;

    initial begin
        $timeformat(-9, 0, " ns", 12);
        if ($test$plusargs("verbose"))
            verbose = 1'b1;

        // Power-up without reset, register unknown
        recovery_edges = 0;
        for (cycle = 0; cycle < RECOVERY_LIMIT + 2; cycle = cycle + 1) begin
            rising_edge(10);
            #10;
        end

        // Asynchronous reset, then random HOLD and clock periods
        #3;
        rst_n = 1'b0;
        model_reset();
        #4;
        for (cycle = 0; cycle < 3; cycle = cycle + 1) begin
            rising_edge(10);
            #10;
        end
        #3;
        rst_n = 1'b1;
        #7;
        for (cycle = 0; cycle < RANDOM_CYCLES; cycle = cycle + 1)
            random_cycle();

        // Deposited states, each with HOLD low and high
        rst_n = 1'b1;
        hold  = 1'b0;
        #5;
        for (pick = 0; pick < 2; pick = pick + 1) begin
            deposit(17'h00000, pick[0]);
            deposit(17'h00003, pick[0]);
            deposit(17'h10001, pick[0]);
            deposit(17'h00900, pick[0]);
            deposit(17'h1ffff, pick[0]);
            deposit(17'bx, pick[0]);
            deposit({16'bx, 1'b1}, pick[0]);
        end

        // Random two-token states
        for (pick = 0; pick < 40; pick = pick + 1) begin
            pattern = 17'd1 << random_below(POSITIONS);
            pattern = pattern | (17'd1 << ((random_below(POSITIONS - 1) + 1 +
                                            $clog2(pattern)) % POSITIONS));
            deposit(pattern, random_below(2) == 1);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
