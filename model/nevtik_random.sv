// Nevtik seeded random draws
`timescale 1ns/1ps

package nevtik_random;

    // Draw from xorshift64*, which keeps the draws the same in every simulator
    function automatic real uniform(inout longint unsigned state);
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

endpackage
