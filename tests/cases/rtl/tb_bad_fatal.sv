// ----------------------------------------------------------------------
// tb_bad_fatal.sv    Runner case: PASS, then $fatal
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_bad_fatal;
    initial begin
        $display("PASS tb_bad_fatal");
        $fatal(1, "stopped");
    end
endmodule
