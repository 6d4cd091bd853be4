// extra-sources: benches/no_such_file.sv
//
// Runner case: a test that names a source file that does not exist; the runner must fail it.
`timescale 1ns / 1ps
module tb_bad_missing;
    initial begin
        $display("PASS tb_bad_missing");
        $finish;
    end
endmodule
