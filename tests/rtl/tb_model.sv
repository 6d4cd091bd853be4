// ----------------------------------------------------------------------
// tb_model.sv    Whole controller on the residue model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    real vin0 = 0.0, vin1 = 0.0;

    wire run0, samp0, step0, rstc0, calm0, frc0, fval0, ovr0, valid0, ready0, err0, busy0, q0;
    wire run1, samp1, step1, rstc1, calm1, frc1, fval1, ovr1, valid1, ready1, err1, busy1, q1;
    wire [11:0] value0, value1;
    wire [9:0]  code0, code1;
    wire [16:0] beta0, beta1;

    // one pair: stages 1.81 and 1.75
    selra_ctrl #(.M(1)) c0 (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q0),
        .run(run0), .samp(samp0), .step(step0), .rstc(rstc0), .calm(calm0), .force_d1(frc0),
        .fval(fval0), .value(value0), .code(code0), .ovr(ovr0), .valid(valid0), .beta(beta0),
        .ready(ready0), .cal_err(err0), .busy(busy0));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) m0 (
        .clk(clk), .run(run0), .samp(samp0), .step(step0), .rstc(rstc0), .calm(calm0),
        .force_d1(frc0), .fval(fval0), .vin(vin0), .inv_force(1'b0), .q(q0));

    selra_ctrl #(.M(1)) c1 (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q1),
        .run(run1), .samp(samp1), .step(step1), .rstc(rstc1), .calm(calm1), .force_d1(frc1),
        .fval(fval1), .value(value1), .code(code1), .ovr(ovr1), .valid(valid1), .beta(beta1),
        .ready(ready1), .cal_err(err1), .busy(busy1));
    selra_resmodel #(.BETA(1.75), .OFFSET(0.013)) m1 (
        .clk(clk), .run(run1), .samp(samp1), .step(step1), .rstc(rstc1), .calm(calm1),
        .force_d1(frc1), .fval(fval1), .vin(vin1), .inv_force(1'b0), .q(q1));

    wire run2, samp2, step2, rstc2, calm2, frc2, fval2, ovr2, valid2, ready2, err2, busy2, q2;
    wire [11:0] value2;
    wire [9:0]  code2;
    wire [16:0] beta2;
    // 64 pairs of the same stage: 64 times the S_n, the same beta
    selra_ctrl #(.M(64)) c2 (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q2),
        .run(run2), .samp(samp2), .step(step2), .rstc(rstc2), .calm(calm2), .force_d1(frc2),
        .fval(fval2), .value(value2), .code(code2), .ovr(ovr2), .valid(valid2), .beta(beta2),
        .ready(ready2), .cal_err(err2), .busy(busy2));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) m2 (
        .clk(clk), .run(run2), .samp(samp2), .step(step2), .rstc(rstc2), .calm(calm2),
        .force_d1(frc2), .fval(fval2), .vin(vin0), .inv_force(1'b0), .q(q2));

    // codes of the cal conversions, as recorded; D_1 must be the forced value
    logic [14:0] ca0, cb0, ca1, cb1;
    bit          d1_ok0 = 1, d1_ok1 = 1;
    integer      clk_n = 0, t_cal0 = -1, t_est0 = -1, t_rdy0 = -1, n_est0 = 0, n_est1 = 0;
    always @(posedge clk) begin
        clk_n = clk_n + 1;
        if (c0.conv_end && c0.calm) begin
            if (c0.fval) ca0 = c0.conv_bits; else cb0 = c0.conv_bits;
            if (c0.conv_bits[14] !== c0.fval) d1_ok0 = 0;
        end
        if (c1.conv_end && c1.calm) begin
            if (c1.fval) ca1 = c1.conv_bits; else cb1 = c1.conv_bits;
            if (c1.conv_bits[14] !== c1.fval) d1_ok1 = 0;
        end
        if (samp0 && calm0 && t_cal0 < 0) t_cal0 = clk_n;
        if (c0.est_done) begin
            n_est0 = n_est0 + 1;
            if (t_est0 < 0) t_est0 = clk_n;
            $display("1.81: est %0d beta %.6f ok %0d", n_est0, $itor(c0.est_beta) / 65536.0, c0.est_ok);
        end
        if (c1.est_done) begin
            n_est1 = n_est1 + 1;
            $display("1.75: est %0d beta %.6f ok %0d", n_est1, $itor(c1.est_beta) / 65536.0, c1.est_ok);
        end
        if (ready0 && t_rdy0 < 0) t_rdy0 = clk_n - 1;      // the edge that raised it
    end

    // the second valid result is a conversion of the level set now
    task automatic next_result(input integer which);
        integer t;
        for (int k = 0; k < 2; k++) begin
            t = 0;
            do begin
                @(posedge clk);
                t = t + 1;
            end while (((which == 0) ? valid0 : valid1) !== 1'b1 && t < 100);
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
        while (!(ready0 === 1'b1 && ready1 === 1'b1 && busy0 === 1'b0 && busy1 === 1'b0) && cnt < 20000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        check(ready0 === 1'b1 && ready1 === 1'b1, "both estimations end");
        cnt = 0;
        while (!(ready2 === 1'b1 && busy2 === 1'b0) && cnt < 40000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        $display("M = 64: beta %.6f, S_1 %0d, S_2 %0d, cal_err %b", $itor(beta2) / 65536.0,
                 $signed(c2.s_acc[7:0]), $signed(c2.s_acc[15:8]), err2);
        check(ready2 === 1'b1 && err2 === 1'b0 && beta2 === beta0 && $signed(c2.s_acc[7:0]) == 64,
              "M = 64: S_1 = 64 and the same beta as one pair");
        check(d1_ok0 && d1_ok1, "forced D_1 recorded as fval in every cal conversion");

        root0 = e_root(s_of_codes(ca0, cb0));
        root1 = e_root(s_of_codes(ca1, cb1));
        b0 = $itor(beta0) / 65536.0;
        b1 = $itor(beta1) / 65536.0;
        $display("stage 1.81: codes %b / %b, root %.6f, beta %.6f (beta - root %.2e, beta - 1.81 %.2e), cal_err %b",
                 ca0, cb0, root0, b0, b0 - root0, b0 - 1.81, err0);
        $display("stage 1.75: codes %b / %b, root %.6f, beta %.6f (beta - root %.2e, beta - 1.75 %.2e), cal_err %b",
                 ca1, cb1, root1, b1, b1 - root1, b1 - 1.75, err1);
        check(err0 === 1'b0 && absr(b0 - root0) <= 1.0 / 4096.0, "stage 1.81: beta within 2^-12 of the codes' root");
        check(err1 === 1'b0 && absr(b1 - root1) <= 1.0 / 4096.0, "stage 1.75: beta within 2^-12 of the codes' root");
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
            err = $itor(value0) - ideal;
            $display("vin %6.3f: ideal %8.2f  stage 1.81 value %4d code %4d ovr %b (%+.2f)  stage 1.75 value %4d code %4d ovr %b (%+.2f)",
                     levels[i], ideal, value0, code0, ovr0, err, value1, code1, ovr1, $itor(value1) - ideal);
            if (absr(err) > worst0) worst0 = absr(err);
            err = $itor(value1) - ideal;
            if (absr(err) > worst1) worst1 = absr(err);
        end
        $display("worst |value - ideal|: stage 1.81 %.2f LSB, stage 1.75 %.2f LSB", worst0, worst1);
        check(worst0 <= 1.0, "stage 1.81: nine levels within 1 LSB of the ideal transfer");
        check(worst1 <= 1.0, "stage 1.75: nine levels within 1 LSB of the ideal transfer");
        finish_bench("tb_model");
    end
endmodule
