// ============================================================================
// lane_ctrl.sv  Controller of one lane
// ============================================================================

module lane_ctrl (
    input  logic        wclk,
    input  logic        tclk,
    input  logic        rclk,
    input  logic        rst_n,

    // Register bus, decoded for this lane
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,

    // Mission words
    input  logic [15:0] tx_word,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    output logic        mission,

    // Slice
    output logic [7:0]  tx_d,
    input  logic [7:0]  rx_d,
    output logic        tx_quiet,
    output logic        replica_quiet,
    output logic [7:0]  seg,
    output logic [5:0]  rep,
    output logic [3:0]  pk,
    output logic [6:0]  dly,
    output logic [6:0]  vos_even,
    output logic [6:0]  vos_odd,

    // Sideband
    output logic [3:0]  sb_out,
    input  logic [3:0]  sb_in
);

    // Its 16 rotations all differ, in 8 bits or more, and so do those of its
    // complement
    localparam logic [15:0] MARKER = 16'hF928;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    logic wrst_n;
    logic trst_n;
    logic rrst_n;

    reset_sync word_reset (.clk(wclk), .rst_n(rst_n), .rst_n_sync(wrst_n));
    reset_sync tx_reset   (.clk(tclk), .rst_n(rst_n), .rst_n_sync(trst_n));
    reset_sync rx_reset   (.clk(rclk), .rst_n(rst_n), .rst_n_sync(rrst_n));

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic        start;
    logic        leader;
    logic        quiet;
    logic        prbs;
    logic        recentre;
    logic [4:0]  interval;
    logic [15:0] recentres;
    logic [3:0]  timeout_scale;
    logic [3:0]  window_scale;
    logic [5:0]  guard_steps;
    logic [3:0]  state;
    logic [7:0]  fail;
    logic        fifo_overflow;
    logic        fifo_underflow;
    logic [15:0] errors;
    logic [6:0]  lag;
    logic        rep_we;
    logic [5:0]  rep_in;
    logic        pk_we;
    logic [3:0]  pk_in;
    logic        dly_we;
    logic [6:0]  dly_in;
    logic        vos_even_we;
    logic [6:0]  vos_even_in;
    logic        vos_odd_we;
    logic [6:0]  vos_odd_in;

    lane_regs registers (
        .clk(wclk), .rst_n(wrst_n),
        .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .re(reg_re), .rdata(reg_rdata),
        .start, .leader, .quiet, .prbs, .recentre, .interval,
        .timeout_scale, .window_scale, .guard_steps,
        .state, .fail, .errors, .lag, .recentres, .fifo_overflow, .fifo_underflow,
        .seg, .rep, .pk, .dly, .vos_even, .vos_odd,
        .rep_we, .rep_in, .pk_we, .pk_in, .dly_we, .dly_in,
        .vos_even_we, .vos_even_in, .vos_odd_we, .vos_odd_in
    );

    // ------------------------------------------------------------------------
    // Sideband
    // ------------------------------------------------------------------------
    // The four bits cross together and may arrive a cycle apart, so a code is
    // taken only once it has read the same in two cycles running.

    logic [3:0] sb_synced;
    logic [3:0] sb_previous;
    logic [3:0] far_step;

    synchroniser #(.WIDTH(4)) sideband_sync (
        .clk(wclk), .rst_n(wrst_n), .d(sb_in), .q(sb_synced)
    );

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            sb_previous <= '0;
            far_step    <= '0;
        end else begin
            sb_previous <= sb_synced;
            if (sb_synced == sb_previous)
                far_step <= sb_synced;
        end
    end

    // ------------------------------------------------------------------------
    // Transmit
    // ------------------------------------------------------------------------

    logic [15:0] prbs_word;
    logic [6:0]  tx_state;
    logic [1:0]  pattern;
    logic        training_replica_quiet;
    logic [15:0] word_out;
    logic [15:0] own_sign;
    logic [15:0] far_sign;

    // The follower sends PRBS7 and the marker complemented. A checker set for
    // the far end's polarity then fails on our own echo, which is PRBS7 too,
    // so a dead far end can never pass for an eye.
    assign own_sign = {16{!leader}};
    assign far_sign = {16{leader}};

    prbs_gen generator (.clk(wclk), .rst_n(wrst_n), .word(prbs_word), .state(tx_state));

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            tx_quiet      <= 1'b1;
            replica_quiet <= 1'b1;
        end else begin
            tx_quiet      <= quiet || pattern == 2'd0;
            replica_quiet <= quiet || pattern == 2'd0 || training_replica_quiet;
        end
    end

    always_ff @(posedge wclk) begin
        case (pattern)
            2'd1:    word_out <= prbs_word ^ own_sign;
            2'd2:    word_out <= MARKER ^ own_sign;
            2'd3:    word_out <= prbs ? prbs_word ^ own_sign : tx_word;
            default: word_out <= '0;
        endcase
    end

    tx_stage transmit (
        .wclk(wclk), .wrst_n(wrst_n), .tclk(tclk), .trst_n(trst_n),
        .word(word_out), .tx_d(tx_d)
    );

    // ------------------------------------------------------------------------
    // Receive
    // ------------------------------------------------------------------------

    logic [15:0] rclk_word;
    logic        rclk_write;
    logic [15:0] fifo_word;
    logic        fifo_valid;
    logic        relock;
    logic        checked_valid;
    logic [15:0] checked_word;
    logic [4:0]  checked_errors;
    logic [15:0] predicted;
    logic        locked;
    logic [6:0]  flywheel;
    logic        align_search;
    logic        align_locked;
    logic        aligned_valid;
    logic [15:0] aligned_word;
    logic        own_check;

    rx_stage receive (
        .rclk(rclk), .rrst_n(rrst_n), .rx_d(rx_d), .word(rclk_word), .write(rclk_write)
    );

    word_fifo crossing (
        .rclk(rclk), .rrst_n(rrst_n), .write_word(rclk_word), .write(rclk_write),
        .wclk(wclk), .wrst_n(wrst_n), .read_word(fifo_word), .read_valid(fifo_valid),
        .overflow(fifo_overflow), .underflow(fifo_underflow)
    );

    // The checker's polarity is registered, so it follows own_check a cycle
    // late. The first window of a step settles 32 words, which covers that.
    logic check_invert;

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n)
            check_invert <= 1'b0;
        else
            check_invert <= own_check ? !leader : leader;
    end

    prbs_check check (
        .clk(wclk), .rst_n(wrst_n), .valid(fifo_valid), .word(fifo_word),
        .invert(check_invert), .relock(relock),
        .checked_valid(checked_valid), .checked_word(checked_word), .errors(checked_errors),
        .predicted(predicted), .locked(locked), .flywheel(flywheel)
    );

    // The far end's marker is held in flops, because leader fans out to every
    // word bit and its buffer tree alone took 270 ps at the slow corner.
    logic [15:0] far_marker;

    always_ff @(posedge wclk)
        far_marker <= MARKER ^ far_sign;

    word_aligner aligner (
        .clk(wclk), .rst_n(wrst_n), .valid(fifo_valid), .word(fifo_word), .marker(far_marker),
        .search(align_search), .locked(align_locked),
        .aligned_valid(aligned_valid), .aligned_word(aligned_word)
    );

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------

    train_seq sequencer (
        .clk(wclk), .rst_n(wrst_n),
        .start, .leader, .recentre, .interval, .timeout_scale, .window_scale, .guard_steps,
        .far_step, .sb_out,
        .word_valid(checked_valid), .word(checked_word), .predicted,
        .errors(checked_errors), .locked, .flywheel, .tx_state, .align_locked,
        .fifo_overflow, .fifo_underflow,
        .rep, .dly, .vos_even, .vos_odd,
        .rep_we, .rep_out(rep_in), .pk_we, .pk_out(pk_in), .dly_we, .dly_out(dly_in),
        .vos_even_we, .vos_even_out(vos_even_in), .vos_odd_we, .vos_odd_out(vos_odd_in),
        .state, .fail, .lag, .recentres,
        .pattern, .replica_quiet(training_replica_quiet), .own_check, .relock, .align_search
    );

    // ------------------------------------------------------------------------
    // Mission
    // ------------------------------------------------------------------------

    // Each entry to mission mode waits out the far end's last marker words,
    // which are still in the lane for a few words after the handshake,
    // before words are passed on or counted. The error count restarts at
    // every entry to mission mode, a re-centre's too.

    localparam int SETTLE_WORDS = 31;

    logic       settled;
    logic       counting;
    logic       recentring;
    logic [4:0] mission_age;

    assign mission    = state == 4'd11;
    assign recentring = state == 4'd12 || state == 4'd13;
    assign settled    = mission && mission_age == 5'(SETTLE_WORDS);
    assign counting   = settled && prbs;

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            rx_word     <= '0;
            rx_valid    <= 1'b0;
            errors      <= '0;
            mission_age <= '0;
        end else begin
            rx_valid <= aligned_valid && settled;
            if (aligned_valid && settled)
                rx_word <= aligned_word;
            if (!mission)
                mission_age <= '0;
            else if (mission_age != 5'(SETTLE_WORDS))
                mission_age <= mission_age + 5'd1;
            if (!prbs || !(mission || recentring))
                errors <= '0;
            else if (counting && checked_valid && errors != 16'hFFFF)
                errors <= (errors > 16'hFFFF - 16'(checked_errors)) ? 16'hFFFF
                                                                   : errors + 16'(checked_errors);
        end
    end

endmodule
