// ============================================================================
// link_top.sv  Sixteen lane controllers and the register decode
// ============================================================================

module link_top #(
    parameter int LANES = 16
) (
    input  logic                 wclk,
    input  logic                 tclk,
    input  logic [LANES-1:0]     rclk,
    input  logic                 rst_n,

    // Register bus
    input  logic [11:0]          addr,
    input  logic [15:0]          wdata,
    input  logic                 we,
    input  logic                 re,
    output logic [15:0]          rdata,

    // Mission words, lane i in bits 16i+15:16i
    input  logic [16*LANES-1:0]  tx_word,
    output logic [16*LANES-1:0]  rx_word,
    output logic [LANES-1:0]     rx_valid,
    output logic [LANES-1:0]     mission,

    // Slices
    output logic [8*LANES-1:0]   tx_d,
    input  logic [8*LANES-1:0]   rx_d,
    output logic [LANES-1:0]     tx_quiet,
    output logic [LANES-1:0]     replica_quiet,
    output logic [8*LANES-1:0]   seg,
    output logic [6*LANES-1:0]   rep,
    output logic [4*LANES-1:0]   pk,
    output logic [7*LANES-1:0]   dly,
    output logic [7*LANES-1:0]   vos_even,
    output logic [7*LANES-1:0]   vos_odd,

    // Sidebands
    output logic [4*LANES-1:0]   sb_out,
    input  logic [4*LANES-1:0]   sb_in
);

    logic [15:0] lane_rdata [LANES];
    logic [3:0]  read_lane;
    logic        wrst_n;

    reset_sync bus_reset (.clk(wclk), .rst_n(rst_n), .rst_n_sync(wrst_n));

    // Read data come from the lane that was addressed a cycle earlier
    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n)
            read_lane <= '0;
        else if (re)
            read_lane <= addr[11:8];
    end

    assign rdata = lane_rdata[read_lane];

    for (genvar i = 0; i < LANES; i++) begin : lane
        lane_ctrl controller (
            .wclk(wclk), .tclk(tclk), .rclk(rclk[i]), .rst_n(rst_n),
            .reg_addr(addr[7:0]), .reg_wdata(wdata),
            .reg_we(we && addr[11:8] == 4'(i)), .reg_re(re && addr[11:8] == 4'(i)),
            .reg_rdata(lane_rdata[i]),
            .tx_word(tx_word[16*i +: 16]), .rx_word(rx_word[16*i +: 16]),
            .rx_valid(rx_valid[i]), .mission(mission[i]),
            .tx_d(tx_d[8*i +: 8]), .rx_d(rx_d[8*i +: 8]),
            .tx_quiet(tx_quiet[i]), .replica_quiet(replica_quiet[i]),
            .seg(seg[8*i +: 8]), .rep(rep[6*i +: 6]), .pk(pk[4*i +: 4]), .dly(dly[7*i +: 7]),
            .vos_even(vos_even[7*i +: 7]), .vos_odd(vos_odd[7*i +: 7]),
            .sb_out(sb_out[4*i +: 4]), .sb_in(sb_in[4*i +: 4])
        );
    end

endmodule
