// -----------------------------------------------------------------------------
// seltrim_counts.sv
// Ring edges a reference cycle from the Gray count
// -----------------------------------------------------------------------------

module seltrim_counts (
    input  logic       clk,
    input  logic       gated_clk,
    input  logic       reset,
    input  logic [3:0] rc_gray,
    output logic [4:0] step
);

    logic [3:0] rise_sync;
    logic [3:0] fall_sync;
    logic [3:0] previous_q;
    logic [3:0] previous_d;
    logic [3:0] rise_binary;
    logic [3:0] fall_binary;
    logic [3:0] first_half;
    logic [3:0] second_half;

    // The count is sampled on both edges of the reference, so a ring of up to
    // 2.4 GHz moves it by fewer than 16 between samples and cannot alias.
    // The Gray count changes one bit at a time, so each edge takes it through
    // a plain two-flop synchroniser. The rising-edge sample is taken again on
    // the falling edge, which leaves it half a period to resolve and keeps
    // every path to the sequencer within the falling-edge domain.
    logic [3:0] rise_meta_q;
    logic [3:0] rise_sync_q;
    logic [3:0] fall_meta_q;
    logic [3:0] fall_sync_q;

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            rise_meta_q <= '0;
        else
            rise_meta_q <= rc_gray;
    end

    always_ff @(posedge gated_clk or posedge reset) begin
        if (reset) begin
            rise_sync_q <= '0;
            fall_meta_q <= '0;
            fall_sync_q <= '0;
        end else begin
            rise_sync_q <= rise_meta_q;
            fall_meta_q <= rc_gray;
            fall_sync_q <= fall_meta_q;
        end
    end

    assign rise_sync = rise_sync_q;
    assign fall_sync = fall_sync_q;

    function automatic logic [3:0] binary(input logic [3:0] gray);
        binary = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
    endfunction

    // samples in time order: previous_q, fall_sync, rise_sync
    assign rise_binary = binary(rise_sync);
    assign fall_binary = binary(fall_sync);
    assign first_half  = fall_binary - previous_q;
    assign second_half = rise_binary - fall_binary;
    assign step        = {1'b0, first_half} + {1'b0, second_half};
    assign previous_d  = rise_binary;

    always_ff @(posedge gated_clk or posedge reset) begin
        if (reset)
            previous_q <= '0;
        else
            previous_q <= previous_d;
    end

endmodule
