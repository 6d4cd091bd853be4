// extra-sources: benches/no_such_file.sv
// ----------------------------------------------------------------------
// tb_bad_missing.sv    Runner case: a named source that is missing
// ----------------------------------------------------------------------

`timescale 1ns / 1ps
module tb_bad_missing;
    initial begin
        $display("PASS tb_bad_missing");
        $finish;
    end
endmodule
