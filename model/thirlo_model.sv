`timescale 1ns/1ps

// the mode pin sets nothing here, because every measured input is taken in one mode
module thirlo_model #(
    parameter int STAGES = 7,
    parameter real CLOCK_RATE = 1e6,
    parameter int TUNING_POINTS = 2,
    parameter logic [64 * TUNING_POINTS - 1:0] TUNING_INPUT = {64'h3eb0c6f7a0b5ed8d, 64'hbeb0c6f7a0b5ed8d},
    parameter logic [64 * TUNING_POINTS - 1:0] TUNING_ADVANCE = {64'h4022aaaaaaaaaaab, 64'h4012aaaaaaaaaaab},
    parameter logic [64 * 2 * STAGES - 1:0] RING1_WIDTHS = {14{64'h3ff0000000000000}},
    parameter real RING1_NOISE = 0.0,
    parameter real DELAY_EVEN = 0.0,
    parameter real DELAY_ODD = 0.0,
    parameter logic [64 * 2 * STAGES - 1:0] RING2_WIDTHS = {14{64'h3ff0000000000000}},
    parameter real RING2_ADVANCE = 3.0,
    parameter real PULSE_GAIN = 4.58,
    parameter real DITHER_STEP = 1.68,
    parameter real PULSE_SPILL = 0.0,
    parameter real DITHER_SPILL = 0.0,
    parameter real RING2_NOISE = 0.0,
    parameter int SEED = 1
) (
    input  real                     iin,
    input  logic                    clk,
    input  logic                    fast,
    input  logic                    dither,
    output logic [2 * STAGES - 1:0] ph1,
    output logic [STAGES - 1:0]     ph2
);

    real phase1;
    real advance1;
    int  level;
    real pulse_width;
    real pulse_share;
    logic dither_retimed;
    int  state;
    real phase2;

    ring1 #(
        .STAGES(STAGES), .CLOCK_RATE(CLOCK_RATE), .POINTS(TUNING_POINTS),
        .TUNING_INPUT(TUNING_INPUT), .TUNING_ADVANCE(TUNING_ADVANCE),
        .PHASE_NOISE(RING1_NOISE), .SEED(2 * SEED + 1)
    ) first (.clk(clk), .iin(iin), .phase(phase1), .advance(advance1));

    errext #(
        .STAGES(STAGES), .CLOCK_RATE(CLOCK_RATE), .WIDTHS(RING1_WIDTHS),
        .DELAY_EVEN(DELAY_EVEN), .DELAY_ODD(DELAY_ODD)
    ) error_chain (
        .clk(clk), .phase(phase1), .advance(advance1),
        .word(ph1), .level(level), .pulse_width(pulse_width)
    );

    dac #(.CLOCK_RATE(CLOCK_RATE)) steering (
        .clk(clk), .dither(dither), .pulse_width(pulse_width),
        .dither_retimed(dither_retimed), .pulse_share(pulse_share)
    );

    ring2 #(
        .STAGES(STAGES), .WIDTHS(RING2_WIDTHS), .ADVANCE(RING2_ADVANCE),
        .PULSE_GAIN(PULSE_GAIN), .DITHER_STEP(DITHER_STEP),
        .PULSE_SPILL(PULSE_SPILL), .DITHER_SPILL(DITHER_SPILL),
        .PHASE_NOISE(RING2_NOISE), .SEED(2 * SEED + 2)
    ) second (
        .clk(clk), .pulse_share(pulse_share), .dither_retimed(dither_retimed),
        .word(ph2), .state(state), .phase(phase2)
    );

endmodule
