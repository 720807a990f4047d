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
    // Reset and clocks
    // -------------------------------------------------------------------------
    // The reference domain leaves reset on a rising edge of ref_clk, half a
    // period ahead of the first falling edge that clocks the sequencer.
    logic reset_ref;
    logic gated_clk;
    logic clock_enable;

    seltrim_reset_sync reset_ref_sync (
        .clk(ref_clk), .reset(reset), .reset_sync(reset_ref)
    );

    seltrim_clock_gate clock_gate (
        .clk(ref_clk), .enable(clock_enable), .gated_clk(gated_clk)
    );

    // -------------------------------------------------------------------------
    // Register block, rising edge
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
    logic [3:0] table_index;
    logic [7:0] table_data;
    logic       busy;
    logic [4:0] trim_code;
    logic       locked_ref;

    seltrim_regs regs (
        .clk(ref_clk), .reset(reset_ref),
        .address(reg_address), .write_data(reg_write_data), .write(reg_write),
        .read_data(reg_read_data),
        .locked(locked), .lor(lor), .cal_fail(cal_fail), .busy(busy), .band({bin2, bin1, bin0}),
        .trim_code(trim_code), .table_data(table_data),
        .enable(enable), .trim_auto(trim_auto), .recal(recal), .retrim(retrim),
        .ratio(ratio), .ratio_write(ratio_write), .trim_write(trim_write),
        .trim_value(trim_value), .lock_count(lock_count), .table_index(table_index)
    );

    // -------------------------------------------------------------------------
    // Monitor, free falling edge
    // -------------------------------------------------------------------------
    logic       lost;
    logic       lost_sync;
    logic       lost_event;
    logic [2:0] ref_activity;
    logic       lock_active;
    logic       sequencer_idle;
    logic       trim_busy;
    logic       trim_slewing;
    logic       acknowledge;

    seltrim_monitor monitor (
        .clk(ref_clk), .reset(reset_ref),
        .inwin(inwin), .lost(lost),
        .active(lock_active), .idle(sequencer_idle && !trim_busy && !trim_slewing),
        .acknowledge(acknowledge), .lock_count(lock_count),
        .enable(enable), .events(ratio_write || recal || retrim || trim_write),
        .locked(locked_ref), .lost_sync(lost_sync), .lost_event(lost_event),
        .ref_activity(ref_activity), .clock_enable(clock_enable)
    );

    // -------------------------------------------------------------------------
    // Sequencer, gated falling edge
    // -------------------------------------------------------------------------
    // Every output to the analog blocks is a register of the sequencer or the
    // trim search, so it changes half a reference period away from the
    // injected edge, and the counter retimes band, N and inj_en to its wrap.
    logic [4:0] step;
    logic       trim_start;
    logic       trim_decide;
    logic       trim_stay;
    logic       trim_abort;
    logic       late_sync;
    logic       sequencer_inj_en;
    logic       sequencer_cp_en;
    logic       gate;

    seltrim_counts counts (
        .clk(ref_clk), .gated_clk(gated_clk), .reset(reset_ref),
        .rc_gray({rc3, rc2, rc1, rc0}), .step(step)
    );

    seltrim_sequencer sequencer (
        .clk(gated_clk), .reset(reset_ref),
        .enable(enable), .trim_auto(trim_auto), .recal(recal), .retrim(retrim),
        .ratio(ratio), .ratio_write(ratio_write),
        .table_index(table_index), .table_data(table_data),
        .step(step), .locked(locked_ref), .lost_sync(lost_sync), .lost_event(lost_event),
        .trim_busy(trim_busy), .late_sync(late_sync),
        .bias_en(bias_en), .preset(preset), .tap({p5, p4, p3, p2, p1, p0}), .band({bin2, bin1, bin0}),
        .nsel({nsel2, nsel1, nsel0}), .inj_en(sequencer_inj_en), .cp_en(sequencer_cp_en),
        .acknowledge(acknowledge), .cal_fail(cal_fail),
        .trim_start(trim_start), .trim_decide(trim_decide), .trim_stay(trim_stay),
        .trim_abort(trim_abort),
        .lock_active(lock_active), .idle(sequencer_idle), .busy(busy)
    );

    seltrim_trim trim_search (
        .clk(gated_clk), .reset(reset_ref), .late(late),
        .start(trim_start), .decide(trim_decide), .stay(trim_stay), .abort(trim_abort),
        .load(trim_write), .load_code(trim_value),
        .late_sync(late_sync), .code(trim_code), .busy(trim_busy), .slewing(trim_slewing)
    );

    // -------------------------------------------------------------------------
    // Watchdog, div domain
    // -------------------------------------------------------------------------
    seltrim_watchdog watchdog (
        .div(div), .reset(reset),
        .ref_activity(ref_activity), .acknowledge(acknowledge),
        .lor(lor), .gate(gate), .lost(lost)
    );

    // -------------------------------------------------------------------------
    // Pins
    // -------------------------------------------------------------------------
    // The reference side's own lock flag clears the pin at once when bias_en
    // drops, and the watchdog's gate clears it while the reference is lost.
    assign inj_en               = sequencer_inj_en & ~gate;
    assign cp_en                = sequencer_cp_en & ~gate;
    assign locked               = locked_ref & ~gate;
    assign {t4, t3, t2, t1, t0} = trim_code;

endmodule
