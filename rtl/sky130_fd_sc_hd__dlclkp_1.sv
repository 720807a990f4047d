// -----------------------------------------------------------------------------
// sky130_fd_sc_hd__dlclkp_1.sv
// Behavioural model of the kit's clock gate
// -----------------------------------------------------------------------------

// The flow defines SELTRIM_KIT_CELLS and takes the cell from the kit's
// Liberty. Simulation and the generic synthesis use this model.
`ifndef SELTRIM_KIT_CELLS

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic gate_latched;

    always_latch begin
        if (!CLK)
            gate_latched = GATE;
    end

    assign GCLK = CLK & gate_latched;

endmodule

`endif
