`timescale 1ns/1ps

// I_E for the pulse and I_D for the retimed dither; ring 2 sees the pulse as its share of a clock period
module dac #(
    parameter real CLOCK_RATE = 1e6
) (
    input  logic clk,
    input  logic dither,
    input  real  pulse_width,
    output logic dither_retimed,
    output real  pulse_share
);

    initial begin
        dither_retimed = 1'b0;
        pulse_share = 0.0;
    end

    always @(posedge clk) begin
        dither_retimed = dither;
        #1.5;
        pulse_share = pulse_width * CLOCK_RATE;
    end

endmodule
