// ----------------------------------------------------------------------
// tb_pairs.sv    M forced pairs: S_n widths, root and clocks
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One controller with the residue model (ideal stage 1.81, offset 0.013 Vref)
module pairs_case #(
    parameter int M    = 1,
    parameter int WARM = 2
) (
    input logic clk,
    input logic rst_n
);
    localparam int SW = $clog2(M + 1) + 1;      // as the controller sizes S_n

    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl #(.M(M), .WARM(WARM)) c (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(0.0), .inv_force(1'b0), .q(q));
    selra_seqlog log (
        .clk(clk), .rst_n(rst_n), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2));

    // S_n at the first search, and clocks from reset release
    logic [15:1][31:0] s_first;
    bit     have_s = 0;
    integer clk_n = 0, t_ready = -1, t_first = -1;
    always @(posedge clk) if (rst_n) begin
        clk_n = clk_n + 1;
        if (c.est_go === 1'b1 && !have_s) begin
            have_s = 1;
            for (int n = 1; n <= 15; n++) s_first[n] = 32'($signed(c.s_acc[n*SW-1 -: SW]));
        end
        #1;
        if (ready === 1'b1 && t_ready < 0) t_ready = clk_n;
        if (samp1 === 1'b1 && cal1 === 1'b0 && t_first < 0) t_first = clk_n;
    end
endmodule

module tb_pairs;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    pairs_case #(.M(1))             p1  (.clk(clk), .rst_n(rst_n));
    pairs_case #(.M(8))             p8  (.clk(clk), .rst_n(rst_n));
    pairs_case #(.M(64))            p64 (.clk(clk), .rst_n(rst_n));
    pairs_case #(.M(1), .WARM(1))   b1  (.clk(clk), .rst_n(rst_n));
    pairs_case #(.M(8), .WARM(1))   b8  (.clk(clk), .rst_n(rst_n));

    // ------------------------------------------------------------------
    // Engine alone, S_n of 64 pairs
    // ------------------------------------------------------------------

    localparam int SW = 8;
    logic start = 1'b0;
    logic [15*SW-1:0] s = '0;
    logic busy, done, found, w_vld, w_done;
    logic [17:0] beta_est;
    logic [3:0]  w_idx;
    logic [16:0] w_val;

    selra_est #(.SW(SW)) eng (
        .clk(clk), .rst_n(rst_n), .start(start), .s(s), .wstart(1'b0), .wbeta(17'd120149),
        .busy(busy), .done(done), .found(found), .beta_est(beta_est),
        .w_vld(w_vld), .w_idx(w_idx), .w_val(w_val), .w_done(w_done));

    task automatic search(input logic [119:0] sv, input integer m);
        integer t;
        for (int n = 1; n <= 15; n++) s[n*SW-1 -: SW] = SW'(m * $signed(sv[n*8-1 -: 8]));
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        t = 0;
        while (!done && t < 1000) begin
            @(posedge clk);
            t = t + 1;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    logic [14:0]  a, b;
    logic [119:0] sv;
    real          r, bt;
    integer       s_ok, cnt;

    task automatic judge(input string name, input integer m, input logic [15:1][31:0] s_got, input bit have,
                         input integer bv, input bit err);
        s_ok = have;
        for (int n = 1; n <= 15; n++) if ($signed(s_got[n]) != m * $signed(sv[n*8-1 -: 8])) s_ok = 0;
        bt = $itor(bv) / 65536.0;
        $display("M = %0d: S_1 %0d, S_2 %0d, e(2.0) of S %.0f, beta %.6f (beta - root %+.2e), cal_err %b",
                 m, $signed(s_got[1]), $signed(s_got[2]), m * e_val(sv, 2.0), bt, bt - r, err);
        check(s_ok && $signed(s_got[1]) == m, $sformatf("%s: S_n = M (bA_n - bB_n) of the ideal stage, S_1 = +%0d", name, m));
        check(!err && absr(bt - r) <= 1.0 / 32768.0, $sformatf("%s: beta within 2^-15 of the exact root", name));
    endtask

    initial begin
        a  = stage_code(1.81, 1'b1, 0.013);
        b  = stage_code(1.81, 1'b0, 0.013);
        sv = s_of_codes(a, b);
        r  = e_root(sv);
        $display("ideal stage 1.81, offset 0.013: codes %b / %b, exact root %.7f", a, b, r);

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // largest e(2.0) with a bracket in 1.5 .. 2.0 at M = 64, whose root lies below the window, and
        // the largest e(2.0) of all
        search({8'(0), 8'(-1), 8'(-1), 8'(-1), 8'(-1), 8'(0), 8'(-1), 8'(-1), 8'(-1), 8'(-1), 8'(-1),
                8'(0), 8'(-1), 8'(0), 8'(1)}, 64);
        bt = $itor(beta_est) / 65536.0;
        $display("engine, 64 x [1 0 -1 0 -1 -1 -1 -1 -1 0 -1 -1 -1 -1 0]: e(2.0) %0d, found %0d, beta %.6f",
                 64 * 10274, found, bt);
        check(!found && beta_est == 18'd0,
              "engine, largest e(2.0) with a bracket in 1.5 .. 2.0 at M = 64: root 1.500278 below 1.70, no bracket");
        // a wrapped e would turn negative and make a bracket
        search({15{8'(1)}}, 64);
        check(!found && beta_est == 18'd0,
              "engine, S_n = +64 for every n: e saturates positive without wrapping, no bracket");

        cnt = 0;
        while (!(p1.ready && p8.ready && p64.ready && b1.ready && b8.ready) && cnt < 40000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        repeat (20) @(posedge clk);

        judge("M = 1", 1, p1.s_first, p1.have_s, p1.beta, p1.cal_err);
        judge("M = 8", 8, p8.s_first, p8.have_s, p8.beta, p8.cal_err);
        judge("M = 64", 64, p64.s_first, p64.have_s, p64.beta, p64.cal_err);
        check(p1.beta == p8.beta && p8.beta == p64.beta, "the same beta for 1, 8 and 64 pairs");

        // clock periods from the first edge after reset release to the edge that raises ready, and to
        // the edge that starts the first conversion's sample
        $display("sequence M = 1, WARM = 2: %s", p1.log.text(0, 12));
        $display("sequence M = 1, WARM = 1: %s", b1.log.text(0, 10));
        $display("clocks to ready / first sample: M 1 WARM 2: %0d / %0d; M 8 WARM 2: %0d / %0d; M 64 WARM 2: %0d / %0d",
                 p1.t_ready - 1, p1.t_first - 1, p8.t_ready - 1, p8.t_first - 1, p64.t_ready - 1, p64.t_first - 1);
        $display("clocks to ready / first sample: M 1 WARM 1: %0d / %0d; M 8 WARM 1: %0d / %0d",
                 b1.t_ready - 1, b1.t_first - 1, b8.t_ready - 1, b8.t_first - 1);
        check(p1.t_ready - 1 == 24 + 2 * 16 * (2 + 2) + 171 + 4 + 227 && p1.t_first == p1.t_ready + 4,
              "M = 1, WARM = 2: ready after 24 + 2 x 64 + 175 + 227 clocks, the first sample 4 later");
        check(p8.t_ready - 1 == 24 + 2 * 16 * (2 + 16) + 171 + 4 + 227 && p8.t_first == p8.t_ready + 4,
              "M = 8, WARM = 2: ready after 24 + 2 x 288 + 175 + 227 clocks, the first sample 4 later");
        check(b1.t_ready - 1 == 24 + 2 * 16 * (1 + 2) + 171 + 4 + 227 && b1.t_first == b1.t_ready + 4,
              "M = 1, WARM = 1: ready after 24 + 2 x 48 + 175 + 227 clocks, the first sample 4 later");
        finish_bench("tb_pairs");
    end
endmodule
