// ----------------------------------------------------------------------
// tb_good_minimal.sv    Runner case: a test that passes
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_good_minimal;
    initial begin
        $display("PASS one check");
        $display("PASS tb_good_minimal");
        $finish;
    end
endmodule
