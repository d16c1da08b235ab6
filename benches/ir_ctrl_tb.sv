//------------------------------------------------------------------------------
// ir_ctrl_tb.sv   self-checking test controller bench with the model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ir_ctrl_tb;

    localparam real HALF_NS   = 125.0;
    localparam real SAMPLE_NS = 200.0;
    localparam real LSB_V     = 0.5 / 255.0;

    logic       test;
    logic       tclk;
    logic [7:0] code_in;
    logic       tben;
    logic [7:0] code_out;
    logic       pd;
    real        out;

    int checks;
    int failures;

    ir_ctrl dut (.test(test), .tclk(tclk), .code_in(code_in), .tben(tben), .code_out(code_out));

    ir_model model (.pd(pd), .code(code_out), .out(out));

    // checks
    task automatic check_code(input string name, input logic [7:0] expected);
        checks++;
        if (code_out !== expected) begin
            failures++;
            $display("FAIL %s: code_out %h, expected %h at %0t", name, code_out, expected, $realtime);
        end
    endtask

    task automatic check_tben(input string name, input logic expected);
        checks++;
        if (tben !== expected) begin
            failures++;
            $display("FAIL %s: tben %b, expected %b at %0t", name, tben, expected, $realtime);
        end
    endtask

    // The sample is read 1 ps past the nanosecond grid, once the model's
    // refresh there has run.
    task automatic check_level(input string name, input int code);
        real ideal;
        real error;

        #0.001;
        ideal = 0.35 + 0.5 * code / 255.0;
        error = out - ideal;
        checks++;
        if (!(error <= 0.5 * LSB_V && error >= -0.5 * LSB_V)) begin
            failures++;
            $display("FAIL %s: out %.6f V, ideal %.6f V for code %0d at %0t", name, out, ideal, code, $realtime);
        end
    endtask

    // tester clock
    // The outputs are checked 1 ps after each rising edge, and the model 200 ns
    // after it with tclk low again.
    task automatic edge_and_check(input string name, input logic [7:0] expected, input logic expected_tben);
        tclk = 1'b1;
        #0.001;
        check_code(name, expected);
        check_tben(name, expected_tben);
        #(HALF_NS - 0.001);
        tclk = 1'b0;
        #(SAMPLE_NS - HALF_NS);
        check_level(name, expected);
        #(2.0 * HALF_NS - SAMPLE_NS - 0.001);
    endtask

    // pass-through
    task automatic pass_code(input logic [7:0] code);
        string name;

        name = $sformatf("pass-through %h", code);
        code_in = code;
        #0.001;
        check_code(name, code);
        check_tben(name, 1'b0);
        #(SAMPLE_NS - 0.001);
        check_level(name, code);
        #(50.0 - 0.001);
    endtask

    // test changes
    // Each takes 250 ns, with the outputs checked 1 ps after the change and
    // the model 200 ns after it.
    task automatic raise_test(input string name);
        test = 1'b1;
        #0.001;
        check_code(name, 8'h00);
        check_tben(name, 1'b1);
        #(SAMPLE_NS - 0.001);
        check_level(name, 0);
        #(50.0 - 0.001);
    endtask

    task automatic drop_test(input string name);
        test = 1'b0;
        #0.001;
        check_code(name, code_in);
        check_tben(name, 1'b0);
        #(SAMPLE_NS - 0.001);
        check_level(name, code_in);
        #(50.0 - 0.001);
    endtask

    // sequence
    initial begin
        logic [7:0] expected;

        checks   = 0;
        failures = 0;
        test     = 1'b0;
        tclk     = 1'b0;
        code_in  = 8'h80;
        pd       = 1'b0;

        // counter clear
        // A level held from time zero gives Icarus no edge, so test is pulsed
        // high for 1 ns and its falling edge clears the counter.
        #10 test = 1'b1;
        #1  test = 1'b0;
        #239;

        // normal operation
        pass_code(8'h00);
        pass_code(8'hff);
        pass_code(8'ha5);
        pass_code(8'h5a);
        pass_code(8'h7f);
        pass_code(8'h80);
        pass_code(8'h01);

        // tclk with test low
        edge_and_check("tclk with test low", 8'h01, 1'b0);
        code_in = 8'h3c;
        edge_and_check("tclk with test low", 8'h3c, 1'b0);

        // tester sequence
        raise_test("test raised");
        for (int step = 1; step <= 9; step++) begin
            expected = (step == 9) ? 8'hff : 8'h01 << (step - 1);
            edge_and_check($sformatf("edge %0d", step), expected, 1'b1);
        end
        // The hold runs past edge 16, where the 4-bit counter would wrap
        // without its hold.
        for (int step = 10; step <= 20; step++)
            edge_and_check($sformatf("edge %0d, hold", step), 8'hff, 1'b1);

        // test dropped and raised with tclk low
        drop_test("test dropped at full scale");
        code_in = 8'hc3;
        drop_test("test low, new code");
        raise_test("test raised again");
        for (int step = 1; step <= 4; step++) begin
            expected = 8'h01 << (step - 1);
            edge_and_check($sformatf("second pass, edge %0d", step), expected, 1'b1);
        end

        // test dropped with tclk high
        // test falls 10 ns into the high phase and rises again before the next
        // edge, so only the asynchronous clear can restart the count.
        tclk = 1'b1;
        #10;
        test = 1'b0;
        #0.001;
        check_code("test dropped with tclk high", 8'hc3);
        check_tben("test dropped with tclk high", 1'b0);
        #(HALF_NS - 10.0 - 0.001);
        tclk = 1'b0;
        #(SAMPLE_NS - HALF_NS);
        check_level("test dropped with tclk high", 8'hc3);
        #(2.0 * HALF_NS - SAMPLE_NS - 0.001);
        raise_test("raised after drop with tclk high");
        edge_and_check("third pass, edge 1", 8'h01, 1'b1);
        edge_and_check("third pass, edge 2", 8'h02, 1'b1);
        edge_and_check("third pass, edge 3", 8'h04, 1'b1);

        // tclk after a drop
        drop_test("test dropped at code 4");
        edge_and_check("tclk after drop", 8'hc3, 1'b0);

        // set-up limit
        // test rises with tclk low, exactly 20 ns before the next rising edge.
        #(2.0 * HALF_NS - 20.0);
        test = 1'b1;
        #0.001;
        check_code("raised 20 ns before edge", 8'h00);
        check_tben("raised 20 ns before edge", 1'b1);
        #(20.0 - 0.001);
        edge_and_check("raised 20 ns before edge, edge 1", 8'h01, 1'b1);
        edge_and_check("raised 20 ns before edge, edge 2", 8'h02, 1'b1);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // watchdog
    initial begin
        #100000;
        $fatal(1, "ir_ctrl_tb: sequence did not finish");
    end

endmodule
