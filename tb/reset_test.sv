// ============================================================================
// reset_test.sv  Link outputs after reset with only data unknown
// ============================================================================

`timescale 1ps / 1ps

module reset_test;

    localparam int LANES   = 16;
    localparam int OUTPUTS = 16 + 16 * LANES + LANES + LANES + 8 * LANES + LANES + LANES
                           + 8 * LANES + 6 * LANES + 4 * LANES + 7 * LANES + 7 * LANES
                           + 7 * LANES + 4 * LANES;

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

    wire  [OUTPUTS-1:0]  outputs = {rdata, rx_word, rx_valid, mission, tx_d, tx_quiet,
                                    replica_quiet, seg, rep, pk, dly, vos_even, vos_odd, sb_out};

    link_top dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // The clocks start after 5 ns, each lane's rclk at its own phase.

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
    // Inputs
    // ------------------------------------------------------------------------
    // Every input is unknown until reset. The bus controls and the sideband
    // are then idle, and only data stay unknown. Verilator has no unknown
    // value, so there the data change at random every word instead, from the
    // run's seed.

    initial begin
        #10000 rst_n = 1'b0;
        we    = 1'b0;
        re    = 1'b0;
        sb_in = '0;
        #40000 rst_n = 1'b1;
    end

`ifdef VERILATOR
    always @(posedge wclk) begin
        addr    <= 12'($urandom);
        wdata   <= 16'($urandom);
        for (int i = 0; i < LANES; i++)
            tx_word[16*i +: 16] <= 16'($urandom);
    end

    for (genvar i = 0; i < LANES; i++) begin : receive_data
        always @(posedge rclk[i])
            rx_d[8*i +: 8] <= 8'($urandom);
    end
`endif

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // Icarus counts the unknown output bits. Verilator prints the outputs,
    // which the bench compares over runs with different initial values.

    initial begin
        #250000;
`ifdef VERILATOR
        $display("outputs = %0h", outputs);
`else
        $display("unknown_outputs = %0d", $countbits(outputs, 1'bx, 1'bz));
`endif
        $finish;
    end

endmodule
