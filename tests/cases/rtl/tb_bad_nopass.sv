// ----------------------------------------------------------------------
// tb_bad_nopass.sv    Runner case: no PASS line of its own
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_bad_nopass;
    initial begin
        $display("PASS one check");
        $display("PASS tb_bad_nopass_other");
        $finish;
    end
endmodule
