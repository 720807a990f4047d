// -----------------------------------------------------------------------------
// seltrim_watchdog.sv
// Loss-of-reference watchdog in the div domain
// -----------------------------------------------------------------------------

module seltrim_watchdog #(
    parameter int QUIET = 4
) (
    input  logic       div,
    input  logic       reset,
    input  logic [2:0] ref_activity,
    input  logic       acknowledge,
    output logic       lor,
    output logic       gate,
    output logic       lost
);

    typedef enum logic {
        RUNNING,
        STOPPED
    } state_t;

    state_t     state_q, state_d;
    logic       reset_div;
    logic [2:0] activity_sync;
    logic [2:0] activity_q, activity_d;
    logic [1:0] quiet_q, quiet_d;
    logic       lost_q, lost_d;
    logic       gate_q, gate_d;
    logic       acknowledge_sync;

    seltrim_reset_sync reset_div_sync (
        .clk(div), .reset(reset), .reset_sync(reset_div)
    );

    seltrim_sync #(.WIDTH(4)) sync_ref (
        .clk(div), .reset(reset_div),
        .d({ref_activity, acknowledge}),
        .q({activity_sync, acknowledge_sync})
    );

    // -------------------------------------------------------------------------
    // Quiet reference
    // -------------------------------------------------------------------------
    always_comb begin
        state_d    = state_q;
        quiet_d    = quiet_q;
        lost_d     = lost_q;
        activity_d = activity_sync;

        if (activity_sync != activity_q) begin
            quiet_d = '0;
            state_d = RUNNING;
        end else if (quiet_q != 2'(QUIET - 1)) begin
            quiet_d = quiet_q + 2'd1;
        end else if (state_q == RUNNING) begin
            state_d = STOPPED;
            lost_d  = ~lost_q;
        end

        // A loss stays pending until the reference domain has dropped its own
        // enables and answered, so the pins never see the old inj_en and cp_en.
        // The gate rises with lor, so the pending term can take the loss flag
        // as it stood, which keeps the path within a div period.
        gate_d = (state_d == STOPPED) || (lost_q != acknowledge_sync);
    end

    always_ff @(posedge div or posedge reset_div) begin
        if (reset_div) begin
            state_q    <= RUNNING;
            quiet_q    <= '0;
            lost_q     <= 1'b0;
            gate_q     <= 1'b0;
            activity_q <= '0;
        end else begin
            state_q    <= state_d;
            quiet_q    <= quiet_d;
            lost_q     <= lost_d;
            gate_q     <= gate_d;
            activity_q <= activity_d;
        end
    end

    assign lor  = state_q == STOPPED;
    assign gate = gate_q;
    assign lost = lost_q;

endmodule
