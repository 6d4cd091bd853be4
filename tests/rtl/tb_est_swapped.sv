// ----------------------------------------------------------------------
// tb_est_swapped.sv    Swapped pair, no codes, stuck S, DAC slip
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_est_swapped;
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

    // whole controller; the model's DAC applies !d2 in the forced step (a slip the decoder cannot see)
    logic run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, cbusy, q;
    logic [11:0] value;
    logic [9:0]  code;
    logic [16:0] beta;
    real vin = 0.0;

    selra_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr),
        .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(cbusy));

    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b1), .q(q));

    always #125 clk = ~clk;

    integer n_est = 0, n_est_ok = 0;
    always @(posedge clk) if (ctrl.est_done) begin
        n_est = n_est + 1;
        if (ctrl.est_ok) n_est_ok = n_est_ok + 1;
        $display("est %0d beta %.6f found %0d ok %0d", n_est, $itor(ctrl.est_beta) / 65536.0,
                 ctrl.est_found, ctrl.est_ok);
    end

    task automatic search(input logic [119:0] sv, output bit f, output logic [17:0] b);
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
        f = (done !== 1'b1) || (found !== 1'b0);   // 1: something other than a clean failure
        b = beta_est;
    endtask

    logic [119:0] sv;
    logic [17:0]  b;
    bit f;
    integer c;

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;

        // the paper's pair in swapped slots: e falls through the window, so no bracket rises
        sv = s_of_codes(15'b011100000000000, 15'b100010000000000);
        $display("swapped pair: e(1.5) = %.4f  e(2.0) = %.1f", e_val(sv, 1.5), e_val(sv, 2.0));
        search(sv, f, b);
        check(!f, "swapped pair: search ends with found = 0");
        check(b == 18'd0, "swapped pair: beta_est = 0, no edge returned");
        check(e_val(sv, 1.5) > 0.0 && e_val(sv, 2.0) < 0.0, "swapped pair: e falls (bench arithmetic)");

        search('0, f, b);
        check(!f && b == 18'd0, "no codes (S = 0): found = 0");

        sv = s_of_codes(15'b111111111111111, 15'b011111111111111);
        search(sv, f, b);
        check(!f && b == 18'd0, "stuck comparator S = [+1, 0, ...]: found = 0");

        // controller with the DAC slip: five estimations, cal_err, 11/6 kept, ready
        c = 0;
        while (!(ready === 1'b1 && cbusy === 1'b0) && c < 20000) begin
            @(posedge clk);
            c = c + 1;
        end
        $display("controller: ready %b busy %b cal_err %b beta %.6f after %0d clocks", ready, cbusy,
                 cal_err, $itor(beta) / 65536.0, c);
        check(ready === 1'b1 && cbusy === 1'b0, "controller: sequence ends");
        check(n_est == 5 && n_est_ok == 0, "controller: five estimations, none counted");
        check(cal_err === 1'b1, "controller: cal_err high");
        check(beta === 17'd120149, "controller: designed beta 120149/2^16 in use");
        finish_bench("tb_est_swapped");
    end
endmodule
