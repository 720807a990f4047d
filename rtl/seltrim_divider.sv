// -----------------------------------------------------------------------------
// seltrim_divider.sv
// Serial restoring divider, one quotient bit a cycle
// -----------------------------------------------------------------------------

module seltrim_divider (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic [19:0] numerator,
    input  logic [9:0]  denominator,
    output logic [15:0] quotient,
    output logic        busy,
    output logic        done
);

    logic [19:0] partial;
    logic [9:0]  divisor;
    logic [9:0]  remainder;
    logic [10:0] shifted;
    logic [4:0]  bits_left;
    logic        fits;

    assign shifted = {remainder, partial[19]};
    assign fits    = shifted >= {1'b0, divisor};

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            partial   <= '0;
            divisor   <= '0;
            remainder <= '0;
            bits_left <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                partial   <= numerator;
                divisor   <= denominator;
                remainder <= '0;
                bits_left <= 5'd20;
                busy      <= 1'b1;
            end else if (busy) begin
                remainder <= fits ? 10'(shifted - {1'b0, divisor}) : shifted[9:0];
                partial   <= {partial[18:0], fits};
                bits_left <= bits_left - 5'd1;
                if (bits_left == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;

                    // saturate, which also covers a zero divisor
                    if (partial[18:15] != 4'd0)
                        quotient <= 16'hffff;
                    else
                        quotient <= {partial[14:0], fits};
                end
            end
        end
    end

endmodule
