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

    int          seed;
    int          state;
    int unsigned release_ps;
    int unsigned div_half_ps;
    int unsigned div_start_ps;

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

    // -------------------------------------------------------------------------
    // Clocks at seeded phases
    // -------------------------------------------------------------------------
    // 75 MHz reference, and div from a ring that keeps running at 0.7 to
    // 1.5 times the reference
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        state        = seed * 7919;
        release_ps   = 100000 + ($unsigned($random(state)) % 13333);
        div_half_ps  = 4445 + ($unsigned($random(state)) % 5000);
        div_start_ps = $unsigned($random(state)) % (2 * div_half_ps);
        $display("phases seed %0d release %0d div_half %0d div_start %0d", seed, release_ps,
                 div_half_ps, div_start_ps);
    end

    always #6667 ref_clk = ~ref_clk;

    initial begin
        #1;
        #(div_start_ps);
        forever #(div_half_ps) div = ~div;
    end

    task automatic show();
        $display("outputs %0t %b", $time,
                 {band, nsel, inj_en, cp_en, preset, tap, bias_en, trim, locked, lor, cal_fail, read_data});
    endtask

    // -------------------------------------------------------------------------
    // Reset asserted before the first clock edge, held, then released
    // -------------------------------------------------------------------------
    initial begin
        #10      reset = 1'b1;
        #1       show();
        #(release_ps - 11) show();
        reset = 1'b0;
        repeat (3)  @(posedge ref_clk);
        #100     show();
        repeat (50) @(posedge ref_clk);
        #100     show();
        $display("started %0d", bias_en);
        $finish;
    end

endmodule
