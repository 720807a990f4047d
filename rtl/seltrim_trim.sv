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
    input  logic       start,
    input  logic       run,
    input  logic       abort,
    input  logic       late,
    input  logic       load,
    input  logic [4:0] load_code,
    output logic [4:0] code,
    output logic       busy
);

    logic [4:0] target;
    logic [2:0] bit_index;
    logic [4:0] settle_left;
    logic [3:0] readings_left;
    logic [3:0] late_count;
    logic       sampling;
    logic       stay;

    // majority of the readings: late means ref_inj trails core 1's own edge,
    // and a higher code delays ref_pfd, which moves ref_inj earlier
    assign stay = (late_count + 4'(late)) > 4'(READINGS / 2);

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // The search advances only while run is high. A start for a new ratio or
    // after a loss of lock drops run, which holds the decided bits and the
    // code, and the decision under way begins its settling again on resume.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            target        <= 5'd16;
            bit_index     <= '0;
            settle_left   <= '0;
            readings_left <= '0;
            late_count    <= '0;
            sampling      <= 1'b0;
            busy          <= 1'b0;
        end else begin
            if (load) begin
                target <= load_code;
                busy   <= 1'b0;
            end else if (abort) begin
                busy <= 1'b0;
            end else if (start) begin
                target      <= 5'd16;
                bit_index   <= 3'd4;
                settle_left <= 5'(SETTLE - 1);
                sampling    <= 1'b0;
                busy        <= 1'b1;
            end else if (busy && !run) begin
                settle_left <= 5'(SETTLE - 1);
                sampling    <= 1'b0;
            end else if (busy && !sampling) begin
                settle_left <= settle_left - 5'd1;
                if (settle_left == 5'd0) begin
                    sampling      <= 1'b1;
                    readings_left <= 4'(READINGS - 1);
                    late_count    <= '0;
                end
            end else if (busy) begin
                late_count    <= late_count + 4'(late);
                readings_left <= readings_left - 4'd1;
                if (readings_left == 4'd0) begin
                    sampling <= 1'b0;
                    if (!stay)
                        target[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        busy <= 1'b0;
                    end else begin
                        target[bit_index - 3'd1] <= 1'b1;
                        bit_index                <= bit_index - 3'd1;
                        settle_left              <= 5'(SETTLE - 1);
                    end
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Slewed code
    // -------------------------------------------------------------------------
    // The code follows the target by at most SLEW codes a cycle. A whole
    // first-bit step of 8 codes (about 58 ps) would move the detector error
    // out of the 50 ps relock window, while 2 codes a cycle keep it near
    // 20 ps. The ramp lies inside the 16 cycles of settling.
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            code <= 5'd16;
        else if ({1'b0, target} > {1'b0, code} + 6'(SLEW))
            code <= code + 5'(SLEW);
        else if ({1'b0, code} > {1'b0, target} + 6'(SLEW))
            code <= code - 5'(SLEW);
        else
            code <= target;
    end

endmodule
