// ============================================================================
// prbs_gen.sv  PRBS7 generator, sixteen bits a word
// ============================================================================

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word,
    output logic [6:0]  state
);

    // x^7 + x^6 + 1, bit 0 of the word first in time
    function automatic logic [22:0] advance(input logic [6:0] seed);
        logic [6:0]  register;
        logic [15:0] bits;
        register = seed;
        for (int i = 0; i < 16; i++) begin
            bits[i]  = register[6] ^ register[5];
            register = {register[5:0], bits[i]};
        end
        return {register, bits};
    endfunction

    logic [22:0] next;

    assign next = advance(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7F;
            word  <= '0;
        end else begin
            state <= next[22:16];
            word  <= next[15:0];
        end
    end

endmodule
