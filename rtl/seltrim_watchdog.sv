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
    logic       acknowledge_meta;
    logic       acknowledge_sync;
    logic [2:0] quiet_cycles;
    logic       pending;
    logic       locked_held;

    logic [2:0] quiet_next;
    logic       lor_next;
    logic       lost_next;
    logic       gate_next;

    seltrim_sync #(.WIDTH(5)) sync_ref (
        .clk(div), .reset(reset),
        .d({ref_activity, locked_ref}),
        .q({activity_sync, locked_sync})
    );

    // -------------------------------------------------------------------------
    // Quiet reference
    // -------------------------------------------------------------------------
    always_comb begin
        quiet_next = quiet_cycles;
        lor_next   = lor;
        lost_next  = lost;
        if (activity_sync != activity_last) begin
            quiet_next = '0;
            lor_next   = 1'b0;
        end else if (quiet_cycles != 3'(QUIET - 1)) begin
            quiet_next = quiet_cycles + 3'd1;
        end else if (!lor) begin
            lor_next  = 1'b1;
            lost_next = ~lost;
        end
    end

    // -------------------------------------------------------------------------
    // Gate and lock flag
    // -------------------------------------------------------------------------
    // A loss stays pending until the reference domain has dropped its own
    // enables and answered, so the pins never see the old inj_en and cp_en.
    // gate and locked_held are registered from the next state, so both
    // change at the same div edge as a gate formed from the present state.
    // gate_next is lor_next | (lost_next != acknowledge_meta) | pending,
    // written out so that the quiet test is the only long input.
    assign pending   = lost != acknowledge_sync;
    assign gate_next = (lost != acknowledge_meta) | pending |
                       ((activity_sync == activity_last) && (lor || quiet_cycles == 3'(QUIET - 1)));

    // The reference side's own flag clears the pin at once when bias_en
    // drops, because div stops with the ring.
    assign locked = locked_held & locked_ref;

    always_ff @(posedge div or posedge reset) begin
        if (reset) begin
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
            activity_last    <= '0;
            quiet_cycles     <= '0;
            lor              <= 1'b0;
            lost             <= 1'b0;
            locked_held      <= 1'b0;
            gate             <= 1'b0;
        end else begin
            acknowledge_meta <= acknowledge;
            acknowledge_sync <= acknowledge_meta;
            activity_last    <= activity_sync;
            quiet_cycles     <= quiet_next;
            lor              <= lor_next;
            lost             <= lost_next;
            gate             <= gate_next;
            locked_held      <= locked_sync & ~gate_next;
        end
    end

endmodule
