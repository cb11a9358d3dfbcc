// ============================================================================
// reset_test.sv  Link outputs after reset with every input unknown
// ============================================================================

`timescale 1ps / 1ps

module reset_test;

    localparam int LANES = 16;

    logic                wclk;
    logic                tclk;
    logic [LANES-1:0]    rclk;
    logic                rst_n;
    logic [11:0]         addr;
    logic [15:0]         wdata;
    logic                we;
    logic                re;
    logic [16*LANES-1:0] tx_word;
    logic [8*LANES-1:0]  rx_d;
    logic [4*LANES-1:0]  sb_in;

    wire  [15:0]         rdata;
    wire  [16*LANES-1:0] rx_word;
    wire  [LANES-1:0]    rx_valid;
    wire  [LANES-1:0]    mission;
    wire  [8*LANES-1:0]  tx_d;
    wire  [LANES-1:0]    tx_quiet;
    wire  [LANES-1:0]    replica_quiet;
    wire  [8*LANES-1:0]  seg;
    wire  [6*LANES-1:0]  rep;
    wire  [4*LANES-1:0]  pk;
    wire  [7*LANES-1:0]  dly;
    wire  [7*LANES-1:0]  vos_even;
    wire  [7*LANES-1:0]  vos_odd;
    wire  [4*LANES-1:0]  sb_out;

    link_top dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // Every input starts unknown. The clocks start after 5 ns, each lane's
    // rclk at its own phase.

    initial begin
        #5000;
        wclk = 1'b0;
        forever #500 wclk = ~wclk;
    end

    initial begin
        #5000;
        tclk = 1'b0;
        forever #250 tclk = ~tclk;
    end

    for (genvar i = 0; i < LANES; i++) begin : receive_clock
        initial begin
            #(5000 + 13 * i);
            rclk[i] = 1'b0;
            forever #250 rclk[i] = ~rclk[i];
        end
    end

    // ------------------------------------------------------------------------
    // Reset and count
    // ------------------------------------------------------------------------

    function automatic int unknown_bits(input logic [255:0] value, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    initial begin
        int total;
        #10000 rst_n = 1'b0;
        #40000 rst_n = 1'b1;
        #200000;

        total = unknown_bits(256'(rdata), 16)
              + unknown_bits(rx_word, 16 * LANES)
              + unknown_bits(256'(rx_valid), LANES)
              + unknown_bits(256'(mission), LANES)
              + unknown_bits(256'(tx_d), 8 * LANES)
              + unknown_bits(256'(tx_quiet), LANES)
              + unknown_bits(256'(replica_quiet), LANES)
              + unknown_bits(256'(seg), 8 * LANES)
              + unknown_bits(256'(rep), 6 * LANES)
              + unknown_bits(256'(pk), 4 * LANES)
              + unknown_bits(256'(dly), 7 * LANES)
              + unknown_bits(256'(vos_even), 7 * LANES)
              + unknown_bits(256'(vos_odd), 7 * LANES)
              + unknown_bits(256'(sb_out), 4 * LANES);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
