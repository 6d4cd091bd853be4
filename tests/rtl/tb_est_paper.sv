// Engine test (a): the worked example of "Experimental Implementation of Non-binary Cyclic ADCs with
// Radix Value Estimation Algorithm", section 4. First-bit-1 code [1,0,0,0,1], first-bit-0 code
// [0,1,1,1,0], zeros after: S = [+1,-1,-1,-1,+1,0,...], e = beta^10 (beta^4 - beta^3 - beta^2 - beta + 1),
// root 1.72208 (the paper prints 1.772; its own equation gives 1.722). The result must be within
// 2^-12 of 1.72208, which rejects 1.772, and within 2^-16 of the root computed here in real arithmetic.
// Of the last interval the engine must return the end with the smaller |e|, here the lower end
// (tb_est_r1pair has a case where it is the upper end).
`timescale 1ns / 1ps

module tb_est_paper;
    `include "selra_tb_util.svh"

    localparam int SW = 2;
    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, wstart = 1'b0;
    logic [15*SW-1:0] s = '0;
    logic busy, done, found, w_vld, w_done;
    logic [17:0] beta_est;
    logic [3:0]  w_idx;
    logic [16:0] w_val;

    selra_est #(.SW(SW)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .s(s), .wstart(wstart), .wbeta(17'd120149),
        .busy(busy), .done(done), .found(found), .beta_est(beta_est),
        .w_vld(w_vld), .w_idx(w_idx), .w_val(w_val), .w_done(w_done));

    always #125 clk = ~clk;

    logic [119:0] sv;
    integer clocks;
    real b, r;

    initial begin
        sv = s_of_codes(15'b100010000000000, 15'b011100000000000);
        for (int n = 1; n <= 15; n++) s[n*SW-1 -: SW] = sv[n*8-1 -: 8];
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);                      // the engine samples start here
        start <= 1'b0;
        clocks = 0;                          // clocks from sampling start to sampling done
        while (!done && clocks < 1000) begin
            @(posedge clk);
            clocks = clocks + 1;
        end
        b = $itor(beta_est) / 65536.0;
        r = e_root(sv);
        $display("search_clocks = %0d (edge sampling start to edge sampling done)", clocks);
        $display("beta_found = %.6f  exact_root = %.6f  error = %.2e", b, r, b - r);
        check(done === 1'b1, "search ends within 1000 clocks");
        check(found === 1'b1, "bracket e(1.5) < 0 < e(2.0) found");
        check(absr(b - 1.72208) <= 1.0 / 4096.0, "beta within 2^-12 of 1.72208");
        check(absr(b - 1.772) > 1.0 / 4096.0, "beta not the printed 1.772");
        check(absr(b - r) <= 1.0 / 65536.0, "beta within 2^-16 of the real-arithmetic root");
        check(absr(e_val(sv, 1.72208)) < 0.01 * e_val(sv, 2.0), "typed-in root 1.72208 is a root of e");
        // last interval [112858, 112859] / 2^16: |e| is 0.01201 at the lower end, 0.01279 at the upper
        check(beta_est == 18'd112858, "picks the end with the smaller |e|: the lower one, 112858");
        check(clocks == 87, "search takes 87 clocks (2 + 15 evaluations of 5 clocks, start and pick)");
        finish_bench("tb_est_paper");
    end
endmodule
