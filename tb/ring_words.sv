`timescale 1ns/1ps

// the IP's words for a ring-1 level and a ring-2 window
package ring_words;

    function automatic int modulo14(input int value);
        return ((value % 14) + 14) % 14;
    endfunction

    // window 13 has N = 0101010 and crossing c flips node c mod 7; the buffers invert
    function automatic logic [6:0] buffer_word(input int window);
        logic [6:0] nodes;
        nodes = 7'b0101010;
        for (int c = 0; c <= window; c++)
            nodes[c % 7] = ~nodes[c % 7];
        return ~nodes;
    endfunction

endpackage
