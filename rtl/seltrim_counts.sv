// -----------------------------------------------------------------------------
// seltrim_counts.sv
// Ring-edge count over 32 reference cycles
// -----------------------------------------------------------------------------

module seltrim_counts (
    input  logic       clk,
    input  logic       reset,
    input  logic [3:0] rc_gray,
    input  logic       start,
    output logic [8:0] count,
    output logic       done
);

    logic [3:0] rc_sync;
    logic [3:0] rc_binary;
    logic [3:0] previous;
    logic [3:0] step;
    logic [4:0] cycles;
    logic       running;
    logic [8:0] total;

    // The Gray count changes one bit at a time, so a plain two-flop
    // synchroniser samples it safely against the ring's clock.
    seltrim_sync #(.WIDTH(4)) sync_rc (
        .clk(clk), .reset(reset), .d(rc_gray), .q(rc_sync)
    );

    assign rc_binary = {rc_sync[3], ^rc_sync[3:2], ^rc_sync[3:1], ^rc_sync[3:0]};

    assign step = rc_binary - previous;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            previous <= '0;
            cycles   <= '0;
            running  <= 1'b0;
            total    <= '0;
            count    <= '0;
            done     <= 1'b0;
        end else begin
            previous <= rc_binary;
            done     <= 1'b0;

            if (start) begin
                running <= 1'b1;
                cycles  <= '0;
                total   <= '0;
            end else if (running) begin
                total  <= total + 9'(step);
                cycles <= cycles + 5'd1;
                if (cycles == 5'd31) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    count   <= total + 9'(step);
                end
            end
        end
    end

endmodule
