// ============================================================================
// train_seq.sv  Training sequencer of one lane
// ============================================================================

module train_seq
    import lane_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,

    // Control
    input  logic        start,
    input  logic        leader,
    input  logic        recentre,
    input  logic [4:0]  interval,
    input  logic [3:0]  timeout_scale,
    input  logic [3:0]  window_scale,
    input  logic [5:0]  guard_steps,

    // Sideband
    input  logic [3:0]  far_step,
    output logic [3:0]  sb_out,

    // Checked words
    input  logic        word_valid,
    input  logic [15:0] word,
    input  logic [15:0] predicted,
    input  logic [4:0]  errors,
    input  logic        locked,
    input  logic [6:0]  flywheel,
    input  logic [6:0]  tx_state,
    input  logic        align_locked,
    input  logic        fifo_overflow,
    input  logic        fifo_underflow,

    // Codes
    input  logic [5:0]  rep,
    input  logic [6:0]  dly,
    input  logic [6:0]  vos_even,
    input  logic [6:0]  vos_odd,
    output logic        rep_we,
    output logic [5:0]  rep_out,
    output logic        pk_we,
    output logic [3:0]  pk_out,
    output logic        dly_we,
    output logic [6:0]  dly_out,
    output logic        vos_even_we,
    output logic [6:0]  vos_even_out,
    output logic        vos_odd_we,
    output logic [6:0]  vos_odd_out,

    // Results
    output logic [3:0]  state,
    output logic [7:0]  fail,
    output logic [6:0]  lag,
    output logic [15:0] recentres,

    // Pattern and receive path
    output logic [1:0]  pattern,
    output logic        replica_quiet,
    output logic        own_check,
    output logic        relock,
    output logic        align_search
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [1:0] PATTERN_QUIET   = 2'd0;
    localparam logic [1:0] PATTERN_PRBS    = 2'd1;
    localparam logic [1:0] PATTERN_MARKER  = 2'd2;
    localparam logic [1:0] PATTERN_MISSION = 2'd3;

    localparam logic [3:0] CAUSE_TIMEOUT   = 4'd1;
    localparam logic [3:0] CAUSE_RANGE     = 4'd2;
    localparam logic [3:0] CAUSE_GUARD     = 4'd3;
    localparam logic [3:0] CAUSE_CHECK     = 4'd4;
    localparam logic [3:0] CAUSE_ROLE      = 4'd5;
    localparam logic [3:0] CAUSE_FAR       = 4'd6;
    localparam logic [3:0] CAUSE_WEAK      = 4'd7;
    localparam logic [3:0] CAUSE_STRONG    = 4'd8;
    localparam logic [3:0] CAUSE_OVERFLOW  = 4'd9;
    localparam logic [3:0] CAUSE_UNDERFLOW = 4'd10;

    localparam logic [1:0] AT_CENTRE = 2'd0;
    localparam logic [1:0] AT_LATE   = 2'd1;
    localparam logic [1:0] AT_EARLY  = 2'd2;

    localparam logic [3:0] STATE_IDLE    = 4'd0;
    localparam logic [3:0] STATE_MISSION = 4'd11;
    localparam logic [3:0] STATE_FAILED  = 4'd15;

    localparam logic [3:0] STEP_DONE        = 4'd10;
    localparam logic [3:0] STEP_SCAN_AGAIN  = 4'd12;
    localparam logic [3:0] STEP_ALIGN_AGAIN = 4'd13;

    // Sideband codes of an end that has failed, for a role error and for
    // any other cause
    localparam logic [3:0] SHOW_ROLE   = 4'd14;
    localparam logic [3:0] SHOW_FAILED = 4'd15;

    localparam int READY_WORDS   = 16;
    localparam int SETTLE_CODE   = 16;
    localparam int SETTLE_STEP   = 32;
    localparam int TRIM_WORDS    = 64;
    localparam int TRIM_SETTLED  = 16;
    localparam int TRIM_PINNED   = 8;
    localparam int LIVE_TRIP     = 96;      // odd hits of one own value in a window
    localparam int RESIDUAL_TRIP = 2304;    // odd hits of a settled run
    localparam int MIN_RUN       = 4;
    localparam int WIDTH_MARGIN  = 3;
    localparam int MIN_EYE_STEPS = 6;
    localparam int MIDDLE_PK     = 8;
    localparam int PEAK_NEAR     = 2;       // vos steps from the tallest eye that are scanned again
    localparam int PEAK_SCANS    = 8;       // scans of each of those codes
    localparam int LAST_CODE     = 127;
    localparam int EYE_PAUSE     = 3;       // cycles for the registered eye figures

    // ------------------------------------------------------------------------
    // Step order and slots
    // ------------------------------------------------------------------------
    // The leader trims its echo in the first echo slot while the follower
    // sits in its quiet step 5, and the roles swap in the second. Both ends
    // compare slots, not steps, so the follower's step 5 meets the leader's
    // steps 3 and 4. The re-centre's steps 12 and 13 take the slots after
    // step 10 and hand back to it.

    function automatic logic [3:0] slot_of(input logic [3:0] code, input logic lead);
        case (code)
            4'd1:       slot_of = 4'd1;
            4'd2:       slot_of = 4'd2;
            4'd3, 4'd4: slot_of = lead ? 4'd3 : 4'd4;
            4'd5:       slot_of = lead ? 4'd4 : 4'd3;
            4'd6:       slot_of = 4'd5;
            4'd7:       slot_of = 4'd6;
            4'd8:       slot_of = 4'd7;
            4'd9:       slot_of = 4'd8;
            4'd10:      slot_of = 4'd9;
            4'd12:      slot_of = 4'd10;
            4'd13:      slot_of = 4'd11;
            default:    slot_of = 4'd0;
        endcase
    endfunction

    function automatic logic [3:0] next_step(input logic [3:0] code, input logic lead);
        case (code)
            4'd2:    next_step = lead ? 4'd3 : 4'd5;
            4'd4:    next_step = lead ? 4'd5 : 4'd6;
            4'd5:    next_step = lead ? 4'd6 : 4'd3;
            default: next_step = code + 4'd1;
        endcase
    endfunction

    // Step 7 walks every code once and the codes near the tallest eye again,
    // each point over four windows, so its base is per word of the scan
    // window and its time-out scales with the window as well.
    function automatic logic [13:0] timeout_base(input logic [3:0] code);
        case (code)
            4'd1:    timeout_base = 14'd64;
            4'd2:    timeout_base = 14'd4096;
            4'd3:    timeout_base = 14'd512;
            4'd4:    timeout_base = 14'd1024;
            4'd5:    timeout_base = 14'd2048;
            4'd6:    timeout_base = 14'd512;
            4'd7:    timeout_base = 14'd1024;
            4'd8:    timeout_base = 14'd4096;
            4'd9:    timeout_base = 14'd1024;
            4'd12:   timeout_base = 14'd512;
            4'd13:   timeout_base = 14'd1024;
            default: timeout_base = 14'd256;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Threshold codes
    // ------------------------------------------------------------------------

    function automatic logic [6:0] vos_code(input logic signed [8:0] value);
        if (value > 9'sd63)
            vos_code = 7'd63;
        else if (value < -9'sd63)
            vos_code = {1'b1, 6'd63};
        else if (value < 0)
            vos_code = {1'b1, 6'(-value)};
        else
            vos_code = {1'b0, 6'(value)};
    endfunction

    function automatic logic signed [8:0] vos_value(input logic [6:0] code);
        vos_value = code[6] ? -$signed({3'b000, code[5:0]}) : $signed({3'b000, code[5:0]});
    endfunction

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    typedef enum logic [4:0] {
        IDLE, READY, WAIT, BEGIN,
        OFFSET, OFFSET_LOW, OFFSET_HIGH, SCAN, LOCK, LAG, TRIM, QUIET,
        EYE_CENTRE, EYE_UP, EYE_DOWN, EYE_DONE, PEAK_SELECT, PEAK_RANK, PEAK_CHECK,
        ALIGN, MISSION, FAILED
    } phase_t;

    phase_t             phase;

    // ------------------------------------------------------------------------
    // Window measurement
    // ------------------------------------------------------------------------

    logic               measure;
    logic [5:0]         measure_settle;
    logic [15:0]        measure_words;
    logic               measuring;
    logic               window_done;
    logic [1:0]         done_delay;
    logic               measured;
    logic               vos_load;
    logic [1:0]         start_delay;
    logic               count_start;
    logic               count_valid;
    logic               count_errored;
    logic               count_offset;
    logic               count_trim;
    logic [4:0]         count_even;
    logic [4:0]         count_odd;
    logic [4:0]         count_odd_one;
    logic signed [5:0]  count_vote;
    logic [5:0]         settle_left;
    logic               settling;
    logic [15:0]        words_left;
    logic               errored;
    logic [15:0]        sum_even;
    logic [15:0]        sum_odd;
    logic [15:0]        sum_odd_one;
    logic signed [15:0] sum_vote;
    logic [15:0]        window_words;

    // Windows longer than 256 words are cut to it, which keeps every count
    // inside 16 bits. The length is registered, so it follows window_scale a
    // cycle late.
    always_ff @(posedge clk)
        window_words <= 16'd1 << (window_scale > 4'd8 ? 4'd8 : window_scale);

    // Bit counts of each word
    // Even word bits come from the even slicer, odd bits from the odd one.
    // The counts are registered, so the sums run a cycle behind the words.
    //
    // A window that writes a threshold starts two cycles later than one that
    // does not, when the code reaches the slice, so that its settle count
    // starts from the new code as it does for dly, rep and pk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_delay <= '0;
            count_start <= 1'b0;
            count_valid <= 1'b0;
        end else begin
            start_delay <= {start_delay[0], measure && vos_load};
            count_start <= (measure && !vos_load) || start_delay[1];
            count_valid <= word_valid;
        end
    end

    always_ff @(posedge clk) begin
        count_errored <= errors != '0;
        count_offset  <= phase == OFFSET || phase == OFFSET_LOW || phase == OFFSET_HIGH;
        count_trim    <= phase == TRIM;
        count_even    <= ones(word & 16'h5555);
        count_odd     <= ones(word & 16'hAAAA);
        count_odd_one <= ones(word & predicted & 16'hAAAA);
        count_vote    <= $signed({1'b0, ones(~(word ^ predicted) & 16'h5555)}) - 6'sd4;
    end

    // Window sums
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measuring   <= 1'b0;
            window_done <= 1'b0;
            settle_left <= '0;
            settling    <= 1'b0;
            words_left  <= '0;
            errored     <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (count_start) begin
                measuring   <= 1'b1;
                settle_left <= measure_settle;
                settling    <= measure_settle != '0;
                words_left  <= measure_words;
                errored     <= 1'b0;
            end else if (measuring && count_valid) begin
                if (settling) begin
                    settle_left <= settle_left - 6'd1;
                    settling    <= settle_left != 6'd1;
                end else begin
                    if (count_errored)
                        errored <= 1'b1;
                    words_left <= words_left - 16'd1;
                    if (words_left == 16'd1) begin
                        measuring   <= 1'b0;
                        window_done <= 1'b1;
                    end
                end
            end
        end
    end

    // Only the sums that a phase uses are formed
    always_ff @(posedge clk) begin
        if (count_start) begin
            sum_even    <= '0;
            sum_odd     <= '0;
            sum_odd_one <= '0;
            sum_vote    <= '0;
        end else if (measuring && count_valid && !settling) begin
            if (count_offset) begin
                sum_even <= sum_even + 16'(count_even);
                sum_odd  <= sum_odd + 16'(count_odd);
            end
            if (count_trim) begin
                sum_odd     <= sum_odd + 16'(count_odd);
                sum_odd_one <= sum_odd_one + 16'(count_odd_one);
                sum_vote    <= sum_vote + 16'(count_vote);
            end
        end
    end

    // The sequencer sees a window end two cycles late, once the decisions
    // drawn from its sums are registered. A new window clears the delay, so
    // that the end of one cut short never reaches the next.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            done_delay <= '0;
        else if (measure || start_delay != '0 || count_start)
            done_delay <= '0;
        else
            done_delay <= {done_delay[0], window_done};
    end

    assign measured = done_delay[1];

    // ------------------------------------------------------------------------
    // Time-out
    // ------------------------------------------------------------------------

    logic        timer_clear;
    logic [22:0] prescale;
    logic [22:0] prescale_mask;
    logic [4:0]  window_shift;
    logic [4:0]  tick_shift;
    logic [13:0] ticks;
    logic [13:0] ticks_limit;
    logic [3:0]  step;
    logic        timed_out;

    // A tick is 2 to the time-out scale words, and in step 7 the window's
    // words times that. The limit and the tick follow step a cycle late.
    // Every change of step also sets timer_clear, which holds timed_out low
    // over that cycle.
    assign window_shift = 5'(window_scale > 4'd8 ? 4'd8 : window_scale);
    assign tick_shift   = 5'(timeout_scale) + (step == 4'd7 ? window_shift : 5'd0);
    assign timed_out    = !timer_clear && ticks >= ticks_limit;

    always_ff @(posedge clk) begin
        ticks_limit   <= timeout_base(step);
        prescale_mask <= 23'((24'd1 << tick_shift) - 24'd1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prescale <= '0;
            ticks    <= '0;
        end else if (timer_clear) begin
            prescale <= '0;
            ticks    <= '0;
        end else if (prescale == prescale_mask) begin
            prescale <= '0;
            if (!timed_out)
                ticks <= ticks + 14'd1;
        end else begin
            prescale <= prescale + 23'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Re-centre timer
    // ------------------------------------------------------------------------

    logic [31:0] mission_words;
    logic [15:0] mission_low;
    logic [15:0] mission_high;
    logic [31:0] mission_limit;
    logic        timer_armed;
    logic        timer_due;

    // The limit is registered, so it follows interval a cycle late
    assign timer_due = timer_armed && mission_words >= mission_limit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            timer_armed <= 1'b0;
        else
            timer_armed <= interval != '0;
    end

    always_ff @(posedge clk)
        mission_limit <= (32'd1 << interval) - 32'd1;

    // The count is two 16-bit halves, because one 32-bit carry chain does
    // not settle in a word at the slow corner
    assign mission_words = {mission_high, mission_low};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mission_low  <= '0;
            mission_high <= '0;
        end else if (phase != MISSION || !leader) begin
            mission_low  <= '0;
            mission_high <= '0;
        end else if (!timer_due) begin
            mission_low <= mission_low + 16'd1;
            if (mission_low == 16'hFFFF)
                mission_high <= mission_high + 16'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic               joined;
    logic [3:0]         my_slot;
    logic [3:0]         lead_slot;
    logic [3:0]         follow_slot;
    logic               peak_step;
    logic [3:0]         far_slot;
    logic               far_left;
    logic               far_failed;
    logic               role_clash;
    logic               training;
    logic               fault;
    logic [3:0]         fault_cause;
    logic               phase_scan;
    logic [4:0]         ready_count;
    logic               recentring;

    logic [6:0]         scan_code;
    logic [6:0]         scan_next;
    logic               scan_last;
    logic [6:0]         home;
    logic               in_run;
    logic               run_open;
    logic [6:0]         run_start;
    logic [6:0]         run_middle;
    logic [7:0]         run_below;
    logic [7:0]         run_above;
    logic               eye_found;
    logic               across;
    logic [7:0]         dly_guess_top;
    logic [7:0]         dly_guess_bottom;

    logic [2:0]         sar_bit;
    logic [6:0]         sar_even;
    logic [6:0]         sar_odd;
    logic [6:0]         result_even;
    logic [6:0]         result_odd;
    logic [15:0]        offset_words;
    logic [15:0]        offset_half;
    logic [15:0]        low_even;
    logic [15:0]        low_odd;
    logic [15:0]        distance_even;
    logic [15:0]        distance_odd;
    logic [15:0]        low_distance_even;
    logic [15:0]        low_distance_odd;
    logic signed [8:0]  sar_value_even;
    logic signed [8:0]  sar_value_odd;
    logic signed [8:0]  sar_above_even;
    logic signed [8:0]  sar_above_odd;
    logic               nearer_even;
    logic               nearer_odd;

    logic [5:0]         trim_low;
    logic [5:0]         trim_high;
    logic [5:0]         span_low;
    logic [5:0]         span_high;
    logic               trim_steady;
    logic [4:0]         settled;
    logic [15:0]        guard_hits;
    logic [3:0]         pinned;
    logic [5:0]         rep_next;
    logic               rep_pushed;
    logic [8:0]         guard_low;
    logic [7:0]         guard_high;
    logic [7:0]         guard_high_carried;
    logic [15:0]        guard_sum;
    logic [15:0]        guard_total;
    logic               residual_trip;
    logic               live_one;
    logic [8:0]         odd_low;
    logic [7:0]         odd_high;
    logic [7:0]         odd_high_borrowed;
    logic [15:0]        odd_other;
    logic               far_live;

    logic signed [8:0]  centre_even;
    logic signed [8:0]  centre_odd;
    logic [15:0]        eye_words;
    logic [1:0]         pause;
    logic [7:0]         walk_point;
    logic               walk_first;
    logic               walk_rising;
    logic [7:0]         walk_room;
    logic               walk_done;
    logic [7:0]         walk_edge;
    logic [7:0]         walk_next;
    logic [7:0]         walk_above;
    logic [7:0]         walk_below;
    logic               walk_at_room;
    logic               walk_at_floor;
    logic [7:0]         guess_top;
    logic [7:0]         guess_bottom;
    logic signed [8:0]  centre_high;
    logic signed [8:0]  centre_low;
    logic [7:0]         room_up;
    logic [7:0]         room_down;
    logic [7:0]         span_up;
    logic [7:0]         span_down;
    logic [7:0]         guess_up;
    logic [7:0]         guess_down;
    logic [7:0]         start_up;
    logic [7:0]         start_down;
    logic               eye_closed;
    logic [7:0]         eye_top;
    logic [7:0]         eye_bottom;
    logic signed [8:0]  eye_height;
    logic signed [8:0]  eye_offset;
    logic signed [8:0]  eye_shift;
    logic signed [8:0]  shifted_even;
    logic signed [8:0]  shifted_odd;
    logic signed [8:0]  peak_even;
    logic signed [8:0]  peak_odd;
    logic [6:0]         dly_start_up;
    logic [6:0]         dly_start_down;
    logic [6:0]         dly_next_up;
    logic [6:0]         dly_next_down;
    logic [6:0]         dly_eye_centre;
    logic [6:0]         dly_eye_top;
    logic [6:0]         dly_side_late;
    logic [6:0]         dly_side_early;
    logic               eye_over;
    logic [7:0]         reach;
    logic [7:0]         side_height;
    logic [1:0]         side;
    logic               sides_found;
    logic [6:0]         side_late;
    logic [6:0]         side_early;
    logic [7:0]         late_top;
    logic [7:0]         late_bottom;
    logic [7:0]         early_top;
    logic [7:0]         early_bottom;
    logic [7:0]         vertical_top;
    logic [7:0]         vertical_bottom;
    logic [7:0]         across_top;
    logic [7:0]         across_bottom;
    logic [3:0]         pk_index;
    logic signed [8:0]  code_height;
    logic signed [8:0]  code_offset;
    logic               code_over;
    logic [8:0]         code_figure;
    logic [3:0]         best_pk;
    logic [9:0]         best_score;
    logic signed [8:0]  best_height;
    logic signed [8:0]  best_offset;
    logic [8:0]         sides_figure;
    logic               beat_closed;
    logic               beat_inside;
    logic               beat_sides;
    logic               again;
    logic [15:0][9:0]   first_score;
    logic [15:0]        near_now;
    logic [15:0]        near_best;
    logic [15:0]        above_pk;
    logic               several;
    logic [3:0]         first_near;
    logic [3:0]         next_near;
    logic               more_near;
    logic [$clog2(PEAK_SCANS)-1:0] round;
    logic [10:0]        code_sum;
    logic [10:0]        scan_total;
    logic [10:0]        best_sum;
    logic               beat_sum;

    logic               vos_from_centre;
    logic signed [8:0]  vos_even_step;
    logic               vos_even_down;
    logic signed [8:0]  vos_odd_step;
    logic               vos_odd_down;
    logic signed [8:0]  vos_even_base;
    logic signed [8:0]  vos_odd_base;
    logic               vos_sum;
    logic signed [8:0]  vos_even_value;
    logic signed [8:0]  vos_odd_value;

    logic [6:0]         lag_copy;
    logic [6:0]         lag_target;
    logic [6:0]         lag_count;

    assign my_slot  = leader ? lead_slot : follow_slot;
    assign far_slot = slot_of(far_step, !leader);

    // The far end has left the sequence (reset or restart) when it shows
    // step 0 or 1, or falls two slots behind, once both ends have met in
    // step 2. An end back at step 10 from the re-centre's alignment is
    // ahead, not behind.
    assign far_left = joined && (far_slot <= 4'd1 ||
                                 (far_slot + 4'd1 < my_slot &&
                                  !(step == STEP_ALIGN_AGAIN && far_step == STEP_DONE)));

    // A far end that shows a failure once both ends have met fails this end
    // too, with its role error passed on as one. Both ends of one role meet
    // in the first echo slot: two leaders both show step 3 or 4 there, and
    // two followers both wait in step 5 for each other.
    assign far_failed = joined && (far_step == SHOW_FAILED || far_step == SHOW_ROLE);
    assign role_clash = joined && (leader ? (step == 4'd3 || step == 4'd4) &&
                                            (far_step == 4'd3 || far_step == 4'd4)
                                          : step == 4'd5 && phase == WAIT && far_step == 4'd5);

    // Training phases, in which the FIFO and the time-out are watched
    assign training = phase != IDLE && phase != FAILED && phase != MISSION;

    // Causes that end training at once share one level of the sequencer's
    // priority, to keep its enables as short as before them
    assign fault = (phase != IDLE && phase != FAILED && (far_failed || role_clash)) ||
                   (training && (fifo_overflow || fifo_underflow));
    assign fault_cause = far_failed ? (far_step == SHOW_ROLE ? CAUSE_ROLE : CAUSE_FAR) :
                         role_clash ? CAUSE_ROLE :
                         fifo_overflow ? CAUSE_OVERFLOW : CAUSE_UNDERFLOW;

    assign offset_words = window_words << 2;
    assign offset_half  = window_words << 4;
    assign eye_words    = window_words << 2;

    function automatic logic [15:0] distance(input logic [15:0] count, input logic [15:0] half);
        return count > half ? count - half : half - count;
    endfunction

    function automatic logic [7:0] walk_start(input logic [7:0] guess, input logic [7:0] room);
        if (guess > room)
            walk_start = room;
        else if (guess == '0)
            walk_start = 8'd1;
        else
            walk_start = guess;
    endfunction

    function automatic logic signed [8:0] offset_value(input logic [6:0] result);
        offset_value = $signed({2'b00, result}) - 9'sd64;
    endfunction

    assign vos_even_base = vos_from_centre ? centre_even : '0;
    assign vos_odd_base  = vos_from_centre ? centre_odd  : '0;

    assign guard_sum = {guard_low[8] ? guard_high_carried : guard_high, guard_low[7:0]};

    // Codes of step 7's first pass within PEAK_NEAR steps of the tallest eye
    // and of its kind, over the range or inside it
    for (genvar code = 0; code < 16; code++) begin : near_code
        assign near_now[code] = first_score[code][9] == best_score[9] &&
                                {1'b0, first_score[code]} + 11'(PEAK_NEAR) >= {1'b0, best_score};
    end

    function automatic logic [3:0] lowest(input logic [15:0] mask);
        logic [15:0] first;
        first = mask & (~mask + 16'd1);
        return {|(first & 16'hFF00), |(first & 16'hF0F0), |(first & 16'hCCCC), |(first & 16'hAAAA)};
    endfunction
    assign odd_other = {odd_low[8] ? odd_high_borrowed : odd_high, odd_low[7:0]};

    // rep stays within +-1 while the lowest and highest codes of the run are
    // at most two apart
    assign span_low  = rep_next < trim_low  ? rep_next : trim_low;
    assign span_high = rep_next > trim_high ? rep_next : trim_high;

    // First points of the walks. In step 7 the dly walk that finds the side
    // phases starts next to the centre, and each side's vertical walks start
    // from the edges found there at the code before.
    always_comb begin
        across_top      = peak_step ? 8'd0 : dly_guess_top;
        across_bottom   = peak_step ? 8'd0 : dly_guess_bottom;
        vertical_top    = guess_top;
        vertical_bottom = guess_bottom;
        if (side == AT_LATE) begin
            vertical_top    = late_top;
            vertical_bottom = late_bottom;
        end else if (side == AT_EARLY) begin
            vertical_top    = early_top;
            vertical_bottom = early_bottom;
        end
    end

    // ------------------------------------------------------------------------
    // Registered figures
    // ------------------------------------------------------------------------
    // Each figure is formed from registers that hold still while a window
    // runs, and the sequencer reads it two cycles after the window ends, or
    // in EYE_DONE after its pause. A figure may lie up to two registers from
    // the sums, and up to three from the eye edges. The 16-bit sums behind the
    // trim's trips are split into carry-select halves to keep them to two.

    always_ff @(posedge clk) begin
        // Offset search
        // A lower code raises the threshold (the slicer's vsign), so a
        // window with more zeros than ones puts the toggle point above the
        // trial code and the trial bit is kept. The toggle point lies
        // between the code found and the next one up, and the one whose
        // count of ones is nearer half is kept.
        result_even       <= sum_even < offset_half ? sar_even | (7'd1 << sar_bit) : sar_even;
        result_odd        <= sum_odd  < offset_half ? sar_odd  | (7'd1 << sar_bit) : sar_odd;
        distance_even     <= distance(sum_even, offset_half);
        distance_odd      <= distance(sum_odd, offset_half);
        low_distance_even <= distance(low_even, offset_half);
        low_distance_odd  <= distance(low_odd, offset_half);
        nearer_even       <= distance_even < low_distance_even;
        nearer_odd        <= distance_odd < low_distance_odd;
        sar_value_even    <= offset_value(sar_even);
        sar_value_odd     <= offset_value(sar_odd);
        sar_above_even    <= offset_value(sar_even) + 9'sd1;
        sar_above_odd     <= offset_value(sar_odd) + 9'sd1;

        // Phase scan
        scan_last  <= scan_code == 7'(LAST_CODE);
        scan_next  <= scan_code + 7'd1;
        eye_found  <= errored && in_run && !run_open &&
                      {1'b0, scan_code} - {1'b0, run_start} >= 8'(MIN_RUN);
        run_middle <= run_start + 7'((scan_code - run_start - 7'd1) >> 1);
        run_below  <= 8'((scan_code - run_start - 7'd1) >> 1);
        run_above  <= 8'((scan_code - run_start) >> 1);

        // Echo trim
        live_one      <= sum_odd_one > 16'(LIVE_TRIP);
        odd_low           <= {1'b0, sum_odd[7:0]} - {1'b0, sum_odd_one[7:0]};
        odd_high          <= sum_odd[15:8] - sum_odd_one[15:8];
        odd_high_borrowed <= sum_odd[15:8] - sum_odd_one[15:8] - 8'd1;
        far_live          <= live_one && odd_other > 16'(LIVE_TRIP);
        rep_pushed    <= (rep == 6'd63 && sum_vote > 16'sd0) || (rep == 6'd0 && sum_vote < 16'sd0);
        guard_low          <= {1'b0, guard_hits[7:0]} + {1'b0, sum_odd[7:0]};
        guard_high         <= guard_hits[15:8] + sum_odd[15:8];
        guard_high_carried <= guard_hits[15:8] + sum_odd[15:8] + 8'd1;
        guard_total        <= guard_sum;
        residual_trip      <= guard_sum > 16'(RESIDUAL_TRIP);
        if (sum_vote > 16'sd0 && rep != 6'd63)
            rep_next <= rep + 6'd1;
        else if (sum_vote < 16'sd0 && rep != 6'd0)
            rep_next <= rep - 6'd1;
        else
            rep_next <= rep;
        trim_steady <= span_high - span_low <= 6'd2;

        // Eye edges
        // Each edge is walked one code at a time from a first guess,
        // outward while the eye is open and inward while it is closed, in
        // dly (across) or in vos. The guess is the edge found before,
        // which a change of pk moves by a few codes at most. One past the
        // end of a range counts as closed. The walks take four scan
        // windows a point, because a short window passes codes where the
        // worst PRBS7 patterns fail only now and then, which pulls the
        // centre toward the softer edge.
        centre_high <= centre_even > centre_odd ? centre_even : centre_odd;
        centre_low  <= centre_even < centre_odd ? centre_even : centre_odd;
        room_up     <= 8'(9'sd63 - centre_high);
        room_down   <= 8'(9'sd63 + centre_low);
        span_up     <= across ? 8'(7'(LAST_CODE) - home) : room_up;
        span_down   <= across ? {1'b0, home} : room_down;
        guess_up    <= across ? across_top : vertical_top;
        guess_down  <= across ? across_bottom : vertical_bottom;
        start_up    <= walk_start(guess_up, span_up);
        start_down  <= walk_start(guess_down, span_down);
        walk_room   <= phase == EYE_DOWN ? span_down : span_up;

        walk_above    <= walk_point + 8'd1;
        walk_below    <= walk_point - 8'd1;
        walk_at_room  <= walk_point >= walk_room;
        walk_at_floor <= walk_point <= 8'd1;
        walk_done     <= 1'b0;
        walk_edge     <= walk_point;
        walk_next     <= walk_point;
        if (!errored) begin
            if (!walk_first && !walk_rising)
                walk_done <= 1'b1;
            else if (walk_at_room)
                walk_done <= 1'b1;
            else
                walk_next <= walk_above;
        end else begin
            if (!walk_first && walk_rising) begin
                walk_done <= 1'b1;
                walk_edge <= walk_below;
            end else if (walk_at_floor) begin
                walk_done <= 1'b1;
                walk_edge <= '0;
            end else begin
                walk_next <= walk_below;
            end
        end

        // Eye figures
        // An eye that reaches the largest height both slicers can take on
        // both sides of the centres is over the range. Its height is then
        // the range itself, and its centre is kept at the toggle points,
        // because a walk that stopped at a range end says nothing of where
        // the eye is centred.
        reach       <= room_up < room_down ? room_up : room_down;
        side_height <= (room_up < room_down ? room_up : room_down) >> 1;
        eye_height  <= eye_closed ? 9'sd0 : $signed({1'b0, eye_top}) + $signed({1'b0, eye_bottom}) + 9'sd1;
        eye_offset  <= ($signed({1'b0, eye_top}) - $signed({1'b0, eye_bottom})) >>> 1;
        eye_over    <= !eye_closed && eye_top >= reach && eye_bottom >= reach;
        eye_shift   <= (!eye_closed && eye_top >= reach && eye_bottom >= reach) ? 9'sd0 :
                        ($signed({1'b0, eye_top}) - $signed({1'b0, eye_bottom})) >>> 1;

        // Centres moved by the shift and by the kept offset
        shifted_even <= centre_even + eye_shift;
        shifted_odd  <= centre_odd + eye_shift;
        peak_even    <= centre_even + best_offset;
        peak_odd     <= centre_odd + best_offset;

        // dly codes around home
        dly_start_up   <= home + 7'(start_up);
        dly_start_down <= home - 7'(start_down);
        dly_next_up    <= home + 7'(walk_next);
        dly_next_down  <= home - 7'(walk_next);
        dly_eye_centre <= 7'($signed({2'b00, home}) + eye_offset);
        dly_eye_top    <= home + 7'(eye_top);
        dly_side_late  <= home + side_late;
        dly_side_early <= home - side_early;

        // Step 7 ranking against the best code so far
        sides_figure <= code_figure + 9'(eye_height);
        beat_closed  <= {code_over, 9'd0} > best_score;
        beat_inside  <= {1'b0, 9'(eye_height)} > best_score;
        beat_sides   <= {code_over, sides_figure} > best_score;

        // Step 7, second pass
        near_best  <= near_now;
        above_pk   <= ~16'((17'd2 << pk_index) - 17'd1);
        several    <= (near_best & (near_best - 16'd1)) != '0;
        first_near <= lowest(near_best);
        next_near  <= lowest(near_best & above_pk);
        more_near  <= (near_best & above_pk) != '0;
        scan_total <= code_sum + 11'(best_score[9] ? sides_figure : 9'(eye_height));
        beat_sum   <= code_sum > best_sum;
    end

    // ------------------------------------------------------------------------
    // Shared actions
    // ------------------------------------------------------------------------

    // Move to the handshake of the next step
    task automatic advance(input logic [3:0] next);
        phase       <= WAIT;
        step        <= next;
        state       <= next;
        sb_out      <= next;
        own_check   <= next == 4'd3 || next == 4'd4;
        phase_scan  <= next == 4'd6 || next == STEP_SCAN_AGAIN;
        peak_step   <= next == 4'd7;
        lead_slot   <= slot_of(next, 1'b1);
        follow_slot <= slot_of(next, 1'b0);
        timer_clear <= 1'b1;
    endtask

    // Steps 12 and 13 run the phase scan and word alignment again from
    // mission mode. rep, pk and vos are kept. The aligner lets go and
    // searches afresh, because the new eye may lie a whole bit from the old.
    task automatic recentre_begin();
        advance(STEP_SCAN_AGAIN);
        recentring   <= 1'b1;
        align_search <= 1'b0;
    endtask

    task automatic give_up(input logic [3:0] cause);
        phase         <= FAILED;
        state         <= STATE_FAILED;
        fail          <= {step, cause};
        sb_out        <= cause == CAUSE_ROLE ? SHOW_ROLE : SHOW_FAILED;
        pattern       <= PATTERN_QUIET;
        replica_quiet <= 1'b1;
        align_search  <= 1'b0;
    endtask

    task automatic restart();
        phase         <= READY;
        step          <= 4'd1;
        state         <= 4'd1;
        sb_out        <= 4'd1;
        own_check     <= 1'b0;
        phase_scan    <= 1'b0;
        peak_step     <= 1'b0;
        lead_slot     <= slot_of(4'd1, 1'b1);
        follow_slot   <= slot_of(4'd1, 1'b0);
        joined        <= 1'b0;
        pattern       <= PATTERN_QUIET;
        replica_quiet <= 1'b1;
        relock        <= 1'b1;
        align_search  <= 1'b0;
        timer_clear   <= 1'b1;
        ready_count   <= '0;
        recentring    <= 1'b0;
    endtask

    task automatic window(input logic [5:0] settle, input logic [15:0] words);
        measure        <= 1'b1;
        measure_settle <= settle;
        measure_words  <= words;
    endtask

    task automatic set_dly(input logic [6:0] value);
        dly_we  <= 1'b1;
        dly_out <= value;
    endtask

    // Thresholds are written in three cycles: the operands here, their sum
    // and the clamp to a code. The sum reads centre_even and centre_odd a
    // cycle late, so a move of the centres in the same cycle is included.
    task automatic set_vos(input logic signed [8:0] even, input logic signed [8:0] odd);
        vos_load        <= 1'b1;
        vos_from_centre <= 1'b0;
        vos_even_step   <= even;
        vos_even_down   <= 1'b0;
        vos_odd_step    <= odd;
        vos_odd_down    <= 1'b0;
    endtask

    task automatic move_vos(input logic signed [8:0] even, input logic even_down,
                            input logic signed [8:0] odd, input logic odd_down);
        vos_load        <= 1'b1;
        vos_from_centre <= 1'b1;
        vos_even_step   <= even;
        vos_even_down   <= even_down;
        vos_odd_step    <= odd;
        vos_odd_down    <= odd_down;
    endtask

    task automatic centre_vos();
        move_vos('0, 1'b0, '0, 1'b0);
    endtask

    // The walks and the vertical eye end here
    task automatic finish_eye();
        pause <= 2'(EYE_PAUSE);
        phase <= EYE_DONE;
    endtask

    // Walks in dly judge each code with the even slicer WIDTH_MARGIN steps to
    // one side of its centre and the odd slicer as far to the other. Both
    // slicers see the same patterns, so the eye width is taken at a height of
    // two margins, where the worst PRBS7 patterns close the eye by themselves
    // rather than by a rare noise sample.
    task automatic set_margin();
        move_vos(9'(WIDTH_MARGIN), 1'b0, 9'(WIDTH_MARGIN), 1'b1);
    endtask

    // Vertical eye of step 7 at one of the side phases
    task automatic look(input logic [1:0] where, input logic [6:0] at);
        side <= where;
        set_dly(at);
        centre_vos();
        window(6'(SETTLE_CODE), eye_words);
        phase <= EYE_CENTRE;
    endtask

    // Step 7's first pass ranks a code over the range above every code
    // inside it, by the sum of its side heights, and the others by their
    // height. The lowest code wins a tie. Every score is kept for the second
    // pass.
    task automatic rank(input logic over, input logic [8:0] figure, input logic beat,
                        input logic signed [8:0] height, input logic signed [8:0] offset);
        side                  <= AT_CENTRE;
        code_figure           <= figure;
        first_score[pk_index] <= {over, figure};
        set_dly(home);
        if (beat) begin
            best_pk     <= pk_index;
            best_score  <= {over, figure};
            best_height <= height;
            best_offset <= offset;
        end
        if (pk_index != 4'd15) begin
            pk_index <= pk_index + 4'd1;
            pk_we    <= 1'b1;
            pk_out   <= pk_index + 4'd1;
            centre_vos();
            window(6'(SETTLE_CODE), eye_words);
            phase    <= EYE_CENTRE;
        end else begin
            pause <= 2'(EYE_PAUSE);
            phase <= PEAK_SELECT;
        end
    endtask

    // One scan of the second pass, judged as the kept code was: at the side
    // phases for a code over the range, else by the height at the centre
    task automatic scan_again();
        if (best_score[9]) begin
            look(AT_LATE, dly_side_late);
        end else begin
            side <= AT_CENTRE;
            set_dly(home);
            centre_vos();
            window(6'(SETTLE_CODE), eye_words);
            phase <= EYE_CENTRE;
        end
    endtask

    task automatic scan_code_again(input logic [3:0] code);
        pk_index <= code;
        pk_we    <= 1'b1;
        pk_out   <= code;
        round    <= '0;
        code_sum <= '0;
        scan_again();
    endtask

    task automatic rescanned(input logic [8:0] figure);
        code_figure <= figure;
        code_sum    <= scan_total;
        round       <= round + 1'b1;
        if (round != $bits(round)'(PEAK_SCANS - 1)) begin
            scan_again();
        end else begin
            side  <= AT_CENTRE;
            set_dly(home);
            pause <= 2'(EYE_PAUSE);
            phase <= PEAK_RANK;
        end
    endtask

    task automatic keep_peak(input logic [3:0] code, input logic signed [8:0] offset);
        pk_we  <= 1'b1;
        pk_out <= code;
        move_vos(offset, 1'b0, offset, 1'b0);
        window(6'(SETTLE_CODE), window_words << 3);
        phase  <= PEAK_CHECK;
    endtask

    // One point of an edge walk, above or below the centre. In dly the code
    // comes from the registered sums beside point.
    task automatic probe(input logic [7:0] point, input logic upward, input logic [6:0] at);
        if (across)
            set_dly(at);
        else
            move_vos(9'(point), !upward, 9'(point), !upward);
        window(6'(SETTLE_CODE), eye_words);
    endtask

    // Code writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vos_sum     <= 1'b0;
            vos_even_we <= 1'b0;
            vos_odd_we  <= 1'b0;
        end else begin
            vos_sum     <= vos_load;
            vos_even_we <= vos_sum;
            vos_odd_we  <= vos_sum;
        end
    end

    always_ff @(posedge clk) begin
        if (vos_load) begin
            vos_even_value <= vos_even_down ? vos_even_base - vos_even_step
                                            : vos_even_base + vos_even_step;
            vos_odd_value  <= vos_odd_down  ? vos_odd_base - vos_odd_step
                                            : vos_odd_base + vos_odd_step;
        end
        if (vos_sum) begin
            vos_even_out <= vos_code(vos_even_value);
            vos_odd_out  <= vos_code(vos_odd_value);
        end
    end

    // Sequencer
    // Codes, edges and figures that a step loads before it reads them are
    // left out of the reset branch. They need no start value, so they are
    // plain flops that hold while reset is low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            step           <= '0;
            state          <= STATE_IDLE;
            fail           <= '0;
            sb_out         <= '0;
            lag            <= '0;
            recentres      <= '0;
            recentring     <= 1'b0;
            joined         <= 1'b0;
            ready_count    <= '0;
            pattern        <= PATTERN_QUIET;
            replica_quiet  <= 1'b1;
            relock         <= 1'b0;
            align_search   <= 1'b0;
            timer_clear    <= 1'b1;
            measure        <= 1'b0;
            rep_we         <= 1'b0;
            pk_we          <= 1'b0;
            dly_we         <= 1'b0;
            vos_load       <= 1'b0;
            own_check      <= 1'b0;
            phase_scan     <= 1'b0;
            peak_step      <= 1'b0;
            lead_slot      <= '0;
            follow_slot    <= '0;
            pause          <= '0;
            scan_code      <= '0;
            in_run         <= 1'b0;
            run_open       <= 1'b0;
            across         <= 1'b0;
            sar_bit        <= '0;
            settled        <= '0;
            pinned         <= '0;
            walk_first     <= 1'b0;
            walk_rising    <= 1'b0;
            eye_closed     <= 1'b0;
            pk_index       <= '0;
            again          <= 1'b0;
            round          <= '0;
            side           <= AT_CENTRE;
            sides_found    <= 1'b0;
            code_over      <= 1'b0;
            lag_count      <= '0;
        end else begin
            timer_clear <= 1'b0;
            measure     <= 1'b0;
            rep_we      <= 1'b0;
            pk_we       <= 1'b0;
            dly_we      <= 1'b0;
            vos_load    <= 1'b0;

            if (start) begin
                fail      <= '0;
                recentres <= '0;
                restart();
            end else if (fault) begin
                give_up(fault_cause);
            end else if (phase != IDLE && phase != FAILED && far_left) begin
                restart();
            end else if (training && timed_out) begin
                give_up(CAUSE_TIMEOUT);
            end else begin
                case (phase)

                    // --------------------------------------------------------
                    // Step 1, words arriving
                    // --------------------------------------------------------
                    READY: begin
                        relock <= 1'b0;
                        if (word_valid) begin
                            ready_count <= ready_count + 5'd1;
                            if (ready_count == 5'(READY_WORDS - 1))
                                advance(4'd2);
                        end
                    end

                    // --------------------------------------------------------
                    // Handshake
                    // --------------------------------------------------------
                    // A leader that starts a re-centre at once may leave step
                    // 10 before the follower has seen it, and its step 12
                    // then stands for it.
                    WAIT: begin
                        if (far_slot == my_slot ||
                            (step == STEP_DONE && far_step == STEP_SCAN_AGAIN)) begin
                            if (step == STEP_DONE) begin
                                phase      <= MISSION;
                                state      <= STATE_MISSION;
                                pattern    <= PATTERN_MISSION;
                                recentring <= 1'b0;
                                if (recentring && recentres != 16'hFFFF)
                                    recentres <= recentres + 16'd1;
                            end else begin
                                phase <= BEGIN;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // Start of a slot
                    // --------------------------------------------------------
                    // The first window of every step settles longer, because
                    // the far end changes its pattern a few words after the
                    // handshake and the lane still holds the old one.
                    BEGIN: begin
                        joined <= 1'b1;
                        window(6'(SETTLE_STEP), step == 4'd2 ? offset_words : window_words);
                        case (step)
                            4'd2: begin
                                pattern       <= PATTERN_QUIET;
                                replica_quiet <= 1'b1;
                                sar_bit       <= 3'd6;
                                sar_even      <= '0;
                                sar_odd       <= '0;
                                set_vos('0, '0);
                                phase         <= OFFSET;
                            end
                            4'd3: begin
                                pattern       <= PATTERN_PRBS;
                                replica_quiet <= 1'b1;
                                relock        <= 1'b1;
                                scan_code     <= '0;
                                in_run        <= 1'b0;
                                set_dly('0);
                                phase         <= SCAN;
                            end
                            4'd4: begin
                                pattern        <= PATTERN_PRBS;
                                replica_quiet  <= 1'b0;
                                trim_low       <= rep;
                                trim_high      <= rep;
                                settled        <= '0;
                                guard_hits     <= '0;
                                pinned         <= '0;
                                // A guard past the end of the vos range is
                                // held at the end, which lowers it, so the
                                // trim can only trip early.
                                move_vos('0, 1'b0, $signed({3'b000, guard_steps}), 1'b1);
                                window(6'(SETTLE_STEP), 16'(TRIM_WORDS));
                                phase          <= TRIM;
                            end
                            4'd5: begin
                                pattern       <= PATTERN_QUIET;
                                replica_quiet <= 1'b1;
                                measure       <= 1'b0;
                                phase         <= QUIET;
                            end
                            4'd6: begin
                                pattern       <= PATTERN_PRBS;
                                replica_quiet <= 1'b0;
                                pk_we         <= 1'b1;
                                pk_out        <= 4'(MIDDLE_PK);
                                scan_code     <= '0;
                                in_run        <= 1'b0;
                                set_dly('0);
                                phase         <= SCAN;
                            end
                            STEP_SCAN_AGAIN: begin
                                pattern       <= PATTERN_PRBS;
                                replica_quiet <= 1'b0;
                                centre_even   <= vos_value(vos_even);
                                centre_odd    <= vos_value(vos_odd);
                                scan_code     <= '0;
                                in_run        <= 1'b0;
                                set_dly('0);
                                phase         <= SCAN;
                            end
                            4'd7: begin
                                home         <= dly;
                                again        <= 1'b0;
                                pk_index     <= '0;
                                best_pk      <= 4'(MIDDLE_PK);
                                best_score   <= '0;
                                best_height  <= '0;
                                best_offset  <= '0;
                                code_height  <= '0;
                                code_offset  <= '0;
                                code_over    <= 1'b0;
                                code_figure  <= '0;
                                guess_top    <= 8'd16;
                                guess_bottom <= 8'd16;
                                side         <= AT_CENTRE;
                                sides_found  <= 1'b0;
                                late_top     <= side_height;
                                late_bottom  <= side_height;
                                early_top    <= side_height;
                                early_bottom <= side_height;
                                across       <= 1'b0;
                                pk_we        <= 1'b1;
                                pk_out       <= '0;
                                centre_vos();
                                window(6'(SETTLE_STEP), eye_words);
                                phase        <= EYE_CENTRE;
                            end
                            4'd8: begin
                                home         <= dly;
                                across       <= 1'b1;
                                set_margin();
                                guess_top    <= 8'((best_height - 9'sd1) >>> 1);
                                guess_bottom <= 8'((best_height - 9'sd1) >>> 1);
                                window(6'(SETTLE_STEP), eye_words);
                                phase        <= EYE_CENTRE;
                            end
                            default: begin
                                pattern      <= PATTERN_MARKER;
                                align_search <= 1'b1;
                                measure      <= 1'b0;
                                phase        <= ALIGN;
                            end
                        endcase
                    end

                    // --------------------------------------------------------
                    // Step 2, slicer offsets
                    // --------------------------------------------------------
                    // Successive approximation on an offset-binary code. A
                    // window with more ones than zeros puts the toggle point
                    // above the trial threshold, so the trial bit is kept.
                    OFFSET: if (measured) begin
                        sar_even <= result_even;
                        sar_odd  <= result_odd;
                        if (sar_bit != 3'd0) begin
                            sar_bit <= sar_bit - 3'd1;
                            set_vos(offset_value(result_even | (7'd1 << (sar_bit - 3'd1))),
                                    offset_value(result_odd  | (7'd1 << (sar_bit - 3'd1))));
                            window(6'(SETTLE_CODE), offset_words);
                        end else if (result_even == 7'd0 || result_even == 7'd127 ||
                                     result_odd  == 7'd0 || result_odd  == 7'd127) begin
                            give_up(CAUSE_RANGE);
                        end else begin
                            set_vos(offset_value(result_even), offset_value(result_odd));
                            window(6'(SETTLE_CODE), offset_words);
                            phase <= OFFSET_LOW;
                        end
                    end

                    OFFSET_LOW: if (measured) begin
                        low_even <= sum_even;
                        low_odd  <= sum_odd;
                        set_vos(sar_above_even, sar_above_odd);
                        window(6'(SETTLE_CODE), offset_words);
                        phase <= OFFSET_HIGH;
                    end

                    OFFSET_HIGH: if (measured) begin
                        centre_even <= nearer_even ? sar_above_even : sar_value_even;
                        centre_odd  <= nearer_odd  ? sar_above_odd  : sar_value_odd;
                        centre_vos();
                        advance(next_step(step, leader));
                    end

                    // --------------------------------------------------------
                    // Steps 3, 6 and 12, phase scan from dly 0
                    // --------------------------------------------------------
                    // The first error-free run of MIN_RUN codes or more with
                    // errors on both sides is kept, in steps 6 and 12 only
                    // when its centre is also clean at the width margin. A
                    // run that starts at code 0 has no early edge and is
                    // passed over.
                    SCAN: if (measured) begin
                        if (!errored && !in_run) begin
                            in_run    <= 1'b1;
                            run_open  <= scan_code == '0;
                            run_start <= scan_code;
                        end
                        if (errored)
                            in_run <= 1'b0;
                        if (eye_found) begin
                            set_dly(run_middle);
                            if (step == 4'd3) begin
                                relock <= 1'b1;
                                window(6'(SETTLE_CODE), 16'd1);
                                phase  <= LOCK;
                            end else begin
                                home             <= run_middle;
                                dly_guess_bottom <= run_below;
                                dly_guess_top    <= run_above;
                                across           <= 1'b1;
                                set_margin();
                                window(6'(SETTLE_CODE), eye_words);
                                phase            <= EYE_CENTRE;
                            end
                        end else if (scan_last) begin
                            give_up(CAUSE_RANGE);
                        end else begin
                            scan_code <= scan_next;
                            set_dly(scan_next);
                            window(6'(SETTLE_CODE), window_words);
                        end
                    end

                    // --------------------------------------------------------
                    // Step 3, flywheel lock and echo lag
                    // --------------------------------------------------------
                    LOCK: begin
                        if (measured)
                            relock <= 1'b0;
                        if (!relock && locked) begin
                            lag_copy   <= flywheel;
                            lag_target <= tx_state;
                            lag_count  <= '0;
                            phase      <= LAG;
                        end
                    end

                    // Both states are taken in one cycle, and a copy of the
                    // received one is stepped a bit at a time until it meets
                    // the transmitted one.
                    LAG: begin
                        if (lag_copy == lag_target) begin
                            lag <= lag_count;
                            advance(next_step(step, leader));
                        end else if (lag_count == 7'd127) begin
                            give_up(CAUSE_CHECK);
                        end else begin
                            lag_copy  <= {lag_copy[5:0], lag_copy[6] ^ lag_copy[5]};
                            lag_count <= lag_count + 7'd1;
                        end
                    end

                    // --------------------------------------------------------
                    // Step 4, echo trim
                    // --------------------------------------------------------
                    // Sign-sign update from the even slicer, which agrees with
                    // our own data at the lag while the replica is too weak.
                    // The odd slicer sits guard_steps above its toggle point,
                    // at the largest allowed residual.
                    //
                    // Under that level no PRBS7 pattern fires the odd slicer
                    // on more than half its bits, and the patterns of negative
                    // residual hardly ever, so noise can make at most a
                    // quarter of the odd bits fire (128 of a window's 512,
                    // 2048 of a settled run's 8192), split at worst 64 to each
                    // own value. The far end sending fires about half of them,
                    // 128 on each own value in a window, and trips LIVE_TRIP
                    // at once. A residual over the guard when rep has settled
                    // trips RESIDUAL_TRIP. Each trip lies four standard
                    // deviations of its count or more from what a residual
                    // just under the guard gives.
                    TRIM: if (measured) begin
                        if (far_live) begin
                            give_up(CAUSE_GUARD);
                        end else if (rep_pushed && pinned == 4'(TRIM_PINNED - 1)) begin
                            give_up(rep[5] ? CAUSE_WEAK : CAUSE_STRONG);
                        end else if (trim_steady && settled == 5'(TRIM_SETTLED - 1)) begin
                            if (residual_trip) begin
                                give_up(CAUSE_GUARD);
                            end else begin
                                centre_vos();
                                advance(next_step(step, leader));
                            end
                        end else begin
                            pinned <= rep_pushed ? pinned + 4'd1 : '0;
                            if (trim_steady) begin
                                settled    <= settled + 5'd1;
                                guard_hits <= guard_total;
                                trim_low   <= span_low;
                                trim_high  <= span_high;
                            end else begin
                                settled    <= '0;
                                guard_hits <= '0;
                                trim_low   <= rep_next;
                                trim_high  <= rep_next;
                            end
                            rep_we  <= 1'b1;
                            rep_out <= rep_next;
                            window(6'(SETTLE_CODE), 16'(TRIM_WORDS));
                        end
                    end

                    // --------------------------------------------------------
                    // Step 5, quiet while the far end trims
                    // --------------------------------------------------------
                    QUIET: begin
                        if (far_slot > my_slot)
                            advance(next_step(step, leader));
                    end

                    // --------------------------------------------------------
                    // Steps 7 and 8, vertical eye scan
                    // --------------------------------------------------------
                    // Both thresholds move together from their centres, up
                    // until errors appear and then down, and stop at the ends
                    // of the vos range.
                    EYE_CENTRE: if (measured) begin
                        eye_closed <= errored;
                        eye_top    <= '0;
                        eye_bottom <= '0;
                        walk_first <= 1'b1;
                        if (errored) begin
                            finish_eye();
                        end else if (span_up != '0) begin
                            walk_point <= start_up;
                            probe(start_up, 1'b1, dly_start_up);
                            phase <= EYE_UP;
                        end else if (span_down != '0) begin
                            walk_point <= start_down;
                            probe(start_down, 1'b0, dly_start_down);
                            phase <= EYE_DOWN;
                        end else begin
                            finish_eye();
                        end
                    end

                    EYE_UP: if (measured) begin
                        walk_first <= 1'b0;
                        if (!walk_done) begin
                            walk_point  <= walk_next;
                            walk_rising <= !errored;
                            probe(walk_next, 1'b1, dly_next_up);
                        end else begin
                            eye_top <= walk_edge;
                            if (span_down != '0) begin
                                walk_first <= 1'b1;
                                walk_point <= start_down;
                                probe(start_down, 1'b0, dly_start_down);
                                phase <= EYE_DOWN;
                            end else begin
                                finish_eye();
                            end
                        end
                    end

                    EYE_DOWN: if (measured) begin
                        walk_first <= 1'b0;
                        if (!walk_done) begin
                            walk_point  <= walk_next;
                            walk_rising <= !errored;
                            probe(walk_next, 1'b0, dly_next_down);
                        end else begin
                            eye_bottom <= walk_edge;
                            finish_eye();
                        end
                    end

                    // Across: the centre of the eye in dly. Steps 6 and 12
                    // hand over with it, and step 8 goes on to the vertical
                    // eye.
                    //
                    // A short window can pass a few codes on the slow early
                    // edge of an eye, which then fail at the margin. The scan
                    // is taken up after that run rather than failing, so it
                    // still fails only when no eye shows both edges.
                    EYE_DONE: if (pause != '0) begin
                        pause <= pause - 2'd1;
                    end else if (across && !peak_step) begin
                        if (eye_closed && phase_scan && !scan_last) begin
                            scan_code <= scan_next;
                            set_dly(scan_next);
                            centre_vos();
                            window(6'(SETTLE_CODE), window_words);
                            phase     <= SCAN;
                        end else if (eye_closed) begin
                            give_up(CAUSE_RANGE);
                        end else begin
                            dly_guess_top    <= eye_top;
                            dly_guess_bottom <= eye_bottom;
                            set_dly(dly_eye_centre);
                            centre_vos();
                            if (phase_scan) begin
                                advance(next_step(step, leader));
                            end else begin
                                across <= 1'b0;
                                window(6'(SETTLE_CODE), eye_words);
                                phase  <= EYE_CENTRE;
                            end
                        end

                    // Step 7, side phases, found once at the first code over
                    // the range. A centre that fails at side_height can only be
                    // noise, because the vertical walk passed that height. The
                    // code then ranks lowest among those over, and the next
                    // code over tries again.
                    end else if (across) begin
                        across <= 1'b0;
                        if (eye_closed) begin
                            rank(code_over, '0, beat_closed, code_height, code_offset);
                        end else begin
                            sides_found <= 1'b1;
                            side_late   <= 7'(eye_top);
                            side_early  <= 7'(eye_bottom);
                            look(AT_LATE, dly_eye_top);
                        end

                    // Step 7, one code
                    // An eye inside the vos range is judged by its height at
                    // the phase centre. An eye over the range is judged by its
                    // heights at the side phases, the dly codes either side of
                    // the centre where the first such eye closes at half the
                    // reach. There the eye is inside the range, and its height
                    // follows its opening a vos step at a time. A width at a
                    // fixed height would move in whole dly codes, each worth
                    // more than ten vos steps of opening on the tt lane.
                    end else if (peak_step) begin
                        case (side)
                            AT_CENTRE: begin
                                if (!eye_closed) begin
                                    guess_top    <= eye_top;
                                    guess_bottom <= eye_bottom;
                                end
                                code_height <= eye_height;
                                code_offset <= eye_shift;
                                code_over   <= eye_over;
                                if (again) begin
                                    rescanned(9'(eye_height));
                                end else if (!eye_over) begin
                                    rank(1'b0, 9'(eye_height), beat_inside, eye_height, eye_shift);
                                end else if (sides_found) begin
                                    look(AT_LATE, dly_side_late);
                                end else begin
                                    across <= 1'b1;
                                    move_vos($signed({1'b0, side_height}), 1'b0,
                                             $signed({1'b0, side_height}), 1'b1);
                                    window(6'(SETTLE_CODE), eye_words);
                                    phase  <= EYE_CENTRE;
                                end
                            end
                            AT_LATE: begin
                                if (!eye_closed) begin
                                    late_top    <= eye_top;
                                    late_bottom <= eye_bottom;
                                end
                                code_figure <= 9'(eye_height);
                                look(AT_EARLY, dly_side_early);
                            end
                            default: begin
                                if (!eye_closed) begin
                                    early_top    <= eye_top;
                                    early_bottom <= eye_bottom;
                                end
                                if (again)
                                    rescanned(sides_figure);
                                else
                                    rank(code_over, sides_figure, beat_sides, code_height, code_offset);
                            end
                        endcase

                    end else if (eye_height < 9'(MIN_EYE_STEPS)) begin
                        give_up(CAUSE_CHECK);
                    end else begin
                        centre_even <= shifted_even;
                        centre_odd  <= shifted_odd;
                        centre_vos();
                        advance(next_step(step, leader));
                    end

                    // Step 7, second pass
                    // One scan a code cannot rank eyes that differ by about a
                    // vos step, so every code near the tallest is scanned
                    // PEAK_SCANS times more and ranked on the sum, the lowest
                    // code winning a tie. A code over the range keeps the
                    // height and offset of the first pass's best, because its
                    // centre is not scanned again and every such centre is
                    // the range itself.
                    PEAK_SELECT: if (pause != '0) begin
                        pause <= pause - 2'd1;
                    end else if (several && (!best_score[9] || sides_found)) begin
                        again    <= 1'b1;
                        best_sum <= '0;
                        scan_code_again(first_near);
                    end else begin
                        keep_peak(best_pk, best_offset);
                    end

                    PEAK_RANK: if (pause != '0) begin
                        pause <= pause - 2'd1;
                    end else begin
                        if (beat_sum) begin
                            best_pk  <= pk_index;
                            best_sum <= code_sum;
                            if (!best_score[9]) begin
                                best_height <= code_height;
                                best_offset <= code_offset;
                            end
                        end
                        if (more_near)
                            scan_code_again(next_near);
                        else if (beat_sum && !best_score[9])
                            keep_peak(pk_index, code_offset);
                        else
                            keep_peak(beat_sum ? pk_index : best_pk, best_offset);
                    end

                    // The kept eye must be open over the minimum height and
                    // clean over several PRBS7 periods at its centre.
                    PEAK_CHECK: if (measured) begin
                        if (errored || best_height < 9'(MIN_EYE_STEPS)) begin
                            give_up(CAUSE_CHECK);
                        end else begin
                            centre_even <= peak_even;
                            centre_odd  <= peak_odd;
                            advance(next_step(step, leader));
                        end
                    end

                    // --------------------------------------------------------
                    // Steps 9 and 13, word alignment
                    // --------------------------------------------------------
                    ALIGN: begin
                        if (align_locked)
                            advance(STEP_DONE);
                    end

                    // --------------------------------------------------------
                    // Mission
                    // --------------------------------------------------------
                    // The leader starts a re-centre on its timer or on the
                    // command, and the follower joins when it sees step 12.
                    MISSION: begin
                        if (leader ? recentre || timer_due : far_step == STEP_SCAN_AGAIN)
                            recentre_begin();
                    end

                    default: begin
                    end
                endcase
            end
        end
    end

endmodule
