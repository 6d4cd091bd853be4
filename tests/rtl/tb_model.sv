// ----------------------------------------------------------------------
// tb_model.sv    Whole controller on the residue model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One controller with the residue model
module model_case #(
    parameter int  M    = 1,
    parameter real GAIN = 1.81
) (
    input logic clk,
    input logic rst_n,
    input real  vin
);
    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl #(.M(M)) c (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr),
        .valid(valid), .beta(beta), .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(GAIN), .OFFSET(0.013)) m (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b0), .q(q));
endmodule

module tb_model;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    real vin0 = 0.0, vin1 = 0.0;

    // one pair: stages 1.81 and 1.75
    model_case #(.M(1), .GAIN(1.81)) u0 (.clk(clk), .rst_n(rst_n), .vin(vin0));
    model_case #(.M(1), .GAIN(1.75)) u1 (.clk(clk), .rst_n(rst_n), .vin(vin1));

    // 64 pairs of the same stage: 64 times the S_n, the same beta
    model_case #(.M(64), .GAIN(1.81)) u2 (.clk(clk), .rst_n(rst_n), .vin(vin0));

    // codes of the cal conversions, as recorded; D_1 must be the forced value
    logic [14:0] ca0, cb0, ca1, cb1;
    bit          d1_ok0 = 1, d1_ok1 = 1;
    integer      clk_n = 0, t_cal0 = -1, t_est0 = -1, t_rdy0 = -1, n_est0 = 0, n_est1 = 0;
    always @(posedge clk) begin
        clk_n = clk_n + 1;
        if (u0.c.conv_end && u0.c.calm) begin
            if (u0.c.fval) ca0 = u0.c.conv_bits; else cb0 = u0.c.conv_bits;
            if (u0.c.conv_bits[14] !== u0.c.fval) d1_ok0 = 0;
        end
        if (u1.c.conv_end && u1.c.calm) begin
            if (u1.c.fval) ca1 = u1.c.conv_bits; else cb1 = u1.c.conv_bits;
            if (u1.c.conv_bits[14] !== u1.c.fval) d1_ok1 = 0;
        end
        if (u0.samp1 && u0.cal1 && t_cal0 < 0) t_cal0 = clk_n;
        if (u0.c.est_done) begin
            n_est0 = n_est0 + 1;
            if (t_est0 < 0) t_est0 = clk_n;
            $display("1.81: est %0d beta %.6f ok %0d", n_est0, $itor(u0.c.est_beta) / 65536.0, u0.c.est_ok);
        end
        if (u1.c.est_done) begin
            n_est1 = n_est1 + 1;
            $display("1.75: est %0d beta %.6f ok %0d", n_est1, $itor(u1.c.est_beta) / 65536.0, u1.c.est_ok);
        end
        if (u0.ready && t_rdy0 < 0) t_rdy0 = clk_n - 1;      // the edge that raised it
    end

    // the second valid result is a conversion of the level set now
    task automatic next_result(input integer which);
        integer t;
        for (int k = 0; k < 2; k++) begin
            t = 0;
            do begin
                @(posedge clk);
                t = t + 1;
            end while (((which == 0) ? u0.valid : u1.valid) !== 1'b1 && t < 100);
        end
    endtask

    real levels [0:8];
    real ideal, err, worst0, worst1, root0, root1, b0, b1;
    integer cnt, t_rel;

    initial begin
        levels[0] = -0.97; levels[1] = -0.6; levels[2] = -0.3; levels[3] = -0.1; levels[4] = 0.05;
        levels[5] = 0.2;   levels[6] = 0.45; levels[7] = 0.8;  levels[8] = 0.97;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        t_rel = clk_n;
        cnt = 0;
        while (!(u0.ready === 1'b1 && u1.ready === 1'b1 && u0.busy === 1'b0 && u1.busy === 1'b0) && cnt < 20000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        check(u0.ready === 1'b1 && u1.ready === 1'b1, "both estimations end");
        cnt = 0;
        while (!(u2.ready === 1'b1 && u2.busy === 1'b0) && cnt < 40000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        $display("M = 64: beta %.6f, S_1 %0d, S_2 %0d, cal_err %b", $itor(u2.beta) / 65536.0,
                 $signed(u2.c.s_acc[7:0]), $signed(u2.c.s_acc[15:8]), u2.cal_err);
        check(u2.ready === 1'b1 && u2.cal_err === 1'b0 && u2.beta === u0.beta && $signed(u2.c.s_acc[7:0]) == 64,
              "M = 64: S_1 = 64 and the same beta as one pair");
        check(d1_ok0 && d1_ok1, "forced D_1 recorded as fval in every cal conversion");

        root0 = e_root(s_of_codes(ca0, cb0));
        root1 = e_root(s_of_codes(ca1, cb1));
        b0 = $itor(u0.beta) / 65536.0;
        b1 = $itor(u1.beta) / 65536.0;
        $display("stage 1.81: codes %b / %b, root %.6f, beta %.6f (beta - root %.2e, beta - 1.81 %.2e), cal_err %b",
                 ca0, cb0, root0, b0, b0 - root0, b0 - 1.81, u0.cal_err);
        $display("stage 1.75: codes %b / %b, root %.6f, beta %.6f (beta - root %.2e, beta - 1.75 %.2e), cal_err %b",
                 ca1, cb1, root1, b1, b1 - root1, b1 - 1.75, u1.cal_err);
        check(u0.cal_err === 1'b0 && absr(b0 - root0) <= 1.0 / 4096.0, "stage 1.81: beta within 2^-12 of the codes' root");
        check(u1.cal_err === 1'b0 && absr(b1 - root1) <= 1.0 / 4096.0, "stage 1.75: beta within 2^-12 of the codes' root");
        $display("estimation_clocks = %0d (first cal sample edge to the edge ending the first search)", t_est0 - t_cal0 + 1);
        $display("startup_clocks = %0d (first edge after reset release to the edge raising ready; WAIT 24, WARM 2, M 1, two estimations, weights)",
                 t_rdy0 - (t_rel + 1));

        // nine levels within 1 LSB of 2048 + 2048 vin
        worst0 = 0.0;
        worst1 = 0.0;
        for (int i = 0; i < 9; i++) begin
            vin0 = levels[i];
            vin1 = levels[i];
            fork
                next_result(0);
                next_result(1);
            join
            ideal = 2048.0 + 2048.0 * levels[i];
            err = $itor(u0.value) - ideal;
            $display("vin %6.3f: ideal %8.2f  stage 1.81 value %4d code %4d ovr %b (%+.2f)  stage 1.75 value %4d code %4d ovr %b (%+.2f)",
                     levels[i], ideal, u0.value, u0.code, u0.ovr, err, u1.value, u1.code, u1.ovr, $itor(u1.value) - ideal);
            if (absr(err) > worst0) worst0 = absr(err);
            err = $itor(u1.value) - ideal;
            if (absr(err) > worst1) worst1 = absr(err);
        end
        $display("worst |value - ideal|: stage 1.81 %.2f LSB, stage 1.75 %.2f LSB", worst0, worst1);
        check(worst0 <= 1.0, "stage 1.81: nine levels within 1 LSB of the ideal transfer");
        check(worst1 <= 1.0, "stage 1.75: nine levels within 1 LSB of the ideal transfer");
        finish_bench("tb_model");
    end
endmodule
