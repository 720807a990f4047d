// -----------------------------------------------------------------------------
// seltrim_trim.sv
// Trim search on the early/late latch
// -----------------------------------------------------------------------------

module seltrim_trim #(
    parameter int SETTLE   = 16,
    parameter int READINGS = 8,
    parameter int SLEW     = 2
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       late,
    input  logic       start,
    input  logic       run,
    input  logic       abort,
    input  logic       load,
    input  logic [4:0] load_code,
    output logic [4:0] code,
    output logic       busy,
    output logic       slewing
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE_WAIT,
        SAMPLE
    } state_t;

    state_t     state_q, state_d;
    logic [4:0] target_q, target_d;
    logic [4:0] code_q, code_d;
    logic [2:0] bit_q, bit_d;
    logic [3:0] cycles_q, cycles_d;
    logic [3:0] late_count_q, late_count_d;
    logic       late_sync;
    logic       stay;

    seltrim_sync sync_late (
        .clk(clk), .reset(reset), .d(late), .q(late_sync)
    );

    // majority of the readings: late means ref_inj trails core 1's own edge,
    // and a higher code delays ref_pfd, which moves ref_inj earlier
    assign stay = (late_count_q + 4'(late_sync)) > 4'(READINGS / 2);

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // The search advances only while run is high. A start for a new ratio or
    // after a loss of lock drops run, which holds the decided bits and the
    // code, and the decision under way begins its settling again on resume.
    always_comb begin
        state_d      = state_q;
        target_d     = target_q;
        bit_d        = bit_q;
        cycles_d     = cycles_q;
        late_count_d = late_count_q;

        if (load) begin
            target_d = load_code;
            state_d  = IDLE;
        end else if (abort) begin
            state_d = IDLE;
        end else if (start) begin
            target_d = 5'd16;
            bit_d    = 3'd4;
            cycles_d = 4'(SETTLE - 1);
            state_d  = SETTLE_WAIT;
        end else if (state_q != IDLE && !run) begin
            cycles_d = 4'(SETTLE - 1);
            state_d  = SETTLE_WAIT;
        end else begin
            case (state_q)
                SETTLE_WAIT: begin
                    cycles_d = cycles_q - 4'd1;
                    if (cycles_q == 4'd0) begin
                        cycles_d     = 4'(READINGS - 1);
                        late_count_d = '0;
                        state_d      = SAMPLE;
                    end
                end

                SAMPLE: begin
                    cycles_d     = cycles_q - 4'd1;
                    late_count_d = late_count_q + 4'(late_sync);
                    if (cycles_q == 4'd0) begin
                        if (!stay)
                            target_d[bit_q] = 1'b0;
                        if (bit_q == 3'd0) begin
                            state_d = IDLE;
                        end else begin
                            target_d[bit_q - 3'd1] = 1'b1;
                            bit_d                  = bit_q - 3'd1;
                            cycles_d               = 4'(SETTLE - 1);
                            state_d                = SETTLE_WAIT;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Slewed code
    // -------------------------------------------------------------------------
    // The code follows the target by at most SLEW codes a cycle. A whole
    // first-bit step of 8 codes (about 58 ps) would move the detector error
    // out of the 50 ps relock window, while 2 codes a cycle keep it near
    // 20 ps. The ramp lies inside the 16 cycles of settling.
    always_comb begin
        if ({1'b0, target_q} > {1'b0, code_q} + 6'(SLEW))
            code_d = code_q + 5'(SLEW);
        else if ({1'b0, code_q} > {1'b0, target_q} + 6'(SLEW))
            code_d = code_q - 5'(SLEW);
        else
            code_d = target_q;
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state_q      <= IDLE;
            target_q     <= 5'd16;
            code_q       <= 5'd16;
            bit_q        <= '0;
            cycles_q     <= '0;
            late_count_q <= '0;
        end else begin
            state_q      <= state_d;
            target_q     <= target_d;
            code_q       <= code_d;
            bit_q        <= bit_d;
            cycles_q     <= cycles_d;
            late_count_q <= late_count_d;
        end
    end

    assign code    = code_q;
    assign busy    = state_q != IDLE;
    assign slewing = code_q != target_q;

endmodule
