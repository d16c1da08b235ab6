//------------------------------------------------------------------------------
// ir_model_probe_tb.sv   prints the model's parameters, a step and a release
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ir_model_probe_tb;

    logic       pd;
    logic [7:0] code;
    real        out;

    ir_model dut (.pd(pd), .code(code), .out(out));

    // code step at 100 ns, power-down from 1000 ns, release at 2000 ns
    initial begin
        pd   = 1'b0;
        code = 8'd0;
        #10;
        $display("start %.9f", out);
        #90 code = 8'd255;
        #0.001;
        $display("tau %.6f damping %.6f delay %.6f pd %.6f", dut.tau_ns, dut.damping, dut.delay_ns, dut.pd_v);
        $display("wake_dead %.6f wake_step %.6f points %0d", dut.wake_dead_ns, dut.wake_step_ns, dut.shape_points);
        $display("level0 %.6f level255 %.6f", dut.level[0], dut.level[255]);
        #(dut.delay_ns / 2.0);
        $display("half_delay %.9f", dut.value_at($realtime - 0.001));
        #(dut.delay_ns / 2.0 + dut.tau_ns);
        $display("one_tau %.9f", dut.value_at($realtime - 0.001));
        #(2.0 * dut.tau_ns);
        $display("three_tau %.9f", dut.value_at($realtime - 0.001));
        #(1000.0 - $realtime) pd = 1'b1;
        #999 $display("powered_down %.9f", out);
        #1 pd = 1'b0;
        #(dut.wake_dead_ns / 2.0);
        $display("release_dead %.9f", dut.value_at($realtime));
        #(dut.wake_dead_ns / 2.0 + 1.5 * dut.wake_step_ns);
        $display("release_mid %.9f", dut.value_at($realtime));
        #(dut.shape_points * dut.wake_step_ns + 40.0 * dut.tau_ns);
        $display("released %.9f", dut.value_at($realtime));
        $finish;
    end

endmodule
