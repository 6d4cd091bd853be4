// ----------------------------------------------------------------------
// tb_stuck.sv    Stuck comparator through the whole controller
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_stuck;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    wire [1:0]  run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy;
    wire [11:0] value0, value1;
    wire [9:0]  code0, code1;
    wire [16:0] beta0, beta1;
    wire [11:0] value [0:1];
    wire [9:0]  code [0:1];
    wire [16:0] beta [0:1];
    assign value[0] = value0; assign value[1] = value1;
    assign code[0] = code0;   assign code[1] = code1;
    assign beta[0] = beta0;   assign beta[1] = beta1;

    selra_ctrl ctrl0 (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(1'b1),
        .run1(run1[0]), .samp1(samp1[0]), .step1(step1[0]), .cal1(cal1[0]), .run2(run2[0]),
        .step2(step2[0]), .rst2(rst2[0]), .d2(d2[0]), .value(value0), .code(code0), .ovr(ovr[0]),
        .valid(valid[0]), .beta(beta0), .ready(ready[0]), .cal_err(cal_err[0]), .busy(busy[0]));

    selra_ctrl ctrl1 (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(1'b0),
        .run1(run1[1]), .samp1(samp1[1]), .step1(step1[1]), .cal1(cal1[1]), .run2(run2[1]),
        .step2(step2[1]), .rst2(rst2[1]), .d2(d2[1]), .value(value1), .code(code1), .ovr(ovr[1]),
        .valid(valid[1]), .beta(beta1), .ready(ready[1]), .cal_err(cal_err[1]), .busy(busy[1]));

    integer unknown = 0;
    integer n_est [0:1];
    integer n_valid [0:1];
    bit     conv_ok [0:1];
    initial begin
        n_est[0] = 0; n_est[1] = 0; n_valid[0] = 0; n_valid[1] = 0; conv_ok[0] = 1; conv_ok[1] = 1;
    end

    always @(posedge clk) if (rst_n) begin
        for (int i = 0; i < 2; i++) begin
            if ($isunknown({run1[i], samp1[i], step1[i], cal1[i], run2[i], step2[i], rst2[i], d2[i], ovr[i],
                            valid[i], ready[i], cal_err[i], busy[i], value[i], code[i], beta[i]}))
                unknown = unknown + 1;
        end
        if (ctrl0.est_done) n_est[0] = n_est[0] + 1;
        if (ctrl1.est_done) n_est[1] = n_est[1] + 1;
        for (int i = 0; i < 2; i++) if (valid[i] === 1'b1) begin
            n_valid[i] = n_valid[i] + 1;
            if (i == 0 && !(value[0] == 12'd4095 && code[0] == 10'd1023 && ovr[0] === 1'b1)) conv_ok[0] = 0;
            if (i == 1 && !(value[1] == 12'd0 && code[1] == 10'd0 && ovr[1] === 1'b1)) conv_ok[1] = 0;
        end
    end

    // q stuck at 1 and at 0: no bracket, five estimations, cal_err, 11/6 kept, overload codes
    integer c;
    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        c = 0;
        while (!(ready === 2'b11 && busy === 2'b00) && c < 20000) begin
            @(posedge clk);
            c = c + 1;
        end
        repeat (16 * 5) @(posedge clk);     // five conversions
        for (int i = 0; i < 2; i++) begin
            $display("q stuck at %0d: estimations %0d, cal_err %b, ready %b, beta %.6f, conversions %0d, last value %0d code %0d ovr %b",
                     1 - i, n_est[i], cal_err[i], ready[i], $itor(beta[i]) / 65536.0, n_valid[i], value[i], code[i], ovr[i]);
            check(n_est[i] == 5, $sformatf("q = %0d: five estimations", 1 - i));
            check(cal_err[i] === 1'b1, $sformatf("q = %0d: cal_err high", 1 - i));
            check(ready[i] === 1'b1, $sformatf("q = %0d: ready high (converts with the designed beta)", 1 - i));
            check(beta[i] === 17'd120149, $sformatf("q = %0d: beta stays 1.8333", 1 - i));
            check(n_valid[i] >= 4 && conv_ok[i], $sformatf("q = %0d: conversions read as overload (%0d, %0d, ovr)",
                  1 - i, i == 0 ? 4095 : 0, i == 0 ? 1023 : 0));
        end
        $display("unknown output samples = %0d", unknown);
        check(unknown == 0, "no X or Z on any output after reset");
        finish_bench("tb_stuck");
    end
endmodule
