// Runner case: a test that does not build (a syntax error); the runner must fail it.
`timescale 1ns / 1ps
module tb_bad_syntax;
    initial begin
        $display("PASS tb_bad_syntax")
        $finish;
    end
endmodule
