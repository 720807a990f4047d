// -----------------------------------------------------------------------------
// seltrim_sequencer.sv
// Band search, starts, lock and trim sequencing
// -----------------------------------------------------------------------------

module seltrim_sequencer #(
    parameter int SETTLE        = 8,
    parameter int JUMP_SETTLE   = 4,
    parameter int WINDOW_HI     = 4,
    parameter int RELOCK_CYCLES = 150,
    parameter int UNLOCK_CYCLES = 8,
    parameter int SHAPE_BAND    = 3,
    parameter int OUTER_TAPS    = 8
) (
    input  logic       clk,
    input  logic       reset,

    // settings
    input  logic       enable,
    input  logic       trim_auto,
    input  logic       recal,
    input  logic       retrim,
    input  logic [2:0] ratio,
    input  logic       ratio_write,
    input  logic [7:0] lock_count,
    input  logic       trim_write,
    input  logic [4:0] trim_value,
    input  logic [4:0] table_index,
    output logic [7:0] table_data,

    // loop, unsynchronised
    input  logic [3:0] rc,
    input  logic       late,
    input  logic       inwin,
    input  logic       lost,

    // loop controls, registered on the rising edge
    output logic       bias_en,
    output logic       preset,
    output logic [5:0] tap,
    output logic [2:0] band,
    output logic [2:0] nsel,
    output logic       inj_en,
    output logic       cp_en,
    output logic [4:0] trim_code,
    output logic       acknowledge,

    // status
    output logic       locked,
    output logic       cal_fail,
    output logic       busy
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------
    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        CAL_SETTLE,
        CAL_COUNT,
        CAL_FINISH,
        TABLE,
        TABLE_END,
        START_SETTLE,
        START_COUNT,
        START_FIX,
        START_SECANT,
        INJECT,
        RUN,
        TRIM,
        LOCKED,
        HOLD
    } state_t;

    localparam logic [2:0] SHAPE    = 3'(SHAPE_BAND);
    localparam logic [5:0] MID_TAP  = 6'd32;
    localparam logic [3:0] LAST_CAL = 4'd9;

    state_t     state;
    logic [3:0] cal_step;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------
    logic late_sync;
    logic inwin_sync;
    logic lost_sync;

    seltrim_sync #(.WIDTH(3)) sync_loop (
        .clk(clk), .reset(reset),
        .d({late, inwin, lost}),
        .q({late_sync, inwin_sync, lost_sync})
    );

    // -------------------------------------------------------------------------
    // Ring-edge counts
    // -------------------------------------------------------------------------
    logic       count_start;
    logic [8:0] count_value;
    logic       count_done;

    seltrim_counts counts (
        .clk(clk), .reset(reset), .rc_gray(rc), .start(count_start),
        .count(count_value), .done(count_done)
    );

    // -------------------------------------------------------------------------
    // Divider and multiplier
    // -------------------------------------------------------------------------
    logic        divide_start;
    logic [19:0] divide_numerator;
    logic [9:0]  divide_denominator;
    logic [15:0] divide_quotient;
    logic        divide_busy;
    logic        divide_done;
    logic [3:0]  divide_slot;

    seltrim_divider divider (
        .clk(clk), .reset(reset), .start(divide_start),
        .numerator(divide_numerator), .denominator(divide_denominator),
        .quotient(divide_quotient), .busy(divide_busy), .done(divide_done)
    );

    logic [15:0] multiply_a;
    logic [11:0] multiply_b;

    // the low product bits fall below every fixed-point result
    /* verilator lint_off UNUSEDSIGNAL */
    logic [27:0] product;
    /* verilator lint_on UNUSEDSIGNAL */

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            product <= '0;
        else
            product <= multiply_a * multiply_b;
    end

    // -------------------------------------------------------------------------
    // Trim search
    // -------------------------------------------------------------------------
    logic trim_start;
    logic trim_abort;
    logic trim_busy;
    logic trim_run;

    assign trim_run = state == TRIM;

    seltrim_trim trim_search (
        .clk(clk), .reset(reset), .start(trim_start), .run(trim_run), .abort(trim_abort),
        .late(late_sync), .load(trim_write), .load_code(trim_value),
        .code(trim_code), .busy(trim_busy)
    );

    // -------------------------------------------------------------------------
    // Band table
    // -------------------------------------------------------------------------
    // Counts are ring edges in 32 reference cycles. Reciprocals hold
    // shape_mid / count with 10 fraction bits, slopes hold taps per count of
    // the shape band with 8 fraction bits, tap estimates carry 4 fraction bits.
    logic [8:0]  band_count [8];
    logic [15:0] reciprocal [8];
    logic [8:0]  shape_low;
    logic [8:0]  shape_high;
    logic [8:0]  shape_mid;
    logic [11:0] slope_up;
    logic [11:0] slope_down;
    logic        shape_ok;
    logic [2:0]  table_band [5];
    logic [5:0]  table_tap  [5];
    logic [4:0]  confirmed;
    logic [4:0]  table_ok;

    assign shape_mid = band_count[SHAPE];
    assign shape_ok  = (shape_mid >= shape_low + 9'd4) && (shape_high >= shape_mid + 9'd4) &&
                       (shape_high > shape_mid);

    function automatic logic [2:0] cal_band(input logic [3:0] step);
        logic [3:0] other;
        other = step - 4'd3;
        if (step < 4'd3)
            cal_band = SHAPE;
        else if (other < 4'(SHAPE))
            cal_band = other[2:0];
        else
            cal_band = 3'(other + 4'd1);
    endfunction

    function automatic logic [5:0] cal_tap(input logic [3:0] step);
        case (step)
            4'd1:    cal_tap = 6'd0;
            4'd2:    cal_tap = 6'd63;
            default: cal_tap = MID_TAP;
        endcase
    endfunction

    // whole part of a tap with 4 fraction bits, held inside the ladder
    function automatic logic [5:0] whole_tap(input logic signed [13:0] tap16);
        logic signed [13:0] whole;
        whole = tap16 >>> 4;
        if (whole < 0)
            whole_tap = 6'd0;
        else if (whole > 14'sd63)
            whole_tap = 6'd63;
        else
            whole_tap = whole[5:0];
    endfunction

    // ceiling of a tap with 4 fraction bits, held inside the ladder
    function automatic logic [5:0] fast_tap(input logic signed [13:0] tap16);
        fast_tap = whole_tap(tap16 + 14'sd15);
    endfunction

    function automatic logic [5:0] shift_tap(input logic [5:0] tap_in, input logic signed [7:0] delta);
        logic signed [8:0] moved;
        moved = $signed({3'b000, tap_in}) + 9'(delta);
        if (moved < 0)
            shift_tap = 6'd0;
        else if (moved > 9'sd63)
            shift_tap = 6'd63;
        else
            shift_tap = moved[5:0];
    endfunction

    // -------------------------------------------------------------------------
    // Table build, one band a cycle in six stages
    // -------------------------------------------------------------------------
    // The estimate is registered at issue. The stages after it form the
    // distance and operands (0), the product (1), the tap and score (2), the
    // best band (3) and the table entry (4).
    logic [2:0]  issue_ratio;
    logic [2:0]  issue_band;
    logic        issuing;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [19:0] scaled;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [16:0] estimate4;
    logic [16:0] distance4;
    logic        issue_up;
    logic [11:0] magnitude;

    logic        stage0_valid, stage1_valid, stage2_valid, stage3_valid, stage4_valid;
    logic [2:0]  stage0_ratio, stage1_ratio, stage2_ratio, stage3_ratio, stage4_ratio;
    logic [2:0]  stage0_band,  stage1_band,  stage2_band,  stage3_band;
    logic        stage1_up,    stage2_up;

    logic [10:0]        offset16;
    logic signed [13:0] estimate16;
    logic               accept;
    logic [11:0]        centre_distance;
    logic [12:0]        score;
    logic [12:0]        stage3_score;
    logic signed [13:0] stage3_tap16;
    logic               stage3_ok;
    logic               better;
    logic [12:0]        best_score;
    logic [2:0]         best_band;
    logic signed [13:0] best_tap16;
    logic               best_ok;

    // estimate of the shape band's count that the target needs in this band
    assign scaled    = 20'({1'b0, issue_ratio} + 4'd4) * 20'(reciprocal[issue_band]);
    assign issue_up  = estimate4 >= {6'd0, shape_mid, 2'b00};
    assign distance4 = issue_up ? estimate4 - {6'd0, shape_mid, 2'b00}
                                : {6'd0, shape_mid, 2'b00} - estimate4;
    assign magnitude = (distance4[16:12] != 5'd0) ? 12'hfff : distance4[11:0];

    // tap offset from the middle tap
    assign offset16   = (product[27:17] != 11'd0) ? 11'h7ff : product[16:6];
    assign estimate16 = stage2_up ? 14'sd512 + $signed({3'b000, offset16})
                                  : 14'sd512 - $signed({3'b000, offset16});

    // acceptance: inside taps 0 to 63 with half a tap and two counts to spare
    assign accept = shape_ok && (stage2_up ? ({1'b0, offset16} <= 12'd504 + {3'd0, slope_up[11:3]})
                                           : ({1'b0, offset16} <= 12'd520 + {3'd0, slope_down[11:3]}));

    // distance from the middle of the range, tap 31.5
    always_comb begin
        if (stage2_up)
            centre_distance = {1'b0, offset16} + 12'd8;
        else if (offset16 >= 11'd8)
            centre_distance = {1'b0, offset16} - 12'd8;
        else
            centre_distance = 12'd8 - {1'b0, offset16};
    end

    // ties go to the slower band, which is scored later
    assign score  = {~accept, centre_distance};
    assign better = (stage3_band == 3'd0) || (stage3_score <= best_score);

    // -------------------------------------------------------------------------
    // Start arithmetic
    // -------------------------------------------------------------------------
    logic [3:0]         ratio_n;
    logic [8:0]         target;
    logic signed [10:0] count_error;
    logic               in_window;
    logic [1:0]         count_number;
    logic               final_jump;
    logic               from_loss;
    logic               correct_up;
    logic [1:0]         fix_step;
    logic               use_secant;
    logic               bracketed;
    logic               first_visit;
    logic [11:0]        chord_slope;
    logic [5:0]         last_tap;
    logic [8:0]         last_count;
    logic [8:0]         miss;
    logic [5:0]         tap_distance;
    logic [8:0]         count_distance;
    logic               secant_ok;
    logic [16:0]        secant_numerator;
    logic [8:0]         secant_divisor;
    logic [8:0]         secant_remainder;
    logic [7:0]         secant_low;
    logic [7:0]         secant_quotient;
    logic [1:0]         secant_step;
    logic               secant_overflow;
    logic [8:0]         next_remainder;
    logic [7:0]         next_low;
    logic [7:0]         next_quotient;
    logic [11:0]        shift4;
    logic [10:0]        chord_shift;
    logic [10:0]        secant_shift;
    logic [10:0]        shift_full;
    logic [11:0]        shift16;
    logic signed [13:0] rounded16;
    logic [5:0]         corrected_tap;
    logic [4:0]         drift_mask;
    logic [5:0]         drift_from;
    logic [5:0]         drift_to;
    logic signed [7:0]  drift_delta;
    logic               drift_here;
    logic               outer;
    logic               hold_mode;
    logic [2:0]         ratio_index;

    assign ratio_n     = {1'b0, nsel} + 4'd1;
    assign target      = {ratio_n, 5'd0};
    assign count_error = $signed({2'b00, target}) - $signed({2'b00, count_value});
    assign in_window   = (count_value >= target) && (count_value - target <= 9'(WINDOW_HI));

    assign shift4        = (product[27:20] != 8'd0) ? 12'hfff : product[19:8];

    // A jump toward the middle tap can run on into the other segment, so it
    // takes the fewer taps a count of the two segments. A jump down then
    // ends short, on the fast side.
    always_comb begin
        if ((tap >= MID_TAP) == correct_up)
            chord_slope = (tap >= MID_TAP) ? slope_up : slope_down;
        else
            chord_slope = (slope_up < slope_down) ? slope_up : slope_down;
    end

    assign chord_shift   = (product[27:17] != 11'd0) ? 11'h7ff : product[16:6];

    // secant through the last two counts, in taps with 4 fraction bits
    assign miss           = count_error < 0 ? 9'(-count_error) : 9'(count_error);
    assign tap_distance   = (tap >= last_tap) ? tap - last_tap : last_tap - tap;
    assign count_distance = (count_value >= last_count) ? count_value - last_count : last_count - count_value;
    assign secant_ok      = (tap != last_tap) && (count_value != last_count) &&
                            ((tap > last_tap) == (count_value > last_count));
    assign secant_numerator = {15'(miss) * 15'(tap_distance), 2'b00};

    // Three restoring steps a cycle, two in the third, give the 8-bit
    // quotient (2 fraction bits) in registers by the fourth cycle, which
    // applies it as the chord's second product is applied.
    always_comb begin
        logic [9:0] shifted;
        next_remainder = secant_remainder;
        next_low       = secant_low;
        next_quotient  = secant_quotient;
        for (int i = 0; i < 3; i++) begin
            if (i < 2 || secant_step != 2'd2) begin
                shifted        = {next_remainder, next_low[7]};
                next_low       = {next_low[6:0], 1'b0};
                next_quotient  = {next_quotient[6:0], shifted >= {1'b0, secant_divisor}};
                next_remainder = (shifted >= {1'b0, secant_divisor}) ? 9'(shifted - {1'b0, secant_divisor})
                                                                     : shifted[8:0];
            end
        end
    end

    assign secant_shift   = secant_overflow ? 11'h7ff : {1'b0, secant_quotient, 2'b00};
    assign shift_full     = use_secant ? secant_shift : chord_shift;

    // Jumps lean to the fast side, where capture is wider. A downward jump
    // takes three quarters of the step. The last jump upward, which is
    // released without a count, takes one and a half, because the tuning curve
    // flattens toward the top of the ladder and the secant then falls short.
    // A secant between counts on both sides of the target interpolates, and
    // its step is taken whole. Where one tap moves the ring by 3 %, a quarter
    // step less can keep the release a whole tap too fast to capture.
    always_comb begin
        if (use_secant && bracketed)
            shift16 = {1'b0, shift_full};
        else if (!correct_up)
            shift16 = {1'b0, shift_full - (shift_full >> 2)};
        else if (count_number != 2'd0)
            shift16 = {1'b0, shift_full} + {2'b00, shift_full[10:1]};
        else
            shift16 = {1'b0, shift_full};
    end

    // The 15/16 that rounds the corrected tap up is added with the tap, so
    // the range test below is moved by 15 as well.
    assign rounded16     = correct_up ? $signed({4'b0000, tap, 4'b1111}) + $signed({2'b00, shift16})
                                      : $signed({4'b0000, tap, 4'b1111}) - $signed({2'b00, shift16});
    assign corrected_tap = whole_tap(rounded16);

    logic               beyond_range;

    assign beyond_range  = (rounded16 < -14'sd17) || (rounded16 > 14'sd1055);

    // the other ratios take the correction's drift one cycle later
    assign drift_delta = $signed({2'b00, drift_to}) - $signed({2'b00, drift_from});
    assign drift_here  = (ratio_index < 3'd5) && drift_mask[ratio_index];
    assign ratio_index   = ratio - 3'd3;

    // vctrl is not visible here. After a loss of lock the start's count finds
    // the tap where the free-running ring meets N f_ref, which is where the
    // loop holds vctrl, so that tap stands for vctrl in the outer-eighth test.
    function automatic logic outer_tap(input logic [5:0] value);
        outer_tap = (value < 6'(OUTER_TAPS)) || (value > 6'(63 - OUTER_TAPS));
    endfunction

    assign outer = outer_tap(tap);

    // -------------------------------------------------------------------------
    // Lock detection
    // -------------------------------------------------------------------------
    logic [7:0] inside_cycles;
    logic [3:0] outside_cycles;
    logic       lock_active;
    logic       lock_lost;
    logic [7:0] lock_needed;
    logic [7:0] timer;
    logic       fail_count;
    logic       need_trim;
    logic       ratio_pending;
    logic       lost_event;

    assign lock_active = cp_en && (state == RUN || state == TRIM || state == LOCKED || state == HOLD);
    assign lock_needed = (lock_count == 8'd0) ? 8'd1 : lock_count;
    assign lock_lost   = locked && !inwin_sync && (outside_cycles + 4'd1 >= 4'(UNLOCK_CYCLES));
    assign lost_event  = lost_sync != acknowledge;

    assign busy = !(state == IDLE || state == LOCKED || state == HOLD);

    // -------------------------------------------------------------------------
    // Table read port
    // -------------------------------------------------------------------------
    /* verilator lint_off UNUSEDSIGNAL */
    logic [8:0] table_count;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [2:0] table_ratio;
    logic [7:0] count_tops;

    assign table_count = band_count[table_index[2:0]];
    assign table_ratio = table_index[2:0];

    assign count_tops = {band_count[7][8], band_count[6][8], band_count[5][8], band_count[4][8],
                         band_count[3][8], band_count[2][8], band_count[1][8], band_count[0][8]};

    // a count's ninth bit is read apart, from index 11 or 12
    assign table_data  = (table_index < 5'd8)   ? table_count[7:0] :
                         (table_index == 5'd8)  ? shape_low[7:0] :
                         (table_index == 5'd9)  ? shape_mid[7:0] :
                         (table_index == 5'd10) ? shape_high[7:0] :
                         (table_index == 5'd11) ? count_tops :
                         (table_index == 5'd12) ? {5'd0, shape_high[8], shape_mid[8], shape_low[8]} :
                         (table_index[4:3] == 2'b10 && table_ratio <= 3'd4) ?
                             {2'd0, table_tap[table_ratio]} :
                         (table_index[4:3] == 2'b11 && table_ratio <= 3'd4) ?
                             {table_ok[table_ratio], 4'd0, table_band[table_ratio]} :
                         8'd0;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state         <= IDLE;
            bias_en       <= 1'b0;
            preset        <= 1'b0;
            tap           <= MID_TAP;
            band          <= SHAPE;
            nsel          <= 3'd7;
            inj_en        <= 1'b0;
            cp_en         <= 1'b0;
            acknowledge   <= 1'b0;
            locked        <= 1'b0;
            cal_fail      <= 1'b0;
            cal_step      <= '0;
            timer         <= '0;
            count_start   <= 1'b0;
            divide_start  <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= '0;
            divide_slot   <= '0;
            multiply_a    <= '0;
            multiply_b    <= '0;
            trim_start    <= 1'b0;
            trim_abort    <= 1'b0;
            for (int b = 0; b < 8; b++) begin
                band_count[b] <= '0;
                reciprocal[b] <= '0;
            end
            shape_low     <= '0;
            shape_high    <= '0;
            slope_up      <= '0;
            slope_down    <= '0;
            for (int n = 0; n < 5; n++) begin
                table_band[n]  <= SHAPE;
                table_tap[n]   <= MID_TAP;
            end
            confirmed     <= '0;
            table_ok      <= '0;
            issue_ratio   <= '0;
            issue_band    <= '0;
            issuing       <= 1'b0;
            estimate4     <= '0;
            stage0_valid  <= 1'b0;
            stage1_valid  <= 1'b0;
            stage2_valid  <= 1'b0;
            stage3_valid  <= 1'b0;
            stage4_valid  <= 1'b0;
            stage0_ratio  <= '0;
            stage1_ratio  <= '0;
            stage2_ratio  <= '0;
            stage3_ratio  <= '0;
            stage4_ratio  <= '0;
            stage0_band   <= '0;
            stage1_band   <= '0;
            stage2_band   <= '0;
            stage3_band   <= '0;
            stage1_up     <= 1'b0;
            stage2_up     <= 1'b0;
            stage3_score  <= '0;
            stage3_tap16  <= '0;
            stage3_ok     <= 1'b0;
            best_score    <= '0;
            best_band     <= '0;
            best_tap16    <= '0;
            best_ok       <= 1'b0;
            count_number  <= '0;
            final_jump    <= 1'b0;
            from_loss     <= 1'b0;
            correct_up    <= 1'b0;
            fix_step      <= '0;
            use_secant    <= 1'b0;
            bracketed     <= 1'b0;
            first_visit   <= 1'b0;
            last_tap      <= '0;
            last_count    <= '0;
            secant_divisor   <= '0;
            secant_remainder <= '0;
            secant_low       <= '0;
            secant_quotient  <= '0;
            secant_step      <= '0;
            secant_overflow  <= 1'b0;
            drift_mask       <= '0;
            drift_from       <= '0;
            drift_to         <= '0;
            hold_mode     <= 1'b0;
            inside_cycles <= '0;
            outside_cycles <= '0;
            fail_count    <= 1'b0;
            need_trim     <= 1'b0;
            ratio_pending <= 1'b0;
        end else begin
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            trim_start   <= 1'b0;
            trim_abort   <= 1'b0;

            if (ratio_write)
                ratio_pending <= 1'b1;

            // divider results
            if (divide_done) begin
                case (divide_slot)
                    4'd0:    slope_down <= (divide_quotient[15:12] != 4'd0) ? 12'hfff : divide_quotient[11:0];
                    4'd1:    slope_up   <= (divide_quotient[15:12] != 4'd0) ? 12'hfff : divide_quotient[11:0];
                    default: reciprocal[3'(divide_slot - 4'd2)] <= divide_quotient;
                endcase
            end

            for (int n = 0; n < 5; n++) begin
                if (drift_mask[n])
                    table_tap[n] <= shift_tap(table_tap[n], drift_delta);
            end
            drift_mask <= '0;

            // table pipeline
            estimate4    <= scaled[19:3];
            stage0_valid <= issuing;
            stage0_ratio <= issue_ratio;
            stage0_band  <= issue_band;
            stage1_valid <= stage0_valid;
            stage1_ratio <= stage0_ratio;
            stage1_band  <= stage0_band;
            stage1_up    <= issue_up;
            stage2_valid <= stage1_valid;
            stage2_ratio <= stage1_ratio;
            stage2_band  <= stage1_band;
            stage2_up    <= stage1_up;
            stage3_valid <= stage2_valid;
            stage3_ratio <= stage2_ratio;
            stage3_band  <= stage2_band;
            stage3_score <= score;
            stage3_tap16 <= estimate16;
            stage3_ok    <= accept;
            stage4_valid <= stage3_valid && stage3_band == 3'd7;
            stage4_ratio <= stage3_ratio;

            // lock detector
            if (lock_active) begin
                inside_cycles  <= inwin_sync ? ((inside_cycles == 8'hff) ? inside_cycles : inside_cycles + 8'd1) : 8'd0;
                outside_cycles <= inwin_sync ? 4'd0 : ((outside_cycles == 4'hf) ? outside_cycles : outside_cycles + 4'd1);
                if (inwin_sync && inside_cycles + 8'd1 >= lock_needed)
                    locked <= 1'b1;
                if (lock_lost)
                    locked <= 1'b0;
            end else begin
                inside_cycles  <= '0;
                outside_cycles <= '0;
                locked         <= 1'b0;
            end

            // events ahead of the state machine
            if (!enable) begin
                state     <= IDLE;
                bias_en   <= 1'b0;
                preset    <= 1'b0;
                inj_en    <= 1'b0;
                cp_en     <= 1'b0;
                locked    <= 1'b0;
                cal_fail  <= 1'b0;
                issuing   <= 1'b0;
                trim_abort <= trim_busy;
                if (lost_event)
                    acknowledge <= lost_sync;
            end else if (lost_event) begin
                acknowledge <= lost_sync;
                locked      <= 1'b0;
                case (state)
                    IDLE:                                          ;
                    BIAS, CAL_SETTLE, CAL_COUNT, CAL_FINISH, TABLE, TABLE_END: enter_cal();
                    default:                                        enter_start(1'b0);
                endcase
            end else if (recal && state != IDLE) begin
                need_trim  <= 1'b1;
                fail_count <= 1'b0;
                cal_fail   <= 1'b0;
                trim_abort <= trim_busy;
                enter_cal();
            end else if ((ratio_pending || ratio_write) && state >= START_SETTLE) begin
                fail_count <= 1'b0;
                cal_fail   <= 1'b0;
                enter_start(1'b0);
            end else begin
                case (state)

                    // -- off
                    IDLE: begin
                        state        <= BIAS;
                        bias_en      <= 1'b1;
                        preset       <= 1'b1;
                        tap          <= MID_TAP;
                        band         <= SHAPE;
                        nsel         <= 3'd7;
                        need_trim    <= 1'b1;
                        fail_count   <= 1'b0;
                        timer        <= 8'(2 * SETTLE);
                    end

                    // -- bias start-up
                    BIAS: begin
                        timer <= timer - 8'd1;
                        if (timer == 8'd0)
                            enter_cal();
                    end

                    // -- band table
                    CAL_SETTLE: begin
                        timer <= timer - 8'd1;
                        if (timer == 8'd0) begin
                            count_start <= 1'b1;
                            state       <= CAL_COUNT;
                        end
                    end

                    CAL_COUNT: begin
                        if (count_done) begin
                            store_count();
                            if (cal_step == LAST_CAL) begin
                                state <= CAL_FINISH;
                            end else begin
                                cal_step     <= cal_step + 4'd1;
                                band         <= cal_band(cal_step + 4'd1);
                                tap          <= cal_tap(cal_step + 4'd1);
                                timer        <= 8'(SETTLE - 1);
                                state        <= CAL_SETTLE;
                            end
                        end
                    end

                    CAL_FINISH: begin
                        if (!divide_busy && !divide_start && !divide_done) begin
                            issue_ratio <= '0;
                            issue_band  <= '0;
                            issuing     <= 1'b1;
                            state       <= TABLE;
                        end
                    end

                    TABLE: begin
                        if (stage0_valid) begin
                            multiply_a <= {4'd0, magnitude};
                            multiply_b <= issue_up ? slope_up : slope_down;
                        end
                        if (issuing) begin
                            issue_band <= issue_band + 3'd1;
                            if (issue_band == 3'd7) begin
                                issue_ratio <= issue_ratio + 3'd1;
                                if (issue_ratio == 3'd4)
                                    issuing <= 1'b0;
                            end
                        end
                        if (stage3_valid && better) begin
                            best_score <= stage3_score;
                            best_band  <= stage3_band;
                            best_tap16 <= stage3_tap16;
                            best_ok    <= stage3_ok;
                        end
                        if (stage4_valid) begin
                            table_band[stage4_ratio] <= best_band;
                            table_tap[stage4_ratio]  <= fast_tap(best_tap16);
                            table_ok[stage4_ratio]   <= best_ok;
                            confirmed[stage4_ratio]  <= 1'b0;
                            if (stage4_ratio == 3'd4)
                                state <= TABLE_END;
                        end
                    end

                    TABLE_END: enter_start(1'b0);

                    // -- start: preset, count, correct
                    START_SETTLE: begin
                        timer <= timer - 8'd1;
                        if (timer == 8'd0) begin
                            if (final_jump) begin
                                enter_inject();
                            end else begin
                                count_start <= 1'b1;
                                state       <= START_COUNT;
                            end
                        end
                    end

                    START_COUNT: begin
                        if (count_done) begin
                            if (in_window) begin
                                confirmed[ratio_index] <= 1'b1;
                                if (from_loss && outer)
                                    enter_cal();
                                else
                                    enter_inject();
                            end else begin
                                last_tap   <= tap;
                                last_count <= count_value;
                                correct_up <= count_error > 0;

                                // After the first count the slope comes from the
                                // counts themselves, because the table's straight
                                // segments can be several times off away from the
                                // middle tap, most of all with a table taken at the
                                // other temperature end.
                                if (count_number != 2'd0 && secant_ok) begin
                                    use_secant       <= 1'b1;
                                    bracketed        <= (count_value > target) != (last_count > target);
                                    secant_divisor   <= count_distance;
                                    secant_remainder <= secant_numerator[16:8];
                                    secant_low       <= secant_numerator[7:0];
                                    secant_quotient  <= '0;
                                    secant_step      <= '0;
                                    state            <= START_SECANT;
                                end else begin
                                    use_secant <= 1'b0;
                                    multiply_a <= reciprocal[band];
                                    multiply_b <= 12'(miss);
                                    fix_step   <= '0;
                                    state      <= START_FIX;
                                end
                            end
                        end
                    end

                    START_FIX: begin
                        fix_step <= fix_step + 2'd1;
                        if (fix_step == 2'd1) begin
                            multiply_a <= {4'd0, shift4};
                            multiply_b <= chord_slope;
                        end
                        if (fix_step == 2'd3)
                            apply_correction();
                    end

                    // Counts fewer than four apart read a slope off by their
                    // own step of one count, so the chord is taken instead,
                    // one cycle later.
                    START_SECANT: begin
                        secant_step <= secant_step + 2'd1;
                        if (secant_step == 2'd0)
                            secant_overflow <= secant_remainder >= secant_divisor;
                        if (secant_step == 2'd0 && secant_divisor < 9'd4) begin
                            use_secant <= 1'b0;
                            multiply_a <= reciprocal[band];
                            multiply_b <= 12'(miss);
                            fix_step   <= '0;
                            state      <= START_FIX;
                        end else if (secant_step != 2'd3) begin
                            secant_remainder <= next_remainder;
                            secant_low       <= next_low;
                            secant_quotient  <= next_quotient;
                        end else begin
                            apply_correction();
                        end
                    end

                    // -- release: cp_en follows inj_en by one cycle
                    INJECT: begin
                        cp_en        <= 1'b1;
                        preset       <= 1'b0;
                        timer        <= '0;
                        state        <= RUN;
                    end

                    RUN: begin
                        timer <= timer + 8'd1;
                        if (locked) begin
                            fail_count <= 1'b0;
                            if (need_trim && trim_auto) begin
                                need_trim  <= 1'b0;
                                trim_start <= 1'b1;
                                state      <= TRIM;
                            end else if (trim_busy && trim_auto) begin
                                state <= TRIM;
                            end else begin
                                state <= LOCKED;
                            end
                        end else if (timer == 8'(RELOCK_CYCLES - 1)) begin
                            if (hold_mode || fail_count) begin
                                cal_fail <= 1'b1;
                                state    <= HOLD;
                            end else begin
                                fail_count <= 1'b1;
                                enter_cal();
                            end
                        end
                    end

                    // -- trim search after the first lock
                    // A search left by a start keeps its code and resumes at the
                    // next lock. Only a band search asked for on the bus, or a
                    // cold start, begins a new one from code 16.
                    TRIM: begin
                        if (lock_lost)
                            enter_start(1'b1);
                        else if (!trim_busy && !trim_start)
                            state <= LOCKED;
                    end

                    LOCKED: begin
                        if (lock_lost)
                            enter_start(1'b1);
                        else if (retrim) begin
                            trim_start <= 1'b1;
                            state      <= TRIM;
                        end
                    end

                    // -- failed: best band held, no further retry
                    HOLD: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer steps
    // -------------------------------------------------------------------------
    // N = 8 while counting keeps div near or below the reference, which the
    // watchdog needs, and the count itself does not depend on N
    task automatic enter_cal();
        state        <= CAL_SETTLE;
        cal_step     <= '0;
        band         <= SHAPE;
        tap          <= MID_TAP;
        nsel         <= 3'd7;
        bias_en      <= 1'b1;
        preset       <= 1'b1;
        inj_en       <= 1'b0;
        cp_en        <= 1'b0;
        locked       <= 1'b0;
        from_loss    <= 1'b0;
        issuing      <= 1'b0;
        timer        <= 8'(SETTLE - 1);
    endtask

    task automatic store_count();
        logic [2:0] measured;
        measured = cal_band(cal_step);
        divide_start <= cal_step != 4'd0;
        case (cal_step)
            4'd0: begin
                band_count[SHAPE] <= count_value;
                reciprocal[SHAPE] <= 16'd1024;
            end
            4'd1: begin
                shape_low          <= count_value;
                divide_slot        <= 4'd0;
                divide_numerator   <= 20'd8192;
                divide_denominator <= (shape_mid > count_value) ? 10'(shape_mid - count_value) : 10'd0;
            end
            4'd2: begin
                shape_high         <= count_value;
                divide_slot        <= 4'd1;
                divide_numerator   <= 20'd7936;
                divide_denominator <= (count_value > shape_mid) ? 10'(count_value - shape_mid) : 10'd0;
            end
            default: begin
                band_count[measured] <= count_value;
                divide_slot          <= 4'd2 + 4'(measured);
                divide_numerator     <= {1'b0, shape_mid, 10'd0};
                divide_denominator   <= {1'b0, count_value};
            end
        endcase
    endtask

    task automatic enter_start(input logic after_loss);
        state         <= START_SETTLE;
        band          <= table_band[ratio_index];
        tap           <= drift_here ? shift_tap(table_tap[ratio_index], drift_delta) : table_tap[ratio_index];
        nsel          <= ratio;
        bias_en       <= 1'b1;
        preset        <= 1'b1;
        inj_en        <= 1'b0;
        cp_en         <= 1'b0;
        locked        <= 1'b0;
        from_loss     <= after_loss;
        count_number  <= '0;
        final_jump    <= 1'b0;
        hold_mode     <= !table_ok[ratio_index];
        first_visit   <= !confirmed[ratio_index];
        ratio_pending <= 1'b0;
        issuing       <= 1'b0;
        timer         <= 8'(SETTLE - 1);
        if (!table_ok[ratio_index])
            cal_fail <= 1'b1;
    endtask

    task automatic apply_correction();
        // Ratios not yet confirmed by a count of their own share the table as
        // their reference, so every correction made on the first visit to one
        // of them moves the others too, and they take its whole drift. A
        // confirmed ratio keeps its own tap, because moving it by another
        // ratio's correction only carries that ratio's table error across.
        for (int n = 0; n < 5; n++) begin
            if (3'(n) == ratio_index)
                table_tap[n] <= corrected_tap;
            drift_mask[n] <= 3'(n) != ratio_index && first_visit && !confirmed[n];
        end
        drift_from             <= tap;
        drift_to               <= corrected_tap;
        tap                    <= corrected_tap;
        confirmed[ratio_index] <= 1'b1;

        // A tap beyond the ladder means the band is wrong, so the bands are
        // measured again. That counts as the one retry.
        if (beyond_range && !hold_mode && !fail_count) begin
            fail_count <= 1'b1;
            enter_cal();
        end else if (from_loss && outer_tap(corrected_tap)) begin
            enter_cal();
        end else begin
            final_jump   <= count_number != 2'd0;
            count_number <= count_number + 2'd1;
            timer        <= 8'(JUMP_SETTLE - 1);
            state        <= START_SETTLE;
        end
    endtask

    task automatic enter_inject();
        inj_en <= 1'b1;
        state  <= INJECT;
    endtask

endmodule
