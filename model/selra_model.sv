// ----------------------------------------------------------------------
// selra_model.sv    Converter model: beta, decomposition, silicon runs
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_model;

    localparam int  N_LEVELS  = 10;
    localparam int  N_SINE    = 4096;
    localparam int  J_SINE    = 127;
    localparam int  RAMP_OVER = 8;          // ramp conversions per LSB of the 10-bit code
    // 25 mV past full scale, so that offsets of three sigma still reach both end codes
    localparam real RAMP_END  = 0.725;
    localparam int  CAL_LIMIT = 20000;      // cycles to ready, then the run counts as cal_err

    // 4 MHz; each run has its own clock, enabled while clk is low, so that idle runs cost nothing
    logic clk = 1'b0;
    always #125 clk = ~clk;
    logic en1 = 1'b0, en2 = 1'b0, en3 = 1'b0;
    wire  clk1 = clk & en1;
    wire  clk2 = clk & en2;
    wire  clk3 = clk & en3;

    string  params, outdir;
    integer seed;
    bit     cal_err_any = 1'b0;

    // ------------------------------------------------------------------
    // Run 1: conv's sequence, noiseless
    // ------------------------------------------------------------------

    logic rst1 = 1'b0;
    real  vin1 = 0.0;
    wire  run1_1, samp1_1, step1_1, cal1_1, run2_1, step2_1, rst2_1, d2_1, q_1;
    wire  ovr_1, valid_1, ready_1, cal_err_1, busy_1;
    wire  [11:0] value_1;
    wire  [9:0]  code_1;
    wire  [16:0] beta_1;

    selra_ctrl #(
        .WAIT_CYCLES   (24),
        .RESUME_CYCLES (4),
        .WARM          (0),
        .M             (1),
        .N_EST         (2),
        .CAL_AT_RESET  (1'b1)
    ) u_ctrl1 (
        .clk(clk1), .rst_n(rst1), .cal(1'b0), .conv(1'b1), .q(q_1),
        .run1(run1_1), .samp1(samp1_1), .step1(step1_1), .cal1(cal1_1),
        .run2(run2_1), .step2(step2_1), .rst2(rst2_1), .d2(d2_1),
        .value(value_1), .code(code_1), .ovr(ovr_1), .valid(valid_1), .beta(beta_1),
        .ready(ready_1), .cal_err(cal_err_1), .busy(busy_1));

    selra_afe #(.SEED(1)) u_afe1 (
        .clk(clk1), .run1(run1_1), .samp1(samp1_1), .step1(step1_1), .cal1(cal1_1),
        .run2(run2_1), .step2(step2_1), .rst2(rst2_1), .d2(d2_1), .vin(vin1), .q(q_1));

    // conv's ten levels; the level index steps at cycle 8 of each conversion, as in conv's deck
    real    levels [0:N_LEVELS-1];
    integer lvl = 0, cur_level = -1, n_norm1 = 0, n_conv1 = 0, n_est1 = 0, fd_levels = 0;
    initial levels = '{0.0, 0.68, 0.75, -0.60, -0.75, 0.60, -0.36, -0.12, 0.12, 0.36};

    always @(posedge clk1) if (rst1) begin
        if (u_ctrl1.st == u_ctrl1.S_CONV && !u_ctrl1.calm) begin
            if (u_ctrl1.cyc == 4'd0) cur_level = lvl;
            if (u_ctrl1.cyc == 4'd8 && lvl < N_LEVELS - 1) lvl <= lvl + 1;
        end
        if (fd_levels != 0 && u_ctrl1.conv_end === 1'b1) begin
            $fdisplay(fd_levels, "conv %0d value %0d code %0d ovr %0d beta %.6f ready %0d cal_err %0d calmode %0d bits %b t_us %.3f level %0d warm %0d",
                      n_conv1, u_ctrl1.fin_value, u_ctrl1.fin_code, u_ctrl1.fin_ovr, $itor(beta_1) / 65536.0,
                      ready_1, cal_err_1, u_ctrl1.calm, u_ctrl1.conv_bits, $realtime / 1000.0,
                      u_ctrl1.calm ? -1 : cur_level, u_ctrl1.calm && u_ctrl1.warm);
            n_conv1 = n_conv1 + 1;
            if (!u_ctrl1.calm) begin
                $display("note: level %+.2f V: value %0d, code %0d", levels[cur_level], u_ctrl1.fin_value,
                         u_ctrl1.fin_code);
                n_norm1 = n_norm1 + 1;
            end
        end
        if (fd_levels != 0 && u_ctrl1.est_done === 1'b1) begin
            $fdisplay(fd_levels, "est %0d beta %.6f ok %0d", n_est1, $itor(u_ctrl1.est_beta) / 65536.0, u_ctrl1.est_ok);
            n_est1 = n_est1 + 1;
        end
    end
    always @(lvl) vin1 = levels[lvl];

    // ------------------------------------------------------------------
    // Run 2: the same estimation on four stage variants
    // ------------------------------------------------------------------

    logic rst2v = 1'b0;
    wire  [3:0] run1_v, samp1_v, step1_v, cal1_v, run2_v, step2_v, rst2_v, d2_v, q_v;
    wire  [3:0] ready_v, cal_err_v;

    genvar gv;
    generate
        for (gv = 0; gv < 4; gv++) begin : var_run
            wire        ovr, valid, busy;
            wire [11:0] value;
            wire [9:0]  code;
            wire [16:0] beta;
            selra_ctrl #(
                .WAIT_CYCLES   (24),
                .RESUME_CYCLES (4),
                .WARM          (0),
                .M             (1),
                .N_EST         (2),
                .CAL_AT_RESET  (1'b1)
            ) u_ctrl (
                .clk(clk2), .rst_n(rst2v), .cal(1'b0), .conv(1'b0), .q(q_v[gv]),
                .run1(run1_v[gv]), .samp1(samp1_v[gv]), .step1(step1_v[gv]), .cal1(cal1_v[gv]),
                .run2(run2_v[gv]), .step2(step2_v[gv]), .rst2(rst2_v[gv]), .d2(d2_v[gv]),
                .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
                .ready(ready_v[gv]), .cal_err(cal_err_v[gv]), .busy(busy));
            selra_afe #(.SEED(2 + gv)) u_afe (
                .clk(clk2), .run1(run1_v[gv]), .samp1(samp1_v[gv]), .step1(step1_v[gv]), .cal1(cal1_v[gv]),
                .run2(run2_v[gv]), .step2(step2_v[gv]), .rst2(rst2_v[gv]), .d2(d2_v[gv]), .vin(0.0),
                .q(q_v[gv]));
        end
    endgenerate

    // ------------------------------------------------------------------
    // Run 3: the controller's defaults, noise on
    // ------------------------------------------------------------------

    logic rst3 = 1'b0;
    real  vin3 = 0.0;
    wire  run1_3, samp1_3, step1_3, cal1_3, run2_3, step2_3, rst2_3, d2_3, q_3;
    wire  ovr_3, valid_3, ready_3, cal_err_3, busy_3;
    wire  [11:0] value_3;
    wire  [9:0]  code_3;
    wire  [16:0] beta_3;

    selra_ctrl u_ctrl3 (
        .clk(clk3), .rst_n(rst3), .cal(1'b0), .conv(1'b1), .q(q_3),
        .run1(run1_3), .samp1(samp1_3), .step1(step1_3), .cal1(cal1_3),
        .run2(run2_3), .step2(step2_3), .rst2(rst2_3), .d2(d2_3),
        .value(value_3), .code(code_3), .ovr(ovr_3), .valid(valid_3), .beta(beta_3),
        .ready(ready_3), .cal_err(cal_err_3), .busy(busy_3));

    selra_afe #(.SEED(7)) u_afe3 (
        .clk(clk3), .run1(run1_3), .samp1(samp1_3), .step1(step1_3), .cal1(cal1_3),
        .run2(run2_3), .step2(step2_3), .rst2(rst2_3), .d2(d2_3), .vin(vin3), .q(q_3));

    // input of each conversion, set 1 ns after the edge that raises samp1: sine, then ramp without noise
    integer n_ramp, n_samp3 = 0, n_res3 = 0, fd_sine = 0, fd_ramp = 0;
    real    ramp_step, sine_amp;
    always @(posedge clk3) if (rst3) begin
        #1;
        if (samp1_3 && !cal1_3 && ready_3) begin
            if (n_samp3 < N_SINE) begin
                vin3 = sine_amp * $sin(2.0 * 3.14159265358979323846 * J_SINE * n_samp3 / N_SINE);
            end else begin
                u_afe3.noise_on = 1'b0;
                vin3 = -RAMP_END + ramp_step * (n_samp3 - N_SINE);
            end
            n_samp3 = n_samp3 + 1;
        end
    end

    always @(posedge clk3) if (rst3 && valid_3) begin
        if (n_res3 < N_SINE)               $fdisplay(fd_sine, "%0d", code_3);
        else if (n_res3 < N_SINE + n_ramp) $fdisplay(fd_ramp, "%0d", code_3);
        n_res3 = n_res3 + 1;
    end

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    // ready of run 1 (0), the four variants of run 2 (1 .. 4) and run 3 (5)
    function automatic logic ready_of(input integer which);
        case (which)
            0:       return ready_1;
            5:       return ready_3;
            default: return ready_v[which - 1];
        endcase
    endfunction

    function automatic logic cal_err_of(input integer which);
        case (which)
            0:       return cal_err_1;
            5:       return cal_err_3;
            default: return cal_err_v[which - 1];
        endcase
    endfunction

    // a run that never raises ready, or raises cal_err, sets cal_err
    task automatic wait_ready(input integer which, output bit ok);
        integer n;
        n = 0;
        while (ready_of(which) !== 1'b1 && n < CAL_LIMIT) begin
            @(posedge clk);
            n++;
        end
        ok = (ready_of(which) === 1'b1);
        if (!ok) $display("note: run %0d never raised ready within %0d cycles", which, CAL_LIMIT);
        if (!ok || cal_err_of(which) !== 1'b0) cal_err_any = 1'b1;
    endtask

    function automatic string path_in(input string dir, input string name);
        return {dir, "/", name};
    endfunction

    real    b_var [0:3];
    real    beta1, beta_m8, b_eff;
    bit     ok;
    integer n;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "selra_model: +params=PATH is missing");
        if (!$value$plusargs("outdir=%s", outdir)) $fatal(1, "selra_model: +outdir=DIR is missing");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // parameters and the stage fit, in every instance
        u_afe1.read_params(params);
        u_afe1.fit_stage();
        u_afe1.set_variant(3);
        u_afe3.read_params(params);
        u_afe3.fit_stage();
        u_afe3.set_variant(3);
        u_afe3.seed = seed;
        var_run[0].u_afe.read_params(params);
        var_run[0].u_afe.fit_stage();
        var_run[0].u_afe.set_variant(0);
        var_run[1].u_afe.read_params(params);
        var_run[1].u_afe.fit_stage();
        var_run[1].u_afe.set_variant(1);
        var_run[2].u_afe.read_params(params);
        var_run[2].u_afe.fit_stage();
        var_run[2].u_afe.set_variant(2);
        var_run[3].u_afe.read_params(params);
        var_run[3].u_afe.fit_stage();
        var_run[3].u_afe.set_variant(3);

        $display("corner = %s", u_afe1.corner);
        $display("beta_c = %.6f", u_afe1.beta_c);
        $display("c0_mv = %.4f", 1000.0 * u_afe1.c0);
        $display("h = %.6f", u_afe1.h);
        $display("h1 = %.6f", u_afe1.h1);
        $display("fit_rms_mv = %.4f", 1000.0 * u_afe1.fit_rms);
        u_afe1.line_of_steps(b_eff);
        $display("beta_eff_model = %.6f", b_eff);

        // run 1
        fd_levels = $fopen(path_in(outdir, "levels.txt"), "w");
        if (fd_levels == 0) $fatal(1, "selra_model: cannot write %s", path_in(outdir, "levels.txt"));
        @(negedge clk) en1 = 1'b1;
        @(negedge clk) rst1 = 1'b1;
        wait_ready(0, ok);
        if (ok) begin
            n = 0;
            while (n_norm1 < N_LEVELS && n < 16 * (N_LEVELS + 2)) begin
                @(posedge clk);
                n++;
            end
            if (n_norm1 < N_LEVELS) $fatal(1, "selra_model: run 1 converted %0d of %0d levels", n_norm1, N_LEVELS);
        end
        $fclose(fd_levels);
        fd_levels = 0;
        beta1 = $itor(beta_1) / 65536.0;
        $display("beta = %.6f", beta1);
        @(negedge clk) rst1 = 1'b0;
        en1 = 1'b0;

        // run 2
        @(negedge clk) en2 = 1'b1;
        @(negedge clk) rst2v = 1'b1;
        for (int v = 0; v < 4; v++) wait_ready(1 + v, ok);
        var_run[0].u_afe.line_of_log(b_var[0]);
        var_run[1].u_afe.line_of_log(b_var[1]);
        var_run[2].u_afe.line_of_log(b_var[2]);
        var_run[3].u_afe.line_of_log(b_var[3]);
        $display("b_designed = %.6f", b_var[0]);
        $display("b_parasitics = %.6f", b_var[1]);
        $display("b_gain = %.6f", b_var[2]);
        $display("b_settling = %.6f", b_var[3]);
        $display("dbeta_parasitics_pct = %.4f", (b_var[1] - 11.0 / 6.0) / (11.0 / 6.0) * 100.0);
        $display("dbeta_gain_pct = %.4f", (b_var[2] - b_var[1]) / (11.0 / 6.0) * 100.0);
        $display("dbeta_settling_pct = %.4f", (b_var[3] - b_var[2]) / (11.0 / 6.0) * 100.0);
        $display("dbeta_quant_pct = %.4f", (beta1 - b_var[3]) / (11.0 / 6.0) * 100.0);
        @(negedge clk) rst2v = 1'b0;
        en2 = 1'b0;

        // run 3
        sine_amp  = 0.70 * $pow(10.0, -1.0 / 20.0);
        ramp_step = 1.4 / 1024.0 / RAMP_OVER;
        n_ramp    = $rtoi(2.0 * RAMP_END / ramp_step) + 1;
        fd_sine = $fopen(path_in(outdir, "sine_codes.txt"), "w");
        fd_ramp = $fopen(path_in(outdir, "ramp_codes.txt"), "w");
        if (fd_sine == 0 || fd_ramp == 0) $fatal(1, "selra_model: cannot write the records in %s", outdir);
        $fdisplay(fd_sine, "# sine n %0d cycles %0d bits 10", N_SINE, J_SINE);
        $fdisplay(fd_ramp, "# ramp n %0d from %.4f to %.4f bits 10", n_ramp, -RAMP_END, RAMP_END);
        u_afe3.noise_on = 1'b1;
        @(negedge clk) en3 = 1'b1;
        @(negedge clk) rst3 = 1'b1;
        wait_ready(5, ok);
        beta_m8 = $itor(beta_3) / 65536.0;
        $display("beta_m8 = %.6f", beta_m8);
        if (ok) begin
            n = 0;
            while (n_res3 < N_SINE + n_ramp && n < 16 * (N_SINE + n_ramp + 2)) begin
                @(posedge clk);
                n++;
            end
            if (n_res3 < N_SINE + n_ramp)
                $fatal(1, "selra_model: run 3 gave %0d of %0d conversions", n_res3, N_SINE + n_ramp);
        end
        $fclose(fd_sine);
        $fclose(fd_ramp);
        $display("n_sine = %0d", N_SINE);
        $display("n_ramp = %0d", n_ramp);
        $display("cal_err = %0d", cal_err_any);
        $display("model_done = 1");
        $finish(0);
    end

endmodule
