`timescale 1ns/1ps

package logic_measure;

    localparam real PI = 3.14159265358979;

    // rms of what lies in the band at OSR 32 (bins 1 to N/64), hann window. The bins of the
    // tone at tone_bin and of its second and third harmonics are left out, two each side, and
    // so are the bins that the mean leaks into; tone_bin 0 leaves out the mean alone.
    function automatic real band_noise(input real values[], input int tone_bin);
        int  count;
        real mean, re, im, power, cosine, sine, step_cosine, step_sine, next;
        real windowed [];
        bit  skip;
        count = values.size();
        if (count < 128)
            $fatal(1, "band_noise needs 128 values or more, got %0d", count);
        mean = 0.0;
        foreach (values[n])
            mean += values[n];
        mean /= count;
        windowed = new[count];
        foreach (values[n])
            windowed[n] = (0.5 - 0.5 * $cos(2.0 * PI * n / count)) * (values[n] - mean);
        power = 0.0;
        for (int bin = 2; bin <= count / 64; bin++) begin
            skip = 0;
            for (int harmonic = 1; harmonic <= 3; harmonic++)
                if (tone_bin > 0 && bin >= harmonic * tone_bin - 2 && bin <= harmonic * tone_bin + 2)
                    skip = 1;
            if (!skip) begin
                // the bin's phasor by rotation, exact to about 1e-12 over the record
                step_cosine = $cos(2.0 * PI * bin / count);
                step_sine = $sin(2.0 * PI * bin / count);
                cosine = 1.0;
                sine = 0.0;
                re = 0.0;
                im = 0.0;
                foreach (windowed[n]) begin
                    re += windowed[n] * cosine;
                    im += windowed[n] * sine;
                    next = cosine * step_cosine - sine * step_sine;
                    sine = sine * step_cosine + cosine * step_sine;
                    cosine = next;
                end
                power += re ** 2 + im ** 2;
            end
        end
        // hann power gain 3/8, both sides of the spectrum
        return $sqrt(2.0 * power / (0.375 * count * count));
    endfunction

endpackage
