`timescale 1ns/1ps
`include "real_table.svh"

// level k is the interval that holds ring 1's phase at the clock edge. The pulse starts at the edge and ends
// on the rising crossing two levels on from an even level and three from an odd one; the error chain adds its
// measured delay for each. PH1 is one-hot, bit k.
module errext #(
    parameter int STAGES = 7,
    parameter real CLOCK_RATE = 1e6,
    parameter logic [64 * 2 * STAGES - 1:0] WIDTHS = {14{64'h3ff0000000000000}},
    parameter real DELAY_EVEN = 0.0,   // seconds
    parameter real DELAY_ODD = 0.0
) (
    input  logic                     clk,
    input  real                      phase,
    input  real                      advance,
    output logic [2 * STAGES - 1:0]  word,
    output int                       level,
    output real                      pulse_width   // seconds
);

    localparam int LEVELS = 2 * STAGES;

    real boundary [0:2 * LEVELS];

    initial begin
        real total;
        total = 0.0;
        for (int c = 0; c < LEVELS; c++)
            total += `REAL_AT(WIDTHS, c);
        boundary[0] = 0.0;
        for (int c = 0; c < 2 * LEVELS; c++)
            boundary[c + 1] = boundary[c] + `REAL_AT(WIDTHS, c % LEVELS) * LEVELS / total;
        word = '0;
        level = 0;
        pulse_width = 0.0;
    end

    always @(posedge clk) begin
        real wrapped;
        int k;
        int ending;
        #1;
        wrapped = phase - LEVELS * $floor(phase / LEVELS);
        k = 0;
        while (k < LEVELS - 1 && wrapped >= boundary[k + 1])
            k++;
        ending = k + 2 + k % 2;
        level = k;
        word = (2 * STAGES)'(1) << k;
        pulse_width = (boundary[ending] - wrapped) / (advance * CLOCK_RATE) + (k % 2 ? DELAY_ODD : DELAY_EVEN);
    end

endmodule
