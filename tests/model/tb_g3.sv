// ----------------------------------------------------------------------
// tb_g3.sv    Ramp with and without estimation, stage off 11/6
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_g3;
    `include "selra_tb_util.svh"

    localparam int  OVER     = 8;           // conversions per LSB of the 10-bit code
    localparam real RAMP_END = 0.7035;

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    // conv's estimation, and BETA_DEF's weights with no estimation
    selra_model_case #(.M(1), .WARM(0), .N_EST(2), .CAL_AT_RESET(1'b1)) u_est (.clk(clk), .rst_n(rst_n));
    selra_model_case #(.CAL_AT_RESET(1'b0))                              u_def (.clk(clk), .rst_n(rst_n));

    real    beta_c, step;
    integer n_ramp, fd_est, fd_def, n;
    string  outdir;

    always @(posedge clk) begin
        #2;
        u_est.next = -RAMP_END + step * u_est.n_samp;
        u_def.next = -RAMP_END + step * u_def.n_samp;
    end
    always @(posedge clk) begin
        if (u_est.valid && u_est.n_res < n_ramp) $fdisplay(fd_est, "%0d", u_est.code);
        if (u_def.valid && u_def.n_res < n_ramp) $fdisplay(fd_def, "%0d", u_def.code);
    end

    initial begin
        if (!$value$plusargs("beta_c=%f", beta_c)) $fatal(1, "tb_g3: +beta_c= is missing");
        if (!$value$plusargs("outdir=%s", outdir)) $fatal(1, "tb_g3: +outdir= is missing");
        step   = 1.4 / 1024.0 / OVER;
        n_ramp = $rtoi(2.0 * RAMP_END / step) + 1;
        u_est.ideal_stage("tests/cases/model/linear_a1000.txt", beta_c);
        u_def.ideal_stage("tests/cases/model/linear_a1000.txt", beta_c);
        u_est.next = -RAMP_END;
        u_def.next = -RAMP_END;
        fd_est = $fopen({outdir, "/ramp_est.txt"}, "w");
        fd_def = $fopen({outdir, "/ramp_def.txt"}, "w");
        if (fd_est == 0 || fd_def == 0) $fatal(1, "tb_g3: cannot write in %s", outdir);
        $fdisplay(fd_est, "# ramp n %0d from %.4f to %.4f bits 10", n_ramp, -RAMP_END, RAMP_END);
        $fdisplay(fd_def, "# ramp n %0d from %.4f to %.4f bits 10", n_ramp, -RAMP_END, RAMP_END);

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        n = 0;
        while ((u_est.n_res < n_ramp || u_def.n_res < n_ramp) && n < 16 * (n_ramp + 200)) begin
            @(posedge clk);
            n++;
        end
        $fclose(fd_est);
        $fclose(fd_def);
        $display("stage %.4f: estimated beta %.6f, cal_err %b; default beta %.6f; %0d ramp conversions each",
                 beta_c, $itor(u_est.beta) / 65536.0, u_est.cal_err, $itor(u_def.beta) / 65536.0, n_ramp);
        check(u_est.n_res >= n_ramp && u_def.n_res >= n_ramp, "both ramps complete");
        check(u_est.cal_err === 1'b0 && absr($itor(u_est.beta) / 65536.0 - beta_c) <= 1e-3,
              "estimation within 1e-3 of the stage");
        check(u_def.beta === 17'd120149, "default weights are 11/6");
        finish_bench("tb_g3");
    end
endmodule
