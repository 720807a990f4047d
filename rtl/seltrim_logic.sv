// -----------------------------------------------------------------------------
// seltrim_logic.sv
// Seltrim logic, reference and div domains
// -----------------------------------------------------------------------------

module seltrim_logic (
    input  logic       ref_clk,
    input  logic       div,
    input  logic       reset,

    // from the counter and the detector
    input  logic       rc0,
    input  logic       rc1,
    input  logic       rc2,
    input  logic       rc3,
    input  logic       late,
    input  logic       inwin,

    // register bus
    input  logic [2:0] reg_address,
    input  logic [7:0] reg_write_data,
    input  logic       reg_write,
    output logic [7:0] reg_read_data,

    // to the analog blocks
    output logic       bin0,
    output logic       bin1,
    output logic       bin2,
    output logic       nsel0,
    output logic       nsel1,
    output logic       nsel2,
    output logic       inj_en,
    output logic       cp_en,
    output logic       preset,
    output logic       p0,
    output logic       p1,
    output logic       p2,
    output logic       p3,
    output logic       p4,
    output logic       p5,
    output logic       bias_en,
    output logic       t0,
    output logic       t1,
    output logic       t2,
    output logic       t3,
    output logic       t4,

    // status
    output logic       locked,
    output logic       lor,
    output logic       cal_fail
);

    // -------------------------------------------------------------------------
    // Register block
    // -------------------------------------------------------------------------
    logic       enable;
    logic       trim_auto;
    logic       recal;
    logic       retrim;
    logic [2:0] ratio;
    logic       ratio_write;
    logic       trim_write;
    logic [4:0] trim_value;
    logic [7:0] lock_count;
    logic [4:0] table_index;
    logic [7:0] table_data;
    logic       busy;
    logic [2:0] band_out;
    logic [4:0] trim_code;
    logic       cal_fail_ref;

    seltrim_regs regs (
        .clk(ref_clk), .reset(reset),
        .address(reg_address), .write_data(reg_write_data), .write(reg_write),
        .read_data(reg_read_data),
        .locked(locked), .lor(lor), .cal_fail(cal_fail_ref), .busy(busy), .band(band_out),
        .trim_code(trim_code), .table_data(table_data),
        .enable(enable), .trim_auto(trim_auto), .recal(recal), .retrim(retrim),
        .ratio(ratio), .ratio_write(ratio_write), .trim_write(trim_write),
        .trim_value(trim_value), .lock_count(lock_count), .table_index(table_index)
    );

    // -------------------------------------------------------------------------
    // Sequencer, reference domain
    // -------------------------------------------------------------------------
    logic       seq_bias_en;
    logic       seq_preset;
    logic [5:0] seq_tap;
    logic [2:0] seq_band;
    logic [2:0] seq_nsel;
    logic       seq_inj_en;
    logic       seq_cp_en;
    logic       seq_acknowledge;
    logic       seq_locked;
    logic       lost;

    seltrim_sequencer sequencer (
        .clk(ref_clk), .reset(reset),
        .enable(enable), .trim_auto(trim_auto), .recal(recal), .retrim(retrim),
        .ratio(ratio), .ratio_write(ratio_write), .lock_count(lock_count),
        .trim_write(trim_write), .trim_value(trim_value),
        .table_index(table_index), .table_data(table_data),
        .rc({rc3, rc2, rc1, rc0}), .late(late), .inwin(inwin), .lost(lost),
        .bias_en(seq_bias_en), .preset(seq_preset), .tap(seq_tap), .band(seq_band),
        .nsel(seq_nsel), .inj_en(seq_inj_en), .cp_en(seq_cp_en), .trim_code(trim_code),
        .acknowledge(seq_acknowledge),
        .locked(seq_locked), .cal_fail(cal_fail_ref), .busy(busy)
    );

    // -------------------------------------------------------------------------
    // Outputs on the falling edge
    // -------------------------------------------------------------------------
    // Analog controls change half a reference period away from the injected
    // edge, and the counter retimes band, N and inj_en to its own wrap.
    logic       out_bias_en;
    logic       out_preset;
    logic [5:0] out_tap;
    logic [2:0] out_band;
    logic [2:0] out_nsel;
    logic       out_inj_en;
    logic       out_cp_en;
    logic [4:0] out_trim;
    logic       out_acknowledge;
    logic       out_cal_fail;

    always_ff @(negedge ref_clk or posedge reset) begin
        if (reset) begin
            out_bias_en     <= 1'b0;
            out_preset      <= 1'b0;
            out_tap         <= 6'd32;
            out_band        <= 3'd3;
            out_nsel        <= 3'd7;
            out_inj_en      <= 1'b0;
            out_cp_en       <= 1'b0;
            out_trim        <= 5'd16;
            out_acknowledge <= 1'b0;
            out_cal_fail    <= 1'b0;
        end else begin
            out_bias_en     <= seq_bias_en;
            out_preset      <= seq_preset;
            out_tap         <= seq_tap;
            out_band        <= seq_band;
            out_nsel        <= seq_nsel;
            out_inj_en      <= seq_inj_en;
            out_cp_en       <= seq_cp_en;
            out_trim        <= trim_code;
            out_acknowledge <= seq_acknowledge;
            out_cal_fail    <= cal_fail_ref;
        end
    end

    // -------------------------------------------------------------------------
    // Watchdog, div domain
    // -------------------------------------------------------------------------
    // A Gray count of reference cycles rather than a toggle, because a div
    // slower than the reference can sample a toggle at the same level every
    // time and take a running reference for a stopped one.
    logic [3:0] ref_cycles;
    logic [3:0] ref_gray;
    logic       gate;

    always_ff @(posedge ref_clk or posedge reset) begin
        if (reset) begin
            ref_cycles <= '0;
            ref_gray   <= '0;
        end else begin
            ref_cycles <= ref_cycles + 4'd1;
            ref_gray   <= (ref_cycles + 4'd1) ^ ((ref_cycles + 4'd1) >> 1);
        end
    end

    seltrim_watchdog watchdog (
        .div(div), .reset(reset),
        .ref_activity(ref_gray),
        .locked_ref(seq_locked), .acknowledge(out_acknowledge),
        .lor(lor), .locked(locked), .gate(gate), .lost(lost)
    );

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------
    assign band_out              = out_band;
    assign {bin2, bin1, bin0}    = out_band;
    assign {nsel2, nsel1, nsel0} = out_nsel;
    assign inj_en                = out_inj_en & ~gate;
    assign cp_en                 = out_cp_en & ~gate;
    assign preset                = out_preset;
    assign {p5, p4, p3, p2, p1, p0} = out_tap;
    assign bias_en               = out_bias_en;
    assign {t4, t3, t2, t1, t0}  = out_trim;
    assign cal_fail              = out_cal_fail;

endmodule
