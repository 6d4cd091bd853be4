// ----------------------------------------------------------------------
// tb_est_paper.sv    The paper's known pair, beta = 1.72208
// ----------------------------------------------------------------------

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
        // "Experimental Implementation of Non-binary Cyclic ADCs with Radix Value Estimation Algorithm",
        // section 4: e = beta^10 (beta^4 - beta^3 - beta^2 - beta + 1), root 1.72208 (the paper prints
        // 1.772, which its own equation does not give)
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
        check(found === 1'b1, "bracket found in 1.70 .. 1.95");
        check(absr(b - 1.72208) <= 1.0 / 4096.0, "beta within 2^-12 of 1.72208");
        check(absr(b - 1.772) > 1.0 / 4096.0, "beta not the printed 1.772");
        check(absr(b - r) <= 1.0 / 16384.0, "beta within 2^-14 of the real-arithmetic root");
        check(absr(e_val(sv, 1.72208)) < 0.01 * e_val(sv, 2.0), "typed-in root 1.72208 is a root of e");
        // last step 2 - 4554 / 2^14 .. 2 - 4553 / 2^14 (1.722046 .. 1.722107) holds the root
        check(beta_est == 18'd112858, "the centre of the last 2^-14 step, 112858 / 2^16");
        check(clocks == 170, "search takes 170 clocks (12 halvings of 14 clocks, start and centre)");
        finish_bench("tb_est_paper");
    end
endmodule
