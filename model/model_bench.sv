`timescale 1ns/1ps

// the run folder's parameters.svh sets every measured input and the schedule
module model_bench;

    `include "parameters.svh"

    localparam real PERIOD_NS = 1e9 / CLOCK_RATE;
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  iin = 0.0;
    logic dither;
    logic [13:0] ph1;
    logic [6:0] ph2;
    logic signed [15:0] code;
    logic ovr;

    thirlo_model #(
        .STAGES(STAGES), .CLOCK_RATE(CLOCK_RATE), .TUNING_POINTS(TUNING_POINTS),
        .TUNING_INPUT(TUNING_INPUT), .TUNING_ADVANCE(TUNING_ADVANCE), .RING1_WIDTHS(RING1_WIDTHS),
        .RING1_NOISE(RING1_NOISE), .DELAY_EVEN(DELAY_EVEN), .DELAY_ODD(DELAY_ODD),
        .RING2_WIDTHS(RING2_WIDTHS), .RING2_ADVANCE(RING2_ADVANCE), .PULSE_GAIN(PULSE_GAIN),
        .DITHER_STEP(DITHER_STEP), .PULSE_SPILL(PULSE_SPILL), .DITHER_SPILL(DITHER_SPILL),
        .RING2_NOISE(RING2_NOISE), .SEED(SEED)
    ) dut_model (
        .iin(iin), .clk(clk), .fast(FAST != 0), .dither(dither), .ph1(ph1), .ph2(ph2)
    );

    thirlo_logic dut (
        .clk(clk), .rst_n(rst_n), .ph1(ph1), .ph2(ph2), .code(code), .ovr(ovr), .dither(dither)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // input held over each period at its value mid-period; the period from rising edge n starts at n
    int edge_count = 0;
    always @(posedge clk) begin
        edge_count++;
        iin = DC_INPUT + TONE_AMPLITUDE * $sin(2.0 * PI * TONE_CYCLES * (edge_count - 0.5) / RECORD);
    end

    int codes;
    int gains;
    int convergence;
    int first_stage;
    int samples = 0;
    bit log_first_stage = $test$plusargs("first_stage");

    always @(posedge clk) begin
        #3;
        if (log_first_stage)
            $fwrite(first_stage, "%0d %.9e\n", dut_model.level, dut_model.pulse_width);
    end

    initial begin
        if (log_first_stage) begin
            first_stage = $fopen("first_stage.txt", "w");
            if (first_stage == 0)
                $fatal(1, "cannot open first_stage.txt");
        end
        codes = $fopen("codes.txt", "w");
        gains = $fopen("gain.txt", "w");
        convergence = $fopen("convergence.txt", "w");
        if (codes == 0 || gains == 0 || convergence == 0)
            $fatal(1, "cannot open the output files");
        repeat (RESET_PERIODS) @(negedge clk);
        rst_n = 1'b1;
        while (samples < CALIBRATION + RECORD) begin
            @(negedge clk);
            #1;
            samples++;
            // the calibration's pulse gain as its inverse, q20, every 256 samples
            if (samples % 256 == 0 && samples <= CALIBRATION)
                $fwrite(convergence, "%0d %0d\n", samples, dut.gain_inverse);
            if (samples == CALIBRATION)
                $fwrite(gains, "%0d\n", dut.gain_pulse);
            if (samples > CALIBRATION)
                $fwrite(codes, "%0d %0d %0d\n", code, ovr, dither);
        end
        $fclose(codes);
        $fclose(gains);
        $fclose(convergence);
        if (log_first_stage)
            $fclose(first_stage);
        $display("model run done, %0d samples", samples);
        $finish;
    end

endmodule
