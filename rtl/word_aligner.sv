// ============================================================================
// word_aligner.sv  Marker search and 16-of-32 bit word select
// ============================================================================

module word_aligner (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] word,
    input  logic [15:0] marker,
    input  logic        search,
    output logic        locked,
    output logic        aligned_valid,
    output logic [15:0] aligned_word
);

    localparam int MATCHES = 4;

    logic [15:0] previous;
    logic [31:0] window;
    logic [15:0] hits;
    logic        hit;
    logic [3:0]  hit_offset;
    logic [3:0]  candidate;
    logic [2:0]  count;
    logic [3:0]  offset;

    // Bits are numbered in time order, so bit k of the window is bit k of
    // the previous word and bit 16 + k is bit k of the current one. The word
    // at offset k holds the last 16 - k bits of the previous word and the
    // first k bits of the current word.
    assign window = {word, previous};

    for (genvar k = 0; k < 16; k++) begin : offset_match
        assign hits[k] = window[k +: 16] == marker;
    end

    // Only one rotation of the marker can match, so the offset is encoded
    // from the hits directly. Noise that makes several hits gives a wrong
    // offset, which the run of equal matches rejects.
    assign hit        = hits != '0;
    assign hit_offset = {|(hits & 16'hFF00), |(hits & 16'hF0F0), |(hits & 16'hCCCC), |(hits & 16'hAAAA)};

    always_ff @(posedge clk) begin
        if (valid) begin
            previous     <= word;
            aligned_word <= window[{1'b0, offset} +: 16];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked        <= 1'b0;
            offset        <= '0;
            candidate     <= '0;
            count         <= '0;
            aligned_valid <= 1'b0;
        end else begin
            aligned_valid <= valid;

            // Marker search
            if (!search) begin
                count <= '0;
            end else if (valid && !locked) begin
                if (!hit) begin
                    count <= '0;
                end else if (count != '0 && hit_offset == candidate) begin
                    if (count == 3'(MATCHES - 1)) begin
                        locked <= 1'b1;
                        offset <= candidate;
                    end
                    count <= count + 3'd1;
                end else begin
                    candidate <= hit_offset;
                    count     <= 3'd1;
                end
            end
            if (!search)
                locked <= 1'b0;
        end
    end

endmodule
