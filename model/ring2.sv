`timescale 1ns/1ps
`include "real_table.svh"

// phase in levels at each rising clock edge. Each period advances it by the base advance, the same-sample
// response to the pulse and the dither, and their spill from the period before. PH2 is the buffers' word of
// the state that holds the phase, the inverse of the nodes after crossing c flips node c mod STAGES from
// window 2 STAGES - 1, where the nodes read 0101010.
module ring2 #(
    parameter int STAGES = 7,
    parameter logic [64 * 2 * STAGES - 1:0] WIDTHS = {14{64'h3ff0000000000000}},
    parameter real ADVANCE = 3.0,          // levels a period
    parameter real PULSE_GAIN = 4.58,      // levels a period of pulse
    parameter real DITHER_STEP = 1.68,     // levels
    parameter real PULSE_SPILL = 0.0,      // levels a period of the previous pulse
    parameter real DITHER_SPILL = 0.0,     // levels for the previous dither bit
    parameter real PHASE_NOISE = 0.0,      // levels rms a period
    parameter int SEED = 2
) (
    input  logic                 clk,
    input  real                  pulse_share,
    input  logic                 dither_retimed,
    output logic [STAGES - 1:0]  word,
    output int                   state,
    output real                  phase
);

    localparam int LEVELS = 2 * STAGES;

    int seed = SEED;
    real boundary [0:LEVELS];
    logic [STAGES - 1:0] buffers [0:LEVELS - 1];
    real advance;
    real pulse_before;
    real dither_before;

    initial begin
        real total;
        logic [STAGES - 1:0] nodes;
        total = 0.0;
        for (int c = 0; c < LEVELS; c++)
            total += `REAL_AT(WIDTHS, c);
        boundary[0] = 0.0;
        for (int c = 0; c < LEVELS; c++)
            boundary[c + 1] = boundary[c] + `REAL_AT(WIDTHS, c) * LEVELS / total;
        nodes = '0;
        for (int i = 1; i < STAGES; i += 2)
            nodes[i] = 1'b1;
        for (int c = 0; c < LEVELS; c++) begin
            nodes[c % STAGES] = ~nodes[c % STAGES];
            buffers[c] = ~nodes;
        end
        phase = 0.5;
        advance = ADVANCE;
        pulse_before = 0.0;
        dither_before = 0.0;
        state = 0;
        word = buffers[0];
    end

    always @(posedge clk) begin
        real wrapped;
        int k;
        phase = phase + advance;
        wrapped = phase - LEVELS * $floor(phase / LEVELS);
        k = 0;
        while (k < LEVELS - 1 && wrapped >= boundary[k + 1])
            k++;
        state = k;
        word = buffers[k];
        #2;
        advance = ADVANCE + PULSE_GAIN * pulse_share + DITHER_STEP * dither_retimed
                + PULSE_SPILL * pulse_before + DITHER_SPILL * dither_before
                + PHASE_NOISE * $dist_normal(seed, 0, 1000000) * 1e-6;
        pulse_before = pulse_share;
        dither_before = dither_retimed;
    end

endmodule
