//------------------------------------------------------------------------------
// ir_model.sv   real-number model of the INTRA-RUNG DAC
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// code step   out(t) = level[code] + (v0 - level[code]) * h((t - te - delay_ns) / tau_ns)
// release     out(t) = level[code] + (v0 - level[code]) * shape((t - tr - wake_dead_ns) / wake_step_ns)
//
// h is the step response of a second-order low-pass with damping factor
// damping, h(x) = exp(-damping x) (cos(r x) + damping / r sin(r x)) with
// r = sqrt(1 - damping^2) below critical damping. A code edge at te reaches
// the output delay_ns later and starts a new segment from the value v0 and
// slope that the output has then. In power-down the output settles to pd_v
// in the same way. At a release at tr the output holds for wake_dead_ns and
// then follows the tabulated shape, read linearly between its points, which
// runs from 1 towards 0; after its last point the rest settles as after a
// code step.
//
// The parameters come from a file named by +ir_model=FILE, written by the
// model bench at one corner. Without it the model is the ideal transfer from
// 0.35 V to 0.85 V with tau 15 ns, critical damping, no delay, 0 V in
// power-down and a release that holds for 400 ns.
module ir_model (
    input  logic       pd,
    input  logic [7:0] code,
    output real        out
);

    localparam int SHAPE_MAX = 16384;

    // parameters
    real level [0:255];
    real tau_ns;
    real damping;
    real delay_ns;
    real pd_v;
    real wake_dead_ns;
    real wake_step_ns;
    real shape [0:SHAPE_MAX-1];
    int  shape_points;

    // present segment
    real        v0;
    real        slope0;
    real        target;
    realtime    t0;
    bit         waking;
    realtime    awake_at;
    logic       pd_last;
    logic [7:0] code_last;
    logic [7:0] applied;
    logic [7:0] applied_last;
    bit         ready;

    // error e after s ns from e0 and slope d0 (per ns)
    function automatic real second_order(input real e0, input real d0, input real s);
        real a;
        real w;
        real root;
        real fast;
        real slow;
        real c;
        if (s <= 0.0)
            return e0;
        a = damping / tau_ns;
        if (damping < 0.999999) begin
            w = $sqrt(1.0 - damping * damping) / tau_ns;
            return $exp(-a * s) * (e0 * $cos(w * s) + (d0 + a * e0) / w * $sin(w * s));
        end
        if (damping <= 1.000001)
            return $exp(-s / tau_ns) * (e0 + (d0 + e0 / tau_ns) * s);
        root = $sqrt(damping * damping - 1.0) / tau_ns;
        slow = -a + root;
        fast = -a - root;
        c    = (d0 - fast * e0) / (slow - fast);
        return c * $exp(slow * s) + (e0 - c) * $exp(fast * s);
    endfunction

    function automatic real value_at(input realtime t);
        real position;
        int  k;
        real g;
        if (t <= t0)
            return v0;
        if (!waking)
            return target + second_order(v0 - target, slope0, t - t0);
        position = (t - t0) / wake_step_ns;
        k = $rtoi(position);
        if (k < shape_points - 1) begin
            g = shape[k] + (shape[k + 1] - shape[k]) * (position - k);
            return target + (v0 - target) * g;
        end
        g = shape[shape_points - 1];
        return target + second_order((v0 - target) * g, 0.0, t - t0 - (shape_points - 1) * wake_step_ns);
    endfunction

    // slope in V/ns, a central difference over 10 ps either side
    function automatic real slope_at(input realtime t);
        return (value_at(t + 0.01) - value_at(t - 0.01)) / 0.02;
    endfunction

    // parameter file
    // Lines are "name value", with "level CODE VOLTS" for the table and
    // "shape INDEX FRACTION" for the release; '#' lines are comments.
    task automatic load(input string path);
        int    fd;
        int    index;
        int    levels;
        int    points;
        int    named;
        real   value;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ir_model: cannot open %s", path);
        levels = 0;
        points = 0;
        named  = 0;
        shape_points = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") begin
                // comment or blank line
            end else if ($sscanf(line, "level %d %f", index, value) == 2) begin
                if (index < 0 || index > 255)
                    $fatal(1, "ir_model: level index %0d in %s", index, path);
                level[index] = value;
                levels++;
            end else if ($sscanf(line, "shape %d %f", index, value) == 2) begin
                if (index >= SHAPE_MAX)
                    $fatal(1, "ir_model: shape index %0d beyond the table's %0d points in %s", index, SHAPE_MAX, path);
                if (index != points)
                    $fatal(1, "ir_model: shape index %0d out of order in %s", index, path);
                shape[index] = value;
                points++;
            end else if ($sscanf(line, "tau_ns %f", value) == 1) begin
                tau_ns = value;
                named++;
            end else if ($sscanf(line, "damping %f", value) == 1) begin
                damping = value;
                named++;
            end else if ($sscanf(line, "delay_ns %f", value) == 1) begin
                delay_ns = value;
                named++;
            end else if ($sscanf(line, "pd_v %f", value) == 1) begin
                pd_v = value;
                named++;
            end else if ($sscanf(line, "wake_dead_ns %f", value) == 1) begin
                wake_dead_ns = value;
                named++;
            end else if ($sscanf(line, "wake_step_ns %f", value) == 1) begin
                wake_step_ns = value;
                named++;
            end else begin
                $fatal(1, "ir_model: unreadable line in %s: %s", path, line);
            end
        end
        $fclose(fd);
        shape_points = points;
        if (levels != 256 || named != 6 || points < 2)
            $fatal(1, "ir_model: %s holds %0d levels, %0d parameters and %0d shape points, not 256, 6 and 2 or more",
                   path, levels, named, points);
        if (tau_ns <= 0.0 || damping <= 0.0 || delay_ns < 0.0 || wake_dead_ns < 0.0 || wake_step_ns <= 0.0)
            $fatal(1, "ir_model: %s gives tau_ns %f, damping %f, delay_ns %f, wake_dead_ns %f and wake_step_ns %f",
                   path, tau_ns, damping, delay_ns, wake_dead_ns, wake_step_ns);
    endtask

    // new segment at a code, applied code or power-down change
    // A code edge is passed on delay_ns later by a nonblocking assignment, so
    // edges closer together than the delay all arrive in order. The first
    // known code starts settled, as the transistor benches start from their
    // operating point.
    task automatic update();
        realtime now;
        real     present;

        now = $realtime;
        if (code !== code_last) begin
            code_last = code;
            if (!ready)
                applied = code;
            else
                applied <= #(delay_ns) code;
        end

        if (pd_last === 1'b1 && pd === 1'b0) begin
            awake_at = now + wake_dead_ns;
            v0       = value_at(now);
            slope0   = 0.0;
            t0       = awake_at;
            waking   = 1;
            if (!$isunknown(applied))
                target = level[applied];
        end else if (pd === 1'b1 && pd_last !== 1'b1) begin
            present = value_at(now);
            slope0  = slope_at(now);
            v0      = present;
            t0      = now;
            waking  = 0;
            target  = pd_v;
        end else if (pd === 1'b0 && applied !== applied_last && !$isunknown(applied)) begin
            present = value_at(now);
            slope0  = (now > awake_at) ? slope_at(now) : 0.0;
            v0      = present;
            t0      = (now > awake_at) ? now : awake_at;
            waking  = 0;
            target  = level[applied];
        end
        pd_last      = pd;
        applied_last = applied;

        if (!ready && pd === 1'b0 && !$isunknown(applied)) begin
            target = level[applied];
            v0     = target;
            slope0 = 0.0;
            waking = 0;
            ready  = 1;
        end
        out = value_at(now);
    endtask

    // set-up
    initial begin
        string path;

        for (int c = 0; c < 256; c++)
            level[c] = 0.35 + 0.5 * c / 255.0;
        tau_ns       = 15.0;
        damping      = 1.0;
        delay_ns     = 0.0;
        pd_v         = 0.0;
        wake_dead_ns = 400.0;
        wake_step_ns = 1.0;
        shape[0]     = 1.0;
        shape_points = 1;
        if ($value$plusargs("ir_model=%s", path))
            load(path);
        v0           = pd_v;
        slope0       = 0.0;
        target       = pd_v;
        t0           = 0.0;
        waking       = 0;
        awake_at     = 0.0;
        pd_last      = 1'bx;
        code_last    = 'x;
        applied      = 'x;
        applied_last = 'x;
        ready        = 0;
        update();
        forever @(code, pd, applied) update();
    end

    // output
    // The output is refreshed every nanosecond, so a sample taken on the
    // nanosecond grid is exact.
    always #1 out = value_at($realtime);

endmodule
