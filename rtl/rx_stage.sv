// ============================================================================
// rx_stage.sv  Receive 8:16 stage in rclk
// ============================================================================

module rx_stage (
    input  logic        rclk,
    input  logic        rrst_n,
    input  logic [7:0]  rx_d,
    output logic [15:0] word,
    output logic        write
);

    logic       phase;
    logic [7:0] lower;

    // The phase of the pairing is arbitrary after reset. It only moves the
    // word boundary by a byte, which the word aligner takes out.
    always_ff @(posedge rclk or negedge rrst_n) begin
        if (!rrst_n) begin
            phase <= 1'b0;
            write <= 1'b0;
        end else begin
            phase <= ~phase;
            write <= phase;
        end
    end

    always_ff @(posedge rclk) begin
        if (phase)
            word <= {rx_d, lower};
        else
            lower <= rx_d;
    end

endmodule
