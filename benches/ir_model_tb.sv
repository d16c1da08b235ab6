//------------------------------------------------------------------------------
// ir_model_tb.sv   plays a code sequence through the model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ir_model_tb;

    logic       pd;
    logic [7:0] code;
    real        out;

    ir_model dut (.pd(pd), .code(code), .out(out));

    // sequence
    // +codes=FILE holds one code a line; code k is applied at first_ns +
    // k * period_ns, and its sample is taken sample_ns after that edge and
    // written to +samples=FILE. +pd_from_ns and +pd_to_ns, if given, hold pd
    // high between those instants. Times are whole nanoseconds, so each sample
    // lands on the model's refresh grid; it is read 1 ps later, once the
    // refresh at that instant has run.
    initial begin
        string codes_path;
        string samples_path;
        int    first_ns;
        int    period_ns;
        int    sample_ns;
        int    codes_fd;
        int    samples_fd;
        int    value;
        int    count;
        int    queue [$];
        int    pd_from_ns;
        int    pd_to_ns;

        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("samples=%s", samples_path)
            || !$value$plusargs("first_ns=%d", first_ns) || !$value$plusargs("period_ns=%d", period_ns)
            || !$value$plusargs("sample_ns=%d", sample_ns))
            $fatal(1, "ir_model_tb: needs +codes +samples +first_ns +period_ns +sample_ns");
        if (sample_ns <= 0 || sample_ns >= period_ns || first_ns < 1)
            $fatal(1, "ir_model_tb: sample_ns must lie inside one period after first_ns");

        codes_fd = $fopen(codes_path, "r");
        if (codes_fd == 0)
            $fatal(1, "ir_model_tb: cannot open %s", codes_path);
        while ($fscanf(codes_fd, "%d", value) == 1) begin
            if (value < 0 || value > 255)
                $fatal(1, "ir_model_tb: code %0d out of range", value);
            queue.push_back(value);
        end
        $fclose(codes_fd);
        if (queue.size() == 0)
            $fatal(1, "ir_model_tb: %s holds no codes", codes_path);

        samples_fd = $fopen(samples_path, "w");
        if (samples_fd == 0)
            $fatal(1, "ir_model_tb: cannot write %s", samples_path);

        pd   = 1'b0;
        code = queue[0];
        if ($value$plusargs("pd_from_ns=%d", pd_from_ns) && $value$plusargs("pd_to_ns=%d", pd_to_ns)) begin
            if (pd_from_ns <= 0 || pd_to_ns <= pd_from_ns)
                $fatal(1, "ir_model_tb: power-down window %0d to %0d ns", pd_from_ns, pd_to_ns);
            fork
                begin
                    #(pd_from_ns) pd = 1'b1;
                    #(pd_to_ns - pd_from_ns) pd = 1'b0;
                end
            join_none
        end
        #(first_ns);
        count = 0;
        foreach (queue[k]) begin
            code = queue[k];
            #(sample_ns);
            #0.001;
            $fwrite(samples_fd, "%0d %.9f\n", k, out);
            count++;
            #(period_ns - sample_ns - 0.001);
        end
        $fclose(samples_fd);
        $display("ir_model_tb: %0d samples", count);
        $finish;
    end

endmodule
