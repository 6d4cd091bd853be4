// Runner case: a test that prints its PASS line and then stops with $fatal; the runner must fail it.
`timescale 1ns / 1ps
module tb_bad_fatal;
    initial begin
        $display("PASS tb_bad_fatal");
        $fatal(1, "stopped");
    end
endmodule
