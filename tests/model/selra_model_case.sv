// ----------------------------------------------------------------------
// selra_model_case.sv    Controller and model front end of the tests
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_model_case #(
    parameter int M            = 1,
    parameter int WARM         = 0,
    parameter int N_EST        = 2,
    parameter bit CAL_AT_RESET = 1'b1
) (
    input logic clk,
    input logic rst_n
);
    wire        run1, samp1, step1, cal1, run2, step2, rst2, d2, q, ovr, valid, ready, cal_err, busy;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;
    real        vin = 0.0;

    selra_ctrl #(
        .WAIT_CYCLES   (24),
        .RESUME_CYCLES (4),
        .WARM          (WARM),
        .M             (M),
        .N_EST         (N_EST),
        .CAL_AT_RESET  (CAL_AT_RESET)
    ) c (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2),
        .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));

    selra_afe a (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .q(q));

    // designed stage: 11/6 or a given beta_c, the rest ideal
    task automatic ideal_stage(input string file, input real bc);
        a.read_params(file);
        a.beta_c      = bc;
        a.c0          = 0.0;
        a.h           = 1.0;
        a.h1          = 1.0;
        a.p           = 0.0;
        a.comp_offset = 0.0;
        a.use_ota     = 1'b0;
        a.use_settle  = 1'b0;
    endtask

    // vin takes next 1 ns after the edge that raises samp1 outside cal mode; published codes are counted
    integer n_samp = 0, n_res = 0;
    real    next = 0.0;
    always @(posedge clk) begin
        #1;
        if (samp1 && !cal1 && ready) begin
            vin    = next;
            n_samp = n_samp + 1;
        end
    end
    // counted after the edge, so that a bench reading n_res at the same edge sees the old count
    always @(posedge clk) if (valid) n_res <= n_res + 1;
endmodule
