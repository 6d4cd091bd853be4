// ----------------------------------------------------------------------
// tb_bad_failline.sv    Runner case: a FAIL line beside PASS
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_bad_failline;
    initial begin
        $display("FAIL one check");
        $display("PASS tb_bad_failline");
        $finish;
    end
endmodule
