// ============================================================================
// word_fifo.sv  Eight-word FIFO from rclk to wclk
// ============================================================================

module word_fifo (
    input  logic        rclk,
    input  logic        rrst_n,
    input  logic [15:0] write_word,
    input  logic        write,
    input  logic        wclk,
    input  logic        wrst_n,
    output logic [15:0] read_word,
    output logic        read_valid,
    output logic        overflow,
    output logic        underflow
);

    localparam int START_FILL = 4;

    logic [15:0] storage [8];

    logic [3:0] write_binary;
    logic [3:0] write_gray;
    logic [3:0] next_write_gray;
    logic [7:0] write_slot;
    logic [3:0] read_gray_at_write;
    logic       full;
    logic [3:0] read_binary;
    logic [3:0] read_gray;
    logic [3:0] write_gray_at_read;
    logic [3:0] fill;
    logic       running;
    logic [3:0] overflow_trail;
    logic       overflow_seen;

    // ------------------------------------------------------------------------
    // Write side (rclk)
    // ------------------------------------------------------------------------

    synchroniser #(.WIDTH(4)) read_pointer_sync (
        .clk(rclk), .rst_n(rrst_n), .d(read_gray), .q(read_gray_at_write)
    );

    // Full is eight writes ahead, which in Gray code is the read pointer with
    // its top two bits inverted. Comparing the codes directly keeps the
    // Gray-to-binary chain off the 128 storage enables.
    assign full = write_gray == (read_gray_at_write ^ 4'b1100);

    // The slot is kept one-hot and the next Gray code ahead of time, so that
    // full only gates registered values at 2 GHz. next_write_gray is named so
    // that the SDC's crossing bound on crossing.write_gray* leaves it out.
    always_ff @(posedge rclk) begin
        for (int slot = 0; slot < 8; slot++) begin
            if (write && !full && write_slot[slot])
                storage[slot] <= write_word;
        end
    end

    // A write into a full FIFO is lost. It is held for four rclk cycles, two
    // words, so that the read side's synchroniser takes it at any phase.
    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            overflow_trail <= '0;
            overflow_seen  <= 1'b0;
        end else begin
            overflow_trail <= {overflow_trail[2:0], write && full};
            overflow_seen  <= overflow_trail != '0;
        end
    end

    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            write_binary    <= '0;
            write_gray      <= '0;
            next_write_gray <= binary_to_gray(4'd1);
            write_slot      <= 8'd1;
        end else if (write && !full) begin
            write_binary    <= write_binary + 4'd1;
            write_gray      <= next_write_gray;
            next_write_gray <= binary_to_gray(write_binary + 4'd2);
            write_slot      <= {write_slot[6:0], write_slot[7]};
        end
    end

    // ------------------------------------------------------------------------
    // Read side (wclk)
    // ------------------------------------------------------------------------

    synchroniser #(.WIDTH(4)) write_pointer_sync (
        .clk(wclk), .rst_n(wrst_n), .d(write_gray), .q(write_gray_at_read)
    );

    synchroniser #(.WIDTH(1)) overflow_sync (
        .clk(wclk), .rst_n(wrst_n), .d(overflow_seen), .q(overflow)
    );

    assign fill = gray_to_binary(write_gray_at_read) - read_binary;

    // Reading starts at half full, so that the mesochronous clocks can drift
    // either way by up to four words before the FIFO runs dry or overflows.
    // Running dry stops the reads until it is half full again, and is
    // flagged for a cycle.
    logic reading;

    assign reading = (running || fill >= 4'(START_FILL)) && fill != 4'd0;

    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            read_binary <= '0;
            read_gray   <= '0;
            running     <= 1'b0;
            read_valid  <= 1'b0;
            underflow   <= 1'b0;
        end else begin
            read_valid <= reading;
            underflow  <= running && fill == 4'd0;
            if (fill == 4'd0)
                running <= 1'b0;
            else if (fill >= 4'(START_FILL))
                running <= 1'b1;
            if (reading) begin
                read_binary <= read_binary + 4'd1;
                read_gray   <= binary_to_gray(read_binary + 4'd1);
            end
        end
    end

    always_ff @(posedge wclk) begin
        if (reading)
            read_word <= storage[read_binary[2:0]];
    end

    // ------------------------------------------------------------------------
    // Gray code
    // ------------------------------------------------------------------------

    function automatic logic [3:0] binary_to_gray(input logic [3:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] value);
        return {value[3], ^value[3:2], ^value[3:1], ^value[3:0]};
    endfunction

endmodule
