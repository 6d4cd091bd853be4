// ----------------------------------------------------------------------
// tb_accept.sv    Estimates counted by the window, on the model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_accept;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0, cal = 1'b0;
    always #125 clk = ~clk;

    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;
    real vin = 0.0;

    selra_ctrl c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b0), .q(q));

    // stage gain of each estimation, changed when one ends
    real    gains [0:4];
    integer k = 0;                     // estimations seen in this scenario
    integer eb [0:4];                  // estimates (beta * 2^16), -1 when no bracket
    always @(posedge clk) if (c.est_done === 1'b1) begin
        eb[k] = c.est_found ? c.est_beta : -1;
        $display("  est %0d: gain %.4f -> beta %.6f found %0d ok %0d", k + 1, gains[k],
                 $itor(c.est_beta) / 65536.0, c.est_found, c.est_ok);
        k = k + 1;
        if (k < 5) mdl.gain = gains[k];
    end

    // the rule on the estimates seen: estimations made, beta in use, cal_err
    task automatic rule(output integer n, output integer b, output bit err);
        bit ok_prev, ok;
        integer d;
        ok_prev = 0;
        n = 5; b = 120149; err = 1;
        for (int i = 0; i < 5; i++) begin
            ok = (eb[i] >= 111412) && (eb[i] <= 127795);
            d = (i > 0) ? eb[i] - eb[i-1] : 0;
            if (d < 0) d = -d;
            if (i > 0 && ok && ok_prev && d <= 64) begin
                n = i + 1; b = (eb[i] + eb[i-1] + 1) / 2; err = 0;
                return;
            end
            ok_prev = ok;
        end
    endtask

    task automatic scenario(input string name, input real g0, input real g1, input real g2,
                            input integer n_want, input bit err_want, output integer d12);
        integer t, n_rule, b_rule;
        bit     err_rule;
        gains[0] = g0; gains[1] = g1; gains[2] = g2; gains[3] = g2; gains[4] = g2;
        for (int i = 0; i < 5; i++) eb[i] = -2;
        k = 0;
        mdl.gain = g0;
        $display("%s", name);
        @(negedge clk) cal = 1'b1;
        @(negedge clk) cal = 1'b0;
        t = 0;
        do begin
            @(posedge clk);
            t = t + 1;
        end while (!(ready === 1'b1 && busy === 1'b0 && t > 20) && t < 20000);
        rule(n_rule, b_rule, err_rule);
        d12 = eb[1] - eb[0];
        $display("  controller: %0d estimations, beta %.6f, cal_err %b; rule: %0d, %.6f, %b",
                 k, $itor(beta) / 65536.0, cal_err, n_rule, $itor(b_rule) / 65536.0, err_rule);
        check(k == n_rule && beta == 17'(b_rule) && cal_err === err_rule && ready === 1'b1,
              $sformatf("%s: controller follows the rule", name));
        check(k == n_want && cal_err === err_want,
              $sformatf("%s: %0d estimations, cal_err %0b", name, n_want, err_want));
    endtask

    integer d12;
    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        // start-up at 1.81, then one cal request a scenario
        gains[0] = 1.81; gains[1] = 1.81;
        while (!(ready === 1'b1 && busy === 1'b0)) @(posedge clk);
        k = 0;

        // second estimate 2e-3 off: repeated, the third agrees with the second
        scenario("1. gains 1.810, 1.812, 1.812", 1.810, 1.812, 1.812, 3, 1'b0, d12);
        check(d12 > 64, $sformatf("1: second estimate above the first by more than 2^-10 (%0d)", d12));
        scenario("2. gains 1.812, 1.810, 1.810", 1.812, 1.810, 1.810, 3, 1'b0, d12);
        check(d12 < -64, $sformatf("2: second estimate below the first by more than 2^-10 (%0d)", d12));

        // outside 1.70 .. 1.95: five estimations, cal_err, 11/6
        scenario("3. gain 1.690", 1.690, 1.690, 1.690, 5, 1'b1, d12);
        check(beta == 17'd120149, "3: designed beta in use");
        scenario("4. gain 1.960", 1.960, 1.960, 1.960, 5, 1'b1, d12);
        check(beta == 17'd120149, "4: designed beta in use");

        // just inside the window: accepted, cal_err low again
        scenario("5. gain 1.705", 1.705, 1.705, 1.705, 2, 1'b0, d12);
        scenario("6. gain 1.945", 1.945, 1.945, 1.945, 2, 1'b0, d12);
        finish_bench("tb_accept");
    end
endmodule
