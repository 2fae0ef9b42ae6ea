`timescale 1ns/1ps

// reset is asynchronous, active low; every register runs on the falling
// clock edge because PH1 and PH2 change a few ns after the rising edge
module thirlo_logic #(
    // starting values of the calibration, ring-2 levels in q10
    parameter int GAIN_PULSE = 4691,      // pulse gain a clock period of pulse
    parameter int GAIN_DITHER = 1720,     // g_d
    parameter int ADVANCE_RING2 = 3144,   // a2
    parameter logic [14:0] SEED = 15'h2b47,
    // y(n) needs e1(n - 1), whose smoothed a1 reaches back to d1(n - 3); d1(1) compares the first level
    // with the reset value, so y is valid from sample 5, which output_next holds before falling edge 8
    parameter int SKIP = 7,
    parameter int OFFSET_HALF = 8,        // triangular window of 2 OFFSET_HALF - 1 samples, a power of two
    // the loops adapt from CALIBRATION_START to CALIBRATION_END falling edges after reset, then a 16-edge
    // division gives gain_pulse, final at edge CALIBRATION_END + 17
    parameter int CALIBRATION_START = 64,
    parameter int CALIBRATION_END = 65536 - 32
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [13:0]        ph1,
    input  logic [6:0]         ph2,
    output logic signed [15:0] code,
    output logic               ovr,
    output logic               dither
);

    localparam int FRACTION = 10;
    localparam int INVERSE_FRACTION = 20;
    localparam int OFFSET_SHIFT = 2 * $clog2(OFFSET_HALF);
    localparam int OFFSET_WIDTH = 18 + OFFSET_SHIFT;
    localparam int COUNT_READY = SKIP + 2 * OFFSET_HALF - 1;
    localparam int COUNT_WIDTH = $clog2(COUNT_READY + 1);
    localparam int WEIGHT_WIDTH = $clog2(OFFSET_HALF) + 1;
    localparam logic signed [OFFSET_WIDTH:0] OFFSET_ROUNDING = 1 << (OFFSET_SHIFT - 1);
    localparam longint GAIN_INVERSE_RESET =
        ((64'd1 << (INVERSE_FRACTION + FRACTION)) + GAIN_PULSE / 2) / GAIN_PULSE;
    // loop registers carry extra fraction bits below the values they give
    localparam int EXTRA = 16;
    localparam int STEP_FIRST = $clog2(CALIBRATION_START);
    localparam int STEP_LAST = 15;
    localparam int AVERAGE_SHIFT = 3;

    if (OFFSET_HALF < 2 || (OFFSET_HALF & (OFFSET_HALF - 1)) != 0)
        $error("OFFSET_HALF must be a power of two");

    // one-hot level; two adjacent bits give the later level
    // returns {valid, index}
    function automatic logic [5:0] level_index(input logic [13:0] word);
        level_index = 6'd0;
        for (int k = 13; k >= 0; k--) begin
            if (word[k] && !word[(k + 1) % 14])
                level_index = {1'b1, 5'(k)};
        end
    endfunction

    // ring-2 state; window 13 has N = 0101010 and crossing c flips node c mod 7
    function automatic logic [5:0] state_index(input logic [6:0] buffers);
        logic [6:0] nodes;
        nodes = 7'b0101010;
        state_index = 6'd0;
        for (int c = 0; c < 14; c++) begin
            nodes[c % 7] = ~nodes[c % 7];
            if (nodes == ~buffers)
                state_index = {1'b1, 5'(c)};
        end
    endfunction

    function automatic logic [3:0] modulo_difference(input logic [4:0] current, input logic [4:0] earlier);
        logic signed [5:0] difference;
        difference = $signed({1'b0, current}) - $signed({1'b0, earlier});
        if (difference < 0)
            difference = difference + 6'sd14;
        return difference[3:0];
    endfunction

    // sampling registers
    logic [13:0] ph1_sample;
    logic [6:0]  ph2_sample;

    // decoded samples
    logic [4:0]  level;
    logic [4:0]  level_previous;
    logic [4:0]  state;
    logic [3:0]  advance1;
    logic [3:0]  advance1_delay1;
    logic [3:0]  advance1_delay2;
    logic [3:0]  advance1_delay3;
    logic [3:0]  advance2;
    logic        dither_acting;
    logic        bad;
    logic        bad_previous;
    logic        ring2_bad;
    logic [1:0]  dither_history;

    // calibration
    logic signed [15+EXTRA:0] gain_dither_fine;
    logic signed [15+EXTRA:0] advance_ring2_fine;
    logic signed [15+EXTRA:0] spill_fine;
    logic [20+EXTRA:0]        gain_inverse_fine;
    logic signed [15:0]       gain_dither;
    logic signed [15:0]       advance_ring2;
    logic signed [15:0]       spill;
    logic [20:0]              gain_inverse;
    logic [15:0]              gain_pulse;
    logic [16:0]              edge_count;
    logic                     calibrating;
    logic [3:0]               step;
    logic [5:1]               three_history;
    logic signed [15:0]       width_previous;

    // reciprocal of the final pulse gain, one quotient bit an edge
    logic [4:0]  divide_count;
    logic [20:0] remainder;

    assign gain_dither = gain_dither_fine[15+EXTRA:EXTRA];
    assign advance_ring2 = advance_ring2_fine[15+EXTRA:EXTRA];
    assign spill = spill_fine[15+EXTRA:EXTRA];
    assign gain_inverse = gain_inverse_fine[20+EXTRA:EXTRA];

    // noise cancellation
    logic signed [15:0] error_estimate;

    // offset
    logic [COUNT_WIDTH-1:0]         sample_count;
    logic signed [OFFSET_WIDTH-1:0] offset_sum;

    // dither
    logic [14:0] lfsr;

    logic [4:0] level_next;
    logic       level_valid;
    logic [4:0] state_next;
    logic       state_valid;
    logic [3:0] advance1_next;
    logic [3:0] advance2_next;

    always_comb begin
        {level_valid, level_next} = level_index(ph1_sample);
        {state_valid, state_next} = state_index(ph2_sample);
        if (!level_valid)
            level_next = level;
        if (!state_valid)
            state_next = state;
        advance1_next = modulo_difference(level_next, level);
        advance2_next = modulo_difference(state_next, state);
    end

    // after falling edge n the decoded registers hold sample n - 1. The newest d2
    // carries the pulse of sample n - 2 and the dither retimed at edge n - 2, so
    // e1(n-2) = c_k - (d2 - a2 - g_d R) a1 / (rho g_d) and the output for sample
    // n - 2 is d1(n-2) + e1(n-2) - e1(n-3), registered at edge n + 1
    logic [5:0]         advance1_smoothed;
    logic signed [17:0] residue;
    logic signed [21:0] residue_scaled;
    logic signed [37:0] product;
    logic signed [24:0] width_raw;
    logic signed [26:0] spill_product;
    logic signed [24:0] width_wide;
    logic signed [15:0] width_next;
    logic signed [15:0] error_next;
    logic signed [17:0] output_highpass;
    logic signed [17:0] highpass_delay1;
    logic signed [17:0] highpass_delay2;
    logic signed [17:0] highpass_delay3;
    logic signed [20:0] output_filtered;
    logic signed [3:0]  three_filtered;
    logic signed [3:0]  three_filtered_previous;
    logic signed [17:0] error_centred;
    logic signed [17:0] pulse_update;
    logic signed [17:0] spill_update;
    logic signed [17:0] dither_update;
    logic               error_in_range;
    logic signed [17+AVERAGE_SHIFT:0] output_average;
    logic signed [17:0] output_next;
    logic               offset_ready;
    logic               offset_window;
    logic [COUNT_WIDTH-1:0]  window_index;
    logic [WEIGHT_WIDTH-1:0] offset_weight;
    logic signed [17:0] offset;
    logic signed [18:0] code_next;

    always_comb begin
        advance1_smoothed = 6'(advance1) + 6'(advance1_delay1)
                          + 6'(advance1_delay2) + 6'(advance1_delay3);
        if (advance1_smoothed < 6'd8)
            advance1_smoothed = 6'd8;
        else if (advance1_smoothed > 6'd48)
            advance1_smoothed = 6'd48;

        residue = $signed({4'd0, advance2, 10'd0}) - 18'(advance_ring2)
                - (dither_acting ? 18'(gain_dither) : 18'sd0);
        // q10 residue times q2 advance times q20 inverse, back to q10; the pulse before this one
        // spills into the newest d2 and is taken out with the spill estimate
        // the inverse and the spill enter the products with 15 and 11 bits, 0.03% and 0.001 of a level
        residue_scaled = 22'(16'(residue)) * $signed({16'd0, advance1_smoothed});
        product = 38'(residue_scaled) * $signed({23'd0, gain_inverse[20:6]});
        width_raw = 25'((product + (38'sd1 <<< 15)) >>> 16);
        spill_product = 27'(11'(spill)) * 27'(width_previous);
        width_wide = width_raw - 25'((spill_product + 27'sd512) >>> 10);
        if (width_wide > 25'sd32767)
            width_next = 16'sd32767;
        else if (width_wide < -25'sd32768)
            width_next = -16'sd32768;
        else
            width_next = 16'(width_wide);
        error_next = (level_previous[0] ? 16'sd3072 : 16'sd2048) - width_next;

        output_next = $signed({4'd0, advance1_delay1, 10'd0}) + 18'(error_next)
                    - 18'(error_estimate);

        // correlator inputs. A pulse gain error leaks the width's first difference into the output,
        // and the known 2 or 3 level part of the width is the regressor. The signal is taken out by an
        // average of the output itself, because the smoothed d1 carries e1 and biases the correlation.
        // The dither and a2 loops keep e1 uncorrelated with the dither and centred.
        output_highpass = output_next - 18'(output_average >>> AVERAGE_SHIFT);
        // both sides pass (1 + z^-1)^3, which weights the band below the second difference of ring 2's
        // quantization and took the estimate's spread from 2.3% to 0.9% in a 65,536-sample record
        output_filtered = 21'(output_highpass) + 21'(highpass_delay1) * 3
                        + 21'(highpass_delay2) * 3 + 21'(highpass_delay3);
        three_filtered = 4'(level_previous[0]) + 4'(three_history[1]) * 2
                       - 4'(three_history[3]) * 2 - 4'(three_history[4]);
        three_filtered_previous = 4'(three_history[1]) + 4'(three_history[2]) * 2
                                - 4'(three_history[4]) * 2 - 4'(three_history[5]);
        error_centred = 18'(error_next) - 18'sd512;
        pulse_update = 18'((25'(three_filtered) * 25'(output_filtered)) >>> 3);
        spill_update = 18'((25'(three_filtered_previous) * 25'(output_filtered)) >>> 3);
        dither_update = dither_acting ? error_centred : -error_centred;
        // an e1 estimate this far outside its level means aliased words, which must not steer the loops;
        // ring 2's quantization alone moves it by up to about a level
        error_in_range = error_next > -16'sd2048 && error_next < 16'sd3072;

        // weights 1, 2, .. OFFSET_HALF, .. 2, 1 sum to OFFSET_HALF squared. The window holds samples
        // SKIP - 2 to SKIP + 2 OFFSET_HALF - 4, and CODE starts with the next one after falling edge
        // SKIP + 2 OFFSET_HALF
        offset_ready = sample_count == COUNT_WIDTH'(COUNT_READY);
        offset_window = sample_count >= COUNT_WIDTH'(SKIP) && !offset_ready;
        window_index = sample_count - COUNT_WIDTH'(SKIP);
        if (window_index < COUNT_WIDTH'(OFFSET_HALF))
            offset_weight = WEIGHT_WIDTH'(window_index + 1'b1);
        else
            offset_weight = WEIGHT_WIDTH'(COUNT_WIDTH'(2 * OFFSET_HALF - 1) - window_index);
        offset = 18'((OFFSET_ROUNDING + offset_sum) >>> OFFSET_SHIFT);
        code_next = 19'(output_next) - 19'(offset);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph1_sample <= '0;
            ph2_sample <= '0;
            level <= '0;
            level_previous <= '0;
            state <= '0;
            advance1 <= '0;
            advance1_delay1 <= '0;
            advance1_delay2 <= '0;
            advance1_delay3 <= '0;
            advance2 <= '0;
            dither_acting <= 1'b0;
            bad <= 1'b0;
            ring2_bad <= 1'b0;
            bad_previous <= 1'b0;
            dither_history <= '0;
            error_estimate <= '0;
            width_previous <= '0;
            output_average <= '0;
            three_history <= '0;
            highpass_delay1 <= '0;
            highpass_delay2 <= '0;
            highpass_delay3 <= '0;
            lfsr <= SEED;
            dither <= 1'b0;
            code <= '0;
            ovr <= 1'b0;
        end else begin
            ph1_sample <= ph1;
            ph2_sample <= ph2;

            // x^15 + x^14 + 1
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
            dither <= lfsr[14];
            dither_history <= {dither_history[0], dither};

            level <= level_next;
            level_previous <= level;
            state <= state_next;
            advance1 <= advance1_next;
            advance1_delay1 <= advance1;
            advance1_delay2 <= advance1_delay1;
            advance1_delay3 <= advance1_delay2;
            advance2 <= advance2_next;
            // launched three falling edges ago, retimed on CLKA, acting over the newest d2
            dither_acting <= dither_history[1];
            bad <= !level_valid || advance1_next < 4'd2 || advance1_next > 4'd12;
            // ring 2 aliases outside the same window, and its words would mislead the calibration
            ring2_bad <= !state_valid || advance2_next < 4'd2 || advance2_next > 4'd12;
            bad_previous <= bad;

            error_estimate <= error_next;
            width_previous <= width_next;
            output_average <= output_average + (21'(output_next) - (output_average >>> AVERAGE_SHIFT));
            three_history <= {three_history[4:1], level_previous[0]};
            highpass_delay1 <= output_highpass;
            highpass_delay2 <= highpass_delay1;
            highpass_delay3 <= highpass_delay2;


            if (!offset_ready)
                code <= '0;
            else if (code_next > 19'sd32767)
                code <= 16'sd32767;
            else if (code_next < -19'sd32768)
                code <= -16'sd32768;
            else
                code <= 16'(code_next);
            ovr <= bad_previous;
        end
    end

    // step size 2^-step halves each time the calibration's age doubles
    always_comb begin
        step = 4'(STEP_FIRST);
        for (int k = STEP_FIRST; k <= STEP_LAST; k++)
            if (edge_count >= 17'(1 << k))
                step = 4'(k);
    end

    // the offset and calibration registers run on a clock that stops once both are final. The enable
    // is held while the clock is low, so the gated clock has no glitch.
    logic setup_enable;
    logic setup_enable_held;
    logic setup_clock;

    assign setup_enable = edge_count != 17'(CALIBRATION_END + 17);

    always_latch
        if (clk)
            setup_enable_held <= setup_enable;

    assign setup_clock = clk | !setup_enable_held;

    always_ff @(negedge setup_clock or negedge rst_n) begin
        if (!rst_n) begin
            sample_count <= '0;
            offset_sum <= '0;
            edge_count <= '0;
            calibrating <= 1'b0;
            gain_dither_fine <= (32'(GAIN_DITHER) <<< EXTRA);
            advance_ring2_fine <= (32'(ADVANCE_RING2) <<< EXTRA);
            spill_fine <= '0;
            gain_inverse_fine <= (37'(GAIN_INVERSE_RESET) << EXTRA);
            gain_pulse <= 16'(GAIN_PULSE);
            divide_count <= '0;
            remainder <= '0;
        end else begin
            if (!offset_ready)
                sample_count <= sample_count + 1'b1;
            if (offset_window)
                offset_sum <= offset_sum + output_next * $signed({1'b0, offset_weight});

            edge_count <= edge_count + 1'b1;
            calibrating <= edge_count >= 17'(CALIBRATION_START - 1) && edge_count < 17'(CALIBRATION_END - 1);
            if (calibrating && !bad && !bad_previous && !ring2_bad && error_in_range) begin
                gain_inverse_fine <= 37'($signed({1'b0, gain_inverse_fine})
                                   + (38'(pulse_update) <<< (EXTRA + 9 - 32'(step))));
                spill_fine <= spill_fine - 32'(38'(spill_update) <<< (EXTRA + 1 - 32'(step)));
                gain_dither_fine <= gain_dither_fine - 32'(38'(dither_update) <<< (EXTRA - 32'(step)));
                advance_ring2_fine <= advance_ring2_fine - 32'(38'(error_centred) <<< (EXTRA - 32'(step)));
            end
            // 2^30 / gain_inverse: the quotient is under 2^16, so the remainder starts at 2^14
            if (edge_count == 17'(CALIBRATION_END)) begin
                divide_count <= 5'd16;
                remainder <= 21'(1 << 14);
                gain_pulse <= '0;
            end else if (divide_count != 0) begin
                divide_count <= divide_count - 1'b1;
                if ({remainder, 1'b0} >= {1'b0, gain_inverse}) begin
                    remainder <= 21'({remainder, 1'b0} - {1'b0, gain_inverse});
                    gain_pulse <= {gain_pulse[14:0], 1'b1};
                end else begin
                    remainder <= {remainder[19:0], 1'b0};
                    gain_pulse <= {gain_pulse[14:0], 1'b0};
                end
            end
        end
    end

endmodule
