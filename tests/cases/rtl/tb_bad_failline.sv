// Runner case: a test that prints a FAIL line next to its PASS line; the runner must fail it.
`timescale 1ns / 1ps
module tb_bad_failline;
    initial begin
        $display("FAIL one check");
        $display("PASS tb_bad_failline");
        $finish;
    end
endmodule
