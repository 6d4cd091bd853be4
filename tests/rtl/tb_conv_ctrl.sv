// extra-sources: benches/conv_ctrl.sv
// ----------------------------------------------------------------------
// tb_conv_ctrl.sv    The conv bench's d_cosim top, run standalone
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_conv_ctrl;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0, conv = 1'b0;
    wire  q;
    wire [13:0] dout;
    always #125 clk = ~clk;

    // the deck's part: clock, reset over three edges, conv after the estimation, q from the model
    conv_ctrl dut (.din({clk, rst_n, conv, q}), .dout(dout));

    wire run1 = dout[13], run2 = dout[12], samp1 = dout[11], step1 = dout[10], cal1 = dout[9];
    wire step2 = dout[8], rst2 = dout[7], d2 = dout[6];
    wire [3:0] lvl = dout[5:2];
    wire win = dout[1], done = dout[0];
    // status read inside the controller
    wire valid = dut.u.valid, ready = dut.u.ready, cal_err = dut.u.cal_err, busy = dut.u.busy;

    real vin = 0.0;
    real lv [0:15];
    always @(lvl) vin = lv[lvl] / 0.70;
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b0), .q(q));

    // what the controller did
    integer n_valid = 0, n_cal_ends = 0;
    always @(posedge clk) begin
        if (valid === 1'b1) n_valid = n_valid + 1;
        if (dut.u.conv_end === 1'b1 && cal1 === 1'b1) n_cal_ends = n_cal_ends + 1;
    end

    task automatic next_results(input integer n);
        integer t;
        for (int k = 0; k < n; k++) begin
            t = 0;
            do begin
                @(posedge clk);
                t = t + 1;
            end while (valid !== 1'b1 && t < 100);
        end
    endtask

    integer k_norm, lev, ovr_bad, sched_bad, wm;
    real    tus;
    integer fd, r, idx, v, c, o, rd, ce, cm, n_lines, n_conv, n_est, n_bad, n_est_ok, n_cal, cal_bad;
    integer lvl_bad, last_est_line;
    real    bt, b_last_est, b_prev_est, err, worst;
    integer t_rel, t_first, t_done;
    string  kind, bits, line;
    integer cnt;

    initial begin
        // the conv deck's schedule, differential volts (level 10 and above: 0 V)
        lv[0] = 0.0;   lv[1] = 0.68;  lv[2] = 0.75;  lv[3] = -0.60;
        lv[4] = -0.75; lv[5] = 0.60;  lv[6] = -0.36; lv[7] = -0.12;
        lv[8] = 0.12;  lv[9] = 0.36;
        for (int i = 10; i < 16; i++) lv[i] = 0.0;
        // reset released and conv raised together, as in the deck
        repeat (3) @(posedge clk);
        @(negedge clk) begin
            rst_n = 1'b1;
            conv  = 1'b1;
        end
        cnt = 0;
        t_first = -1;
        while (done !== 1'b1 && cnt < 3000) begin
            @(posedge clk);
            #1;
            cnt = cnt + 1;
            if (t_first < 0 && samp1 === 1'b1 && cal1 === 1'b0) t_first = cnt;
        end
        t_done = cnt;
        check(ready === 1'b1 && cal_err === 1'b0, "estimation accepted through the din/dout ports");
        check(done === 1'b1 && win === 1'b0, "done rises after the schedule's ten conversions");
        // clock periods from the first edge after reset release
        $display("clocks from reset release: first conversion's sample %0d, done %0d (%.2f us)",
                 t_first - 1, t_done - 1, (t_done - 1) * 0.25);
        check(t_first - 1 == 24 + 2 * 32 + 171 + 4 + 227 + 4 && t_done == t_first + 10 * 16 + 1,
              "first sample after 24 + 2 x 32 + 171 + 4 + 227 + 4 clocks, done 161 clocks later");
        repeat (4) @(posedge clk);

        // read the file back
        fd = $fopen("conv_results.txt", "r");
        check(fd != 0, "conv_results.txt exists");
        n_lines = 0; n_conv = 0; n_est = 0; n_bad = 0; n_est_ok = 0; n_cal = 0; cal_bad = 0;
        lvl_bad = 0; worst = 0.0; b_last_est = -1.0; b_prev_est = -1.0; k_norm = 0; ovr_bad = 0;
        sched_bad = 0;
        while (fd != 0 && !$feof(fd)) begin
            line = "";
            r = $fgets(line, fd);
            if (r == 0) break;
            n_lines = n_lines + 1;
            r = $sscanf(line, "%s %d", kind, idx);
            if (kind == "conv") begin
                r = $sscanf(line, "conv %d value %d code %d ovr %d beta %f ready %d cal_err %d calmode %d bits %s t_us %f level %d warm %d",
                            idx, v, c, o, bt, rd, ce, cm, bits, tus, lev, wm);
                if (r != 12 || idx != n_conv || bits.len() != 15) n_bad = n_bad + 1;
                if (cm == 1) begin
                    // no WARM conversion: A, then B
                    if (bits[0] != ((n_cal % 2 == 0) ? 8'h31 : 8'h30)) cal_bad = cal_bad + 1;
                    if (wm != 0) cal_bad = cal_bad + 1;
                    n_cal = n_cal + 1;
                end else if (wm != 0) cal_bad = cal_bad + 1;
                if (cm == 0 && k_norm < 10) begin
                    // the k-th conversion outside cal mode sampled level k
                    if (lev != k_norm) sched_bad = sched_bad + 1;
                    err = $itor(v) - (2048.0 + 2048.0 * lv[k_norm] / 0.70);
                    $write("level %+.2f V, error %+.2f LSB: %s", lv[k_norm], err, line);
                    if (k_norm == 2) begin
                        if (!(v == 4095 && c == 1023 && o == 1)) ovr_bad = ovr_bad + 1;
                    end else if (k_norm == 4) begin
                        if (!(v == 0 && c == 0 && o == 1)) ovr_bad = ovr_bad + 1;
                    end else if (absr(err) > worst) worst = absr(err);
                    if (rd != 1 || ce != 0 || absr(bt - $itor(dut.beta) / 65536.0) > 1e-6) lvl_bad = lvl_bad + 1;
                    k_norm = k_norm + 1;
                end else if (cm == 1 && lev != -1) sched_bad = sched_bad + 1;
                n_conv = n_conv + 1;
            end else if (kind == "est") begin
                r = $sscanf(line, "est %d beta %f ok %d", idx, bt, o);
                if (r != 3 || idx != n_est) n_bad = n_bad + 1;
                if (o == 1) n_est_ok = n_est_ok + 1;
                b_prev_est = b_last_est;
                b_last_est = bt;
                n_est = n_est + 1;
            end else begin
                n_bad = n_bad + 1;
                $display("unparsed line: %s", line);
            end
        end
        if (fd != 0) $fclose(fd);
        $display("lines %0d: conv %0d (cal %0d), est %0d (ok %0d), last est beta %.6f, beta in use %.6f",
                 n_lines, n_conv, n_cal, n_est, n_est_ok, b_last_est, $itor(dut.beta) / 65536.0);
        check(n_lines > 0 && n_bad == 0, "every line parses in the documented format, indices in order");
        check(n_conv == dut.n_conv && n_conv == n_valid + n_cal_ends, "one conv line per conversion");
        check(n_cal == n_cal_ends && n_cal == 4 && cal_bad == 0,
              "four cal lines, calmode 1, no WARM: A and B, twice");
        check(n_est == 2 && n_est_ok == 2 &&
              absr(0.5 * (b_prev_est + b_last_est) - $itor(dut.beta) / 65536.0) < 1e-6 + 1.0 / 131072.0,
              "two est lines, both ok, their mean is the beta in use");
        check(k_norm == 10 && sched_bad == 0, "ten conversions outside cal mode, each on the level its index names");
        check(lvl_bad == 0 && worst <= 1.0, "eight in-range bench levels within 1 LSB, ready, beta in use");
        check(ovr_bad == 0, "+0.75 V: 4095, code 1023, ovr; -0.75 V: 0, code 0, ovr");
        finish_bench("tb_conv_ctrl");
    end
endmodule
