`timescale 1ns/1ps

module logic_unit_tb;

    localparam real PERIOD = 1000.0;
    localparam real RHO = 2.5;
    localparam real GAIN_DITHER = 2.0;
    localparam real ADVANCE_RING2 = 3.5;
    localparam int SAMPLES = 2400;
    localparam int SETTLE = 80;
    localparam int LATENCY = 4;
    localparam int TRANSFORM = 2048;
    localparam int FIRST = 200;
    localparam real PI = 3.14159265358979;
    localparam int HALF = 8;
    localparam int WINDOW_FIRST = 5;
    localparam int READY_EDGE = 23;
    localparam int RELEASE = 3;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [13:0]        ph1 = '0;
    logic [6:0]         ph2 = '0;
    logic signed [15:0] code;
    logic               ovr;
    logic               dither;

    int failures = 0;
    int unknowns = 0;

    // whole-number steps, so the known answers below hold exactly in quantized words
    thirlo_logic #(.GAIN_PULSE(5120), .GAIN_DITHER(2048), .ADVANCE_RING2(3584), .CALIBRATION_START(32768)) dut (
        .clk(clk), .rst_n(rst_n), .ph1(ph1), .ph2(ph2),
        .code(code), .ovr(ovr), .dither(dither)
    );

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        if (rst_n && (^{code, ovr, dither} === 1'bx)) begin
            unknowns++;
            if (unknowns < 5)
                $display("unknown output at %0t: code %b ovr %b dither %b", $time, code, ovr, dither);
        end

    function automatic logic [6:0] buffer_word(input int window);
        logic [6:0] nodes;
        nodes = 7'b0101010;
        for (int c = 0; c <= window; c++)
            nodes[c % 7] = ~nodes[c % 7];
        return ~nodes;
    endfunction

    function automatic int modulo14(input int value);
        return ((value % 14) + 14) % 14;
    endfunction

    task automatic check(input string what, input int got, input int expected);
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: got %0d expected %0d", what, got, expected);
        end
    endtask

    task automatic do_reset();
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // word applied after a rising edge is decoded two falling edges later
    task automatic apply(input logic [13:0] word1, input logic [6:0] word2);
        @(posedge clk);
        #3 ph1 = word1;
        ph2 = word2;
        @(negedge clk);
        @(negedge clk);
        #1;
    endtask

    // decoders and differentiators
    task automatic directed();
        int expected;
        do_reset();

        for (int k = 0; k < 14; k++) begin
            apply(14'(1) << k, buffer_word(k));
            check($sformatf("one-hot level %0d", k), dut.level, k);
            check($sformatf("ring-2 state %0d", k), dut.state, k);
        end

        apply(14'b00_0000_0000_0011, buffer_word(3));
        check("two-hot 0 and 1", dut.level, 1);
        apply(14'b10_0000_0000_0001, buffer_word(9));
        check("two-hot 13 and 0", dut.level, 0);
        apply(14'b11_0000_0000_0000, buffer_word(12));
        check("two-hot 12 and 13", dut.level, 13);
        check("state 12", dut.state, 12);

        apply(14'(1) << 5, buffer_word(2));
        apply(14'(1) << 9, buffer_word(8));
        check("advance 5 to 9", dut.advance1, 4);
        check("ring-2 advance 2 to 8", dut.advance2, 6);
        apply(14'(1) << 2, buffer_word(1));
        check("advance 9 to 2 wraps", dut.advance1, 7);
        check("ring-2 advance 8 to 1 wraps", dut.advance2, 7);

        apply(14'd0, 7'b1111111);
        check("empty word holds level", dut.level, 2);
        check("invalid ring-2 word holds state", dut.state, 1);
        check("empty word flagged", dut.bad, 1);
        apply(14'(1) << 4, buffer_word(4));
        check("advance 2 to 4", dut.advance1, 2);
        check("advance of 2 in range", dut.bad, 0);
        apply(14'(1) << 5, buffer_word(5));
        check("advance of 1 flagged", dut.bad, 1);
        apply(14'(1) << 4, buffer_word(6));
        check("advance of 13 flagged", dut.bad, 1);
        apply(14'(1) << 2, buffer_word(7));
        check("advance of 12 in range", dut.bad, 0);
        @(negedge clk);
        #1 check("ovr follows two samples later", ovr, 1);
    endtask

    // 15-bit lfsr must repeat after exactly 2^15 - 1 steps
    task automatic lfsr_period();
        logic [14:0] start;
        int steps;
        int ones;
        do_reset();
        @(negedge clk);
        #1 start = dut.lfsr;
        steps = 0;
        ones = 0;
        do begin
            @(negedge clk);
            #1 steps++;
            ones += dut.dither;
        end while (dut.lfsr != start && steps < 40000);
        check("lfsr period", steps, 32767);
        check("dither ones a period", ones, 16384);
    endtask

    // ideal rings around the logic; the pulse and dither act as in the IP
    real advance1_true [SAMPLES];
    real code_level [SAMPLES + LATENCY];
    real first_order [SAMPLES];
    int  level_true [SAMPLES];
    real error_ncf [TRANSFORM];
    real error_first [TRANSFORM];

    task automatic noise_cancellation();
        real phase1, phase2, fraction, width, rate, advance2;
        int  level, previous, count;
        logic dither_retimed;
        logic [13:0] word;
        real band_ncf, band_first, mean_error, offset_error, offset_bound;

        do_reset();
        phase1 = 3.3;
        phase2 = 0.2;
        previous = 0;
        for (int n = 0; n < SAMPLES + LATENCY; n++) begin
            @(posedge clk);
            dither_retimed = dither;

            level = $floor(phase1);
            fraction = phase1 - level;
            word = 14'(1) << modulo14(level);
            // clock inside a window overlap: two adjacent bits
            if (fraction < 0.05)
                word |= 14'(1) << modulo14(level - 1);
            if (fraction > 0.95) begin
                word |= 14'(1) << modulo14(level + 1);
                level++;
                fraction -= 1.0;
            end
            ph1 <= #3 word;
            ph2 <= #3 buffer_word(modulo14($floor(phase2)));
            width = (modulo14(level) % 2 ? 3.0 : 2.0) - fraction;

            rate = n < SETTLE ? 7.0 : 7.0 + 2.3 * $sin(2.0 * PI * (n - SETTLE) / 320.0);
            // rate is ring 1's advance up to the next edge, so it belongs to sample n + 1
            if (n + 1 < SAMPLES)
                advance1_true[n + 1] = rate;
            if (n < SAMPLES)
                level_true[n] = level;
            phase1 += rate;
            advance2 = ADVANCE_RING2 + RHO * GAIN_DITHER / rate * width + GAIN_DITHER * dither_retimed;
            phase2 += advance2;

            // code read here belongs to the sample LATENCY edges earlier; the offset is added back
            #1 code_level[n] = (code + dut.offset) / 1024.0;
        end

        // in-band error power, hann window, band edge at fs/64 as at OSR 32
        for (int n = 0; n < TRANSFORM; n++) begin
            error_ncf[n] = code_level[n + FIRST + LATENCY] - advance1_true[n + FIRST];
            error_first[n] = level_true[n + FIRST] - level_true[n + FIRST - 1]
                           - advance1_true[n + FIRST];
        end
        band_ncf = 0.0;
        band_first = 0.0;
        for (int bin = 1; bin <= TRANSFORM / 64; bin++) begin
            real re_ncf, im_ncf, re_first, im_first, angle, window;
            re_ncf = 0.0;
            im_ncf = 0.0;
            re_first = 0.0;
            im_first = 0.0;
            for (int n = 0; n < TRANSFORM; n++) begin
                window = 0.5 - 0.5 * $cos(2.0 * PI * n / TRANSFORM);
                angle = 2.0 * PI * bin * n / TRANSFORM;
                re_ncf += window * error_ncf[n] * $cos(angle);
                im_ncf += window * error_ncf[n] * $sin(angle);
                re_first += window * error_first[n] * $cos(angle);
                im_first += window * error_first[n] * $sin(angle);
            end
            band_ncf += re_ncf ** 2 + im_ncf ** 2;
            band_first += re_first ** 2 + im_first ** 2;
        end
        // hann power gain 3/8, both sides of the spectrum
        band_ncf = $sqrt(2.0 * band_ncf / (0.375 * TRANSFORM * TRANSFORM));
        band_first = $sqrt(2.0 * band_first / (0.375 * TRANSFORM * TRANSFORM));

        mean_error = 0.0;
        for (int n = 0; n < TRANSFORM; n++)
            mean_error += error_ncf[n];
        mean_error /= TRANSFORM;

        $display("ncf in-band rms = %g levels", band_ncf);
        $display("first-order in-band rms = %g levels", band_first);
        $display("ncf mean error = %g levels", mean_error);
        if (!(band_ncf < 0.3 * band_first)) begin
            failures++;
            $display("FAIL ncf in-band error not second-order shaped");
        end
        if (!(mean_error < 0.002 && mean_error > -0.002)) begin
            failures++;
            $display("FAIL ncf mean error %g levels", mean_error);
        end

        // ring 2's quantization q enters the window's sum as q(a) - 2 q(b) + q(c) times a1 / (rho g_d),
        // so the offset is within 2 a1 / (rho g_d) / HALF squared of a1
        offset_error = dut.offset / 1024.0 - 7.0;
        offset_bound = 2.0 * 7.0 / (RHO * GAIN_DITHER) / (HALF * HALF);
        $display("offset error = %g levels, bound %g", offset_error, offset_bound);
        if (!(offset_error < offset_bound && offset_error > -offset_bound)) begin
            failures++;
            $display("FAIL offset error %g levels", offset_error);
        end
    endtask

    // ring 1 advances 7 levels a sample and ring 2 pulse_advance levels plus the dither. The pulse steps
    // twice inside the window, so the offset depends on where each step falls.
    function automatic int pulse_advance(input int sample);
        if (sample < 7)
            return 5;
        else if (sample < 14)
            return 4;
        else
            return 6;
    endfunction

    function automatic int triangle(input int index);
        return index < HALF ? index + 1 : 2 * HALF - 1 - index;
    endfunction

    task automatic offset_known_answer();
        localparam int EDGES = READY_EDGE + 8;
        real phase1, phase2, offset_expected, output_expected, expected, error;
        real estimate [EDGES + 1];
        int  code_after [EDGES + 1];
        int  ready_after [EDGES + 1];
        int  sample, edges;
        logic dither_retimed;

        rst_n = 1'b0;
        phase1 = 2.5;
        phase2 = 0.5;
        for (int n = 0; n <= RELEASE + EDGES; n++) begin
            @(posedge clk);
            // falling edge e after reset samples the words put out at rising edge RELEASE + e - 1
            edges = n - RELEASE;
            if (edges >= 0) begin
                code_after[edges] = code;
                ready_after[edges] = dut.offset_ready;
            end
            if (n == RELEASE)
                rst_n <= #(PERIOD / 4) 1'b1;
            dither_retimed = dither;
            sample = n - RELEASE + 1;
            ph1 <= #3 14'(1) << modulo14($floor(phase1));
            ph2 <= #3 buffer_word(modulo14($floor(phase2)));
            if (sample >= 1 && sample <= EDGES)
                estimate[sample] = (modulo14($floor(phase1)) % 2 ? 3.0 : 2.0)
                                 - (pulse_advance(sample) - ADVANCE_RING2) * 7.0 / (RHO * GAIN_DITHER);
            phase1 += 7.0;
            // this step ends in the word of sample + 1, and e1 of sample takes it
            phase2 += pulse_advance(sample) + GAIN_DITHER * dither_retimed;
        end

        offset_expected = 0.0;
        for (int j = 0; j < 2 * HALF - 1; j++)
            offset_expected += triangle(j) * (7.0 + estimate[WINDOW_FIRST + j] - estimate[WINDOW_FIRST + j - 1]);
        offset_expected /= HALF * HALF;
        error = dut.offset - 1024.0 * offset_expected;
        $display("offset = %0d, expected %.2f", dut.offset, 1024.0 * offset_expected);
        if (!(error < 1.0 && error > -1.0)) begin
            failures++;
            $display("FAIL offset %0d, expected %.2f", dut.offset, 1024.0 * offset_expected);
        end

        for (int e = 0; e <= EDGES; e++) begin
            check($sformatf("offset ready after edge %0d", e), ready_after[e], e >= READY_EDGE - 1);
            if (e < READY_EDGE) begin
                check($sformatf("code after edge %0d", e), code_after[e], 0);
            end else begin
                // falling edge e registers CODE of sample e - 3
                output_expected = 7.0 + estimate[e - 3] - estimate[e - 4];
                expected = 1024.0 * (output_expected - offset_expected);
                error = code_after[e] - expected;
                if (!(error < 1.0 && error > -1.0)) begin
                    failures++;
                    $display("FAIL code after edge %0d: got %0d expected %.2f", e, code_after[e], expected);
                end
            end
        end
    endtask

    initial begin
        directed();
        lfsr_period();
        offset_known_answer();
        noise_cancellation();
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        if (failures == 0 && unknowns == 0)
            $display("LOGIC UNIT PASS");
        else
            $display("LOGIC UNIT FAIL");
        $finish;
    end

endmodule
