// ============================================================================
// prbs_check.sv  Self-synchronising PRBS7 checker with flywheel
// ============================================================================

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] word,
    input  logic        relock,
    output logic        checked_valid,
    output logic [15:0] checked_word,
    output logic [4:0]  errors,
    output logic [15:0] predicted,
    output logic        locked,
    output logic [6:0]  flywheel
);

    localparam int LOCK_WORDS = 4;

    logic [6:0]  history;
    logic [15:0] expected;
    logic [15:0] mismatch;
    logic [4:0]  mismatch_count;
    logic [2:0]  clean_words;
    logic [22:0] flywheel_next;

    // Self-synchronising check
    // Each bit is compared with bits n-6 and n-7 of the received stream
    // itself. An all-zero word passes that check, so it is counted as
    // sixteen errors to keep a dead or constant input from looking clean.
    always_comb begin
        logic [22:0] stream;
        stream = {word, history};
        for (int i = 0; i < 16; i++)
            expected[i] = stream[i + 1] ^ stream[i];
        mismatch = word ^ expected;
        mismatch_count = '0;
        for (int i = 0; i < 16; i++)
            mismatch_count = mismatch_count + 5'(mismatch[i]);
        if (word == '0)
            mismatch_count = 5'd16;
    end

    // Flywheel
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

    assign flywheel_next = advance(flywheel);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history       <= '0;
            checked_valid <= 1'b0;
            checked_word  <= '0;
            errors        <= '0;
            predicted     <= '0;
            locked        <= 1'b0;
            clean_words   <= '0;
            flywheel      <= 7'h7F;
        end else begin
            checked_valid <= valid;
            if (relock) begin
                locked      <= 1'b0;
                clean_words <= '0;
            end
            if (valid) begin
                history      <= word[15:9];
                checked_word <= word;
                errors       <= mismatch_count;
                if (locked && !relock) begin
                    predicted <= flywheel_next[15:0];
                    flywheel  <= flywheel_next[22:16];
                end else begin
                    predicted <= word;
                    flywheel  <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
                    if (relock || mismatch_count != '0)
                        clean_words <= '0;
                    else if (clean_words == 3'(LOCK_WORDS - 1))
                        locked <= 1'b1;
                    else
                        clean_words <= clean_words + 3'd1;
                end
            end
        end
    end

endmodule
