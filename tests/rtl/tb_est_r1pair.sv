// ----------------------------------------------------------------------
// tb_est_r1pair.sv    Non-palindromic pair of an ideal stage at 1.80
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_est_r1pair;
    `include "selra_tb_util.svh"

    localparam int SW = 2;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [15*SW-1:0] s = '0;
    logic busy, done, found, w_vld, w_done;
    logic [17:0] beta_est;
    logic [3:0]  w_idx;
    logic [16:0] w_val;

    selra_est #(.SW(SW)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .s(s), .wstart(1'b0), .wbeta(17'd120149),
        .busy(busy), .done(done), .found(found), .beta_est(beta_est),
        .w_vld(w_vld), .w_idx(w_idx), .w_val(w_val), .w_done(w_done));

    always #125 clk = ~clk;

    task automatic search(input logic [119:0] sv, output real b, output bit f);
        integer c;
        for (int n = 1; n <= 15; n++) s[n*SW-1 -: SW] = sv[n*8-1 -: 8];
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        c = 0;
        while (!done && c < 1000) begin
            @(posedge clk);
            c = c + 1;
        end
        b = $itor(beta_est) / 65536.0;
        f = (done === 1'b1) && (found === 1'b1);
    endtask

    // Codes of an ideal stage of gain g from input 0, first decision forced to first.
    function automatic logic [14:0] ideal_code(input real g, input bit first);
        real y;
        logic [14:0] c;
        y = 0.0;
        for (int k = 1; k <= 15; k++) begin
            c[15-k] = (k == 1) ? first : (y > 0.0);
            y = g * y - (g - 1.0) * (c[15-k] ? 1.0 : -1.0);
        end
        return c;
    endfunction

    logic [119:0] sv;
    logic [14:0]  ca, cb;
    real b, r;
    bit  f;

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // design review R1: root 1.8001, 1.80009 in real arithmetic
        sv = s_of_codes(15'b100010100110001, 15'b011101101100011);
        search(sv, b, f);
        r = e_root(sv);
        $display("R1 pair: beta_found = %.6f  exact_root = %.6f", b, r);
        check(f, "R1 pair: bracket found");
        check(absr(b - 1.8001) <= 1.0 / 4096.0, "R1 pair: beta within 2^-12 of 1.8001");
        check(absr(b - r) <= 1.0 / 16384.0, "R1 pair: beta within 2^-14 of the real-arithmetic root");
        // last step 2 - 3276 / 2^14 .. 2 - 3275 / 2^14 (1.800049 .. 1.800110) holds the root
        check(dut.beta_est == 18'd117970, "R1 pair: the centre of the last 2^-14 step, 117970 / 2^16");

        // the pair that an ideal stage at 1.80 makes from vcm with a zero threshold
        ca = ideal_code(1.80, 1'b1);
        cb = ideal_code(1.80, 1'b0);
        sv = s_of_codes(ca, cb);
        search(sv, b, f);
        r = e_root(sv);
        $display("ideal 1.80 from vcm: codes %b / %b  beta_found = %.6f  exact_root = %.6f", ca, cb, b, r);
        check(f && absr(b - r) <= 1.0 / 16384.0, "ideal 1.80: beta within 2^-14 of the root");
        check(absr(b - 1.80) <= 1.0 / 1024.0, "ideal 1.80: beta within 2^-10 of the stage gain");
        finish_bench("tb_est_r1pair");
    end
endmodule
