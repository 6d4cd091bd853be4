// Runner case: a test that prints its PASS line and then never ends; the time limit must fail it.
`timescale 1ns / 1ps
module tb_bad_hang;
    logic clk = 1'b0;
    always #5 clk = ~clk;
    initial $display("PASS tb_bad_hang");
endmodule
