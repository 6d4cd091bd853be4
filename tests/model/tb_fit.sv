// ----------------------------------------------------------------------
// tb_fit.sv    Stage fit on steps of the model's own stage
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_fit;
    `include "selra_tb_util.svh"

    logic q;
    selra_afe u (
        .clk(1'b0), .run1(1'b0), .samp1(1'b0), .step1(1'b0), .cal1(1'b0), .run2(1'b0), .step2(1'b0),
        .rst2(1'b0), .d2(1'b0), .vin(0.0), .q(q));

    // known stage
    localparam real BC = 1.812345;
    localparam real C0 = 0.8e-3;
    localparam real H  = 0.9987;
    localparam real H1 = 1.0023;

    real ys [0:9];
    real b;

    initial begin
        // the tt case's OTA, p and settling; the steps are replaced
        u.read_params("tests/cases/model/tt_params.txt");
        ys = '{0.55, -0.60, 0.42, -0.45, 0.68, -0.66, 0.12, -0.05, 0.30, -0.25};
        u.n_steps = 10;
        for (int i = 0; i < 10; i++) begin
            u.step_y[i]  = ys[i];
            u.step_d[i]  = (ys[i] > 0.0) ? 1 : -1;
            u.step_f[i]  = (i < 2);
            u.step_y1[i] = u.stage(ys[i], ys[i], u.step_d[i], u.step_f[i], BC, C0, H, H1);
        end
        u.fit_stage();
        $display("fit: beta_c %.9f c0 %.9f h %.9f h1 %.9f rms %.3e", u.fit_beta_c, u.fit_c0, u.fit_h, u.fit_h1,
                 u.fit_rms);
        check(absr(u.fit_beta_c - BC) <= 1e-6, "beta_c fitted back within 1e-6");
        check(absr(u.fit_c0 - C0) <= 1e-6, "c0 fitted back within 1e-6");
        check(absr(u.fit_h - H) <= 1e-6, "h fitted back within 1e-6");
        check(absr(u.fit_h1 - H1) <= 1e-6, "h1 fitted back within 1e-6");
        check(u.fit_rms <= 1e-9, "residuals below 1 nV rms");

        // the line of an ideal stage is its own beta
        u.beta_c = 1.8; u.c0 = 0.0; u.h = 1.0; u.h1 = 1.0;
        u.use_ota = 1'b0; u.use_settle = 1'b0;
        u.line_of_steps(b);
        $display("line of the ideal stage 1.8: %.9f", b);
        check(absr(b - 1.8) <= 1e-9, "line of the ideal stage 1.8 is 1.8");
        u.use_ota = 1'b1; u.use_settle = 1'b1;

        // the decision column swapped: h turns negative
        for (int i = 0; i < 10; i++) u.step_d[i] = -u.step_d[i];
        u.fit_stage();
        $display("swapped D: beta_c %.9f c0 %.9f h %.9f h1 %.9f", u.fit_beta_c, u.fit_c0, u.fit_h, u.fit_h1);
        check(absr(u.fit_h - H) > 0.1 && absr(u.fit_h1 - H1) > 0.1, "swapped decisions give a visibly different h and h1");
        finish_bench("tb_fit");
    end
endmodule
