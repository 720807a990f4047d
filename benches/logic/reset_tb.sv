// -----------------------------------------------------------------------------
// reset_tb.sv
// Reset test of the logic in Icarus
// -----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;

    logic       ref_clk = 1'b0;
    logic       div     = 1'b0;
    logic       reset   = 1'b0;
    logic [7:0] read_data;
    logic [2:0] band, nsel;
    logic [5:0] tap;
    logic [4:0] trim;
    logic       inj_en, cp_en, preset, bias_en, locked, lor, cal_fail;

    seltrim_logic dut (
        .ref_clk(ref_clk), .div(div), .reset(reset),
        .rc0(1'b0), .rc1(1'b0), .rc2(1'b0), .rc3(1'b0), .late(1'b0), .inwin(1'b0),
        .reg_address(3'd4), .reg_write_data(8'd0), .reg_write(1'b0), .reg_read_data(read_data),
        .bin0(band[0]), .bin1(band[1]), .bin2(band[2]),
        .nsel0(nsel[0]), .nsel1(nsel[1]), .nsel2(nsel[2]),
        .inj_en(inj_en), .cp_en(cp_en), .preset(preset),
        .p0(tap[0]), .p1(tap[1]), .p2(tap[2]), .p3(tap[3]), .p4(tap[4]), .p5(tap[5]),
        .bias_en(bias_en),
        .t0(trim[0]), .t1(trim[1]), .t2(trim[2]), .t3(trim[3]), .t4(trim[4]),
        .locked(locked), .lor(lor), .cal_fail(cal_fail)
    );

    // 75 MHz reference, div from a ring that keeps running
    always #6667 ref_clk = ~ref_clk;
    always #5000 div     = ~div;

    task automatic show();
        $display("outputs %0t %b", $time,
                 {band, nsel, inj_en, cp_en, preset, tap, bias_en, trim, locked, lor, cal_fail, read_data});
    endtask

    // reset asserted before the first clock edge, held, then released
    initial begin
        #10      reset = 1'b1;
        #1       show();
        #100000  show();
        reset = 1'b0;
        repeat (3)  @(posedge ref_clk);
        #100     show();
        repeat (50) @(posedge ref_clk);
        #100     show();
        $finish;
    end

endmodule
