// -----------------------------------------------------------------------------
// seltrim_sequencer.sv
// Band search, starts, lock and trim sequencing
// -----------------------------------------------------------------------------

module seltrim_sequencer #(
    parameter int SETTLE        = 8,
    parameter int JUMP_SETTLE   = 4,
    parameter int BIAS_CYCLES   = 17,
    parameter int WINDOW_HI     = 4,
    parameter int RELOCK_CYCLES = 150,
    parameter int OUTER_TAPS    = 8,
    parameter int TRIM_SETTLE   = 16,
    parameter int TRIM_READINGS = 8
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
    input  logic [3:0] table_index,
    output logic [7:0] table_data,

    // loop
    input  logic [4:0] step,
    input  logic       locked,
    input  logic       lost_sync,
    input  logic       lost_event,
    input  logic       trim_busy,
    input  logic       late_sync,

    // loop controls, registered on the falling edge
    output logic       bias_en,
    output logic       preset,
    output logic [5:0] tap,
    output logic [2:0] band,
    output logic [2:0] nsel,
    output logic       inj_en,
    output logic       cp_en,
    output logic       acknowledge,
    output logic       cal_fail,

    // trim search
    output logic       trim_start,
    output logic       trim_decide,
    output logic       trim_stay,
    output logic       trim_abort,

    // status
    output logic       lock_active,
    output logic       idle,
    output logic       busy
);

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------
    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        TABLE,
        START_SETTLE,
        START_COUNT,
        START_CHECK,
        START_FIX,
        START_SECANT,
        INJECT,
        RUN,
        TRIM,
        LOCKED,
        HOLD
    } state_t;

    localparam logic [2:0] SHAPE   = 3'd3;
    localparam logic [5:0] MID_TAP = 6'd32;

    state_t           state_q, state_d;
    logic [5:0]       timer_q, timer_d;
    logic [12:0]      work_q, work_d;
    logic [9:0]       count_value;
    logic             bias_en_q, bias_en_d;
    logic             preset_q, preset_d;
    logic [5:0]       tap_q, tap_d;
    logic [2:0]       band_q, band_d;
    logic [2:0]       nsel_q, nsel_d;
    logic             inj_en_q, inj_en_d;
    logic             cp_en_q, cp_en_d;
    logic             acknowledge_q, acknowledge_d;
    logic             cal_fail_q, cal_fail_d;

    // Band table: a band and an entry for each N. After the search an entry
    // holds {accepted, confirmed, tap}, the tap being relative to the common
    // offset until the ratio is confirmed by a count. While the bands are
    // searched it holds the signed count error of the nearest band so far.
    logic [4:0][2:0]  table_band_q, table_band_d;
    logic [4:0][7:0]  entry_q, entry_d;
    logic [6:0]       offset_q, offset_d;
    logic [7:0]       k_up_q, k_up_d;
    logic [7:0]       k_down_q, k_down_d;

    // start
    logic [7:0]       first_error_q, first_error_d;
    logic [1:0]       pass_q, pass_d;
    logic             correct_up_q, correct_up_d;
    logic             bracketed_q, bracketed_d;
    logic             from_loss_q, from_loss_d;
    logic             fail_count_q, fail_count_d;
    logic             need_trim_q, need_trim_d;

    // -------------------------------------------------------------------------
    // Arithmetic helpers
    // -------------------------------------------------------------------------
    // signed count error held in 8 bits, at most 127 either way
    function automatic logic [7:0] saturate(input logic signed [11:0] value);
        if (value > 12'sd127)
            saturate = 8'd127;
        else if (value < -12'sd127)
            saturate = 8'h81;
        else
            saturate = value[7:0];
    endfunction

    function automatic logic [6:0] magnitude(input logic [7:0] value);
        magnitude = value[7] ? 7'(-value) : value[6:0];
    endfunction

    // 512 / N, which turns a count error into 1/256 of the target
    function automatic logic [7:0] per_target(input logic [3:0] n);
        case (n)
            4'd4:    per_target = 8'd128;
            4'd5:    per_target = 8'd102;
            4'd6:    per_target = 8'd85;
            4'd7:    per_target = 8'd73;
            default: per_target = 8'd64;
        endcase
    endfunction

    function automatic logic [5:0] clamp_tap(input logic signed [9:0] value);
        if (value < 0)
            clamp_tap = 6'd0;
        else if (value > 10'sd63)
            clamp_tap = 6'd63;
        else
            clamp_tap = value[5:0];
    endfunction

    function automatic logic outer_tap(input logic [5:0] value);
        outer_tap = (value < 6'(OUTER_TAPS)) || (value > 6'(63 - OUTER_TAPS));
    endfunction

    // start tap of entry n: its own tap once confirmed, else moved by the offset
    function automatic logic [5:0] start_tap(input logic [6:0] entry, input logic [6:0] offset);
        if (entry[6])
            start_tap = entry[5:0];
        else
            start_tap = clamp_tap($signed({4'b0000, entry[5:0]}) + $signed({{3{offset[6]}}, offset}));
    endfunction

    // -------------------------------------------------------------------------
    // Shared multiplier
    // -------------------------------------------------------------------------
    logic [7:0]  multiply_a;
    logic [7:0]  multiply_b;
    logic [15:0] product;

    assign product = multiply_a * multiply_b;

    // -------------------------------------------------------------------------
    // Table write port
    // -------------------------------------------------------------------------
    // One entry is written a cycle, at the index the sequencer works on.
    logic [2:0] work_index;
    logic [7:0] work_entry;
    logic [8:0] target;
    logic signed [11:0] count_error;
    logic [7:0] error8;
    logic [6:0] error_size;
    logic [6:0] entry_size;
    logic       write_entry;
    logic       write_band;
    logic [2:0] write_index;
    logic [7:0] write_value;
    logic [2:0] write_band_to;

    always_comb begin
        for (int n = 0; n < 5; n++) begin
            entry_d[n]      = (write_entry && write_index == 3'(n)) ? write_value : entry_q[n];
            table_band_d[n] = (write_band && write_index == 3'(n)) ? write_band_to : table_band_q[n];
        end
    end

    // -------------------------------------------------------------------------
    // Search arithmetic
    // -------------------------------------------------------------------------
    // The middle count of band 3 is kept as the N = 6 entry's error until the
    // slopes are known.
    logic [2:0]  process_index;
    logic [2:0]  previous_band;
    logic [9:0]  shape_mid;
    logic [9:0]  shape_step;
    logic [7:0]  shape_step8;
    logic        slope_overflow;
    logic [2:0]  score_index;
    logic [2:0]  score_band;
    logic [7:0]  score_error;
    logic [6:0]  score_new;
    logic [6:0]  score_old;
    logic        score_better;

    assign process_index   = 3'(3'd7 - timer_q[2:0]);
    assign previous_band   = (band_q == 3'd4) ? 3'd2 : band_q - 3'd1;
    assign shape_mid       = 10'(10'sd192 - $signed({{2{entry_q[2][7]}}, entry_q[2]}));
    assign shape_step      = (band_q == SHAPE) ? shape_mid - count_value : count_value - shape_mid;
    assign shape_step8     = (shape_step[9] || shape_step == 10'd0) ? 8'd0 :
                             (shape_step[8]) ? 8'hff : shape_step[7:0];
    // Slope k = 32 A32 / D, taps per unit of relative frequency, by restoring
    // division into the slope register, one bit a cycle from the top. A
    // quotient of 256 or more ends at 255, which refuses the shape.
    assign slope_overflow = {3'b000, shape_mid[9:3]} >= {2'b00, first_error_q};

    // nearest band by count, a tie to the slower band
    assign score_index = work_index;
    assign score_band  = (state_q == TABLE) ? 3'd7 : previous_band;
    assign score_error = error8;
    assign score_new   = error_size;
    assign score_old   = entry_size;

    always_comb begin
        if (score_new != score_old)
            score_better = score_new < score_old;
        else
            score_better = (score_band > table_band_q[score_index]) !=
                           (score_new == 7'd127 && !score_error[7]);
    end

    // -------------------------------------------------------------------------
    // Restoring divide step
    // -------------------------------------------------------------------------
    // The remainder sits in work with the divisor in first_error. The slopes
    // shift their dividend in from A32, the secant from the low bits of work,
    // where its quotient bits gather.
    logic [8:0]  divide_trial;
    logic [7:0]  divide_difference;
    logic        divide_bit;
    logic [7:0]  divide_remainder;
    logic        dividend_bit;

    always_comb begin
        case (timer_q[2:0])
            3'd7:    dividend_bit = shape_mid[2];
            3'd6:    dividend_bit = shape_mid[1];
            3'd5:    dividend_bit = shape_mid[0];
            default: dividend_bit = 1'b0;
        endcase
    end

    assign divide_trial      = (state_q == START_SECANT) ? work_q[12:4] : {work_q[7:0], dividend_bit};
    assign divide_difference = 8'(divide_trial - {1'b0, first_error_q});
    assign divide_bit        = divide_trial >= {1'b0, first_error_q};
    assign divide_remainder  = divide_bit ? divide_difference : divide_trial[7:0];

    // -------------------------------------------------------------------------
    // Table build
    // -------------------------------------------------------------------------
    logic [2:0]  build_index;
    logic [2:0]  build_phase;
    logic [9:0]  build_bent;
    logic        build_up;
    logic        build_accept;
    logic        shape_ok;

    assign build_index  = 3'(timer_q[5:3] - 3'd1);
    assign build_phase  = timer_q[2:0];
    assign work_index   = (state_q != TABLE) ? process_index : (timer_q < 6'd8) ? timer_q[2:0] : build_index;
    assign work_entry   = entry_q[work_index];
    assign build_up     = !work_entry[7];

    // The error is taken over the target, x = d / T, and the band's own count
    // needs x / (1 - x), here x + x^2, which refuses a band far too slow that
    // x alone would accept.
    always_comb begin
        logic [9:0] bend;
        bend = correct_up_q ? {2'b00, first_error_q} + count_value : {2'b00, first_error_q} - count_value;
        build_bent = (bend > 10'd255) ? 10'd255 : bend;
    end
    assign shape_ok     = (k_up_q != 8'hff) && (k_down_q != 8'hff);

    // -------------------------------------------------------------------------
    // Start arithmetic
    // -------------------------------------------------------------------------
    logic [2:0]         run_index;
    logic [2:0]         new_index;
    logic [7:0]         run_entry;
    logic               in_window;
    logic               hold_mode;
    logic [5:0]         first_tap;
    logic signed [6:0]  tap_moved;
    logic [5:0]         tap_distance;
    logic signed [8:0]  count_moved;
    logic [7:0]         count_distance;
    logic               secant_ok;
    logic [7:0]         chord_k;

    assign count_value = work_q[9:0];
    assign run_index   = nsel_q - 3'd3;
    assign new_index   = ratio - 3'd3;
    // one subtractor serves the search's ratios and the start's own
    assign target      = (state_q == SEARCH_SETTLE || state_q == TABLE) ? {4'(score_index) + 4'd4, 5'd0}
                                                                       : {4'({1'b0, nsel_q} + 4'd1), 5'd0};
    assign count_error = $signed({3'b000, target}) - $signed({2'b00, count_value});
    assign error8      = saturate(count_error);
    assign error_size  = magnitude(error8);
    assign entry_size  = magnitude(work_entry);
    assign in_window   = (count_error <= 0) && (count_error >= -12'(WINDOW_HI));
    assign run_entry   = entry_q[run_index];
    assign hold_mode   = !run_entry[7];

    // the first tap of this start, still in the table until the release
    assign first_tap      = start_tap(run_entry[6:0], offset_q);
    assign tap_moved      = $signed({1'b0, tap_q}) - $signed({1'b0, first_tap});
    assign tap_distance   = tap_moved[6] ? 6'(-tap_moved) : tap_moved[5:0];
    assign count_moved    = $signed({first_error_q[7], first_error_q}) - $signed({error8[7], error8});
    assign count_distance = count_moved[8] ? 8'(-count_moved) : count_moved[7:0];
    assign secant_ok      = (tap_moved != 0) && (count_distance >= 8'd4) &&
                            (tap_moved[6] == count_moved[8]);

    // A jump toward the middle tap can run on into the other segment, so it
    // takes the fewer taps of the two slopes. A jump down then ends short,
    // on the fast side.
    always_comb begin
        if ((tap_q >= MID_TAP) == correct_up_q)
            chord_k = (tap_q >= MID_TAP) ? k_up_q : k_down_q;
        else
            chord_k = (k_up_q < k_down_q) ? k_up_q : k_down_q;
    end

    // Jumps lean to the fast side, where capture is wider. A downward jump
    // takes three quarters of the step. The last jump upward, released without
    // a count, takes one and a half, because the tuning curve flattens toward
    // the top of the ladder and the secant then falls short. A secant between
    // counts on both sides of the target interpolates and is taken whole.
    logic [11:0]        jump16;
    logic [10:0]        jump_capped;
    logic [10:0]        lean16;
    logic signed [12:0] rounded16;
    logic [5:0]         corrected_tap;
    logic               beyond_range;

    // A jump of 64 taps or more leaves the ladder whatever the tap, so the
    // step is capped there before the leans.
    assign jump16      = work_q[11:0];
    assign jump_capped = (jump16[11:10] != 2'd0) ? 11'd1024 : {1'b0, jump16[9:0]};

    logic [10:0] lean_part;
    logic        lean_less;

    // one adder takes off a quarter or adds a half
    always_comb begin
        lean_part = '0;
        lean_less = 1'b0;
        if (!bracketed_q && !correct_up_q) begin
            lean_part = jump_capped >> 2;
            lean_less = 1'b1;
        end else if (!bracketed_q && pass_q != 2'd0) begin
            lean_part = jump_capped >> 1;
        end
    end

    assign lean16 = jump_capped + (lean_part ^ {11{lean_less}}) + 11'(lean_less);

    // the 15/16 that rounds up is added with the tap, so the range test is moved by 15 too
    assign rounded16     = $signed({3'b000, tap_q, 4'b1111}) + $signed({2'b00, lean16} ^ {13{!correct_up_q}}) +
                           $signed({12'd0, !correct_up_q});
    assign corrected_tap = clamp_tap(10'(rounded16 >>> 4));
    assign beyond_range  = (rounded16 < -13'sd17) || (rounded16 > 13'sd1055);

    // The estimate is a jump from the middle tap, rounded up to the fast side
    // and held in the ladder by the start's own rounding, with the band
    // search's bracketed flag set so that it takes no lean. It is accepted
    // up to one tap beyond either end of the ladder.
    assign build_accept = shape_ok && (rounded16 >= -13'sd9) && (rounded16 <= 13'sd1047);

    // -------------------------------------------------------------------------
    // Multiplier operands
    // -------------------------------------------------------------------------
    // The second operand is always the work register, so that only the first
    // is selected ahead of the product. Only TABLE and START_FIX multiply, and
    // their codes differ in bit 3, which alone picks between them.
    logic [3:0] per_target_n;

    assign per_target_n = state_q[3] ? {1'b0, nsel_q} + 4'd1 : 4'(build_index) + 4'd4;

    always_comb begin
        if (!state_q[3]) begin
            if (build_phase == 3'd2)
                multiply_a = work_q[7:0];
            else if (build_phase == 3'd4)
                multiply_a = correct_up_q ? k_up_q : k_down_q;
            else
                multiply_a = per_target(per_target_n);
        end else if (timer_q[3]) begin
            multiply_a = {2'b00, work_q[12:8], 1'b0};
        end else if (timer_q[0]) begin
            multiply_a = chord_k;
        end else begin
            multiply_a = per_target(per_target_n);
        end
    end

    assign multiply_b = work_q[7:0];

    // product to the work register, picked by the same bits as the operand
    logic [12:0] product_out;

    always_comb begin
        if (!state_q[3]) begin
            if (build_phase[1])
                product_out = 13'(product[15:8]);
            else if (build_phase[2])
                product_out = 13'(product[15:4]);
            else
                product_out = 13'(product[15:6]);
        end else if (timer_q[3]) begin
            product_out = (product[15:13] != 3'd0) ? 13'h1fff : product[12:0];
        end else if (timer_q[0]) begin
            product_out = 13'(product[15:4]);
        end else begin
            product_out = 13'(product[15:6]);
        end
    end

    // one adder counts ring edges, cycles and late readings
    logic [12:0] work_sum;
    logic [4:0]  increment;

    always_comb begin
        if (state_q == RUN)
            increment = 5'd1;
        else if (state_q == TRIM)
            increment = 5'(late_sync);
        else
            increment = step;
    end

    assign work_sum = work_q + 13'(increment);

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    logic go_search;
    logic go_start;
    logic go_after_loss;
    logic go_release;
    logic go_correct;

    always_comb begin
        state_d       = state_q;
        timer_d       = timer_q;
        work_d        = work_q;
        bias_en_d     = bias_en_q;
        preset_d      = preset_q;
        tap_d         = tap_q;
        band_d        = band_q;
        nsel_d        = nsel_q;
        inj_en_d      = inj_en_q;
        cp_en_d       = cp_en_q;
        acknowledge_d = acknowledge_q;
        cal_fail_d    = cal_fail_q;
        write_entry   = 1'b0;
        write_band    = 1'b0;
        write_index   = work_index;
        write_value   = score_error;
        write_band_to = score_band;
        offset_d      = offset_q;
        k_up_d        = k_up_q;
        k_down_d      = k_down_q;
        first_error_d = first_error_q;
        pass_d        = pass_q;
        correct_up_d  = correct_up_q;
        bracketed_d   = bracketed_q;
        from_loss_d   = from_loss_q;
        fail_count_d  = fail_count_q;
        need_trim_d   = need_trim_q;
        trim_start    = 1'b0;
        trim_decide   = 1'b0;
        trim_abort    = 1'b0;
        go_search     = 1'b0;
        go_start      = 1'b0;
        go_after_loss = 1'b0;
        go_release    = 1'b0;
        go_correct    = 1'b0;

        if (!enable) begin
            state_d    = IDLE;
            bias_en_d  = 1'b0;
            preset_d   = 1'b0;
            inj_en_d   = 1'b0;
            cp_en_d    = 1'b0;
            cal_fail_d = 1'b0;
            trim_abort = trim_busy;
            if (lost_event)
                acknowledge_d = lost_sync;
        end else if (lost_event) begin
            acknowledge_d = lost_sync;
            case (state_q)
                IDLE:                                                   ;
                BIAS, SEARCH_SETTLE, SEARCH_COUNT, TABLE:               go_search = 1'b1;
                default:                                                go_start = 1'b1;
            endcase
        end else if (recal && state_q != IDLE) begin
            need_trim_d  = 1'b1;
            fail_count_d = 1'b0;
            cal_fail_d   = 1'b0;
            trim_abort   = trim_busy;
            go_search = 1'b1;
        end else if (ratio_write && state_q >= START_SETTLE) begin
            fail_count_d = 1'b0;
            cal_fail_d   = 1'b0;
            go_start = 1'b1;
        end else begin
            case (state_q)

                // -- off
                IDLE: begin
                    state_d     = BIAS;
                    bias_en_d   = 1'b1;
                    preset_d    = 1'b1;
                    tap_d       = MID_TAP;
                    band_d      = SHAPE;
                    nsel_d      = 3'd7;
                    need_trim_d = 1'b1;
                    fail_count_d = 1'b0;
                    timer_d     = 6'(BIAS_CYCLES - 1);
                end

                // -- bias start-up
                BIAS: begin
                    timer_d = timer_q - 6'd1;
                    if (timer_q == 6'd0)
                        go_search = 1'b1;
                end

                // -- band search: band 3 at taps 32, 0 and 63, then the other
                // bands at tap 32. Each settling works on the count before it.
                SEARCH_SETTLE: begin
                    timer_d = timer_q - 6'd1;
                    if (band_q == SHAPE && tap_q == 6'd0) begin
                        if (process_index < 3'd5) begin
                            write_entry   = 1'b1;
                            write_band    = 1'b1;
                            write_band_to = SHAPE;
                        end
                    end else if (timer_q == 6'(SETTLE)) begin
                        // A divisor under 4 counts is taken as 0, which gives
                        // 255 and refuses the shape.
                        first_error_d = (shape_step8 < 8'd4) ? 8'd0 : shape_step8;
                        work_d        = 13'(shape_mid[9:3]);
                    end else if (timer_q == 6'd7 && (band_q == SHAPE || band_q == 3'd0) &&
                                 slope_overflow && first_error_q != 8'd0) begin
                        work_d   = 13'(first_error_q - 8'd1);
                        k_down_d = (band_q == SHAPE) ? 8'hff : k_down_q;
                        k_up_d   = (band_q == SHAPE) ? k_up_q : 8'hff;
                    end else if (band_q == SHAPE && tap_q == 6'd63) begin
                        work_d   = 13'(divide_remainder);
                        k_down_d = {k_down_q[6:0], divide_bit};
                    end else if (band_q == 3'd0) begin
                        work_d = 13'(divide_remainder);
                        k_up_d = {k_up_q[6:0], divide_bit};
                    end else if (band_q != SHAPE) begin
                        if (process_index < 3'd5 && score_better) begin
                            write_entry = 1'b1;
                            write_band  = 1'b1;
                        end
                    end
                    if (timer_q == 6'd0) begin
                        work_d  = '0;
                        timer_d = 6'd31;
                        state_d = SEARCH_COUNT;
                    end
                end

                SEARCH_COUNT: begin
                    work_d  = work_sum;
                    timer_d = timer_q - 6'd1;
                    if (timer_q == 6'd0) begin
                        timer_d = 6'(SETTLE - 1);
                        state_d = SEARCH_SETTLE;
                        tap_d   = MID_TAP;
                        // a slope settles one cycle more, which takes its divisor
                        if (band_q == SHAPE && tap_q == MID_TAP) begin
                            tap_d = 6'd0;
                        end else if (band_q == SHAPE && tap_q == 6'd0) begin
                            tap_d   = 6'd63;
                            timer_d = 6'(SETTLE);
                        end else if (band_q == SHAPE) begin
                            band_d  = 3'd0;
                            timer_d = 6'(SETTLE);
                        end else if (band_q == 3'd7) begin
                            timer_d = '0;
                            state_d = TABLE;
                        end else begin
                            band_d = (band_q == 3'd2) ? 3'd4 : band_q + 3'd1;
                        end
                    end
                end

                // -- band 7 scored, then the tap of each N
                TABLE: begin
                    timer_d = timer_q + 6'd1;
                    if (timer_q < 6'd8) begin
                        if (timer_q < 6'd5 && score_better) begin
                            write_entry = 1'b1;
                            write_band  = 1'b1;
                        end
                    end else if (timer_q == 6'd48) begin
                        go_start = 1'b1;
                    end else if (build_phase == 3'd0) begin
                        correct_up_d = build_up;
                        work_d       = 13'(entry_size);
                    end else if (build_phase == 3'd1) begin
                        work_d = product_out;
                    end else if (build_phase == 3'd2) begin
                        first_error_d = work_q[7:0];
                        work_d        = product_out;
                    end else if (build_phase == 3'd3) begin
                        work_d = 13'(build_bent);
                    end else if (build_phase == 3'd4) begin
                        work_d = product_out;
                    end else if (build_phase == 3'd5) begin
                        write_entry = 1'b1;
                        write_value = {build_accept, 1'b0, corrected_tap};
                    end
                end

                // -- start: preset, count, correct
                START_SETTLE: begin
                    timer_d = timer_q - 6'd1;
                    if (timer_q == 6'(SETTLE)) begin
                        tap_d         = first_tap;
                        if (!run_entry[7])
                            cal_fail_d = 1'b1;
                    end
                    if (timer_q == 6'd0) begin
                        if (pass_q == 2'd2) begin
                            go_release = 1'b1;
                        end else begin
                            work_d  = '0;
                            timer_d = 6'd31;
                            state_d = START_COUNT;
                        end
                    end
                end

                START_COUNT: begin
                    work_d  = work_sum;
                    timer_d = timer_q - 6'd1;
                    if (timer_q == 6'd0)
                        state_d = START_CHECK;
                end

                START_CHECK: begin
                    correct_up_d = !count_error[11] && count_error != 0;
                    if (in_window) begin
                        if (from_loss_q && outer_tap(tap_q))
                            go_search = 1'b1;
                        else
                            go_release = 1'b1;
                    end else if (pass_q != 2'd0 && secant_ok) begin
                        // After a correction the slope comes from the two
                        // counts, because the straight segments can be several
                        // times off away from the middle tap.
                        bracketed_d   = error8[7] != first_error_q[7];
                        first_error_d = (count_distance > 8'd127) ? 8'd127 : count_distance;
                        work_d        = {(tap_distance > 6'd31) ? 5'd31 : tap_distance[4:0], 1'b0, error_size};
                        timer_d       = 6'd8;
                        state_d       = START_FIX;
                    end else begin
                        bracketed_d = 1'b0;
                        if (pass_q == 2'd0)
                            first_error_d = error8;
                        work_d  = 13'(error_size);
                        timer_d = '0;
                        state_d = START_FIX;
                    end
                end

                // The jump is formed over three cycles, each with at most one
                // product, so that every path fits a reference cycle at the
                // slow corner: the error scaled to the target, the chord's
                // taps, and the jump applied.
                START_FIX: begin
                    timer_d = timer_q + 6'd1;
                    if (timer_q == 6'd8) begin
                        work_d  = product_out;
                        timer_d = 6'd4;
                        state_d = START_SECANT;
                    end else if (timer_q == 6'd0) begin
                        work_d = product_out;
                    end else if (timer_q == 6'd1) begin
                        work_d = product_out;
                    end else begin
                        go_correct = 1'b1;
                    end
                end

                // half taps of the secant, |e2| |dp| 2 / |e1 - e2|, by
                // restoring division, and at most 31 of them
                START_SECANT: begin
                    timer_d = timer_q - 6'd1;
                    if (timer_q == 6'd4 && work_q[12:5] >= first_error_q)
                        work_d = {first_error_q - 8'd1, 5'h1f};
                    else
                        work_d = {divide_remainder, work_q[3:0], divide_bit};
                    if (timer_q == 6'd0) begin
                        work_d  = {5'd0, work_q[3:0], divide_bit, 3'd0};
                        timer_d = 6'd2;
                        state_d = START_FIX;
                    end
                end

                // -- release: cp_en follows inj_en by one cycle
                INJECT: begin
                    cp_en_d  = 1'b1;
                    preset_d = 1'b0;
                    work_d   = '0;
                    state_d  = RUN;
                end

                RUN: begin
                    work_d = work_sum;
                    if (locked) begin
                        fail_count_d = 1'b0;
                        if (need_trim_q && trim_auto) begin
                            need_trim_d = 1'b0;
                            trim_start  = 1'b1;
                            enter_trim();
                        end else if (trim_busy && trim_auto) begin
                            enter_trim();
                        end else begin
                            state_d = LOCKED;
                        end
                    end else if (work_q == 13'(RELOCK_CYCLES - 1)) begin
                        if (hold_mode || fail_count_q) begin
                            cal_fail_d = 1'b1;
                            state_d    = HOLD;
                        end else begin
                            fail_count_d = 1'b1;
                            go_search = 1'b1;
                        end
                    end
                end

                // -- trim search after the first lock
                // A search left by a start keeps its code and resumes at the
                // next lock. Only a band search asked for on the bus, or a
                // cold start, begins a new one from code 16.
                // The decision under way settles again after every entry.
                // The last of the readings is taken with the decision.
                TRIM: begin
                    timer_d = timer_q - 6'd1;
                    work_d  = (timer_q < 6'(TRIM_READINGS)) ? work_sum : '0;
                    if (timer_q == 6'd0) begin
                        trim_decide = 1'b1;
                        timer_d     = 6'(TRIM_SETTLE + TRIM_READINGS - 1);
                    end
                    if (!locked) begin
                        go_start      = 1'b1;
                        go_after_loss = 1'b1;
                    end else if (!trim_busy) begin
                        state_d = LOCKED;
                    end
                end

                LOCKED: begin
                    if (!locked) begin
                        go_start      = 1'b1;
                        go_after_loss = 1'b1;
                    end else if (retrim) begin
                        trim_start = 1'b1;
                        enter_trim();
                    end
                end

                // -- failed: band held, no further retry
                HOLD: ;

                default: state_d = IDLE;
            endcase
        end

        // steps taken once, after the state's own choice
        if (go_correct) begin
            // A tap beyond the ladder means the band is wrong, so the bands
            // are measured again. That counts as the one retry.
            if (beyond_range && !hold_mode && !fail_count_q) begin
                fail_count_d = 1'b1;
                go_search    = 1'b1;
            end else if (from_loss_q && outer_tap(corrected_tap)) begin
                go_search = 1'b1;
            end else begin
                tap_d   = corrected_tap;
                pass_d  = pass_q + 2'd1;
                timer_d = 6'(JUMP_SETTLE - 1);
                state_d = START_SETTLE;
            end
        end
        if (go_search)
            enter_search();
        else if (go_start)
            enter_start(go_after_loss);
        else if (go_release)
            release_start();
    end

    // -------------------------------------------------------------------------
    // Sequencer steps
    // -------------------------------------------------------------------------
    task automatic enter_trim();
        state_d = TRIM;
        work_d  = '0;
        timer_d = 6'(TRIM_SETTLE + TRIM_READINGS - 1);
    endtask

    // N = 8 while counting keeps div near or below the reference, which the
    // watchdog needs, and the count itself does not depend on N
    task automatic enter_search();
        state_d     = SEARCH_SETTLE;
        band_d      = SHAPE;
        tap_d       = MID_TAP;
        nsel_d      = 3'd7;
        bias_en_d   = 1'b1;
        preset_d    = 1'b1;
        inj_en_d    = 1'b0;
        cp_en_d     = 1'b0;
        from_loss_d = 1'b0;
        bracketed_d = 1'b1;
        offset_d    = '0;
        timer_d     = 6'(SETTLE - 1);
    endtask

    // The band is taken with N. The tap, which needs the offset added, is
    // loaded at the next falling edge from the N then registered, so that a
    // write on the bus's rising edge has half a period to reach only the band.
    task automatic enter_start(input logic after_loss);
        state_d       = START_SETTLE;
        band_d        = table_band_q[new_index];
        nsel_d        = ratio;
        bias_en_d     = 1'b1;
        preset_d      = 1'b1;
        inj_en_d      = 1'b0;
        cp_en_d       = 1'b0;
        from_loss_d   = after_loss;
        pass_d        = '0;
        timer_d       = 6'(SETTLE);
    endtask

    // Ratios not yet confirmed by a count of their own share the table as
    // their reference, so the first visit to one of them moves the offset
    // by its whole drift, and every other unconfirmed ratio with it. A
    // confirmed ratio keeps its own tap, because moving it by another ratio's
    // correction only carries that ratio's table error across.
    task automatic release_start();
        write_entry = 1'b1;
        write_index = run_index;
        write_value = {run_entry[7], 1'b1, tap_q};
        if (!run_entry[6])
            offset_d = 7'($signed({1'b0, tap_q}) - $signed({1'b0, run_entry[5:0]}));
        inj_en_d = 1'b1;
        state_d  = INJECT;
    endtask

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state_q       <= IDLE;
            timer_q       <= '0;
            work_q        <= '0;
            bias_en_q     <= 1'b0;
            preset_q      <= 1'b0;
            tap_q         <= MID_TAP;
            band_q        <= SHAPE;
            nsel_q        <= 3'd7;
            inj_en_q      <= 1'b0;
            cp_en_q       <= 1'b0;
            acknowledge_q <= 1'b0;
            cal_fail_q    <= 1'b0;
            table_band_q  <= {5{SHAPE}};
            entry_q       <= {5{8'h20}};
            offset_q      <= '0;
            k_up_q        <= '0;
            k_down_q      <= '0;
            first_error_q <= '0;
            pass_q        <= '0;
            correct_up_q  <= 1'b0;
            bracketed_q   <= 1'b0;
            from_loss_q   <= 1'b0;
            fail_count_q  <= 1'b0;
            need_trim_q   <= 1'b0;
        end else begin
            state_q       <= state_d;
            timer_q       <= timer_d;
            work_q        <= work_d;
            bias_en_q     <= bias_en_d;
            preset_q      <= preset_d;
            tap_q         <= tap_d;
            band_q        <= band_d;
            nsel_q        <= nsel_d;
            inj_en_q      <= inj_en_d;
            cp_en_q       <= cp_en_d;
            acknowledge_q <= acknowledge_d;
            cal_fail_q    <= cal_fail_d;
            table_band_q  <= table_band_d;
            entry_q       <= entry_d;
            offset_q      <= offset_d;
            k_up_q        <= k_up_d;
            k_down_q      <= k_down_d;
            first_error_q <= first_error_d;
            pass_q        <= pass_d;
            correct_up_q  <= correct_up_d;
            bracketed_q   <= bracketed_d;
            from_loss_q   <= from_loss_d;
            fail_count_q  <= fail_count_d;
            need_trim_q   <= need_trim_d;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    assign bias_en     = bias_en_q;
    assign preset      = preset_q;
    assign tap         = tap_q;
    assign band        = band_q;
    assign nsel        = nsel_q;
    assign inj_en      = inj_en_q;
    assign cp_en       = cp_en_q;
    assign acknowledge = acknowledge_q;
    assign cal_fail    = cal_fail_q;
    assign trim_stay   = work_q[3:0] + 4'(late_sync) > 4'(TRIM_READINGS / 2);
    assign lock_active = cp_en_q && (state_q == RUN || state_q == TRIM || state_q == LOCKED || state_q == HOLD);
    assign idle        = state_q == LOCKED;
    assign busy        = !(state_q == IDLE || state_q == LOCKED || state_q == HOLD);

    // table read port: entries at 0 to 4, bands at 8 to 12, the offset at 15
    always_comb begin
        if (table_index == 4'd15)
            table_data = {offset_q[6], offset_q};
        else if (table_index[2:0] > 3'd4)
            table_data = 8'd0;
        else if (table_index[3])
            table_data = {5'd0, table_band_q[table_index[2:0]]};
        else
            table_data = entry_q[table_index[2:0]];
    end

endmodule
