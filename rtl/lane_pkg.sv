// ============================================================================
// lane_pkg.sv  PRBS7 word step and bit count
// ============================================================================

package lane_pkg;

    // x^7 + x^6 + 1, bit 0 of the word first in time. The state holds the
    // last seven bits, newest in bit 0. Each new bit is the XOR of the bits
    // seven and six before it, so six bits are formed at a time. Returns the
    // next state above the sixteen new bits.
    function automatic logic [22:0] prbs_advance(input logic [6:0] state);
        logic [22:0] stream;
        stream[6:0]   = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
        stream[12:7]  = stream[5:0]   ^ stream[6:1];
        stream[18:13] = stream[11:6]  ^ stream[12:7];
        stream[22:19] = stream[15:12] ^ stream[16:13];
        return {stream[16], stream[17], stream[18], stream[19], stream[20], stream[21], stream[22],
                stream[22:7]};
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] value);
        logic [15:0] pairs;
        logic [15:0] nibbles;
        pairs   = (value & 16'h5555) + ((value >> 1) & 16'h5555);
        nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
        return 5'(nibbles[3:0]) + 5'(nibbles[7:4]) + 5'(nibbles[11:8]) + 5'(nibbles[15:12]);
    endfunction

endpackage
