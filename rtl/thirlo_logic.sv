`timescale 1ns/1ps

// reset is asynchronous, active low; every register runs on the falling
// clock edge because PH1 and PH2 change a few ns after the rising edge
module thirlo_logic #(
    parameter int RHO = 2793,             // pulse to dither step ratio, q10
    parameter int GAIN_DITHER = 1720,     // g_d, ring-2 levels, q10
    parameter int ADVANCE_RING2 = 3144,   // a2, ring-2 levels, q10
    parameter logic [14:0] SEED = 15'h2b47,
    // y(n) needs e1(n - 1), whose smoothed a1 reaches back to d1(n - 3); d1(1) compares the first level
    // with the reset value, so y is valid from sample 5, which output_next holds before falling edge 8
    parameter int SKIP = 7,
    parameter int OFFSET_HALF = 8         // triangular window of 2 OFFSET_HALF - 1 samples, a power of two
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
        ((64'd1 << (INVERSE_FRACTION + 2 * FRACTION)) + (RHO * GAIN_DITHER) / 2)
        / (RHO * GAIN_DITHER);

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
    logic [1:0]  dither_history;

    // calibration values
    // held as constants until the correlator writes them; yosys turns a register
    // that is only ever reset into an unknown
    logic signed [15:0] gain_dither;
    logic signed [15:0] advance_ring2;
    logic [23:0]        gain_inverse;
    logic [15:0]        gain_pulse;

    // pulse gain, ring-2 levels a clock period of pulse, q10
    assign gain_pulse = 16'((RHO * GAIN_DITHER + 512) >> 10);
    assign gain_dither = 16'(GAIN_DITHER);
    assign advance_ring2 = 16'(ADVANCE_RING2);
    assign gain_inverse = 24'(GAIN_INVERSE_RESET);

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
    logic signed [63:0] product;
    logic signed [63:0] scaled;
    logic signed [15:0] error_next;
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
        // q10 residue times q2 advance times q20 inverse, back to q10
        product = 64'(residue) * $signed({58'd0, advance1_smoothed})
                * $signed({40'd0, gain_inverse});
        scaled = (product + (64'sd1 <<< 21)) >>> 22;
        error_next = (level_previous[0] ? 16'sd3072 : 16'sd2048) - 16'(scaled);

        output_next = $signed({4'd0, advance1_delay1, 10'd0}) + 18'(error_next)
                    - 18'(error_estimate);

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
            bad_previous <= 1'b0;
            dither_history <= '0;
            error_estimate <= '0;
            sample_count <= '0;
            offset_sum <= '0;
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
            bad_previous <= bad;

            error_estimate <= error_next;

            if (!offset_ready)
                sample_count <= sample_count + 1'b1;
            if (offset_window)
                offset_sum <= offset_sum + output_next * $signed({1'b0, offset_weight});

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

endmodule
