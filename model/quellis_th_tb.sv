`timescale 1ns / 1ps

// +mode=spectrum writes one held sample a line, read as each hold ends
// +mode=reset writes the output before any clock, after one hold and under an unknown clock
// +mode=pedestal reads levels from +levels=FILE and writes the output step of each
// sampling edge, from 1 ns before it to 100 ns after, as the pedestal benches read it
// +mode=wake drives en from +enable=FILE and writes the output or the hold node, with
// its instant, at each instant of +reads=FILE
// en is high from time zero in every mode but wake
module quellis_th_tb;

    localparam real PI = 3.141592653589793;
    localparam real PERIOD_NS = 1000.0;
    localparam real TRACK_NS = 400.0;
    localparam real SOURCE_STEP_NS = 10.0;
    localparam real WAKE_RUN_NS = 9000.0;

    // outputs are read just after a source or tick event, at which the model brings
    // them up to date; a read at the rising clock gives the held value at the end of hold
    localparam real READ_DELAY_NS = 0.001;

    real vsource;
    real vout;
    logic clk;
    logic en;

    quellis_th dut (.vsource(vsource), .clk(clk), .en(en), .vout(vout));

    string mode, out_path, levels_path, enable_path, reads_path;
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
        en = 1'b1;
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
        en = 1'b1;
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
        en = 1'b1;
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

    // a track of 400 ns each us from 1 to 8 us, at 0.3 V for the first and 0.1 V more
    // for each next, each level arriving 300 ns into the hold before its track.
    // +enable=FILE holds an instant in ns and a level (0, 1, x or z) a line, en being
    // low before its first instant. +reads=FILE holds an instant and what is read there
    // (vout, or hold for the model's hold node) a line. The model brings its state up to
    // date only at source events and at ticks every 20 ns, so reads are placed on a
    // multiple of 20 ns
    task automatic run_wake();
        real enable_instant [64];
        logic enable_level [64];
        real read_instant [64];
        bit  read_hold [64];
        real instant;
        string level, probe;
        int fd, enable_count, read_count;

        fd = $fopen(enable_path, "r");
        if (fd == 0) fail($sformatf("%s cannot be opened", enable_path));
        enable_count = 0;
        while (enable_count < 64 && $fscanf(fd, "%f %s", instant, level) == 2) begin
            if (instant < 0 || instant > WAKE_RUN_NS || enable_count > 0 && instant <= enable_instant[enable_count - 1])
                fail($sformatf("en changes at %0.3f ns out of order or outside the run", instant));
            if (level == "0") enable_level[enable_count] = 1'b0;
            else if (level == "1") enable_level[enable_count] = 1'b1;
            else if (level == "x") enable_level[enable_count] = 1'bx;
            else if (level == "z") enable_level[enable_count] = 1'bz;
            else fail($sformatf("en level %s", level));
            enable_instant[enable_count] = instant;
            enable_count = enable_count + 1;
        end
        $fclose(fd);

        fd = $fopen(reads_path, "r");
        if (fd == 0) fail($sformatf("%s cannot be opened", reads_path));
        read_count = 0;
        while (read_count < 64 && $fscanf(fd, "%f %s", instant, probe) == 2) begin
            if (instant <= 0 || instant > WAKE_RUN_NS || read_count > 0 && instant <= read_instant[read_count - 1])
                fail($sformatf("a read at %0.3f ns out of order or outside the run", instant));
            if (probe != "vout" && probe != "hold") fail($sformatf("a read of %s", probe));
            read_instant[read_count] = instant;
            read_hold[read_count] = probe == "hold";
            read_count = read_count + 1;
        end
        $fclose(fd);

        vsource = 0.3;
        clk = 1'b0;
        en = enable_count > 0 && enable_instant[0] == 0.0 ? enable_level[0] : 1'b0;
        fork
            for (int k = 0; k < enable_count; k++) begin
                #(enable_instant[k] - $realtime);
                en = enable_level[k];
            end
            for (int k = 1; k <= 8; k++) begin
                #(PERIOD_NS * k - $realtime);
                clk = 1'b1;
                #(TRACK_NS);
                clk = 1'b0;
            end
            for (int k = 2; k <= 8; k++) begin
                #(PERIOD_NS * k - 300.0 - $realtime);
                vsource = 0.2 + 0.1 * k;
            end
            for (int k = 0; k < read_count; k++) begin
                #(read_instant[k] + READ_DELAY_NS - $realtime);
                $fdisplay(out, "%0.3f %.12e", read_instant[k], read_hold[k] ? dut.h : vout);
            end
        join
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
        end else if (mode == "wake") begin
            if (!$value$plusargs("enable=%s", enable_path) || !$value$plusargs("reads=%s", reads_path)) fail("wake needs +enable and +reads");
            run_wake();
        end else begin
            fail($sformatf("unknown mode %s", mode));
        end
        $fclose(out);
        $finish;
    end

endmodule
