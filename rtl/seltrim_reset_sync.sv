// -----------------------------------------------------------------------------
// seltrim_reset_sync.sv
// Reset synchroniser, asserted at once and released on the clock
// -----------------------------------------------------------------------------

module seltrim_reset_sync (
    input  logic clk,
    input  logic reset,
    output logic reset_sync
);

    logic meta_q;
    logic sync_q;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            meta_q <= 1'b1;
            sync_q <= 1'b1;
        end else begin
            meta_q <= 1'b0;
            sync_q <= meta_q;
        end
    end

    assign reset_sync = sync_q;

endmodule
