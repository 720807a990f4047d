// -----------------------------------------------------------------------------
// seltrim_trim.sv
// Trim code of the search, slewed to the pins
// -----------------------------------------------------------------------------

module seltrim_trim #(
    parameter int SLEW = 2
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       late,
    input  logic       start,
    input  logic       decide,
    input  logic       stay,
    input  logic       abort,
    input  logic       load,
    input  logic [4:0] load_code,
    output logic       late_sync,
    output logic [4:0] code,
    output logic       busy,
    output logic       slewing
);

    logic [4:0] target_q, target_d;
    logic [4:0] code_q, code_d;
    logic       busy_q, busy_d;
    logic [4:0] trial;

    seltrim_sync sync_late (
        .clk(clk), .reset(reset), .d(late), .q(late_sync)
    );

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // The bit on trial is the lowest set bit of the target, because every
    // bit below it is still clear. The sequencer times the settling and
    // counts the late readings, and decide carries its majority in stay:
    // late means ref_inj trails core 1's own edge, and a higher code delays
    // ref_pfd, which moves ref_inj earlier.
    assign trial = target_q & (~target_q + 5'd1);

    always_comb begin
        target_d = target_q;
        busy_d   = busy_q;

        if (load) begin
            target_d = load_code;
            busy_d   = 1'b0;
        end else if (abort) begin
            busy_d = 1'b0;
        end else if (start) begin
            target_d = 5'd16;
            busy_d   = 1'b1;
        end else if (decide && busy_q) begin
            target_d = (stay ? target_q : target_q & ~trial) | (trial >> 1);
            busy_d   = !trial[0];
        end
    end

    // -------------------------------------------------------------------------
    // Slewed code
    // -------------------------------------------------------------------------
    // The code follows the target by at most SLEW codes a cycle. A whole
    // first-bit step of 8 codes (about 58 ps) would move the detector error
    // out of the 50 ps relock window, while 2 codes a cycle keep it near
    // 20 ps. The ramp lies inside the 16 cycles of settling.
    logic signed [5:0] distance;

    assign distance = $signed({1'b0, target_q}) - $signed({1'b0, code_q});

    always_comb begin
        if (distance > $signed(6'(SLEW)))
            code_d = code_q + 5'(SLEW);
        else if (distance < -$signed(6'(SLEW)))
            code_d = code_q - 5'(SLEW);
        else
            code_d = target_q;
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            target_q <= 5'd16;
            code_q   <= 5'd16;
            busy_q   <= 1'b0;
        end else begin
            target_q <= target_d;
            code_q   <= code_d;
            busy_q   <= busy_d;
        end
    end

    assign code    = code_q;
    assign busy    = busy_q;
    assign slewing = code_q != target_q;

endmodule
