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
    output logic [3:0] table_index
);

    localparam logic [2:0] CONTROL     = 3'd0;
    localparam logic [2:0] RATIO       = 3'd1;
    localparam logic [2:0] TRIM        = 3'd2;
    localparam logic [2:0] LOCK_COUNT  = 3'd3;
    localparam logic [2:0] STATUS      = 3'd4;
    localparam logic [2:0] TABLE_INDEX = 3'd5;
    localparam logic [2:0] TABLE_DATA  = 3'd6;

    logic       enable_q, enable_d;
    logic       trim_auto_q, trim_auto_d;
    logic       recal_q, recal_d;
    logic       retrim_q, retrim_d;
    logic [2:0] ratio_q, ratio_d;
    logic       ratio_write_q, ratio_write_d;
    logic       trim_write_q, trim_write_d;
    logic [4:0] trim_value_q, trim_value_d;
    logic [7:0] lock_count_q, lock_count_d;
    logic [3:0] table_index_q, table_index_d;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_comb begin
        enable_d      = enable_q;
        trim_auto_d   = trim_auto_q;
        recal_d       = 1'b0;
        retrim_d      = 1'b0;
        ratio_d       = ratio_q;
        ratio_write_d = 1'b0;
        trim_write_d  = 1'b0;
        trim_value_d  = trim_value_q;
        lock_count_d  = lock_count_q;
        table_index_d = table_index_q;

        if (write) begin
            case (address)
                CONTROL: begin
                    enable_d    = write_data[0];
                    trim_auto_d = write_data[1];
                    recal_d     = write_data[2];
                    retrim_d    = write_data[3];
                end
                RATIO: begin
                    // N - 1 below 3 is no ratio of the counter, so it is ignored
                    if (write_data[2:0] >= 3'd3) begin
                        ratio_d       = write_data[2:0];
                        ratio_write_d = 1'b1;
                    end
                end
                TRIM: begin
                    trim_value_d = write_data[4:0];
                    trim_write_d = 1'b1;
                    trim_auto_d  = 1'b0;
                end
                LOCK_COUNT:  lock_count_d  = write_data;
                TABLE_INDEX: table_index_d = write_data[3:0];
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            enable_q      <= 1'b1;
            trim_auto_q   <= 1'b1;
            recal_q       <= 1'b0;
            retrim_q      <= 1'b0;
            ratio_q       <= 3'd7;
            ratio_write_q <= 1'b0;
            trim_write_q  <= 1'b0;
            trim_value_q  <= 5'd16;
            lock_count_q  <= 8'd16;
            table_index_q <= '0;
        end else begin
            enable_q      <= enable_d;
            trim_auto_q   <= trim_auto_d;
            recal_q       <= recal_d;
            retrim_q      <= retrim_d;
            ratio_q       <= ratio_d;
            ratio_write_q <= ratio_write_d;
            trim_write_q  <= trim_write_d;
            trim_value_q  <= trim_value_d;
            lock_count_q  <= lock_count_d;
            table_index_q <= table_index_d;
        end
    end

    assign enable      = enable_q;
    assign trim_auto   = trim_auto_q;
    assign recal       = recal_q;
    assign retrim      = retrim_q;
    assign ratio       = ratio_q;
    assign ratio_write = ratio_write_q;
    assign trim_write  = trim_write_q;
    assign trim_value  = trim_value_q;
    assign lock_count  = lock_count_q;
    assign table_index = table_index_q;

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    // reads need no clock, so status can be read while the reference is stopped
    always_comb begin
        case (address)
            CONTROL:     read_data = {6'd0, trim_auto_q, enable_q};
            RATIO:       read_data = {5'd0, ratio_q};
            TRIM:        read_data = {3'd0, trim_code};
            LOCK_COUNT:  read_data = lock_count_q;
            STATUS:      read_data = {1'b0, band, busy, cal_fail, lor, locked};
            TABLE_INDEX: read_data = {4'd0, table_index_q};
            TABLE_DATA:  read_data = table_data;
            default:     read_data = 8'd0;
        endcase
    end

endmodule
