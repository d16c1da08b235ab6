//------------------------------------------------------------------------------
// ir_model_probe_tb.sv   prints the model's parameters and one step
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ir_model_probe_tb;

    logic       pd;
    logic [7:0] code;
    real        out;

    ir_model dut (.pd(pd), .code(code), .out(out));

    initial begin
        pd   = 1'b0;
        code = 8'd0;
        #10;
        $display("start %.6f", out);
        code = 8'd255;
        #(dut.tau_ns);
        #0.001;
        $display("tau %.6f dead %.6f pd %.6f", dut.tau_ns, dut.dead_ns, dut.pd_v);
        $display("level0 %.6f level255 %.6f", dut.level[0], dut.level[255]);
        $display("one_tau %.6f", dut.value_at($realtime - 0.001));
        $finish;
    end

endmodule
