// -----------------------------------------------------------------------------
// seltrim_clock_gate.sv
// Clock gate of the sequencer, on the falling edge
// -----------------------------------------------------------------------------

module seltrim_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The kit's cell latches its enable while its clock input is low, so it is
    // fed the inverted reference. The enable then settles while ref_clk is
    // high, and a register write taken on the rising edge clocks the sequencer
    // at the falling edge of the same cycle.
    logic clk_inverted;

    assign clk_inverted = ~clk;

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK(clk_inverted), .GATE(enable), .GCLK(gated_clk)
    );

endmodule
