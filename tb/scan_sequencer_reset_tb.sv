// ==============================================================================
// scan_sequencer_reset_tb.sv
// Sequencer outputs through reset, on RTL and gates
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// One power-up, reset and release
// ------------------------------------------------------------------------------

module reset_scenario #(
    parameter bit  GATES          = 1'b0,
    parameter bit  CLOCK_IN_RESET = 1'b1,
    parameter real RELEASE_OFFSET = -25.0,
    parameter int  HOLD_EDGES     = 0
) (
    output int   unknown_outputs,
    output logic done
);

    localparam int  POSITIONS   = 17;
    localparam real PERIOD      = 100.0;
    localparam real ASSERT_TIME = 5.0;
    localparam real SETTLE      = 40.0;
    localparam real WINDOW      = 5.0;
    localparam int  RESET_EDGES = 5;
    localparam int  RUN_EDGES   = 45;

    // With a stopped clock, RST_N is released at RELEASE_TIME and the clock
    // starts at CLOCK_START. Otherwise it runs from FIRST_EDGE, and the
    // release lies RELEASE_OFFSET from edge RESET_EDGES.
    localparam real FIRST_EDGE   = 50.0;
    localparam real RELEASE_TIME = 500.0;
    localparam real CLOCK_START  = 1000.0;

    localparam real EDGE_ZERO    = CLOCK_IN_RESET ? FIRST_EDGE : CLOCK_START;
    localparam int  RELEASE_EDGE = CLOCK_IN_RESET ? RESET_EDGES : 0;
    localparam real RELEASE_AT   = CLOCK_IN_RESET
                                   ? FIRST_EDGE + RESET_EDGES * PERIOD + RELEASE_OFFSET
                                   : RELEASE_TIME;
    localparam int  LAST_EDGE    = RELEASE_EDGE + RUN_EDGES;
    localparam real HOLD_KNOWN   = RELEASE_AT - 1.25 * PERIOD;

    logic        clk   = 1'b0;
    logic        rst_n = 1'bx;
    logic        hold  = 1'bx;
    wire         frame;
    wire  [16:0] sel;

    if (GATES) begin : gates
        scan_sequencer_gates dut (.clk, .rst_n, .hold, .frame, .sel);
    end
    else begin : rtl
        scan_sequencer dut (.clk, .rst_n, .hold, .frame, .sel);
    end

    bit verbose = 1'b0;

    function automatic real edge_time(input int index);
        return EDGE_ZERO + index * PERIOD;
    endfunction

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------

    // A release inside WINDOW of an edge may be taken by either side of it,
    // so two models run. Variant 0 sees the release at that edge and variant
    // 1 one edge later. The outputs must follow one of them throughout.
    logic [1:0] model_reset_stages [2];
    logic [1:0] model_hold_stages  [2];
    int         model_position     [2];
    int         mismatches         [2];

    function automatic bit release_seen(input int variant);
        if (variant == 0)
            return RELEASE_AT <= $realtime + WINDOW;
        return RELEASE_AT < $realtime - WINDOW;
    endfunction

    task automatic model_reset();
        for (int variant = 0; variant < 2; variant++) begin
            model_reset_stages[variant] = 2'b00;
            model_hold_stages[variant]  = 2'b00;
            model_position[variant]     = 0;
        end
    endtask

    task automatic model_step();
        for (int variant = 0; variant < 2; variant++) begin
            if (!release_seen(variant)) begin
                model_reset_stages[variant] = 2'b00;
                model_hold_stages[variant]  = 2'b00;
                model_position[variant]     = 0;
            end
            else if (!model_reset_stages[variant][1]) begin
                model_reset_stages[variant] = {model_reset_stages[variant][0], 1'b1};
                model_hold_stages[variant]  = 2'b00;
                model_position[variant]     = 0;
            end
            else begin
                if (!model_hold_stages[variant][1])
                    model_position[variant] = (model_position[variant] + 1) % POSITIONS;
                model_hold_stages[variant] = {model_hold_stages[variant][0], hold};
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    // Every output that is unknown or differs from the model counts once
    task automatic compare(input string moment);
        logic [16:0] expected;
        int          count [2];

        for (int variant = 0; variant < 2; variant++) begin
            expected       = 17'd1 << model_position[variant];
            count[variant] = 0;
            for (int bit_index = 0; bit_index < POSITIONS; bit_index++)
                if (sel[bit_index] !== expected[bit_index])
                    count[variant]++;
            if (frame !== expected[0])
                count[variant]++;
            mismatches[variant] += count[variant];
        end
        if (verbose && count[0] > 0 && count[1] > 0)
            $display("%t  %m  %s  sel=%b frame=%b  expected position %0d or %0d",
                     $realtime, moment, sel, frame, model_position[0], model_position[1]);
    endtask

    // A model that starts registers known would hide a missing reset
    task automatic check_power_up();
        for (int bit_index = 0; bit_index < POSITIONS; bit_index++)
            if (sel[bit_index] !== 1'bx)
                $fatal(1, "%m: SEL[%0d] is known at power-up, so the test cannot run",
                       bit_index);
        if (frame !== 1'bx)
            $fatal(1, "%m: FRAME is known at power-up, so the test cannot run");
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    task automatic wait_until(input real moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    initial begin
        if ($test$plusargs("verbose"))
            verbose = 1'b1;
        mismatches[0] = 0;
        mismatches[1] = 0;
        unknown_outputs = 0;
        done = 1'b0;

        fork
            // Power-up, reset and release
            begin
                wait_until(2.0);
                check_power_up();
                wait_until(ASSERT_TIME);
                rst_n = 1'b0;
                model_reset();
                wait_until(RELEASE_AT);
                rst_n = 1'b1;
            end

            // HOLD unknown until a cycle before release
            begin
                wait_until(HOLD_KNOWN);
                hold = (HOLD_EDGES > 0);
                if (HOLD_EDGES > 0) begin
                    wait_until(edge_time(RELEASE_EDGE + HOLD_EDGES) + 0.75 * PERIOD);
                    hold = 1'b0;
                end
            end

            // Clock
            for (int index = 0; index <= LAST_EDGE; index++) begin
                wait_until(edge_time(index));
                clk = 1'b1;
                model_step();
                wait_until(edge_time(index) + PERIOD / 2);
                clk = 1'b0;
            end

            // Checks during reset, before any edge
            begin
                wait_until(FIRST_EDGE - 10.0);
                compare("in reset before any edge");
                if (!CLOCK_IN_RESET) begin
                    wait_until(RELEASE_TIME - 50.0);
                    compare("in reset with the clock stopped");
                    wait_until(RELEASE_TIME + 50.0);
                    compare("released with the clock stopped");
                    wait_until(CLOCK_START - 10.0);
                    compare("released with the clock stopped");
                end
            end

            // Checks after every edge
            for (int index = 0; index <= LAST_EDGE; index++) begin
                wait_until(edge_time(index) + SETTLE);
                compare(index < RELEASE_EDGE ? "in reset" : "after release");
            end
        join

        unknown_outputs = mismatches[0] < mismatches[1] ? mismatches[0] : mismatches[1];
        if (verbose)
            $display("%m  %0d outputs against a release at its edge, %0d against one edge later",
                     mismatches[0], mismatches[1]);
        done = 1'b1;
    end

endmodule

// ------------------------------------------------------------------------------
// Scenarios on RTL and gates
// ------------------------------------------------------------------------------

module scan_sequencer_reset_tb;

    localparam int SCENARIOS = 8;

    for (genvar netlist = 0; netlist < 2; netlist++) begin : netlists
        localparam bit GATES = (netlist == 1);

        int   count    [SCENARIOS];
        logic finished [SCENARIOS];

        // Clock stopped through reset and release
        reset_scenario #(.GATES(GATES), .CLOCK_IN_RESET(1'b0)) stopped (
            .unknown_outputs(count[0]), .done(finished[0]));

        // Clock running, release mid-cycle
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(-25.0)) between_edges (
            .unknown_outputs(count[1]), .done(finished[1]));

        // Release near an edge, either side
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(-2.0)) before_edge (
            .unknown_outputs(count[2]), .done(finished[2]));
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(-0.5)) just_before_edge (
            .unknown_outputs(count[3]), .done(finished[3]));
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(0.0)) on_edge (
            .unknown_outputs(count[4]), .done(finished[4]));
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(0.5)) just_after_edge (
            .unknown_outputs(count[5]), .done(finished[5]));
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(2.0)) after_edge (
            .unknown_outputs(count[6]), .done(finished[6]));

        // HOLD high across the release
        reset_scenario #(.GATES(GATES), .RELEASE_OFFSET(-25.0), .HOLD_EDGES(20)) held (
            .unknown_outputs(count[7]), .done(finished[7]));
    end

    int rtl_total;
    int gate_total;

    initial begin
        $timeformat(-9, 1, " ns", 12);
        for (int index = 0; index < SCENARIOS; index++) begin
            wait (netlists[0].finished[index] === 1'b1);
            wait (netlists[1].finished[index] === 1'b1);
        end

        rtl_total  = 0;
        gate_total = 0;
        for (int index = 0; index < SCENARIOS; index++) begin
            rtl_total  += netlists[0].count[index];
            gate_total += netlists[1].count[index];
        end
        $display("rtl_unknown_outputs = %0d", rtl_total);
        $display("gate_unknown_outputs = %0d", gate_total);
        $display("unknown_outputs = %0d", rtl_total + gate_total);
        $finish(0);
    end

    // Bound in simulated time, in case a scenario never finishes
    initial begin
        #100000;
        $fatal(1, "reset scenarios did not finish");
    end

endmodule
