`timescale 1ns / 1ps

// vsource is the signal source behind the 1 kOhm series resistance, which the model
// carries as source_ohm; the IP's own vin pin is the node after it (c_in here)
module quellis_th #(
    parameter string PARAMETERS = "quellis_th.params",
    parameter real TRACK_STEP_NS = 5.0,
    parameter real HOLD_STEP_NS = 10.0,
    parameter real TICK_NS = 20.0
) (
    input  real  vsource,
    input  logic clk,
    input  logic en,
    output real  vout
);

    localparam int MAX_POINTS = 128;
    localparam int RON = 0;
    localparam int PEDESTAL = 1;
    localparam int FEEDTHROUGH = 2;
    localparam int BUFFER = 3;
    localparam int C_IN = 4;
    localparam int C_HOLD = 5;
    localparam int TABLES = 6;

    // parameters, one set for the corner that wrote the file
    real source_ohm;
    real table_x [TABLES][MAX_POINTS];
    real table_y [TABLES][MAX_POINTS];
    int  table_points [TABLES];
    real droop_hold [MAX_POINTS];
    real droop_input [MAX_POINTS];
    real droop_rate [MAX_POINTS][MAX_POINTS];
    int  droop_hold_points;
    int  droop_input_points;
    real wake_ns;

    // state
    real a;
    real h;
    real vs_last;
    real last_time;
    bit  loaded;
    bit  tracking;
    bit  valid;
    logic enabled;
    bit  awake;
    real wake_end;
    real track_begin;
    logic sampler_clock;
    localparam int MAX_EDGES = 8;
    real pending_time [MAX_EDGES];
    logic pending_clock [MAX_EDGES];
    logic pending_enable [MAX_EDGES];
    int  pending_count;

    function real not_a_number();
        real zero;
        zero = 0.0;
        return zero / zero;
    endfunction

    function bit is_number(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    // linear in x, held at the end values outside the table
    function real interpolate(input int id, input real x);
        int low, high, middle;
        real fraction;
        high = table_points[id] - 1;
        if (x <= table_x[id][0]) return table_y[id][0];
        if (x >= table_x[id][high]) return table_y[id][high];
        low = 0;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (table_x[id][middle] <= x) low = middle;
            else high = middle;
        end
        fraction = (x - table_x[id][low]) / (table_x[id][high] - table_x[id][low]);
        return table_y[id][low] + fraction * (table_y[id][high] - table_y[id][low]);
    endfunction

    function int cell_below(input real x, input int points, input bit use_hold);
        int k;
        k = 0;
        while (k < points - 2 && (use_hold ? droop_hold[k + 1] : droop_input[k + 1]) < x) k = k + 1;
        return k;
    endfunction

    // bilinear in held value and input, held at the edges of the grid
    function real droop(input real held, input real input_node);
        int i, j;
        real u, w;
        real held_clamped, input_clamped;
        held_clamped = held < droop_hold[0] ? droop_hold[0]
                     : held > droop_hold[droop_hold_points - 1] ? droop_hold[droop_hold_points - 1] : held;
        input_clamped = input_node < droop_input[0] ? droop_input[0]
                      : input_node > droop_input[droop_input_points - 1] ? droop_input[droop_input_points - 1] : input_node;
        i = cell_below(held_clamped, droop_hold_points, 1);
        j = cell_below(input_clamped, droop_input_points, 0);
        u = (held_clamped - droop_hold[i]) / (droop_hold[i + 1] - droop_hold[i]);
        w = (input_clamped - droop_input[j]) / (droop_input[j + 1] - droop_input[j]);
        return (1 - u) * (1 - w) * droop_rate[i][j] + u * (1 - w) * droop_rate[i + 1][j]
             + (1 - u) * w * droop_rate[i][j + 1] + u * w * droop_rate[i + 1][j + 1];
    endfunction

    // parameter file
    localparam int NAMES = 16;
    string NAME [NAMES];
    real values [MAX_POINTS * MAX_POINTS];
    bit  seen [NAMES];

    task fail(input string message);
        $fatal(1, "quellis_th: %s: %s", PARAMETERS, message);
    endtask

    function int name_index(input string name);
        for (int k = 0; k < NAMES; k++) if (NAME[k] == name) return k;
        return -1;
    endfunction

    task rising(input string name, input int count);
        if (count < 2 || count > MAX_POINTS) fail($sformatf("%s has %0d points", name, count));
        for (int k = 1; k < count; k++) if (values[k] <= values[k - 1]) fail($sformatf("%s does not rise at point %0d", name, k));
    endtask

    task store_table(input int id, input string name, input int count, input bit is_x);
        if (count < 2 || count > MAX_POINTS) fail($sformatf("%s has %0d points", name, count));
        if (table_points[id] != 0 && table_points[id] != count)
            fail($sformatf("%s has %0d points and its pair %0d", name, count, table_points[id]));
        if (is_x) rising(name, count);
        table_points[id] = count;
        for (int k = 0; k < count; k++) begin
            if (is_x) table_x[id][k] = values[k];
            else table_y[id][k] = values[k];
        end
    endtask

    task read_parameters();
        int fd, count, index;
        string name, rest;

        NAME = '{"source_ohm", "c_in_farad", "c_hold_farad", "ron_input_volt", "ron_ohm",
                 "pedestal_input_volt", "pedestal_volt", "droop_hold_volt", "droop_input_volt", "droop_volt_per_second",
                 "feedthrough_hold_volt", "feedthrough_ratio", "buffer_input_volt", "buffer_output_volt", "cap_input_volt",
                 "wake_time_second"};
        fd = $fopen(PARAMETERS, "r");
        if (fd == 0) fail("cannot be opened");
        for (int k = 0; k < NAMES; k++) seen[k] = 0;
        for (int k = 0; k < TABLES; k++) table_points[k] = 0;
        droop_hold_points = 0;
        droop_input_points = 0;

        while ($fscanf(fd, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                void'($fgets(rest, fd));
                continue;
            end
            index = name_index(name);
            if (index < 0) fail($sformatf("unknown parameter %s", name));
            if (seen[index]) fail($sformatf("%s is given twice", name));
            seen[index] = 1;
            if ($fscanf(fd, "%d", count) != 1) fail($sformatf("%s has no count", name));
            if (count < 1 || count > MAX_POINTS * MAX_POINTS) fail($sformatf("%s has a count of %0d", name, count));
            for (int k = 0; k < count; k++) begin
                if ($fscanf(fd, "%f", values[k]) != 1) fail($sformatf("%s holds fewer than %0d numbers", name, count));
                if (!is_number(values[k])) fail($sformatf("%s holds a value that is not a number", name));
            end

            if (index == 0) begin
                if (count != 1 || values[0] <= 0) fail($sformatf("%s must be one positive number", name));
                source_ohm = values[0];
            end else if (index == 1 || index == 2) begin
                for (int k = 0; k < count; k++) if (values[k] <= 0) fail($sformatf("%s holds a value that is not positive", name));
                store_table(index == 1 ? C_IN : C_HOLD, name, count, 0);
            end else if (index == 14) begin
                store_table(C_IN, name, count, 1);
                store_table(C_HOLD, name, count, 1);
            end else if (index == 3) begin
                store_table(RON, name, count, 1);
            end else if (index == 4) begin
                for (int k = 0; k < count; k++) if (values[k] <= 0) fail("ron_ohm holds a value that is not positive");
                store_table(RON, name, count, 0);
            end else if (index == 5 || index == 6) begin
                store_table(PEDESTAL, name, count, index == 5);
            end else if (index == 7) begin
                rising(name, count);
                for (int k = 0; k < count; k++) droop_hold[k] = values[k];
                droop_hold_points = count;
            end else if (index == 8) begin
                rising(name, count);
                for (int k = 0; k < count; k++) droop_input[k] = values[k];
                droop_input_points = count;
            end else if (index == 9) begin
                if (droop_hold_points == 0 || droop_input_points == 0 || count != droop_hold_points * droop_input_points)
                    fail("droop_volt_per_second must follow both of its grids, one value for each pair");
                for (int i = 0; i < droop_hold_points; i++)
                    for (int j = 0; j < droop_input_points; j++)
                        droop_rate[i][j] = values[i * droop_input_points + j];
            end else if (index == 10 || index == 11) begin
                store_table(FEEDTHROUGH, name, count, index == 10);
            end else if (index == 15) begin
                if (count != 1 || values[0] <= 0) fail($sformatf("%s must be one positive number", name));
                wake_ns = 1.0e9 * values[0];
            end else begin
                store_table(BUFFER, name, count, index == 12);
            end
        end
        $fclose(fd);

        for (int k = 0; k < NAMES; k++) if (!seen[k]) fail($sformatf("%s is not set", NAME[k]));
    endtask

    // tracking: the source into c_in and r_on between c_in and c_hold, solved exactly over
    // each step for a straight-line source, with r_on and both capacitances held at the
    // mean node voltage expected at mid-step. The capacitances carry the on switch's
    // channel charge, which moves with the input and is drawn through the source
    task track_step(input real dt, input real vs_start, input real vs_end);
        real v, c_in, c_hold, g, gs;
        real a11, a12, a21, a22, trace, determinant, root, fast, slow;
        real e_fast, e_slow, c0, c1;
        real b0, b1, q1, q2, p1, p2, x1, x2;
        v = 0.5 * (a + h) + 0.25 * (vs_end - vs_start);
        g = 1.0 / interpolate(RON, v);
        c_in = interpolate(C_IN, v);
        c_hold = interpolate(C_HOLD, v);
        gs = 1.0 / source_ohm;
        a11 = -(gs + g) / c_in;
        a12 = g / c_in;
        a21 = g / c_hold;
        a22 = -g / c_hold;
        trace = a11 + a22;
        determinant = a11 * a22 - a12 * a21;
        root = $sqrt(trace * trace - 4 * determinant);
        fast = 0.5 * (trace - root);
        slow = 0.5 * (trace + root);
        e_fast = $exp(fast * dt);
        e_slow = $exp(slow * dt);
        c1 = (e_slow - e_fast) / (slow - fast);
        c0 = (slow * e_fast - fast * e_slow) / (slow - fast);

        // particular solution p + q t for the source b0 + b1 t into c_in
        b0 = gs * vs_start / c_in;
        b1 = gs * (vs_end - vs_start) / (c_in * dt);
        q1 = -a22 * b1 / determinant;
        q2 = a21 * b1 / determinant;
        p1 = (a22 * (q1 - b0) - a12 * q2) / determinant;
        p2 = (-a21 * (q1 - b0) + a11 * q2) / determinant;

        x1 = a - p1;
        x2 = h - p2;
        a = p1 + q1 * dt + (c0 + c1 * a11) * x1 + c1 * a12 * x2;
        h = p2 + q2 * dt + c1 * a21 * x1 + (c0 + c1 * a22) * x2;
    endtask

    // holding: c_in still follows the source, and the held value droops and takes
    // the feedthrough share of the input node's move
    task hold_step(input real dt, input real vs_start, input real vs_end);
        real tau, slope, a_next;
        tau = source_ohm * interpolate(C_IN, a);
        slope = (vs_end - vs_start) / dt;
        a_next = vs_end - tau * slope + (a - vs_start + tau * slope) * $exp(-dt / tau);
        h = h + droop(h, a) * dt + interpolate(FEEDTHROUGH, h) * (a_next - a);
        a = a_next;
    endtask

    task integrate(input real span, input real vs_start, input real vs_end);
        real step, dt;
        int count;
        if (span > 0) begin
            step = tracking ? TRACK_STEP_NS : HOLD_STEP_NS;
            count = $rtoi(span / step);
            if (count * step < span) count = count + 1;
            dt = span / count * 1.0e-9;
            for (int k = 0; k < count; k++) begin
                if (tracking)
                    track_step(dt, vs_start + (vs_end - vs_start) * k / count, vs_start + (vs_end - vs_start) * (k + 1) / count);
                else
                    hold_step(dt, vs_start + (vs_end - vs_start) * k / count, vs_start + (vs_end - vs_start) * (k + 1) / count);
            end
        end
    endtask

    // the clock generator's own clock is clk or not en, so with en low the sampler
    // tracks whatever clk does, en falling ends a hold and en rising with clk low starts one
    function logic gated_clock(input logic clock, input logic enable);
        return clock | ~enable;
    endfunction

    // edges of the gated clock. The pedestal lands on the held value as the main switch
    // opens, at en's edge as at clk's. After en rises, the output is unknown until the
    // end of the first track begun once the wake time has passed. An earlier track does
    // not count, because the buffer's input pair waking with the hold node floating moves
    // the held value by several mV
    task apply_edge(input logic level, input real now);
        if (level === 1'b1) begin
            tracking = 1;
            valid = 1;
            track_begin = now;
        end else if (level === 1'b0) begin
            if (tracking) h = h + interpolate(PEDESTAL, h);
            if (tracking && enabled === 1'b1 && track_begin >= wake_end) awake = 1;
            tracking = 0;
        end else begin
            tracking = 0;
            valid = 0;
        end
    endtask

    // en already high at time zero is taken as powered up before it
    task apply_enable(input logic level, input real now);
        if (level === 1'b1 && enabled !== 1'b1) begin
            wake_end = now + wake_ns;
            awake = now == 0.0;
        end else if (level !== 1'b1) begin
            awake = 0;
        end
        enabled = level;
    endtask

    task queue_edge(input logic clock, input logic enable);
        if (pending_count == MAX_EDGES) fail("more clock and enable edges than it keeps between two input events");
        pending_time[pending_count] = $realtime;
        pending_clock[pending_count] = clock;
        pending_enable[pending_count] = enable;
        pending_count = pending_count + 1;
    endtask

    // en first, so that a hold begun by en rising counts from the new wake time
    task apply_change(input logic clock, input logic enable, input real now);
        logic gated;
        if (enable !== enabled) apply_enable(enable, now);
        gated = gated_clock(clock, enable);
        if (gated !== sampler_clock) apply_edge(gated, now);
        sampler_clock = gated;
    endtask

    // clock and enable edges wait here until the input's next event, so the input at
    // the edge is read off its straight line rather than taken as it stood before it
    task advance_to(input real now);
        real vs_now, vs_edge;
        vs_now = vsource;
        if (loaded) begin
            for (int e = 0; e < pending_count; e++) begin
                vs_edge = now > last_time
                        ? vs_last + (vs_now - vs_last) * (pending_time[e] - last_time) / (now - last_time) : vs_now;
                integrate(pending_time[e] - last_time, vs_last, vs_edge);
                apply_change(pending_clock[e], pending_enable[e], pending_time[e]);
                last_time = pending_time[e];
                vs_last = vs_edge;
            end
            pending_count = 0;
            integrate(now - last_time, vs_last, vs_now);
        end
        last_time = now;
        vs_last = vs_now;
        vout = !loaded ? not_a_number()
             : enabled === 1'b0 ? 0.0
             : enabled === 1'b1 && awake && valid && is_number(vs_now) ? interpolate(BUFFER, h) : not_a_number();
    endtask

    initial begin
        loaded = 0;
        valid = 0;
        tracking = 0;
        enabled = 1'bx;
        sampler_clock = 1'bx;
        awake = 0;
        wake_end = 0.0;
        track_begin = 0.0;
        pending_count = 0;
        a = 0.0;
        h = 0.0;
        last_time = 0.0;
        vs_last = vsource;
        vout = not_a_number();
        read_parameters();
        loaded = 1;
    end

    always @(vsource) advance_to($realtime);

    always @(clk or en) queue_edge(clk, en);

    // an input that stays put still droops and settles; the input is taken as a straight
    // line between events less than TICK_NS apart, and as constant after a longer gap
    always #(TICK_NS) if ($realtime - last_time >= TICK_NS) advance_to($realtime);

endmodule
