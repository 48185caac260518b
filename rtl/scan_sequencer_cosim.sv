// ==============================================================================
// scan_sequencer_cosim.sv
// Sequencer wrapper for ngspice d_cosim
// ==============================================================================

// vlnggen reorders scalar ports, so the pins travel as one input vector and one
// output vector. d_cosim connects the first node of each list to the MSB.
module scan_sequencer_cosim (
    input  logic [2:0]  inputs,   // {HOLD, RST_N, CLK}
    output logic [17:0] outputs   // {FRAME, SEL[16:0]}
);

    scan_sequencer sequencer (
        .clk   (inputs[0]),
        .rst_n (inputs[1]),
        .hold  (inputs[2]),
        .frame (outputs[17]),
        .sel   (outputs[16:0])
    );

endmodule
