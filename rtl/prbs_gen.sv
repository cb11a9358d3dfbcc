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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7F;
            word  <= '0;
        end else begin
            {state, word} <= prbs_advance(state);
        end
    end

endmodule
