// ============================================================================
// bench_top.sv  Two lane controllers, ours and the far end's
// ============================================================================

`timescale 1ps / 1ps

module bench_top;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // The ends share no clock source in the lane, so the far end runs 100 ps
    // behind ours. The lane model is stepped on our tclk falling edges and
    // its decisions reach each rclk at least 70 ps later.

    localparam int TCLK_HALF  = 250;
    localparam int FAR_SHIFT  = 100;
    localparam int NEAR_RCLK  = 320;
    localparam int FAR_RCLK   = 420;

    logic near_wclk = 1'b0;
    logic near_tclk = 1'b0;
    logic near_rclk = 1'b0;
    logic far_wclk  = 1'b0;
    logic far_tclk  = 1'b0;
    logic far_rclk  = 1'b0;

    initial forever #(2 * TCLK_HALF) near_wclk = ~near_wclk;
    initial forever #TCLK_HALF near_tclk = ~near_tclk;

    // The bench can stop our rclk or run it fast, which makes our FIFO run
    // dry or overflow
    localparam int FAST_HALF = 200;

    logic near_rclk_stop = 1'b0;
    logic near_rclk_fast = 1'b0;

    initial begin
        #NEAR_RCLK;
        forever begin
            if (near_rclk_fast)
                #FAST_HALF;
            else
                #TCLK_HALF;
            if (!near_rclk_stop)
                near_rclk = ~near_rclk;
        end
    end

    initial begin
        #FAR_SHIFT;
        forever #(2 * TCLK_HALF) far_wclk = ~far_wclk;
    end
    initial begin
        #FAR_SHIFT;
        forever #TCLK_HALF far_tclk = ~far_tclk;
    end
    initial begin
        #FAR_RCLK;
        forever #TCLK_HALF far_rclk = ~far_rclk;
    end

    // ------------------------------------------------------------------------
    // Bench inputs, driven from cocotb
    // ------------------------------------------------------------------------

    logic        near_rst_n  = 1'b0;
    logic        far_rst_n   = 1'b0;
    logic [11:0] near_addr   = '0;
    logic [15:0] near_wdata  = '0;
    logic        near_we     = 1'b0;
    logic        near_re     = 1'b0;
    logic [11:0] far_addr    = '0;
    logic [15:0] far_wdata   = '0;
    logic        far_we      = 1'b0;
    logic        far_re      = 1'b0;
    logic [15:0] rx_pair     = '0;
    logic [15:0] rx_next     = '0;
    wire  [7:0]  near_rx_d   = rx_pair[7:0];
    wire  [7:0]  far_rx_d    = rx_pair[15:8];

    // ------------------------------------------------------------------------
    // Ends
    // ------------------------------------------------------------------------

    wire  [15:0] near_rdata;
    wire  [15:0] far_rdata;
    wire  [15:0] near_rx_word;
    wire  [15:0] far_rx_word;
    wire         near_rx_valid;
    wire         far_rx_valid;
    wire         near_mission;
    wire         far_mission;
    wire  [3:0]  near_sb_out;
    wire  [3:0]  far_sb_out;
    logic [15:0] near_tx_word = 16'hACE1;
    logic [15:0] far_tx_word  = 16'hACE1;

    // Slice side of each end as one vector:
    // {tx_d, quiet, replica_quiet, seg, rep, pk, dly, vos_even, vos_odd}
    wire  [48:0] near_slice;
    wire  [48:0] far_slice;
    wire  [97:0] slices = {far_slice, near_slice};

    // Lane model, a word at a time
    // The model is stepped for two tclk cycles at each falling edge of our
    // wclk, which is also a tclk falling edge. It reads the slices of the
    // cycle before, held here at our tclk rising edge, and of this cycle. It
    // writes the decisions of the cycle before to rx_pair at once and those
    // of this cycle to rx_next, which follows at the next tclk falling edge.
    // The lane is then one tclk cycle longer than it would be stepped every
    // cycle.
    logic [97:0] slices_before = '0;

    always @(posedge near_tclk) slices_before <= slices;
    always @(posedge near_wclk) rx_pair <= rx_next;

    lane_ctrl near (
        .wclk(near_wclk), .tclk(near_tclk), .rclk(near_rclk), .rst_n(near_rst_n),
        .reg_addr(near_addr[7:0]), .reg_wdata(near_wdata), .reg_we(near_we), .reg_re(near_re),
        .reg_rdata(near_rdata),
        .tx_word(near_tx_word), .rx_word(near_rx_word), .rx_valid(near_rx_valid),
        .mission(near_mission),
        .tx_d(near_slice[48:41]), .rx_d(near_rx_d),
        .tx_quiet(near_slice[40]), .replica_quiet(near_slice[39]),
        .seg(near_slice[38:31]), .rep(near_slice[30:25]), .pk(near_slice[24:21]),
        .dly(near_slice[20:14]), .vos_even(near_slice[13:7]), .vos_odd(near_slice[6:0]),
        .sb_out(near_sb_out), .sb_in(far_sb_out)
    );

    lane_ctrl far (
        .wclk(far_wclk), .tclk(far_tclk), .rclk(far_rclk), .rst_n(far_rst_n),
        .reg_addr(far_addr[7:0]), .reg_wdata(far_wdata), .reg_we(far_we), .reg_re(far_re),
        .reg_rdata(far_rdata),
        .tx_word(far_tx_word), .rx_word(far_rx_word), .rx_valid(far_rx_valid),
        .mission(far_mission),
        .tx_d(far_slice[48:41]), .rx_d(far_rx_d),
        .tx_quiet(far_slice[40]), .replica_quiet(far_slice[39]),
        .seg(far_slice[38:31]), .rep(far_slice[30:25]), .pk(far_slice[24:21]),
        .dly(far_slice[20:14]), .vos_even(far_slice[13:7]), .vos_odd(far_slice[6:0]),
        .sb_out(far_sb_out), .sb_in(near_sb_out)
    );

    // ------------------------------------------------------------------------
    // Mission words
    // ------------------------------------------------------------------------
    // A 16-bit Galois LFSR never repeats a word within 65535 words, so every
    // received word must be the successor of the one before it.

    function automatic logic [15:0] successor(input logic [15:0] value);
        return value[0] ? (value >> 1) ^ 16'hB400 : value >> 1;
    endfunction

    always @(posedge near_wclk) near_tx_word <= successor(near_tx_word);
    always @(posedge far_wclk)  far_tx_word  <= successor(far_tx_word);

    // ------------------------------------------------------------------------
    // Training on a live far end
    // ------------------------------------------------------------------------
    // An end counts a window of steps 2 to 4 only while the other end's
    // driver has been quiet for QUIET_WORDS words, which covers the lane's
    // latency. A flag stays set once that is broken, until the bench clears it.

    localparam int QUIET_WORDS = 8;

    logic near_live   = 1'b0;
    logic far_live    = 1'b0;
    int   near_silent = 0;
    int   far_silent  = 0;

    function automatic logic trimming(input logic measuring, input logic [5:0] settle,
                                      input logic [3:0] step);
        return measuring && settle == '0 && (step == 4'd2 || step == 4'd3 || step == 4'd4);
    endfunction

    always @(posedge near_wclk) begin
        far_silent <= far_slice[40] ? far_silent + 1 : 0;
        if (trimming(near.sequencer.measuring, near.sequencer.settle_left, near.sequencer.step)
            && far_silent < QUIET_WORDS)
            near_live <= 1'b1;
    end

    always @(posedge far_wclk) begin
        near_silent <= near_slice[40] ? near_silent + 1 : 0;
        if (trimming(far.sequencer.measuring, far.sequencer.settle_left, far.sequencer.step)
            && near_silent < QUIET_WORDS)
            far_live <= 1'b1;
    end

endmodule
