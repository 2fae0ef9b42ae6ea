`timescale 1ns/1ps
`include "real_table.svh"

// phase in levels at each rising clock edge. The input is held over each period, and the advance a period
// follows the measured tuning curve, linear between its points and beyond its ends. White frequency noise
// enters as a random step of the phase each period.
module ring1 #(
    parameter int STAGES = 7,
    parameter real CLOCK_RATE = 1e6,
    parameter int POINTS = 2,
    parameter logic [64 * POINTS - 1:0] TUNING_INPUT = {64'h3eb0c6f7a0b5ed8d, 64'hbeb0c6f7a0b5ed8d},
    parameter logic [64 * POINTS - 1:0] TUNING_ADVANCE = {64'h4022aaaaaaaaaaab, 64'h4012aaaaaaaaaaab},
    parameter real PHASE_NOISE = 0.0,   // levels rms a period
    parameter int SEED = 1
) (
    input  logic clk,
    input  real  iin,
    output real  phase,
    output real  advance
);

    int seed = SEED;

    function automatic real tuning(input real current);
        int k;
        real slope;
        k = 0;
        while (k < POINTS - 2 && current > `REAL_AT(TUNING_INPUT, k + 1))
            k++;
        slope = (`REAL_AT(TUNING_ADVANCE, k + 1) - `REAL_AT(TUNING_ADVANCE, k))
              / (`REAL_AT(TUNING_INPUT, k + 1) - `REAL_AT(TUNING_INPUT, k));
        return `REAL_AT(TUNING_ADVANCE, k) + slope * (current - `REAL_AT(TUNING_INPUT, k));
    endfunction

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    initial begin
        phase = 0.0;
        advance = tuning(0.0);
    end

    always @(posedge clk) begin
        phase = phase + advance;
        advance = tuning(iin) + PHASE_NOISE * normal();
    end

endmodule
