// Runner case: a test that passes (prints its own PASS line and ends with $finish).
`timescale 1ns / 1ps
module tb_good_minimal;
    initial begin
        $display("PASS one check");
        $display("PASS tb_good_minimal");
        $finish;
    end
endmodule
