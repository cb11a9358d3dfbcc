// ============================================================================
// prbs_gen.sv  PRBS7 generator, sixteen bits a word
// ============================================================================

module prbs_gen
    import lane_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word,
    output logic [6:0]  state
);

    logic [22:0] advanced;

    assign advanced = prbs_advance(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 7'h7F;
        else
            state <= advanced[22:16];
    end

    always_ff @(posedge clk)
        word <= advanced[15:0];

endmodule
