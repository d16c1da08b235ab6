//------------------------------------------------------------------------------
// ir_ctrl.sv   test controller stepping the DAC through its bit weights
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ir_ctrl (
    input  logic       test,
    input  logic       tclk,
    input  logic [7:0] code_in,
    output logic       tben,
    output logic [7:0] code_out
);

    logic [3:0] steps;
    logic [7:0] test_code;

    // step counter
    // Raise test while tclk is low and at least 20 ns before the next rising tclk edge, because its release is not synchronised.
    always_ff @(posedge tclk or negedge test) begin
        if (!test)
            steps <= 4'd0;
        else if (steps != 4'd9)
            steps <= steps + 4'd1;
    end

    // test codes
    // Steps 10 to 15 never occur; they read as unknown so that a counter that
    // was never cleared shows in simulation instead of passing as full scale.
    always_comb begin
        case (steps)
            4'd0:    test_code = 8'h00;
            4'd1:    test_code = 8'h01;
            4'd2:    test_code = 8'h02;
            4'd3:    test_code = 8'h04;
            4'd4:    test_code = 8'h08;
            4'd5:    test_code = 8'h10;
            4'd6:    test_code = 8'h20;
            4'd7:    test_code = 8'h40;
            4'd8:    test_code = 8'h80;
            4'd9:    test_code = 8'hff;
            default: test_code = 8'hxx;
        endcase
    end

    // outputs
    // Icarus turns a plain port-to-port assign into an alias whose changes d_cosim never sees.
    always_comb begin
        tben     = test;
        code_out = test ? test_code : code_in;
    end

endmodule
