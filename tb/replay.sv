`timescale 1ns/1ps

// drives the logic with the ports sampled from a transistor run. Each line of
// stimulus.txt holds a time in ns and the values from then on: clk, rst_n, ph1, ph2.
// The logic writes logic.log itself; the dither it launches goes to dither.txt.
// Built with GATE_LEVEL on the flow's netlist it writes no log, and with
// +vcd=FILE it dumps the logic's activity from the release of reset.
module replay;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [13:0]        ph1 = '0;
    logic [6:0]         ph2 = '0;
    logic signed [15:0] code;
    logic               ovr;
    logic               dither;

    int  stimulus;
    int  trace;
    int  count;
    int  lines = 0;
    real when;
    int  clock_value;
    int  reset_value;
    int  ph1_value;
    int  ph2_value;

`ifdef GATE_LEVEL
    thirlo_logic logic_core (
        .clk(clk), .rst_n(rst_n), .ph1(ph1), .ph2(ph2),
        .code(code), .ovr(ovr), .dither(dither)
    );
`else
    logged_logic logic_wrapper (
        .clk(clk), .rst_n(rst_n), .ph1(ph1), .ph2(ph2),
        .code(code), .ovr(ovr), .dither(dither)
    );
`endif

    string activity;
    initial begin
        if ($value$plusargs("vcd=%s", activity)) begin
            @(posedge rst_n);
            $dumpfile(activity);
`ifdef GATE_LEVEL
            $dumpvars(0, logic_core);
`else
            $dumpvars(0, logic_wrapper.logic_core);
`endif
        end
    end

    always @(dither)
        $fwrite(trace, "%.3f %0d\n", $realtime, dither);

    initial begin
        stimulus = $fopen("stimulus.txt", "r");
        if (stimulus == 0)
            $fatal(1, "cannot open stimulus.txt");
        trace = $fopen("dither.txt", "w");
        if (trace == 0)
            $fatal(1, "cannot open dither.txt");
        while (1) begin
            count = $fscanf(stimulus, "%f %d %d %h %h\n", when, clock_value, reset_value, ph1_value, ph2_value);
            if (count != 5)
                break;
            if (when < $realtime)
                $fatal(1, "stimulus.txt line %0d goes back in time", lines + 1);
            #(when - $realtime);
            clk = clock_value[0];
            rst_n = reset_value[0];
            ph1 = ph1_value[13:0];
            ph2 = ph2_value[6:0];
            lines++;
        end
        if (!$feof(stimulus) || lines == 0)
            $fatal(1, "stimulus.txt is garbled at line %0d", lines + 1);
        #1;
        $fclose(trace);
        $display("replayed %0d lines", lines);
        $finish;
    end

endmodule
