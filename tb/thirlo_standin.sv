`timescale 1ns/1ps

// behavioural stand-in for the IP, with the real-number model's ports. Ring 1 advances
// ADVANCE_ZERO + ADVANCE_SPAN iin / full scale levels a clock period, and ring 2 ADVANCE_RING2
// levels, GAIN_PULSE for each clock period of pulse and GAIN_DITHER while the retimed dither is
// high. Both rings hold their advance a sample in either mode; the words follow CLKA by DELAY.
module thirlo_standin
    import ring_words::*;
#(
    parameter real ADVANCE_ZERO = 7.0,
    parameter real ADVANCE_SPAN = 2.3,
    parameter real ADVANCE_RING2 = 3.0,
    parameter real GAIN_PULSE = 4.0,
    parameter real GAIN_DITHER = 1.51,
    parameter real PHASE1_START = 3.3,
    parameter real PHASE2_START = 0.2,
    parameter real DELAY = 3.0,
    // two adjacent windows are both open this close to a boundary, in levels
    parameter real OVERLAP = 0.05,
    // phase noise, levels rms: white on ring 1's sampled phase and a random walk a sample on ring 2's. Without it
    // the rings repeat patterns of levels that bias the pulse-gain correlation. A random walk on ring 1, as its
    // jitter is, would reach the code unshaped and hide the filter's in-band error.
    parameter real PHASE_NOISE = 0.005,
    parameter int NOISE_SEED = 7
) (
    input  real         iin,
    input  logic        clk,
    input  logic        fast,
    input  logic        dither,
    output logic [13:0] ph1,
    output logic [6:0]  ph2
);

    int  noise_seed = NOISE_SEED;
    real phase1 = PHASE1_START;
    real sampled;
    real phase2 = PHASE2_START;
    real rate1 = 0.0;          // ring 1 levels a ns
    real rate2 = 0.0;          // ring 2 levels a ns, pulse and dither included
    real period = 1000.0;
    real full_scale = 1.0e-6;
    real last_edge = 0.0;
    real fraction;
    real width;
    real pulse;
    int  level;
    bit  started = 0;
    logic [13:0] word;



    initial begin
        ph1 = 'x;
        ph2 = 'x;
    end

    always @(posedge clk) begin
        if (started) begin
            phase1 += rate1 * ($realtime - last_edge);
            phase2 += rate2 * ($realtime - last_edge) + PHASE_NOISE * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        end
        started = 1;
        last_edge = $realtime;

        sampled = phase1 + PHASE_NOISE * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        level = $floor(sampled);
        fraction = sampled - level;
        word = 14'(1) << modulo14(level);
        if (fraction < OVERLAP)
            word |= 14'(1) << modulo14(level - 1);
        if (fraction > 1.0 - OVERLAP) begin
            word |= 14'(1) << modulo14(level + 1);
            level++;
            fraction -= 1.0;
        end
        ph1 <= #(DELAY) word;
        ph2 <= #(DELAY) buffer_word(modulo14($floor(phase2)));

        period = fast === 1'b1 ? 250.0 : 1000.0;
        full_scale = fast === 1'b1 ? 4.0e-6 : 1.0e-6;
        rate1 = (ADVANCE_ZERO + ADVANCE_SPAN * iin / full_scale) / period;
        // the pulse ends on the rising crossing two or three levels after the sampled one
        width = (modulo14(level) % 2 ? 3.0 : 2.0) - fraction;
        pulse = width / rate1;
        rate2 = (ADVANCE_RING2 + GAIN_PULSE * pulse / period + GAIN_DITHER * (dither === 1'b1)) / period;
    end

endmodule
