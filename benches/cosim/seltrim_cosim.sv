// -----------------------------------------------------------------------------
// seltrim_cosim.sv
// Seltrim logic as one d_cosim instance
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// d_cosim maps its first node to a vector's top bit, so the deck lists the
// pins in the order of the concatenations below.
module seltrim_cosim (
    input  logic [7:0]  sense,
    output logic [23:0] drive
);

    logic       reset;
    logic [7:0] reg_read_data;
    logic [2:0] reg_address;
    logic [7:0] reg_write_data;
    logic       reg_write;

    logic bin0, bin1, bin2, nsel0, nsel1, nsel2, inj_en, cp_en, preset;
    logic p0, p1, p2, p3, p4, p5, bias_en, t0, t1, t2, t3, t4;
    logic locked, lor, cal_fail;

    seltrim_logic logic_block (
        .ref_clk(sense[7]), .div(sense[6]), .reset(reset),
        .rc3(sense[5]), .rc2(sense[4]), .rc1(sense[3]), .rc0(sense[2]),
        .late(sense[1]), .inwin(sense[0]),
        .reg_address(reg_address), .reg_write_data(reg_write_data), .reg_write(reg_write),
        .reg_read_data(reg_read_data),
        .bin0(bin0), .bin1(bin1), .bin2(bin2), .nsel0(nsel0), .nsel1(nsel1), .nsel2(nsel2),
        .inj_en(inj_en), .cp_en(cp_en), .preset(preset),
        .p0(p0), .p1(p1), .p2(p2), .p3(p3), .p4(p4), .p5(p5),
        .bias_en(bias_en), .t0(t0), .t1(t1), .t2(t2), .t3(t3), .t4(t4),
        .locked(locked), .lor(lor), .cal_fail(cal_fail)
    );

    assign drive = {bin2, bin1, bin0, nsel2, nsel1, nsel0, inj_en, cp_en, preset,
                    p5, p4, p3, p2, p1, p0, bias_en, t4, t3, t2, t1, t0, locked, lor, cal_fail};

    // -------------------------------------------------------------------------
    // Reset, bench preload and register writes
    // -------------------------------------------------------------------------
    // The reset is released 1 ps into the run. The preload then puts the
    // registers where a start would leave them at its release, because a
    // transistor run cannot afford the band search and the start's counts.
    initial begin
        reg_address    = 3'd0;
        reg_write_data = 8'd0;
        reg_write      = 1'b0;
        reset          = 1'b1;
        #1 reset       = 1'b0;
`ifdef SELTRIM_PRELOAD
        `include "preload.svh"
`endif
    end

`ifdef SELTRIM_WRITES
    `include "writes.svh"
`endif

endmodule
