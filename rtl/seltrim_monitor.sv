// -----------------------------------------------------------------------------
// seltrim_monitor.sv
// Lock monitor, reference activity and clock enable
// -----------------------------------------------------------------------------

module seltrim_monitor #(
    parameter int UNLOCK_CYCLES = 8
) (
    input  logic       clk,
    input  logic       reset,

    // loop, unsynchronised
    input  logic       inwin,
    input  logic       lost,

    // sequencer
    input  logic       active,
    input  logic       idle,
    input  logic       acknowledge,
    input  logic [7:0] lock_count,

    // register events
    input  logic       enable,
    input  logic       events,

    output logic       locked,
    output logic       lost_sync,
    output logic       lost_event,
    output logic [2:0] ref_activity,
    output logic       clock_enable
);

    typedef enum logic {
        SEEKING,
        HOLDING
    } state_t;

    // The monitor runs on the falling edge of the free clock, with the
    // sequencer, so that it sees inwin and a lost reference while the
    // sequencer's clock is gated.
    state_t     state_q, state_d;
    logic [7:0] cycles_q, cycles_d;
    logic [2:0] activity_q, activity_d;
    logic [1:0] inwin_q;
    logic [1:0] lost_q;
    logic [8:0] inside_next;
    logic       inwin_sync;

    assign inwin_sync  = inwin_q[1];
    assign lost_sync   = lost_q[1];
    // A lock count of 0 acts as 1, which this comparison gives by itself.
    assign inside_next = {1'b0, cycles_q} + 9'd1;

    // -------------------------------------------------------------------------
    // Lock and loss of lock
    // -------------------------------------------------------------------------
    // One count serves both ways: consecutive cycles inside the window while
    // seeking lock, and consecutive cycles outside it once locked.
    always_comb begin
        state_d  = state_q;
        cycles_d = '0;

        if (!active) begin
            state_d = SEEKING;
        end else if (state_q == SEEKING) begin
            if (inwin_sync) begin
                cycles_d = (cycles_q == 8'hff) ? cycles_q : cycles_q + 8'd1;
                if (inside_next >= {1'b0, lock_count}) begin
                    state_d  = HOLDING;
                    cycles_d = '0;
                end
            end
        end else if (!inwin_sync) begin
            cycles_d = cycles_q + 8'd1;
            if (cycles_q + 8'd1 >= 8'(UNLOCK_CYCLES)) begin
                state_d  = SEEKING;
                cycles_d = '0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reference activity
    // -------------------------------------------------------------------------
    // A Gray count rather than a toggle, because a div slower than the
    // reference could sample a toggle at the same level every time.
    always_comb begin
        logic [2:0] binary;
        binary     = {activity_q[2], ^activity_q[2:1], ^activity_q[2:0]} + 3'd1;
        activity_d = binary ^ (binary >> 1);
    end

    // -------------------------------------------------------------------------
    // Clock enable
    // -------------------------------------------------------------------------
    // The sequencer's clock stops only while it is locked with the trim search
    // done. Any register event, a loss of lock or a lost reference opens it
    // for the falling edge of the same cycle.
    assign lost_event   = lost_sync != acknowledge;
    assign clock_enable = !idle || events || !enable || lost_event || state_q != HOLDING;

    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            state_q    <= SEEKING;
            cycles_q   <= '0;
            activity_q <= '0;
            inwin_q    <= '0;
            lost_q     <= '0;
        end else begin
            state_q    <= state_d;
            cycles_q   <= cycles_d;
            activity_q <= activity_d;
            inwin_q    <= {inwin_q[0], inwin};
            lost_q     <= {lost_q[0], lost};
        end
    end

    assign locked       = state_q == HOLDING;
    assign ref_activity = activity_q;

endmodule
