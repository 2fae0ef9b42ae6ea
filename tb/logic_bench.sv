`timescale 1ns/1ps

// the IP that drives the logic in the closed-loop checks, with the model's ports, its parameters, the
// pulse gain that the correlator must find (ring-2 levels a clock period of pulse) and ring 1's levels a
// sample at +FS above those at zero input
`ifndef IP_MODEL
`define IP_MODEL thirlo_standin
`endif
`ifndef IP_PARAMETERS
`define IP_PARAMETERS
`endif
`ifndef IP_GAIN_PULSE
`define IP_GAIN_PULSE ip.GAIN_PULSE
`endif
`ifndef IP_LEVELS_FULL_SCALE
`define IP_LEVELS_FULL_SCALE ip.ADVANCE_SPAN
`endif

// the logic's self-checking bench. The known-answer checks drive words into a copy of the logic with
// whole-number steps; the closed-loop checks run the product's logic against the IP. It prints
// failures (every failed check) and reset_unknowns (clock edges with an unknown output after reset).
module logic_bench;

    import logic_measure::*;
    import ring_words::*;

    localparam real PERIOD = 1000.0;
    localparam real RHO = 2.5;
    localparam real GAIN_DITHER = 2.0;
    localparam real ADVANCE_RING2 = 3.5;
    localparam int SAMPLES = 2400;
    localparam int SETTLE = 80;
    localparam int LATENCY = 4;
    localparam int TRANSFORM = 2048;
    localparam int FIRST = 200;
    localparam int HALF = 8;
    localparam int WINDOW_FIRST = 5;
    localparam int READY_EDGE = 23;
    localparam int RELEASE = 3;

    // closed loop: the correlator's Gd is final at sample 65,536 after reset, and the noise-cancellation
    // record that follows holds a whole number of tone cycles
    localparam int GAIN_EDGES = 65536;
    localparam int TONE_START = 24;
    localparam int RECORD = 4096;
    localparam int TONE_BIN = 13;
    localparam real TONE_AMPLITUDE = 0.5;
    localparam real GAIN_TOLERANCE = 0.01;
    // in-band rms of the code against that of d1; a leakage L alone gives about L
    localparam real SHAPING_LIMIT = 0.3;
    // after a FAST change g_d is back at its reset value, and the dither that a wrong g_d leaks moves
    // the offset's 15-sample window by up to about 0.05 level at the corners' g_d
    localparam int MEAN_SAMPLES = 256;
    localparam real MEAN_TOLERANCE = 0.15;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [13:0]        ph1 = '0;
    logic [6:0]         ph2 = '0;
    logic signed [15:0] code;
    logic               ovr;
    logic               dither;

    logic               loop_clk = 1'b1;
    logic               loop_rst_n = 1'bx;
    logic               fast = 1'b0;
    real                iin = 0.0;
    real                loop_period = 1000.0;
    bit                 loop_running = 0;
    logic [13:0]        ip_ph1;
    logic [6:0]         ip_ph2;
    logic signed [15:0] loop_code;
    logic               loop_ovr;
    logic               loop_dither;

    int failures = 0;
    int unknowns = 0;
    bit unit_watched = 0;
    bit loop_watched = 0;

    // whole-number steps, so the known answers below hold exactly in quantized words
    thirlo_logic #(.GAIN_PULSE(5120), .GAIN_DITHER(2048), .ADVANCE_RING2(3584), .CALIBRATION_START(32768)) unit (
        .clk(clk), .rst_n(rst_n), .ph1(ph1), .ph2(ph2),
        .code(code), .ovr(ovr), .dither(dither)
    );

    thirlo_logic dut (
        .clk(loop_clk), .rst_n(loop_rst_n), .ph1(ip_ph1), .ph2(ip_ph2),
        .code(loop_code), .ovr(loop_ovr), .dither(loop_dither)
    );

    `IP_MODEL #(`IP_PARAMETERS) ip (
        .iin(iin), .clk(loop_clk), .fast(fast), .dither(loop_dither), .ph1(ip_ph1), .ph2(ip_ph2)
    );

    bit unit_running = 1;

    // the known-answer clock stops before the closed loop starts
    initial
        while (unit_running)
            #(PERIOD / 2) clk = ~clk;

    initial begin
        wait (loop_running);
        forever #(loop_period / 2) loop_clk = ~loop_clk;
    end

    // reset test: every output known at every clock edge once reset has acted
    initial begin
        @(negedge clk);
        #1 unit_watched = 1;
    end

    task automatic note_unknown(input string which, input logic signed [15:0] word, input logic flag,
                                input logic bit_out);
        if (^{word, flag, bit_out} === 1'bx) begin
            unknowns++;
            if (unknowns <= 5)
                $display("unknown output of %s at %0d ns: code %b ovr %b dither %b",
                         which, $time, word, flag, bit_out);
        end
    endtask

    always @(clk)
        if (unit_watched)
            note_unknown("unit", code, ovr, dither);

    always @(loop_clk)
        if (loop_watched)
            note_unknown("dut", loop_code, loop_ovr, loop_dither);



    task automatic check(input string what, input int got, input int expected);
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: got %0d expected %0d", what, got, expected);
        end
    endtask

    task automatic check_within(input string what, input real got, input real expected, input real tolerance);
        if (!(got <= expected + tolerance && got >= expected - tolerance)) begin
            failures++;
            $display("FAIL %s: got %g expected %g within %g", what, got, expected, tolerance);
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

    // a word each sample, stepping by step levels in both rings
    task automatic stream(input int start, input int step, input int count);
        for (int n = 0; n < count; n++) begin
            @(posedge clk);
            #3 ph1 = 14'(1) << modulo14(start + step * n);
            ph2 = buffer_word(modulo14(start + step * n));
        end
        @(negedge clk);
        @(negedge clk);
        #1;
    endtask

    // decoders, differentiators and the overrange flag
    task automatic directed();
        do_reset();

        for (int k = 0; k < 14; k++) begin
            apply(14'(1) << k, buffer_word(k));
            check($sformatf("one-hot level %0d", k), unit.level, k);
            check($sformatf("ring-2 state %0d", k), unit.state, k);
        end

        // two adjacent bits decode to the later level, the wrap included
        for (int k = 0; k < 14; k++) begin
            apply((14'(1) << k) | (14'(1) << modulo14(k + 1)), buffer_word(modulo14(k + 5)));
            check($sformatf("two-hot %0d and %0d", k, modulo14(k + 1)), unit.level, modulo14(k + 1));
            check($sformatf("advance to two-hot %0d", modulo14(k + 1)), unit.advance1,
                  k == 0 ? 2 : 1);
        end

        apply(14'(1) << 5, buffer_word(2));
        apply(14'(1) << 9, buffer_word(8));
        check("advance 5 to 9", unit.advance1, 4);
        check("ring-2 advance 2 to 8", unit.advance2, 6);
        apply(14'(1) << 2, buffer_word(1));
        check("advance 9 to 2 wraps", unit.advance1, 7);
        check("ring-2 advance 8 to 1 wraps", unit.advance2, 7);
        apply(14'(1) << 1, buffer_word(0));
        check("advance 2 to 1 wraps to 13", unit.advance1, 13);
        check("ring-2 advance 1 to 0 wraps to 13", unit.advance2, 13);
        apply(14'(1) << 13, buffer_word(13));
        check("advance 1 to 13", unit.advance1, 12);
        check("ring-2 advance 0 to 13", unit.advance2, 13);
        apply(14'(1) << 13, buffer_word(13));
        check("advance 13 to 13", unit.advance1, 0);
        check("ring-2 advance 13 to 13", unit.advance2, 0);

        apply(14'd0, 7'b1111111);
        check("empty word holds level", unit.level, 13);
        check("invalid ring-2 word holds state", unit.state, 13);
        check("empty word flagged", unit.bad, 1);
        apply(14'(1) << 1, buffer_word(1));
        check("advance 13 to 1", unit.advance1, 2);
        check("advance of 2 in range", unit.bad, 0);
        apply(14'(1) << 2, buffer_word(2));
        check("advance of 1 flagged", unit.bad, 1);
        apply(14'(1) << 1, buffer_word(3));
        check("advance of 13 flagged", unit.bad, 1);
        apply(14'(1) << 13, buffer_word(4));
        check("advance of 12 in range", unit.bad, 0);
        apply(14'(1) << 13, buffer_word(5));
        check("advance of 0 flagged", unit.bad, 1);
        // ovr is the flag of two samples earlier; a word held two samples advances 0 in between
        stream(3, 4, 6);
        check("advance of 4 in range", unit.bad, 0);
        check("ovr low after advances of 4", ovr, 0);
        stream(1, 1, 4);
        check("ovr high after advances of 1", ovr, 1);
        stream(0, 12, 4);
        check("ovr low after advances of 12", ovr, 0);
        stream(0, 13, 4);
        check("ovr high after advances of 13", ovr, 1);
        stream(0, 2, 4);
        check("ovr low after advances of 2", ovr, 0);
    endtask

    // 15-bit lfsr must repeat after exactly 2^15 - 1 steps
    task automatic lfsr_period();
        logic [14:0] start;
        int steps;
        int ones;
        do_reset();
        check("lfsr seed after reset", unit.lfsr, 15'h2b47);
        @(negedge clk);
        #1 start = unit.lfsr;
        steps = 0;
        ones = 0;
        do begin
            @(negedge clk);
            #1 steps++;
            ones += unit.dither;
        end while (unit.lfsr != start && steps < 40000);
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
        int  level;
        logic dither_retimed;
        logic [13:0] word;
        real band_ncf, band_first, mean_error, offset_error, offset_bound;

        do_reset();
        phase1 = 3.3;
        phase2 = 0.2;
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
            #1 code_level[n] = (code + unit.offset) / 1024.0;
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

        $display("ideal rings: ncf in-band rms %g levels, first-order %g, mean error %g",
                 band_ncf, band_first, mean_error);
        if (!(band_ncf < 0.3 * band_first)) begin
            failures++;
            $display("FAIL ideal rings: ncf in-band error not second-order shaped");
        end
        check_within("ideal rings: ncf mean error", mean_error, 0.0, 0.002);

        // ring 2's quantization q enters the window's sum as q(a) - 2 q(b) + q(c) times a1 / (rho g_d),
        // so the offset is within 2 a1 / (rho g_d) / HALF squared of a1
        offset_error = unit.offset / 1024.0 - 7.0;
        offset_bound = 2.0 * 7.0 / (RHO * GAIN_DITHER) / (HALF * HALF);
        $display("ideal rings: offset error %g levels, bound %g", offset_error, offset_bound);
        check_within("ideal rings: offset error", offset_error, 0.0, offset_bound);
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
        real phase1, phase2, offset_expected, output_expected, expected;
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
                ready_after[edges] = unit.offset_ready;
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
        check_within("offset of known words", unit.offset, 1024.0 * offset_expected, 1.0);

        for (int e = 0; e <= EDGES; e++) begin
            check($sformatf("offset ready after edge %0d", e), ready_after[e], e >= READY_EDGE - 1);
            if (e < READY_EDGE) begin
                check($sformatf("code after edge %0d", e), code_after[e], 0);
            end else begin
                // falling edge e registers CODE of sample e - 3
                output_expected = 7.0 + estimate[e - 3] - estimate[e - 4];
                expected = 1024.0 * (output_expected - offset_expected);
                check_within($sformatf("code after edge %0d", e), code_after[e], expected, 1.0);
            end
        end
    endtask

    // closed loop: the product's logic against the IP

    task automatic loop_edges(input int count);
        repeat (count) begin
            @(negedge loop_clk);
            #1;
        end
    endtask

    // the input follows each falling edge, away from the IP's sampling at the rising one
    function automatic real full_scale();
        return fast ? 4.0e-6 : 1.0e-6;
    endfunction

    task automatic gain_and_noise_cancellation();
        real code_record [];
        real advance_record [];
        real gain, expected, band_code, band_advance;
        int  tone_sample;

        // power-up: the reset pin comes out of an unknown state low, and acts before any clock edge
        #1 loop_rst_n = 1'b0;
        #1 note_unknown("dut before the first clock edge", loop_code, loop_ovr, loop_dither);
        loop_watched = 1;
        loop_running = 1;
        repeat (8) @(posedge loop_clk);
        #(loop_period / 4) loop_rst_n = 1'b1;
        check("lfsr seed after reset", dut.lfsr, 15'h2b47);

        tone_sample = 0;
        for (int edge_count = 1; edge_count <= GAIN_EDGES; edge_count++) begin
            loop_edges(1);
            if (edge_count >= TONE_START) begin
                iin = TONE_AMPLITUDE * full_scale() * $sin(2.0 * PI * TONE_BIN * tone_sample / RECORD);
                tone_sample++;
            end
        end

        // Gd at sample 65,536 after reset
        expected = `IP_GAIN_PULSE;
        gain = dut.gain_pulse / 1024.0;
        $display("pulse gain at sample %0d: %g ring-2 levels a clock period, the IP's %g",
                 GAIN_EDGES, gain, expected);
        check_within("pulse gain at sample 65536", gain, expected, GAIN_TOLERANCE * expected);

        code_record = new[RECORD];
        advance_record = new[RECORD];
        for (int n = 0; n < RECORD; n++) begin
            loop_edges(1);
            iin = TONE_AMPLITUDE * full_scale() * $sin(2.0 * PI * TONE_BIN * tone_sample / RECORD);
            tone_sample++;
            code_record[n] = loop_code / 1024.0;
            advance_record[n] = dut.advance1;
        end
        band_code = band_noise(code_record, TONE_BIN);
        band_advance = band_noise(advance_record, TONE_BIN);
        $display("closed loop: code in-band rms %g levels, d1 %g", band_code, band_advance);
        if (!(band_code < SHAPING_LIMIT * band_advance)) begin
            failures++;
            $display("FAIL closed loop: code in-band rms %g is not under %g of d1's %g",
                     band_code, SHAPING_LIMIT, band_advance);
        end
        gain = dut.gain_pulse / 1024.0;
        check_within("pulse gain at the record's end", gain, expected, GAIN_TOLERANCE * expected);
    endtask

    // ring 1 at 3 full scales advances 13.9 levels a sample, out of the range 2 to 12
    task automatic overrange();
        int high, low;
        iin = 3.0 * full_scale();
        loop_edges(6);
        high = 0;
        for (int n = 0; n < 6; n++) begin
            loop_edges(1);
            high += loop_ovr;
        end
        check("closed loop: ovr high over range", high, 6);
        iin = 0.0;
        loop_edges(6);
        low = 0;
        for (int n = 0; n < 6; n++) begin
            loop_edges(1);
            low += loop_ovr;
        end
        check("closed loop: ovr low back in range", low, 0);
    endtask

    // FAST changes with RST_N low; the clock changes with it
    task automatic fast_change(input logic fast_next);
        string mode;
        int zero_codes, flags;
        real mean;
        mode = fast_next ? "slow to fast" : "fast to slow";

        @(posedge loop_clk);
        #(loop_period * 0.3) loop_rst_n = 1'b0;
        #1 check({mode, ": code in reset"}, loop_code, 0);
        check({mode, ": ovr in reset"}, loop_ovr, 0);
        check({mode, ": dither in reset"}, loop_dither, 0);
        repeat (2) @(posedge loop_clk);
        #(loop_period * 0.3);
        fast = fast_next;
        loop_period = fast_next ? 250.0 : 1000.0;
        repeat (12) @(posedge loop_clk);
        check({mode, ": code held in reset across the clock change"}, loop_code, 0);
        check({mode, ": ovr held in reset across the clock change"}, loop_ovr, 0);
        check({mode, ": dither held in reset across the clock change"}, loop_dither, 0);
        #(loop_period / 4) loop_rst_n = 1'b1;
        check({mode, ": lfsr seed after reset"}, dut.lfsr, 15'h2b47);

        // CODE stays 0 until falling edge 23 after the release, through the 20 zero-input samples
        zero_codes = 0;
        for (int e = 1; e < READY_EDGE; e++) begin
            loop_edges(1);
            zero_codes += loop_code == 0;
        end
        check({mode, ": zero codes before falling edge 23"}, zero_codes, READY_EDGE - 1);
        loop_edges(8);

        mean = 0.0;
        flags = 0;
        for (int n = 0; n < MEAN_SAMPLES; n++) begin
            loop_edges(1);
            mean += loop_code / 1024.0;
            flags += loop_ovr;
        end
        mean /= MEAN_SAMPLES;
        $display("%s: mean code %g levels at zero input", mode, mean);
        check_within({mode, ": mean code at zero input"}, mean, 0.0, MEAN_TOLERANCE);

        iin = 0.5 * full_scale();
        loop_edges(8);
        mean = 0.0;
        for (int n = 0; n < MEAN_SAMPLES; n++) begin
            loop_edges(1);
            mean += loop_code / 1024.0;
            flags += loop_ovr;
        end
        mean /= MEAN_SAMPLES;
        $display("%s: mean code %g levels at half full scale", mode, mean);
        check_within({mode, ": mean code at half full scale"}, mean, 0.5 * `IP_LEVELS_FULL_SCALE,
                     MEAN_TOLERANCE);
        check({mode, ": ovr in range"}, flags, 0);
        iin = 0.0;
    endtask

    initial begin
        directed();
        lfsr_period();
        offset_known_answer();
        noise_cancellation();
        unit_running = 0;
        gain_and_noise_cancellation();
        overrange();
        fast_change(1'b1);
        fast_change(1'b0);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
