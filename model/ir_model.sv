//------------------------------------------------------------------------------
// ir_model.sv   real-number model of the INTRA-RUNG DAC
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// out(t) = level[code] + (v0 - level[code]) * exp(-(t - t0) / tau)
//
// Each code change starts a new first-order segment from the value the output
// has at that moment (v0 at t0). In power-down the output relaxes to pd_v with
// the same tau. At release the segment towards level[code] starts dead_ns
// later, so a midscale wake-up reaches 0.5 LSB exactly when the transistors do.
//
// The parameters come from a file named by +ir_model=FILE, written by the
// model bench at one corner. Without it the model is the ideal transfer from
// 0.35 V to 0.85 V with tau 30 ns, a 400 ns dead time and 0 V in power-down.
module ir_model (
    input  logic       pd,
    input  logic [7:0] code,
    output real        out
);

    // parameters
    real level [0:255];
    real tau_ns;
    real dead_ns;
    real pd_v;

    // present segment
    real     v0;
    real     target;
    realtime t0;
    realtime awake_at;
    logic    pd_last;
    bit      ready;

    function automatic real value_at(input realtime t);
        if (t <= t0)
            return v0;
        return target + (v0 - target) * $exp(-(t - t0) / tau_ns);
    endfunction

    // parameter file
    // Lines are "name value", with "level CODE VOLTS" for the table; '#' lines are comments.
    task automatic load(input string path);
        int    fd;
        int    index;
        int    levels;
        int    named;
        real   value;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ir_model: cannot open %s", path);
        levels = 0;
        named  = 0;
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") begin
                // comment or blank line
            end else if ($sscanf(line, "level %d %f", index, value) == 2) begin
                if (index < 0 || index > 255)
                    $fatal(1, "ir_model: level index %0d in %s", index, path);
                level[index] = value;
                levels++;
            end else if ($sscanf(line, "tau_ns %f", value) == 1) begin
                tau_ns = value;
                named++;
            end else if ($sscanf(line, "dead_ns %f", value) == 1) begin
                dead_ns = value;
                named++;
            end else if ($sscanf(line, "pd_v %f", value) == 1) begin
                pd_v = value;
                named++;
            end else begin
                $fatal(1, "ir_model: unreadable line in %s: %s", path, line);
            end
        end
        $fclose(fd);
        if (levels != 256 || named != 3)
            $fatal(1, "ir_model: %s holds %0d levels and %0d parameters, not 256 and 3", path, levels, named);
        if (tau_ns <= 0.0 || dead_ns < 0.0)
            $fatal(1, "ir_model: %s gives tau_ns %f and dead_ns %f", path, tau_ns, dead_ns);
    endtask

    // new segment at a code or power-down change
    // The first known input starts settled, as the transistor benches start
    // from their operating point.
    task automatic update();
        realtime now;

        now = $realtime;
        if (pd_last === 1'b1 && pd === 1'b0)
            awake_at = now + dead_ns;
        pd_last = pd;
        v0 = value_at(now);
        t0 = (now > awake_at) ? now : awake_at;
        if (pd === 1'b1)
            target = pd_v;
        else if (pd === 1'b0 && !$isunknown(code))
            target = level[code];
        if (!ready && pd === 1'b0 && !$isunknown(code)) begin
            v0    = target;
            ready = 1;
        end
        out = value_at(now);
    endtask

    // set-up
    initial begin
        string path;

        for (int c = 0; c < 256; c++)
            level[c] = 0.35 + 0.5 * c / 255.0;
        tau_ns   = 30.0;
        dead_ns  = 400.0;
        pd_v     = 0.0;
        if ($value$plusargs("ir_model=%s", path))
            load(path);
        v0       = pd_v;
        target   = pd_v;
        t0       = 0.0;
        awake_at = 0.0;
        pd_last  = 1'bx;
        ready    = 0;
        update();
        forever @(code, pd) update();
    end

    // output
    // The output is refreshed every nanosecond, so a sample taken on the
    // nanosecond grid is exact.
    always #1 out = value_at($realtime);

endmodule
