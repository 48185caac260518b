// ==============================================================================
// scan_sequencer.sv
// One-hot scan token over 17 positions
// ==============================================================================

module scan_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    output logic        frame,
    output logic [16:0] sel
);

    logic [1:0] reset_stages;
    logic [1:0] hold_stages;
    logic       reset_released;
    logic       hold_synchronised;
    logic       single_token;

    // ------------------------------------------------------------------------------
    // Synchronisers
    // ------------------------------------------------------------------------------

    // Reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_stages <= 2'b00;
        else        reset_stages <= {reset_stages[0], 1'b1};

    assign reset_released = reset_stages[1];

    // Hold
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)               hold_stages <= 2'b00;
        else if (!reset_released) hold_stages <= 2'b00;
        else                      hold_stages <= {hold_stages[0], hold};

    assign hold_synchronised = hold_stages[1];

    // ------------------------------------------------------------------------------
    // Token register
    // ------------------------------------------------------------------------------

    // Exactly one bit set. An unknown register makes this unknown, never true.
    assign single_token = (sel != 17'd0) && ((sel & (sel - 17'd1)) == 17'd0);

    // RST_N sets position 0 at once and the synchroniser holds it there until
    // release. The pin, not reset_released, is the asynchronous reset, because
    // a two-state simulator (Verilator in d_cosim) sees no edge on a derived
    // reset that starts low.
    // A register that is not one-hot reloads position 0 on the next edge
    // whatever HOLD is, and the else branch also catches an unknown
    // single_token in simulation.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sel <= 17'd1;
        else if (!reset_released)
            sel <= 17'd1;
        else if (single_token) begin
            if (!hold_synchronised)
                sel <= {sel[15:0], sel[16]};
        end
        else
            sel <= 17'd1;

    assign frame = sel[0];

endmodule
