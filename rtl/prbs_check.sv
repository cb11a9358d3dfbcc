// ============================================================================
// prbs_check.sv  Self-synchronising PRBS7 checker with flywheel
// ============================================================================

module prbs_check
    import lane_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] word,
    input  logic        invert,
    input  logic        relock,
    output logic        checked_valid,
    output logic [15:0] checked_word,
    output logic [4:0]  errors,
    output logic [15:0] predicted,
    output logic        locked,
    output logic [6:0]  flywheel
);

    localparam int LOCK_WORDS = 4;

    logic [15:9] sense;
    logic [6:0]  history;
    logic [15:0] expected;
    logic [15:0] parity;
    logic [15:0] invert_mask;
    logic [4:0]  mismatch_count;
    logic        word_clean;
    logic [2:0]  clean_words;
    logic [22:0] flywheel_next;

    // The check runs on the word as PRBS7, complemented when the sender
    // complements it. The word and the prediction leave in line polarity.
    assign sense = word[15:9] ^ {7{invert}};

    // Self-synchronising check
    // Each bit is compared with bits n-6 and n-7 of the received stream
    // itself. An all-zero stream passes that check, so a word that is all
    // zero or all one is counted as sixteen errors, which keeps a dead or
    // constant input from looking clean.
    //
    // Polarity enters once, after the XORs of line bits. Every mismatch bit
    // is its parity bit XOR invert, except bit 6, whose two sense bits cancel
    // invert and whose history bit already holds it. The lock test compares
    // the parity with that mask, which keeps it off the adder tree.
    assign expected       = {word[9:0], history[6:1]} ^ {word[8:0], history};
    assign parity         = word ^ expected;
    assign invert_mask    = {16{invert}} & 16'hFFBF;
    assign mismatch_count = (word == '0 || word == '1) ? 5'd16 : ones(parity ^ invert_mask);
    assign word_clean     = parity == invert_mask && word != '0 && word != '1;
    assign flywheel_next  = prbs_advance(flywheel);

    // Lock and its count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            checked_valid <= 1'b0;
            locked        <= 1'b0;
            clean_words   <= '0;
        end else begin
            checked_valid <= valid;
            if (relock) begin
                locked      <= 1'b0;
                clean_words <= '0;
            end
            if (valid && !(locked && !relock)) begin
                if (relock || !word_clean)
                    clean_words <= '0;
                else if (clean_words == 3'(LOCK_WORDS - 1))
                    locked <= 1'b1;
                else
                    clean_words <= clean_words + 3'd1;
            end
        end
    end

    // Words, counts and prediction
    // These are data of the valid word. The flywheel is loaded from the
    // words themselves on the way to lock, so it needs no start value either.
    always_ff @(posedge clk) begin
        if (valid) begin
            history      <= sense[15:9];
            checked_word <= word;
            errors       <= mismatch_count;
            if (locked && !relock) begin
                flywheel  <= flywheel_next[22:16];
                predicted <= flywheel_next[15:0] ^ {16{invert}};
            end else begin
                flywheel  <= {sense[9], sense[10], sense[11], sense[12], sense[13], sense[14], sense[15]};
                predicted <= word;
            end
        end
    end

endmodule
