// ----------------------------------------------------------------------
// tb_agree.sv    Agreement of estimates, their mean and the cap
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One controller (M = 1, WARM = 1) whose comparator plays scripted codes
module agree_case #(
    parameter int N_EST = 5
) (
    input logic clk,
    input logic rst_n
);
    logic cal = 1'b0;
    wire  run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl #(.M(1), .WARM(1), .N_EST(N_EST)) c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_codesrc src (
        .clk(clk), .calm(c.calm), .fval(c.fval), .warm(c.warm), .in_conv(c.st == c.S_CONV),
        .cyc(c.cyc), .est_done(c.est_done), .q(q));

    // estimates of the last request, beta * 2^16, -1 without a bracket
    logic [7:0][31:0] eb;
    integer n_seen = 0;
    always @(posedge clk) if (c.est_done === 1'b1) begin
        if (n_seen < 8) eb[n_seen] = c.est_found ? 32'(c.est_beta) : -32'sd1;
        n_seen = n_seen + 1;
    end

    task automatic load(input integer i, input logic [14:0] a, input logic [14:0] b);
        src.code_a[i] = a;
        src.code_b[i] = b;
    endtask

    task automatic estimate();
        integer t;
        src.n_est = 0;
        n_seen = 0;
        @(negedge clk) cal = 1'b1;
        @(negedge clk) cal = 1'b0;
        t = 0;
        do begin
            @(posedge clk);
            t = t + 1;
        end while (!(ready === 1'b1 && busy === 1'b0 && t > 20) && t < 20000);
    endtask
endmodule

module tb_agree;
    `include "selra_tb_util.svh"

    localparam integer BETA_DEF = 120149;

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    agree_case #(.N_EST(5)) u5 (.clk(clk), .rst_n(rst_n));
    agree_case #(.N_EST(2)) u2 (.clk(clk), .rst_n(rst_n));

    // code pairs: ideal stages at 1.800 and 1.802 from vcm, and each with D_14 of A flipped
    logic [14:0] a0, b0, a0f, a0g, a0h, b0h, a2, b2, a2f;
    real         r0, r0f, r0g, r0h, r2, r2f;

    function automatic logic [14:0] flip(input logic [14:0] c, input integer k);
        logic [14:0] f;
        f = c;
        f[15-k] = !f[15-k];
        return f;
    endfunction

    // the rule on a list of estimates: estimations made, beta in use, cal_err
    task automatic rule(input logic [7:0][31:0] e, input integer n_est, output integer n,
                        output integer b, output bit err);
        bit ok_prev, ok;
        integer d;
        ok_prev = 0;
        n = n_est;
        b = BETA_DEF;
        err = 1;
        for (int i = 0; i < n_est; i++) begin
            ok = ($signed(e[i]) >= 111412) && ($signed(e[i]) <= 127795);
            d = (i > 0) ? $signed(e[i]) - $signed(e[i-1]) : 0;
            if (d < 0) d = -d;
            if (i > 0 && ok && ok_prev && d <= 64) begin
                n = i + 1;
                b = ($signed(e[i]) + $signed(e[i-1]) + 1) / 2;
                err = 0;
                return;
            end
            ok_prev = ok;
        end
    endtask

    // one request on u5 or u2 with the pairs of successive estimations; est and b are left with the
    // estimates and the beta in use
    logic [7:0][31:0] est;
    integer b;

    function automatic integer ev(input integer i);
        return $signed(est[i]);
    endfunction

    function automatic logic [4:0][14:0] five(input logic [14:0] x0, input logic [14:0] x1,
                                              input logic [14:0] x2, input logic [14:0] x3,
                                              input logic [14:0] x4);
        return {x4, x3, x2, x1, x0};
    endfunction

    task automatic scenario(input string name, input integer which, input logic [4:0][14:0] pa,
                            input logic [4:0][14:0] pb, input integer n_want, input bit err_want);
        integer n, n_rule, b_rule, n_est;
        bit     err, err_rule;
        for (int i = 0; i < 8; i++) begin
            if (which == 5) u5.load(i, pa[(i > 4) ? 4 : i], pb[(i > 4) ? 4 : i]);
            else            u2.load(i, pa[(i > 4) ? 4 : i], pb[(i > 4) ? 4 : i]);
        end
        if (which == 5) begin
            u5.estimate();
            n = u5.n_seen; est = u5.eb; b = u5.beta; err = u5.cal_err; n_est = 5;
        end else begin
            u2.estimate();
            n = u2.n_seen; est = u2.eb; b = u2.beta; err = u2.cal_err; n_est = 2;
        end
        rule(est, n_est, n_rule, b_rule, err_rule);
        $write("%s: estimates", name);
        for (int i = 0; i < n && i < 8; i++) $write(" %0d (%.6f)", ev(i), $itor(ev(i)) / 65536.0);
        $display("; beta in use %0d (%.6f), cal_err %b", b, $itor(b) / 65536.0, err);
        check(n == n_rule && b == b_rule && err == err_rule,
              $sformatf("%s: controller follows the rule (%0d estimations, beta %0d, cal_err %0b)",
                        name, n_rule, b_rule, err_rule));
        if (n_want > 0)
            check(n == n_want && err == err_want,
                  $sformatf("%s: %0d estimations, cal_err %0b", name, n_want, err_want));
    endtask

    integer d;

    initial begin
        // ------------------------------------------------------------------
        // Codes and their roots in real arithmetic
        // ------------------------------------------------------------------
        a0  = stage_code(1.800, 1'b1, 0.0);
        b0  = stage_code(1.800, 1'b0, 0.0);
        a2  = stage_code(1.802, 1'b1, 0.0);
        b2  = stage_code(1.802, 1'b0, 0.0);
        a0f = flip(a0, 14);
        a0g = flip(a0, 13);
        a2f = flip(a2, 14);
        // seven decisions flipped: the root 65 units above, just outside 2^-10
        a0h = flip(flip(a0, 12), 15);
        b0h = flip(flip(flip(flip(flip(b0, 9), 10), 12), 14), 15);
        r0  = e_root(s_of_codes(a0, b0));
        r0f = e_root(s_of_codes(a0f, b0));
        r0g = e_root(s_of_codes(a0g, b0));
        r2  = e_root(s_of_codes(a2, b2));
        r2f = e_root(s_of_codes(a2f, b2));
        r0h = e_root(s_of_codes(a0h, b0h));
        $display("roots: 1.800 %.6f, D_14 flipped %.6f (%+.2e), D_13 flipped %.6f (%+.2e), seven flipped %.6f (%+.2e)",
                 r0, r0f, r0f - r0, r0g, r0g - r0, r0h, r0h - r0);
        $display("roots: 1.802 %.6f (%+.2e from 1.800), D_14 flipped %.6f (%+.2e)", r2, r2 - r0, r2f, r2f - r2);
        check(r0f - r0 > 5.0e-4 && r0f - r0 < 7.0e-4, "one late decision flipped moves the root by about 6e-4");
        check(r2 - r0 > 1.8e-3 && r2 - r0 < 2.2e-3, "stages 1.800 and 1.802: roots about 2e-3 apart");
        check(absr(r2f - r2) > 1.0 / 4096.0 && absr(r2f - r2) < 1.0 / 1024.0,
              "1.802 with D_14 flipped: between 2^-12 and 2^-10 from 1.802's root");

        // start-up estimations agree
        for (int i = 0; i < 8; i++) begin
            u5.load(i, a0, b0);
            u2.load(i, a0, b0);
        end
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        while (!(u5.ready && u2.ready)) @(posedge clk);

        // ------------------------------------------------------------------
        // Estimates 6e-4 apart: accepted, the mean used
        // ------------------------------------------------------------------
        scenario("1. 6e-4 higher", 5, five(a0, a0f, a0f, a0f, a0f), five(b0, b0, b0, b0, b0), 2, 1'b0);
        d = ev(1) - ev(0);
        check(d > 16 && d <= 64, $sformatf("1: second estimate %0d units higher, between 2^-12 and 2^-10", d));
        check(b == (ev(0) + ev(1) + 1) / 2, $sformatf("1: beta is the mean, %0d", (ev(0) + ev(1) + 1) / 2));
        check(absr($itor(ev(0)) / 65536.0 - r0) <= 1.0 / 16384.0 && absr($itor(ev(1)) / 65536.0 - r0f) <= 1.0 / 16384.0,
              "1: each estimate within 2^-14 of its codes' root");
        check(((ev(0) + ev(1)) % 2 == 1) ? (2 * b == ev(0) + ev(1) + 1) : (2 * b == ev(0) + ev(1)),
              "1: the mean is rounded half up to the 2^-16 grid");

        scenario("2. 6e-4 lower", 5, five(a0f, a0, a0, a0, a0), five(b0, b0, b0, b0, b0), 2, 1'b0);
        d = ev(1) - ev(0);
        check(d < -16 && d >= -64, $sformatf("2: second estimate %0d units lower", -d));
        check(b == (ev(0) + ev(1) + 1) / 2, "2: beta is the mean, the same as in 1");

        // ------------------------------------------------------------------
        // Estimates 2e-3 apart: repeated, the two that agree averaged
        // ------------------------------------------------------------------
        scenario("3. 2e-3 higher, then within 2^-10", 5, five(a0, a2, a2f, a2f, a2f), five(b0, b2, b2, b2, b2),
                 3, 1'b0);
        check(ev(1) - ev(0) > 64, "3: second estimate more than 2^-10 above the first");
        check(b == (ev(1) + ev(2) + 1) / 2, "3: beta is the mean of the second and third");

        scenario("4. 2e-3 lower, then within 2^-10", 5, five(a2, a0, a0f, a0f, a0f), five(b2, b0, b0, b0, b0),
                 3, 1'b0);
        check(ev(0) - ev(1) > 64, "4: second estimate more than 2^-10 below the first");
        check(b == (ev(1) + ev(2) + 1) / 2, "4: beta is the mean of the second and third");

        // ------------------------------------------------------------------
        // Disagreement up to the cap
        // ------------------------------------------------------------------
        scenario("5. alternating, N_EST 5", 5, five(a0, a2, a0, a2, a0), five(b0, b2, b0, b2, b0), 5, 1'b1);
        check(b == BETA_DEF, "5: 11/6 kept");

        scenario("6. agreeing after a failure", 5, five(a0, a0, a0, a0, a0), five(b0, b0, b0, b0, b0), 2, 1'b0);
        check(b == ev(1), "6: cal_err falls, beta estimated");

        scenario("7. alternating, N_EST 2", 2, five(a0, a2, a0, a2, a0), five(b0, b2, b0, b2, b0), 2, 1'b1);
        check(b == BETA_DEF, "7: 11/6 kept");

        scenario("8. 6e-4 higher, N_EST 2", 2, five(a0, a0f, a0f, a0f, a0f), five(b0, b0, b0, b0, b0), 2, 1'b0);
        check(b == (ev(0) + ev(1) + 1) / 2, "8: beta is the mean");

        // ------------------------------------------------------------------
        // The bound: 64 units agree, 65 do not
        // ------------------------------------------------------------------
        scenario("9. 2^-10 apart", 5, five(a0, a0g, a0g, a0g, a0g), five(b0, b0, b0, b0, b0), 2, 1'b0);
        check(ev(1) - ev(0) == 64, $sformatf("9: estimates exactly 64 units apart (%0d)", ev(1) - ev(0)));

        scenario("10. 2^-10 + 2^-14 apart", 5, five(a0, a0h, a0h, a0h, a0h), five(b0, b0h, b0h, b0h, b0h),
                 3, 1'b0);
        check(ev(1) - ev(0) == 68, $sformatf("10: estimates 68 units apart, one 2^-14 step past 2^-10 (%0d)", ev(1) - ev(0)));
        check(b == (ev(1) + ev(2) + 1) / 2, "10: beta is the mean of the second and third");

        finish_bench("tb_agree");
    end
endmodule
