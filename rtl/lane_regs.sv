// ============================================================================
// lane_regs.sv  Register block of one lane
// ============================================================================

module lane_regs (
    input  logic        clk,
    input  logic        rst_n,

    // Bus
    input  logic [7:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,

    // Control and lengths
    output logic        start,
    output logic        leader,
    output logic        quiet,
    output logic        prbs,
    output logic        recentre,
    output logic [4:0]  interval,
    output logic [3:0]  timeout_scale,
    output logic [3:0]  window_scale,
    output logic [5:0]  guard_steps,

    // Results
    input  logic [3:0]  state,
    input  logic [7:0]  fail,
    input  logic [15:0] errors,
    input  logic [6:0]  lag,
    input  logic [15:0] recentres,
    input  logic        fifo_overflow,
    input  logic        fifo_underflow,

    // Codes, written by training or by the bus
    output logic [7:0]  seg,
    output logic [5:0]  rep,
    output logic [3:0]  pk,
    output logic [6:0]  dly,
    output logic [6:0]  vos_even,
    output logic [6:0]  vos_odd,
    input  logic        rep_we,
    input  logic [5:0]  rep_in,
    input  logic        pk_we,
    input  logic [3:0]  pk_in,
    input  logic        dly_we,
    input  logic [6:0]  dly_in,
    input  logic        vos_even_we,
    input  logic [6:0]  vos_even_in,
    input  logic        vos_odd_we,
    input  logic [6:0]  vos_odd_in
);

    // ------------------------------------------------------------------------
    // Offsets
    // ------------------------------------------------------------------------

    localparam logic [7:0] CTRL     = 8'h00;
    localparam logic [7:0] STATUS   = 8'h02;
    localparam logic [7:0] SEG      = 8'h04;
    localparam logic [7:0] REP      = 8'h06;
    localparam logic [7:0] PK       = 8'h08;
    localparam logic [7:0] DLY      = 8'h0A;
    localparam logic [7:0] VOS_EVEN = 8'h0C;
    localparam logic [7:0] VOS_ODD  = 8'h0E;
    localparam logic [7:0] ERRORS   = 8'h10;
    localparam logic [7:0] LAG      = 8'h12;
    localparam logic [7:0] SCALE    = 8'h14;
    localparam logic [7:0] GUARD    = 8'h16;
    localparam logic [7:0] INTERVAL = 8'h18;
    localparam logic [7:0] COUNT    = 8'h1A;

    // Sticky FIFO bits of status
    localparam int OVERFLOW  = 12;
    localparam int UNDERFLOW = 13;

    logic overflowed;
    logic underflowed;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    // A bus write wins over a training write in the same cycle, and either
    // one replaces the code, so a code written after training stays in use.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start         <= 1'b0;
            leader        <= 1'b0;
            quiet         <= 1'b0;
            prbs          <= 1'b0;
            recentre      <= 1'b0;
            interval      <= 5'd20;
            seg           <= 8'hFF;
            rep           <= 6'd32;
            pk            <= 4'd8;
            dly           <= 7'd64;
            vos_even      <= '0;
            vos_odd       <= '0;
            timeout_scale <= 4'd4;
            window_scale  <= 4'd4;
            guard_steps   <= 6'd18;
        end else begin
            start    <= 1'b0;
            recentre <= 1'b0;

            if (rep_we)      rep      <= rep_in;
            if (pk_we)       pk       <= pk_in;
            if (dly_we)      dly      <= dly_in;
            if (vos_even_we) vos_even <= vos_even_in;
            if (vos_odd_we)  vos_odd  <= vos_odd_in;

            if (we) begin
                case (addr)
                    CTRL: begin
                        start    <= wdata[0];
                        leader   <= wdata[1];
                        quiet    <= wdata[2];
                        prbs     <= wdata[3];
                        recentre <= wdata[4];
                    end
                    SEG:      seg      <= wdata[7:0];
                    REP:      rep      <= wdata[5:0];
                    PK:       pk       <= wdata[3:0];
                    DLY:      dly      <= wdata[6:0];
                    VOS_EVEN: vos_even <= wdata[6:0];
                    VOS_ODD:  vos_odd  <= wdata[6:0];
                    SCALE: begin
                        timeout_scale <= wdata[3:0];
                        window_scale  <= wdata[7:4];
                    end
                    GUARD:    guard_steps <= wdata[5:0];
                    INTERVAL: interval    <= wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // The FIFO's bits are set by its flags and cleared by writing 1, and a
    // flag wins over a clear in the same cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            overflowed  <= 1'b0;
            underflowed <= 1'b0;
        end else begin
            overflowed  <= fifo_overflow  || (overflowed  && !(we && addr == STATUS && wdata[OVERFLOW]));
            underflowed <= fifo_underflow || (underflowed && !(we && addr == STATUS && wdata[UNDERFLOW]));
        end
    end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else if (re) begin
            case (addr)
                CTRL:     rdata <= {12'd0, prbs, quiet, leader, 1'b0};
                STATUS:   rdata <= {2'd0, underflowed, overflowed, fail, state};
                SEG:      rdata <= {8'd0, seg};
                REP:      rdata <= {10'd0, rep};
                PK:       rdata <= {12'd0, pk};
                DLY:      rdata <= {9'd0, dly};
                VOS_EVEN: rdata <= {9'd0, vos_even};
                VOS_ODD:  rdata <= {9'd0, vos_odd};
                ERRORS:   rdata <= errors;
                LAG:      rdata <= {9'd0, lag};
                SCALE:    rdata <= {8'd0, window_scale, timeout_scale};
                GUARD:    rdata <= {10'd0, guard_steps};
                INTERVAL: rdata <= {11'd0, interval};
                COUNT:    rdata <= recentres;
                default:  rdata <= '0;
            endcase
        end
    end

endmodule
