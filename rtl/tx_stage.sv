// ============================================================================
// tx_stage.sv  Transmit 16:8 stage from wclk to tclk
// ============================================================================

module tx_stage (
    input  logic        wclk,
    input  logic        wrst_n,
    input  logic        tclk,
    input  logic        trst_n,
    input  logic [15:0] word,
    output logic [7:0]  tx_d
);

    logic [15:0] held;
    logic        toggle;
    logic        seen;
    logic [7:0]  upper;

    // Word side
    always_ff @(posedge wclk or negedge wrst_n) begin
        if (!wrst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    always_ff @(posedge wclk)
        held <= word;

    // Byte side
    // tclk runs at twice wclk from the same source. The tclk edge between two
    // wclk edges sees the new toggle a full tclk period after it is launched,
    // and loads the low byte there. The edge that coincides with wclk sends
    // the high byte. The bytes carry no reset, because the slice keeps the
    // driver quiet until training sends.
    always_ff @(posedge tclk or negedge trst_n) begin
        if (!trst_n)
            seen <= 1'b0;
        else
            seen <= toggle;
    end

    always_ff @(posedge tclk) begin
        if (seen != toggle) begin
            tx_d  <= held[7:0];
            upper <= held[15:8];
        end else begin
            tx_d  <= upper;
        end
    end

endmodule
