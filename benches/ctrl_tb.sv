// ----------------------------------------------------------------------
// ctrl_tb.sv    Self-checking bench of the controller on the model
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real B_AGREE  = 1.0 / 1024.0;        // the controller's agreement rule, 2^-10
    localparam real B_ENGINE = 1.0 / 4096.0;        // a bisection to 2^-13 and its rounding, with room
    localparam int  BETA_DEF = 120149;              // 11/6 in 1.16
    localparam int  LIMIT    = 20000;               // clocks to ready before a run counts as hung
    localparam int  WATCHDOG = 40000;               // clocks of the whole bench

    // 12-bit codes from the ideal line: one LSB of the 10-bit code, where a beta 2^-10 off moves a
    // value by about 2
    localparam real VAL_TOL  = 4.0;

    // 4 MHz
    logic clk = 1'b0;
    always #125 clk = ~clk;

    logic  rst_all  = 1'b1;
    logic  rst_main = 1'b1;
    logic  cal_main = 1'b0;
    string params;

    // ------------------------------------------------------------------
    // Units
    // ------------------------------------------------------------------

    // the product's sequence, M = 8, on the fitted front end
    ctrl_tb_unit #(.M(8))  u_main  (.clk(clk), .rst_n(rst_main), .cal(cal_main), .conv(1'b1));

    // M = 1 and 64 on the same front end
    ctrl_tb_unit #(.M(1))  u_m1    (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));
    ctrl_tb_unit #(.M(64)) u_m64   (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));

    // a stage at the low end of the accepted window, where e(2.0) is largest
    ctrl_tb_unit #(.M(1))  u_lo1   (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));
    ctrl_tb_unit #(.M(8))  u_lo8   (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));
    ctrl_tb_unit #(.M(64)) u_lo64  (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));

    // stages far from 11/6
    ctrl_tb_unit #(.M(8))  u_g178  (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));
    ctrl_tb_unit #(.M(8))  u_g189  (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));

    // comparator held at 0 and at 1
    ctrl_tb_unit #(.M(8))  u_q0    (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));
    ctrl_tb_unit #(.M(8))  u_q1    (.clk(clk), .rst_n(rst_all), .cal(1'b0), .conv(1'b1));

    // never reset: its outputs stay unknown, which the count must see
    ctrl_tb_unit #(.M(1))  u_never (.clk(clk), .rst_n(1'b1), .cal(1'b0), .conv(1'b1));

    // ------------------------------------------------------------------
    // Phase monitors on planted requests
    // ------------------------------------------------------------------

    // run2 copying run1 at each falling edge, so that it falls half a cycle after run1
    logic run2_copy = 1'b0;
    always @(negedge clk) run2_copy <= u_main.run1;
    ctrl_tb_phases ph_copy (.clk(clk), .rst_n(rst_main), .run1(u_main.run1), .run2(run2_copy),
                            .samp1(u_main.samp1), .step1(u_main.step1), .rst2(u_main.rst2));

    // run2 held through the last running cycle, so that it falls at the rising edge with run1
    logic run2_before = 1'b0;
    always @(negedge clk) run2_before <= u_main.run2;
    wire  run2_same = u_main.run2 | (u_main.run1 & run2_before);
    ctrl_tb_phases ph_same (.clk(clk), .rst_n(rst_main), .run1(u_main.run1), .run2(run2_same),
                            .samp1(u_main.samp1), .step1(u_main.step1), .rst2(u_main.rst2));

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    integer n_checks = 0;
    integer n_failed = 0;

    task automatic check(input bit ok, input string name, input string detail);
        n_checks++;
        if (ok) begin
            $display("check PASS %s: %s", name, detail);
        end else begin
            n_failed++;
            $display("check FAIL %s: %s", name, detail);
        end
    endtask

    function automatic real absr(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real beta_of(input logic [16:0] b);
        return $itor(b) / 65536.0;
    endfunction

    // reset values, at once after reset is asserted
    task automatic judge_reset(input string name, input logic [51:0] o);
        // {busy, cal_err, ready, beta, valid, ovr, code, value, d2, rst2, step2, run2, cal1, step1, samp1, run1}
        check(!$isunknown(o) && o[7:0] === 8'b0100_0000 && o[31] === 1'b0 && o[48:32] === 17'(BETA_DEF) &&
              o[51:49] === 3'b000,
              {name, ": outputs known and at their reset values at once"},
              $sformatf("run1..d2 %b, valid %b, beta %0d, ready %b, cal_err %b, busy %b",
                        o[7:0], o[31], o[48:32], o[49], o[50], o[51]));
    endtask

    // the segments of one estimation, read from the ports: two estimations on a noiseless front end
    task automatic judge_segments(input string name, input integer m, input integer n_seg, input bit shape,
                                  input bit pairs, input string text);
        check(shape && n_seg == 2,
              {name, $sformatf(": two estimations, each WARM ending with a B, then %0d pairs A, B", m)}, text);
        check(pairs, {name, $sformatf(": S_1 = +%0d, every pair alike", m)}, text);
    endtask

    // the accepted beta against the front end's and against the root of the pairs' own S_n
    task automatic judge_beta(input string name, input logic rdy, input logic err, input logic [16:0] b,
                              input real fe_beta, input real root);
        real bt;
        bt = beta_of(b);
        check(rdy === 1'b1 && err === 1'b0 && absr(bt - fe_beta) <= B_AGREE,
              {name, ": ready, no cal_err, beta within 2^-10 of the front end's"},
              $sformatf("ready %b, cal_err %b, beta %.6f, front end %.6f (%+.2e)", rdy, err, bt, fe_beta,
                        bt - fe_beta));
        check(root > 0.0 && absr(bt - root) <= B_ENGINE,
              {name, ": beta within 2^-12 of the exact root of the pairs' S_n"},
              $sformatf("beta %.6f, root %.7f (%+.2e)", bt, root, bt - root));
    endtask

    // result i: an in-range input decodes on the ideal line; an overload reads the end code with ovr
    task automatic judge_result(input string name, input integer i, input integer n_res, input real v,
                                input integer value, input integer code, input bit ovr, input real vref);
        real want;
        if (i >= n_res) begin
            check(1'b0, {name, $sformatf(": conversion %0d published", i)}, $sformatf("only %0d results", n_res));
        end else if (v > vref) begin
            check(value == 4095 && code == 1023 && ovr,
                  {name, $sformatf(": %+.2f V beyond +full scale reads 4095, code 1023, ovr", v)},
                  $sformatf("value %0d, code %0d, ovr %b", value, code, ovr));
        end else if (v < -vref) begin
            check(value == 0 && code == 0 && ovr,
                  {name, $sformatf(": %+.2f V below -full scale reads 0, code 0, ovr", v)},
                  $sformatf("value %0d, code %0d, ovr %b", value, code, ovr));
        end else begin
            want = 2048.0 + 2048.0 * v / vref;
            check(absr($itor(value) - want) <= VAL_TOL && code == (value + 2) / 4 && !ovr,
                  {name, $sformatf(": %+.2f V decodes within %.0f of %.1f, code rounded from it, no ovr", v,
                                   VAL_TOL, want)},
                  $sformatf("value %0d (%+.1f), code %0d, ovr %b", value, $itor(value) - want, code, ovr));
        end
    endtask

    // unit U's estimation over its segments S0 .. U.seg - 1, and the beta it accepted
    `define JUDGE_EST(NAME, U, MM, S0) \
        begin \
            bit    shape_ok, pairs_ok; \
            string seg_text; \
            real   fe_beta; \
            U.judge_segs(S0, U.seg, shape_ok, pairs_ok, seg_text); \
            judge_segments(NAME, MM, U.seg - (S0), shape_ok, pairs_ok, seg_text); \
            U.fe_pair_line(fe_beta); \
            judge_beta(NAME, U.ready, U.cal_err, U.beta, fe_beta, U.seg_root(U.seg - 1)); \
        end

    // unit U's result I
    `define JUDGE_RESULT(NAME, U, I) \
        judge_result(NAME, I, U.n_res, U.res_vin[I], U.res_value[I], U.res_code[I], U.res_ovr[I], U.a.vref)

    `define JUDGE_PHASES(NAME, U) \
        check(U.ph.clean(), {NAME, ": stops and resumes in order, phases counted"}, U.ph.text())

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    // the main unit's: six levels, both overload ends each followed by a level, the conversion in flight
    // at the request, one after it, the conversion that the reset cuts, one after the fresh start-up
    real main_levels [0:13] = '{-0.60, -0.36, -0.12, 0.12, 0.36, 0.60, 0.75, 0.36, -0.75, -0.36, 0.24, -0.24,
                                0.48, 0.48};
    real far_levels  [0:5]  = '{-0.60, -0.36, -0.12, 0.12, 0.36, 0.60};

    logic [16:0] main_beta = '0;
    real         line [0:3];
    integer      n_bad_rise, n_bad_fall;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "ctrl_tb: +params=PATH is missing");

        // front ends
        u_main.fe_fitted(params);
        u_m1.fe_fitted(params);
        u_m64.fe_fitted(params);
        u_lo1.fe_beta_eff(params, 1.705);
        u_lo8.fe_beta_eff(params, 1.705);
        u_lo64.fe_beta_eff(params, 1.705);
        u_g178.fe_beta_eff(params, 1.78);
        u_g189.fe_beta_eff(params, 1.89);
        u_q0.fe_fitted(params);
        u_q1.fe_fitted(params);
        u_q0.stuck     = 1'b1;
        u_q0.stuck_val = 1'b0;
        u_q1.stuck     = 1'b1;
        u_q1.stuck_val = 1'b1;
        u_main.fe_step_line(line[0]);
        u_lo64.fe_step_line(line[1]);
        u_g178.fe_step_line(line[2]);
        u_g189.fe_step_line(line[3]);
        $display("note front ends: fitted stage beta_c %.6f, step line %.6f; low end %.6f, %.6f; far stages %.6f, %.6f",
                 u_main.a.beta_c, line[0], u_lo64.a.beta_c, line[1], line[2], line[3]);

        // input levels
        foreach (main_levels[i]) u_main.add_level(main_levels[i]);
        foreach (far_levels[i]) begin
            u_g178.add_level(far_levels[i]);
            u_g189.add_level(far_levels[i]);
        end
        u_q0.add_level(0.20);
        u_q0.add_level(-0.20);
        u_q1.add_level(0.20);
        u_q1.add_level(-0.20);

        // power-up: reset asserted, then released mid clock-low
        #10;
        rst_all  = 1'b0;
        rst_main = 1'b0;
        u_never.was_reset = 1'b1;
        #1;
        judge_reset("power-up", u_main.outs);
        repeat (3) @(posedge clk);
        @(negedge clk);
        #60;
        rst_all  = 1'b1;
        rst_main = 1'b1;

        fork
            main_sequence();
            pairs_sequence();
            far_sequence();
            stuck_sequence();
        join

        check(u_m1.beta === main_beta && u_m64.beta === main_beta, "fitted stage: the same beta for M = 1, 8 and 64",
              $sformatf("%.6f, %.6f, %.6f", beta_of(u_m1.beta), beta_of(main_beta), beta_of(u_m64.beta)));

        // phases, retiming and the monitors' own planted cases
        `JUDGE_PHASES("main", u_main);
        `JUDGE_PHASES("M = 1", u_m1);
        `JUDGE_PHASES("M = 64", u_m64);
        `JUDGE_PHASES("low end M = 1", u_lo1);
        `JUDGE_PHASES("low end M = 8", u_lo8);
        `JUDGE_PHASES("low end M = 64", u_lo64);
        `JUDGE_PHASES("stage 1.78", u_g178);
        `JUDGE_PHASES("stage 1.89", u_g189);
        `JUDGE_PHASES("q held 0", u_q0);
        `JUDGE_PHASES("q held 1", u_q1);
        n_bad_rise = u_main.bad_rise + u_m1.bad_rise + u_m64.bad_rise + u_lo1.bad_rise + u_lo8.bad_rise +
                     u_lo64.bad_rise + u_g178.bad_rise + u_g189.bad_rise + u_q0.bad_rise + u_q1.bad_rise;
        n_bad_fall = u_main.bad_fall + u_m1.bad_fall + u_m64.bad_fall + u_lo1.bad_fall + u_lo8.bad_fall +
                     u_lo64.bad_fall + u_g178.bad_fall + u_g189.bad_fall + u_q0.bad_fall + u_q1.bad_fall;
        check(n_bad_rise == 0 && n_bad_fall == 0,
              "every unit: the rising-edge controls change at rising edges, the falling-edge ones at falling edges",
              $sformatf("%0d changes off the rising edge, %0d off the falling edge", n_bad_rise, n_bad_fall));
        check(!ph_copy.clean() && ph_copy.bad_alone > 0 && ph_copy.bad_order > 0,
              "planted: the monitor sees run2 falling half a cycle after run1", ph_copy.text());
        check(!ph_same.clean() && ph_same.bad_order > 0 && ph_same.bad_count > 0,
              "planted: the monitor sees run2 falling at the rising edge with run1", ph_same.text());
        check(u_never.unknown > 0, "planted: the count sees the outputs of a controller never reset",
              $sformatf("%0d unknown bits in %0d samples", u_never.unknown, u_never.n_samples));
        close_bench();
    end

    // a bench that has not finished by then fails, and stops with what it has
    initial begin
        repeat (WATCHDOG) @(posedge clk);
        check(1'b0, $sformatf("bench: finished within %0d clocks", WATCHDOG), "stopped");
        close_bench();
    end

    task automatic close_bench();
        integer n;
        n = u_main.unknown + u_m1.unknown + u_m64.unknown + u_lo1.unknown + u_lo8.unknown + u_lo64.unknown +
            u_g178.unknown + u_g189.unknown + u_q0.unknown + u_q1.unknown;
        $display("note unknown outputs: %0d bits over %0d samples of the main unit (%0d resets), %0d of each other",
                 n, u_main.n_samples, u_main.n_resets, u_m1.n_samples);
        $display("checks = %0d", n_checks);
        $display("failures = %0d", n_failed);
        $display("unknown_outputs = %0d", n);
        $finish(0);
    endtask

    // ------------------------------------------------------------------
    // Main unit: power-up, conversions, overload, a request, a reset
    // ------------------------------------------------------------------

    task automatic main_sequence();
        integer t, n_before, seg_start;
        real    beta_first;
        bit     reached;

        // start-up wait, estimation, ready
        u_main.wait_ready(LIMIT, t);
        $display("note main: ready after %0d clocks", t);
        check(u_main.ph.lead_last == u_main.WAIT_CYCLES,
              $sformatf("power-up: %0d cycles of phases with the MDAC in reset before the first sample",
                        u_main.WAIT_CYCLES),
              $sformatf("%0d cycles", u_main.ph.lead_last));
        `JUDGE_EST("power-up", u_main, 8, 0)
        beta_first = beta_of(u_main.beta);
        main_beta  = u_main.beta;

        // conversions, then both overload ends and the recovery after each
        u_main.wait_results(10, 16 * 12, reached);
        for (int i = 0; i < 10; i++) `JUDGE_RESULT("main", u_main, i);

        // a request in cycle 7 of the next conversion
        u_main.wait_cycle(7, 32, reached);
        check(reached, "request in mid-conversion: a conversion under way", $sformatf("cycle %0d", u_main.k));
        #38 cal_main = 1'b1;
        @(posedge clk);
        #40 cal_main = 1'b0;
        u_main.wait_results(11, 32, reached);
        `JUDGE_RESULT("request in mid-conversion: the conversion in flight", u_main, 10);
        repeat (2) @(posedge clk);
        #2;
        check(u_main.busy === 1'b1 && u_main.ready === 1'b0 && u_main.cal1 === 1'b1,
              "request in mid-conversion: busy, ready low and cal mode after the conversion in flight",
              $sformatf("busy %b, ready %b, cal1 %b", u_main.busy, u_main.ready, u_main.cal1));
        n_before  = u_main.n_res;
        seg_start = u_main.seg;
        u_main.wait_ready(LIMIT, t);
        check(t > 0 && u_main.n_res == n_before && u_main.n_valid_orphan == 0,
              "request in mid-conversion: the estimation runs to ready with no result published",
              $sformatf("%0d clocks, %0d results during it, %0d stray valid pulses", t, u_main.n_res - n_before,
                        u_main.n_valid_orphan));
        `JUDGE_EST("request", u_main, 8, seg_start)
        check(beta_of(u_main.beta) == beta_first, "request: the same beta as at power-up on a noiseless front end",
              $sformatf("%.6f, %.6f", beta_of(u_main.beta), beta_first));
        u_main.wait_results(12, 16 * 3, reached);
        `JUDGE_RESULT("after the request", u_main, 11);

        // reset in cycle 7 of a conversion: known outputs at once, then a fresh start-up
        u_main.wait_cycle(7, 32, reached);
        check(reached, "reset in mid-conversion: a conversion under way", $sformatf("cycle %0d", u_main.k));
        #28 rst_main = 1'b0;
        #1;
        judge_reset("reset in mid-conversion", u_main.outs);
        repeat (3) @(posedge clk);
        @(negedge clk);
        #60 rst_main = 1'b1;
        seg_start = u_main.seg;
        u_main.wait_ready(LIMIT, t);
        check(u_main.ph.lead_last == u_main.WAIT_CYCLES && t > 0,
              $sformatf("reset in mid-conversion: a fresh start-up, %0d cycles of phases before the first sample",
                        u_main.WAIT_CYCLES),
              $sformatf("%0d cycles, ready after %0d clocks", u_main.ph.lead_last, t));
        `JUDGE_EST("after the reset", u_main, 8, seg_start)
        u_main.wait_results(13, 16 * 3, reached);
        `JUDGE_RESULT("after the reset", u_main, 12);
    endtask

    // ------------------------------------------------------------------
    // M = 1, 8, 64 on the fitted stage and at the low end of the window
    // ------------------------------------------------------------------

    task automatic pairs_sequence();
        integer t;
        real    e2 [0:5];

        u_m1.wait_ready(LIMIT, t);
        `JUDGE_EST("M = 1", u_m1, 1, 0)
        u_m64.wait_ready(LIMIT, t);
        `JUDGE_EST("M = 64", u_m64, 64, 0)
        u_lo1.wait_ready(LIMIT, t);
        `JUDGE_EST("low end M = 1", u_lo1, 1, 0)
        u_lo8.wait_ready(LIMIT, t);
        `JUDGE_EST("low end M = 8", u_lo8, 8, 0)
        u_lo64.wait_ready(LIMIT, t);
        `JUDGE_EST("low end M = 64", u_lo64, 64, 0)

        e2[0] = u_m1.seg_e(0, 2.0);
        e2[1] = u_main.seg_e(0, 2.0);
        e2[2] = u_m64.seg_e(0, 2.0);
        e2[3] = u_lo1.seg_e(0, 2.0);
        e2[4] = u_lo8.seg_e(0, 2.0);
        e2[5] = u_lo64.seg_e(0, 2.0);
        check(e2[5] > e2[0] && e2[5] > e2[1] && e2[5] > e2[2] && e2[5] > e2[3] && e2[5] > e2[4],
              "low end M = 64: e(2.0) the largest of the estimations",
              $sformatf("e(2.0) %.0f against %.0f %.0f %.0f %.0f %.0f", e2[5], e2[0], e2[1], e2[2], e2[3], e2[4]));
    endtask

    // ------------------------------------------------------------------
    // Stages at 1.78 and 1.89: beta and the decoded values
    // ------------------------------------------------------------------

    task automatic far_sequence();
        integer t;
        bit     reached;

        u_g178.wait_ready(LIMIT, t);
        `JUDGE_EST("stage 1.78", u_g178, 8, 0)
        u_g178.wait_results(6, 16 * 8, reached);
        for (int i = 0; i < 6; i++) `JUDGE_RESULT("stage 1.78", u_g178, i);

        u_g189.wait_ready(LIMIT, t);
        `JUDGE_EST("stage 1.89", u_g189, 8, 0)
        u_g189.wait_results(6, 16 * 8, reached);
        for (int i = 0; i < 6; i++) `JUDGE_RESULT("stage 1.89", u_g189, i);
    endtask

    // ------------------------------------------------------------------
    // Comparator held at 0 and at 1
    // ------------------------------------------------------------------

    task automatic stuck_sequence();
        integer t;
        bit     reached;

        u_q0.wait_ready(LIMIT, t);
        u_q1.wait_ready(LIMIT, t);
        check(u_q0.t_ready > 0 && u_q0.cal_err === 1'b1 && u_q0.beta === 17'(BETA_DEF) && u_q0.ph.n_stop == 5,
              "q held 0: five estimations, cal_err, 11/6 kept, ready",
              $sformatf("ready %0d clocks after reset, stops %0d, cal_err %b, beta %.6f", u_q0.t_ready,
                        u_q0.ph.n_stop, u_q0.cal_err, beta_of(u_q0.beta)));
        check(u_q1.t_ready > 0 && u_q1.cal_err === 1'b1 && u_q1.beta === 17'(BETA_DEF) && u_q1.ph.n_stop == 5,
              "q held 1: five estimations, cal_err, 11/6 kept, ready",
              $sformatf("ready %0d clocks after reset, stops %0d, cal_err %b, beta %.6f", u_q1.t_ready,
                        u_q1.ph.n_stop, u_q1.cal_err, beta_of(u_q1.beta)));

        u_q0.wait_results(2, 16 * 4, reached);
        u_q1.wait_results(2, 16 * 4, reached);
        check(u_q0.n_res >= 2 && u_q0.res_value[0] == 0 && u_q0.res_code[0] == 0 && u_q0.res_ovr[0] &&
              u_q0.res_value[1] == 0 && u_q0.res_ovr[1],
              "q held 0: conversions go on and read 0 with ovr",
              $sformatf("%0d results, first value %0d code %0d ovr %b", u_q0.n_res, u_q0.res_value[0],
                        u_q0.res_code[0], u_q0.res_ovr[0]));
        check(u_q1.n_res >= 2 && u_q1.res_value[0] == 4095 && u_q1.res_code[0] == 1023 && u_q1.res_ovr[0] &&
              u_q1.res_value[1] == 4095 && u_q1.res_ovr[1],
              "q held 1: conversions go on and read 4095, code 1023 with ovr",
              $sformatf("%0d results, first value %0d code %0d ovr %b", u_q1.n_res, u_q1.res_value[0],
                        u_q1.res_code[0], u_q1.res_ovr[0]));
    endtask

endmodule
