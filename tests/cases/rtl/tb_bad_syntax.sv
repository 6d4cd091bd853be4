// ----------------------------------------------------------------------
// tb_bad_syntax.sv    Runner case: a syntax error
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_bad_syntax;
    initial begin
        $display("PASS tb_bad_syntax")
        $finish;
    end
endmodule
