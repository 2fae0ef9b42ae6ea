`timescale 1ns/1ps

// known answers of the logic bench's measurement; the plusarg count sets the record's length
module logic_measure_tb;

    import logic_measure::*;

    localparam real PI = 3.14159265358979;

    real values [];
    int  count;
    real got;
    int  failures = 0;

    task automatic check(input string what, input real got, input real expected, input real tolerance);
        $display("%s: %g", what, got);
        if (!(got <= expected + tolerance && got >= expected - tolerance)) begin
            failures++;
            $display("FAIL %s: got %g expected %g", what, got, expected);
        end
    endtask

    // a mean, a signal tone at bin 13 with its harmonics, an out-of-band tone and one in-band tone at bin 50
    task automatic fill(input real in_band, input real signal);
        values = new[count];
        foreach (values[n])
            values[n] = 5.0 + signal * ($sin(2.0 * PI * 13 * n / count) + 0.1 * $cos(2.0 * PI * 26 * n / count)
                                        + 0.05 * $sin(2.0 * PI * 39 * n / count))
                      + 0.7 * $sin(2.0 * PI * 300 * n / count) + in_band * $cos(2.0 * PI * 50 * n / count + 0.3);
    endtask

    initial begin
        if (!$value$plusargs("count=%d", count))
            count = 4096;
        fill(0.3, 2.0);
        check("in-band tone of amplitude 0.3", band_noise(values, 13), 0.3 / $sqrt(2.0), 0.002);
        fill(0.0, 2.0);
        check("signal tone and harmonics left out", band_noise(values, 13), 0.0, 1e-4);
        check("signal tone kept without its bin", band_noise(values, 0), $sqrt(2.0 * (1.0 + 0.01 + 0.0025)), 0.003);
        $display("measure failures = %0d", failures);
        $finish;
    end

endmodule
