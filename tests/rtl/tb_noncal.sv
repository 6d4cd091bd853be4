// extra-sources: benches/conv_ctrl.sv
// ----------------------------------------------------------------------
// tb_noncal.sv    CAL_AT_RESET = 0: the given beta's weights
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One controller that loads BETA_DEF's weights at start-up, with the residue model at that gain
module noncal_case #(
    parameter logic [16:0] BETA_DEF = 17'd120149,
    parameter real         GAIN     = 11.0 / 6.0
) (
    input logic clk,
    input logic rst_n,
    input logic cal,
    input real  vin
);
    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl #(.M(1), .WARM(2), .CAL_AT_RESET(1'b0), .BETA_DEF(BETA_DEF)) c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(GAIN), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b0), .q(q));
    selra_seqlog log (
        .clk(clk), .rst_n(rst_n), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2));

    integer n_est = 0, n_busy = 0, n_calm = 0, clk_n = 0, t_ready = -1;
    always @(posedge clk) if (rst_n) begin
        clk_n = clk_n + 1;
        if (c.est_done === 1'b1) n_est = n_est + 1;
        if (busy === 1'b1) n_busy = n_busy + 1;
        if (cal1 === 1'b1) n_calm = n_calm + 1;
        #1;
        if (ready === 1'b1 && t_ready < 0) t_ready = clk_n;
    end

    // largest distance of the decoder's weights from round(2^17 (b - 1) b^-n)
    function automatic integer weight_error();
        real    bb;
        integer e, worst;
        bb = $itor(BETA_DEF) / 65536.0;
        worst = 0;
        for (int n = 1; n <= 15; n++) begin
            e = c.u_dec.wr[n] - $rtoi(131072.0 * (bb - 1.0) * (bb ** (-n)) + 0.5);
            if (e < 0) e = -e;
            if (e > worst) worst = e;
        end
        return worst;
    endfunction
endmodule

module tb_noncal;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0, cal = 1'b0;
    real  vin = 0.0;
    always #125 clk = ~clk;

    noncal_case                                             u0 (.clk(clk), .rst_n(rst_n), .cal(cal), .vin(vin));
    noncal_case #(.BETA_DEF(17'd114688), .GAIN(1.75))       u1 (.clk(clk), .rst_n(rst_n), .cal(1'b0), .vin(vin));

    // the conv bench's top, as the short bench of clipping conversions builds it
    logic c_rst = 1'b0, c_conv = 1'b0;
    wire  c_q;
    wire [13:0] dout;
    real  c_vin = 0.0;
    conv_ctrl #(.NCONV(3), .CAL_AT_RESET(1'b0)) top (.din({clk, c_rst, c_conv, c_q}), .dout(dout));
    selra_resmodel #(.BETA(11.0 / 6.0), .OFFSET(0.013)) cmdl (
        .clk(clk), .run1(dout[13]), .samp1(dout[11]), .step1(dout[10]), .cal1(dout[9]),
        .run2(dout[12]), .step2(dout[8]), .rst2(dout[7]), .d2(dout[6]), .vin(c_vin), .inv_force(1'b0),
        .q(c_q));
    always @(dout[5:2]) c_vin = (dout[5:2] == 4'd1) ? 0.75 / 0.70 : (dout[5:2] == 4'd2) ? -0.75 / 0.70 : 0.0;

    real    levels [0:4];
    real    err, worst0, worst1;
    integer from, cnt, t_done, n_conv, n_est, n_other, r, fd, v, cm, wm, lev;
    string  line, kind;

    task automatic two_results();
        integer t;
        for (int k = 0; k < 2; k++) begin
            t = 0;
            do begin
                @(posedge clk);
                t = t + 1;
            end while (u0.valid !== 1'b1 && t < 100);
        end
    endtask

    initial begin
        levels[0] = -0.9; levels[1] = -0.35; levels[2] = 0.02; levels[3] = 0.4; levels[4] = 0.95;
        repeat (2) @(posedge clk);
        @(negedge clk) begin
            rst_n  = 1'b1;
            c_rst  = 1'b1;
            c_conv = 1'b1;
        end
        cnt = 0;
        t_done = -1;
        while (cnt < 200) begin
            @(posedge clk);
            #1;
            cnt = cnt + 1;
            if (dout[0] === 1'b1 && t_done < 0) t_done = cnt;
        end

        // ------------------------------------------------------------------
        // Start-up: wait, weights, RESUME, conversions
        // ------------------------------------------------------------------
        $display("11/6: %s; ready at clock %0d; weights off by at most %0d", u0.log.text(0, 5),
                 u0.t_ready - 1, u0.weight_error());
        $display("1.75: %s; ready at clock %0d; weights off by at most %0d", u1.log.text(0, 5),
                 u1.t_ready - 1, u1.weight_error());
        check(u0.log.text(0, 5) == "W24 S56 W4 C C " && u1.log.text(0, 5) == "W24 S56 W4 C C ",
              "sequence: wait 24, weights 56 with the phases stopped, RESUME 4, conversions");
        check(u0.t_ready - 1 == 24 + 56 && u1.t_ready - 1 == 24 + 56, "ready 80 clocks after reset release");
        check(u0.n_est == 0 && u0.n_busy == 0 && u0.n_calm == 0 && u1.n_est == 0 && u1.n_busy == 0 &&
              u1.n_calm == 0, "no estimation: no search, busy and calm low");
        check(u0.ready === 1'b1 && u0.cal_err === 1'b0 && u0.beta == 17'd120149 &&
              u1.ready === 1'b1 && u1.cal_err === 1'b0 && u1.beta == 17'd114688,
              "ready, cal_err low, beta is BETA_DEF (11/6 and 1.75)");
        check(u0.weight_error() <= 1 && u0.c.u_dec.wr[1] == 59578 && u1.weight_error() <= 1,
              "decoder weights of BETA_DEF within 1 unit of the formula, W_1 = 59578 at 11/6");

        worst0 = 0.0;
        worst1 = 0.0;
        for (int i = 0; i < 5; i++) begin
            vin = levels[i];
            two_results();
            err = $itor(u0.value) - (2048.0 + 2048.0 * levels[i]);
            if (absr(err) > worst0) worst0 = absr(err);
            err = $itor(u1.value) - (2048.0 + 2048.0 * levels[i]);
            if (absr(err) > worst1) worst1 = absr(err);
        end
        $display("five levels: worst |value - ideal| %.2f LSB (11/6), %.2f LSB (1.75)", worst0, worst1);
        check(worst0 <= 1.0 && worst1 <= 1.0, "five levels within 1 LSB of the ideal transfer");

        // ------------------------------------------------------------------
        // An estimation on request
        // ------------------------------------------------------------------
        @(negedge clk) begin
            cal = 1'b1;
            from = u0.log.n_ev - 1;
        end
        @(negedge clk) cal = 1'b0;
        cnt = 0;
        do begin
            @(posedge clk);
            cnt = cnt + 1;
        end while (!(u0.ready === 1'b1 && u0.busy === 1'b0 && cnt > 20) && cnt < 5000);
        repeat (8) @(posedge clk);
        $display("on request: %s; beta %.6f, cal_err %b", u0.log.text(from, from + 14), $itor(u0.beta) / 65536.0,
                 u0.cal_err);
        check(u0.log.text(from, from + 14) == "C A B A B S171 W4 A B A B S227 W4 C " && u0.log.bad == 0,
              "on request: WARM and pairs follow the conversion under way; two estimations, RESUME, conversions");
        check(u0.n_est == 2 && u0.cal_err === 1'b0 && absr($itor(u0.beta) / 65536.0 - 11.0 / 6.0) < 1.0 / 1024.0,
              "a cal request estimates: two estimations, beta near 11/6, cal_err low");

        // ------------------------------------------------------------------
        // The conv bench's top
        // ------------------------------------------------------------------
        fd = $fopen("conv_results.txt", "r");
        n_conv = 0; n_est = 0; n_other = 0;
        while (fd != 0 && !$feof(fd)) begin
            line = "";
            r = $fgets(line, fd);
            if (r == 0) break;
            r = $sscanf(line, "%s", kind);
            if (kind == "est") n_est = n_est + 1;
            else if (n_conv < 3) begin
                r = $sscanf(line, "conv %d value %d code %d ovr %d beta %f ready %d cal_err %d calmode %d bits %s t_us %f level %d warm %d",
                            cnt, v, cnt, cnt, err, cnt, cnt, cm, kind, err, lev, wm);
                if (r != 12 || cm != 0 || wm != 0 || lev != n_conv) n_other = n_other + 1;
                $write("conv top: %s", line);
                n_conv = n_conv + 1;
            end
        end
        if (fd != 0) $fclose(fd);
        $display("conv top: done at clock %0d", t_done - 1);
        check(fd != 0 && n_est == 0 && n_conv == 3 && n_other == 0 && top.n_norm >= 3,
              "conv top, CAL_AT_RESET 0, NCONV 3: no est line, three conversions outside cal mode");
        check(t_done - 1 == 24 + 56 + 4 + 3 * 16 + 1, "conv top: done 133 clocks after reset release");
        finish_bench("tb_noncal");
    end
endmodule
