`timescale 1ns / 1ps

// +mode=spectrum writes one held sample a line, read as each hold ends
// +mode=reset writes the output before any clock, after one hold and under an unknown clock
// +mode=pedestal reads levels from +levels=FILE and writes the output step of each
// sampling edge, from 1 ns before it to 100 ns after, as the pedestal benches read it
module quellis_th_tb;

    localparam real PI = 3.141592653589793;
    localparam real PERIOD_NS = 1000.0;
    localparam real TRACK_NS = 400.0;
    localparam real SOURCE_STEP_NS = 10.0;

    // outputs are read just after a source or tick event, at which the model brings
    // them up to date; a read at the rising clock gives the held value at the end of hold
    localparam real READ_DELAY_NS = 0.001;

    real vsource;
    real vout;
    logic clk;

    quellis_th dut (.vsource(vsource), .clk(clk), .vout(vout));

    string mode, out_path, levels_path;
    int points, bin, out;

    task automatic fail(input string message);
        $fatal(1, "quellis_th_tb: %s", message);
    endtask

    task automatic write_sample(input real value);
        if (value != value) fail($sformatf("the model's output is not a number at %0.3f ns", $realtime));
        $fdisplay(out, "%.12e", value);
    endtask

    // coherent tone, 0.8 Vpp about 0.6 V, updated every 10 ns; the model ramps between updates, which only scales the tone
    task automatic run_spectrum();
        real frequency;
        int warmup, total;
        warmup = 2;
        total = warmup + points;
        frequency = real'(bin) / points / PERIOD_NS;
        vsource = 0.6;
        clk = 1'b0;
        fork
            begin
                #(SOURCE_STEP_NS);
                forever begin
                    vsource = 0.6 + 0.4 * $sin(2 * PI * frequency * $realtime);
                    #(SOURCE_STEP_NS);
                end
            end
            begin
                for (int k = 0; k <= total; k++) begin
                    clk = 1'b1;
                    #(READ_DELAY_NS);
                    if (k > warmup) write_sample(vout);
                    #(TRACK_NS - READ_DELAY_NS);
                    clk = 1'b0;
                    #(PERIOD_NS - TRACK_NS);
                end
            end
        join_any
        disable fork;
    endtask

    // as the transistor decks: track from 10 ns, the first hold at 1400 ns, then every
    // us; each next level arrives 300 ns into the hold before its own track
    task automatic run_pedestal();
        real levels [64];
        real level, output_before, output_after;
        int fd, count;
        fd = $fopen(levels_path, "r");
        if (fd == 0) fail($sformatf("%s cannot be opened", levels_path));
        count = 0;
        while (count < 64 && $fscanf(fd, "%f", level) == 1) begin
            levels[count] = level;
            count = count + 1;
        end
        $fclose(fd);
        if (count == 0) fail($sformatf("%s holds no levels", levels_path));

        clk = 1'b0;
        vsource = levels[0];
        #10;
        clk = 1'b1;
        #(1400.0 - 10.0 - 1.0);
        for (int k = 0; k < count; k++) begin
            output_before = vout;
            #1;
            clk = 1'b0;
            #(100 + READ_DELAY_NS);
            output_after = vout;
            if (output_before != output_before || output_after != output_after) fail($sformatf("the model's output is not a number at level %0d", k));
            $fdisplay(out, "%.12e %.12e", levels[k], output_after - output_before);
            #(200 - READ_DELAY_NS);
            if (k + 1 < count) vsource = levels[k + 1];
            #(PERIOD_NS - TRACK_NS - 300.0);
            clk = 1'b1;
            #(TRACK_NS - 1.0);
        end
    endtask

    // the output before the first track and under an unknown clock, written as it reads
    task automatic run_reset();
        vsource = 0.5;
        clk = 1'b0;
        #(50 + READ_DELAY_NS);
        $fdisplay(out, "%.12e", vout);
        clk = 1'b1;
        #(TRACK_NS);
        clk = 1'b0;
        #(100);
        $fdisplay(out, "%.12e", vout);
        clk = 1'bx;
        #(40);
        $fdisplay(out, "%.12e", vout);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) fail("no +mode");
        if (!$value$plusargs("out=%s", out_path)) fail("no +out");
        out = $fopen(out_path, "w");
        if (out == 0) fail($sformatf("%s cannot be written", out_path));
        if (mode == "spectrum") begin
            if (!$value$plusargs("points=%d", points) || !$value$plusargs("bin=%d", bin)) fail("spectrum needs +points and +bin");
            if (points < 4 || bin < 1 || 2 * bin >= points) fail($sformatf("bin %0d of %0d points", bin, points));
            run_spectrum();
        end else if (mode == "pedestal") begin
            if (!$value$plusargs("levels=%s", levels_path)) fail("pedestal needs +levels");
            run_pedestal();
        end else if (mode == "reset") begin
            run_reset();
        end else begin
            fail($sformatf("unknown mode %s", mode));
        end
        $fclose(out);
        $finish;
    end

endmodule
