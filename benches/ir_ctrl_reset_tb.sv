//------------------------------------------------------------------------------
// ir_ctrl_reset_tb.sv   unknown controller outputs from power-up
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ir_ctrl_reset_tb;

    logic       test;
    logic       tclk;
    logic [7:0] code_in;
    logic       tben;
    logic [7:0] code_out;

    int unknowns;

    ir_ctrl dut (.test(test), .tclk(tclk), .code_in(code_in), .tben(tben), .code_out(code_out));

    // output sample
    task automatic sample(input string name);
        logic [8:0] outputs;
        int         count;

        outputs = {tben, code_out};
        count = 0;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        if (count > 0)
            $display("unknown %s: tben %b, code_out %b at %0t", name, tben, code_out, $realtime);
        unknowns += count;
    endtask

    task automatic tclk_cycle();
        tclk = 1'b1;
        #125;
        tclk = 1'b0;
        #125;
    endtask

    // sequence
    // The counter is cleared only by tclk edges with test held low, without a
    // pulse on test.
    initial begin
        unknowns = 0;
        test     = 1'b0;
        tclk     = 1'b0;
        code_in  = 8'h5a;

        #5;
        sample("at 5 ns");

        #245;
        tclk_cycle();
        sample("after one tclk edge, test low");
        tclk_cycle();
        tclk_cycle();
        sample("after three tclk edges, test low");

        test = 1'b1;
        #1;
        sample("test raised");
        tclk_cycle();
        sample("test high, one tclk edge");
        repeat (9)
            tclk_cycle();
        sample("test high, ten tclk edges");

        test = 1'b0;
        #1;
        sample("test dropped");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
