// -----------------------------------------------------------------------------
// seltrim_regs.sv
// Register block on a simple 8-bit bus
// -----------------------------------------------------------------------------

module seltrim_regs (
    input  logic       clk,
    input  logic       reset,

    // bus
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    input  logic       write,
    output logic [7:0] read_data,

    // status
    input  logic       locked,
    input  logic       lor,
    input  logic       cal_fail,
    input  logic       busy,
    input  logic [2:0] band,
    input  logic [4:0] trim_code,
    input  logic [7:0] table_data,

    // settings
    output logic       enable,
    output logic       trim_auto,
    output logic       recal,
    output logic       retrim,
    output logic [2:0] ratio,
    output logic       ratio_write,
    output logic       trim_write,
    output logic [4:0] trim_value,
    output logic [7:0] lock_count,
    output logic [4:0] table_index
);

    localparam logic [2:0] CONTROL     = 3'd0;
    localparam logic [2:0] RATIO       = 3'd1;
    localparam logic [2:0] TRIM        = 3'd2;
    localparam logic [2:0] LOCK_COUNT  = 3'd3;
    localparam logic [2:0] STATUS      = 3'd4;
    localparam logic [2:0] TABLE_INDEX = 3'd5;
    localparam logic [2:0] TABLE_DATA  = 3'd6;

    // writes
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            enable      <= 1'b1;
            trim_auto   <= 1'b1;
            recal       <= 1'b0;
            retrim      <= 1'b0;
            ratio       <= 3'd7;
            ratio_write <= 1'b0;
            trim_write  <= 1'b0;
            trim_value  <= 5'd16;
            lock_count  <= 8'd16;
            table_index <= '0;
        end else begin
            recal       <= 1'b0;
            retrim      <= 1'b0;
            ratio_write <= 1'b0;
            trim_write  <= 1'b0;

            if (write) begin
                case (address)
                    CONTROL: begin
                        enable    <= write_data[0];
                        trim_auto <= write_data[1];
                        recal     <= write_data[2];
                        retrim    <= write_data[3];
                    end
                    RATIO: begin
                        // N - 1 below 3 is no ratio of the counter, so it is ignored
                        if (write_data[2:0] >= 3'd3) begin
                            ratio       <= write_data[2:0];
                            ratio_write <= 1'b1;
                        end
                    end
                    TRIM: begin
                        trim_value <= write_data[4:0];
                        trim_write <= 1'b1;
                        trim_auto  <= 1'b0;
                    end
                    LOCK_COUNT:  lock_count  <= write_data;
                    TABLE_INDEX: table_index <= write_data[4:0];
                    default: ;
                endcase
            end
        end
    end

    // reads need no clock, so status can be read while the reference is stopped
    always_comb begin
        case (address)
            CONTROL:     read_data = {6'd0, trim_auto, enable};
            RATIO:       read_data = {5'd0, ratio};
            TRIM:        read_data = {3'd0, trim_code};
            LOCK_COUNT:  read_data = lock_count;
            STATUS:      read_data = {1'b0, band, busy, cal_fail, lor, locked};
            TABLE_INDEX: read_data = {3'd0, table_index};
            TABLE_DATA:  read_data = table_data;
            default:     read_data = 8'd0;
        endcase
    end

endmodule
