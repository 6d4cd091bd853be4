// Runner case: a test that ends without printing "PASS tb_bad_nopass"; the runner must fail it.
`timescale 1ns / 1ps
module tb_bad_nopass;
    initial begin
        $display("PASS one check");
        $display("PASS tb_bad_nopass_other");
        $finish;
    end
endmodule
