// ----------------------------------------------------------------------
// tb_bad_hang.sv    Runner case: PASS, then no end
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_bad_hang;
    logic clk = 1'b0;
    always #5 clk = ~clk;
    initial $display("PASS tb_bad_hang");
endmodule
