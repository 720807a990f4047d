// -----------------------------------------------------------------------------
// seltrim_watchdog.sv
// Loss-of-reference watchdog in the div domain
// -----------------------------------------------------------------------------

module seltrim_watchdog #(
    parameter int QUIET = 4
) (
    input  logic       div,
    input  logic       reset,
    input  logic [3:0] ref_activity,
    input  logic       locked_ref,
    input  logic       acknowledge,
    output logic       lor,
    output logic       locked,
    output logic       gate,
    output logic       lost
);

    logic [3:0] activity_sync;
    logic [3:0] activity_last;
    logic       locked_sync;
    logic       acknowledge_sync;
    logic       pending_last;
    logic [2:0] quiet_cycles;
    logic       pending;
    logic       locked_held;

    seltrim_sync #(.WIDTH(6)) sync_ref (
        .clk(div), .reset(reset),
        .d({ref_activity, locked_ref, acknowledge}),
        .q({activity_sync, locked_sync, acknowledge_sync})
    );

    // a loss stays pending until the reference domain has dropped its own
    // enables and answered, so the pins never see the old inj_en and cp_en
    assign pending = lost != acknowledge_sync;
    assign gate    = lor | pending | pending_last;
    // The reference side's own flag clears the pin at once when bias_en
    // drops, because div stops with the ring.
    assign locked  = locked_held & locked_ref & ~gate;

    always_ff @(posedge div or posedge reset) begin
        if (reset) begin
            activity_last <= '0;
            quiet_cycles  <= '0;
            lor           <= 1'b0;
            lost          <= 1'b0;
            locked_held   <= 1'b0;
            pending_last  <= 1'b0;
        end else begin
            activity_last <= activity_sync;
            pending_last  <= pending;

            if (activity_sync != activity_last) begin
                quiet_cycles <= '0;
                lor          <= 1'b0;
            end else if (quiet_cycles != 3'(QUIET - 1)) begin
                quiet_cycles <= quiet_cycles + 3'd1;
            end else if (!lor) begin
                lor  <= 1'b1;
                lost <= ~lost;
            end

            locked_held <= locked_sync;
        end
    end

endmodule
