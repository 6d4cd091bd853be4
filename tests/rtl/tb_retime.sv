// ----------------------------------------------------------------------
// tb_retime.sv    Each control changes on its own clock edge
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// Edge monitor of ctl = {run1 samp1 step1 cal1 run2 step2 rst2 d2}
module retime_mon (
    input logic       clk,
    input logic       rst_n,
    input logic [7:0] ctl
);
    localparam logic [7:0] RISE  = 8'b1111_0000;    // rising-edge group
    localparam logic [7:0] RESET = 8'b0000_0010;    // values while rst_n is low

    realtime    t_rise = -1.0, t_fall = -1.0, t_rst = -1.0;
    logic [7:0] prev;
    bit         armed = 0;                          // from the first reset on
    integer     bad_rise = 0, bad_fall = 0, bad_reset = 0, unknown = 0, at_reset = 0;
    integer     changes [0:7];

    initial for (int i = 0; i < 8; i++) changes[i] = 0;

    always @(posedge clk) t_rise = $realtime;
    always @(negedge clk) t_fall = $realtime;
    always @(negedge rst_n) begin
        t_rst = $realtime;
        armed = 1;
    end

    // rst_n is asynchronous: at the instant it falls each control may take its reset value, and
    // while it is low none may change
    always @(ctl) begin
        if (armed) begin
            for (int i = 0; i < 8; i++) if (ctl[i] !== prev[i]) begin
                if (ctl[i] !== 1'b0 && ctl[i] !== 1'b1) begin
                    unknown = unknown + 1;
                end else if ($realtime == t_rst) begin
                    at_reset = at_reset + 1;
                    if (ctl[i] !== RESET[i]) bad_reset = bad_reset + 1;
                end else if (rst_n !== 1'b1) begin
                    bad_reset = bad_reset + 1;
                end else begin
                    changes[i] = changes[i] + 1;
                    if (RISE[i] && $realtime != t_rise) bad_rise = bad_rise + 1;
                    if (!RISE[i] && $realtime != t_fall) bad_fall = bad_fall + 1;
                end
            end
        end
        prev = ctl;
    end

    // known at every edge
    always @(clk) if (armed) begin
        #1;
        if ($isunknown(ctl)) unknown = unknown + 1;
    end

    function automatic integer least_changes();
        integer n;
        n = changes[0];
        for (int i = 1; i < 8; i++) if (changes[i] < n) n = changes[i];
        return n;
    endfunction
endmodule

// One controller on the residue model, with its monitor
module retime_case #(
    parameter int M            = 1,
    parameter int N_EST        = 2,
    parameter bit CAL_AT_RESET = 1'b1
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

    selra_ctrl #(.M(M), .N_EST(N_EST), .CAL_AT_RESET(CAL_AT_RESET)) c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr),
        .valid(valid), .beta(beta), .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b0), .q(q));

    wire [7:0] ctl = {run1, samp1, step1, cal1, run2, step2, rst2, d2};
    retime_mon mon (.clk(clk), .rst_n(rst_n), .ctl(ctl));

    // what the sequence went through
    integer n_search = 0, n_wgt = 0, n_valid = 0, n_cal = 0;
    always @(posedge clk) if (rst_n === 1'b1) begin
        if (c.est_go === 1'b1) n_search = n_search + 1;
        if (c.wgt_go === 1'b1) n_wgt = n_wgt + 1;
        if (valid === 1'b1) n_valid = n_valid + 1;
        if (c.conv_end === 1'b1 && c.calm === 1'b1) n_cal = n_cal + 1;
    end
endmodule

module tb_retime;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_a = 1'b1, rst_b = 1'b1, cal_a = 1'b0, cal_b = 1'b0;
    real  vin = 0.3;
    always #125 clk = ~clk;

    // estimation at reset; BETA_DEF's weights at reset
    retime_case #(.M(1), .N_EST(2))                    u0 (.clk(clk), .rst_n(rst_a), .cal(cal_a), .vin(vin));
    retime_case #(.M(2), .N_EST(5), .CAL_AT_RESET(0))  u1 (.clk(clk), .rst_n(rst_b), .cal(cal_b), .vin(vin));

    // ------------------------------------------------------------------
    // Planted cases: deliberately wrong retiming and a control never reset
    // ------------------------------------------------------------------

    // run1 from a falling-edge register, d2 from a rising-edge register
    logic run1_wrong, d2_wrong, never;
    always @(negedge clk) run1_wrong <= u0.run1;
    always @(posedge clk) d2_wrong   <= u0.d2;
    always @(posedge clk) never      <= never;
    retime_mon wrong (.clk(clk), .rst_n(rst_a),
                      .ctl({run1_wrong, u0.samp1, u0.step1, u0.cal1, u0.run2, u0.step2, u0.rst2, d2_wrong}));
    retime_mon unset (.clk(clk), .rst_n(rst_a),
                      .ctl({u0.run1, u0.samp1, u0.step1, u0.cal1, u0.run2, u0.step2, u0.rst2, never}));

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    task automatic wait_ready(input integer which);
        integer t;
        t = 0;
        do begin
            @(posedge clk);
            t = t + 1;
        end while (!(((which == 0) ? (u0.ready && !u0.busy) : (u1.ready && !u1.busy)) === 1'b1 && t > 20) &&
                   t < 20000);
    endtask

    // rising edge that starts cycle k of a conversion outside cal mode
    task automatic wait_cycle(input integer which, input integer k);
        integer t;
        t = 0;
        do begin
            @(posedge clk);
            #1;
            t = t + 1;
        end while (!(((which == 0) ? (u0.c.st == u0.c.S_CONV && u0.c.cyc == k && !u0.c.calm)
                                   : (u1.c.st == u1.c.S_CONV && u1.c.cyc == k && !u1.c.calm))) && t < 20000);
    endtask

    integer n_resets = 0, at_reset_mid = 0, at_reset_before = 0, t;
    bit     u1_def_first = 0, u1_est_after = 0, saw_cal_reset = 0;

    initial begin
        // reset with the clock running; u0 released in clock-high, u1 in clock-low
        #10 begin
            rst_a = 1'b0;
            rst_b = 1'b0;
        end
        repeat (3) @(posedge clk);
        #60 rst_a = 1'b1;
        @(negedge clk);
        #60 rst_b = 1'b1;

        // u1: a cal request held across the end of its start-up wait
        repeat (20) @(posedge clk);
        #30 cal_b = 1'b1;
        repeat (8) @(posedge clk);
        #30 cal_b = 1'b0;
        t = 0;
        while (u1.ready !== 1'b1 && t < 200) begin
            @(posedge clk);
            t = t + 1;
        end
        u1_def_first = (u1.ready === 1'b1 && u1.beta == 17'd120149 && u1.n_search == 0 && u1.n_wgt == 1);

        // u0: start-up estimation, conversions, a cal request in mid-conversion spanning one rising edge
        wait_ready(0);
        repeat (40) @(posedge clk);
        wait_cycle(0, 6);
        #40 cal_a = 1'b1;
        @(posedge clk);
        #40 cal_a = 1'b0;
        wait_ready(0);
        repeat (40) @(posedge clk);
        u1_est_after = (u1.n_search >= 2 && u1.n_wgt >= 2);

        // u0: reset in mid-conversion during clock-high, released in clock-high
        wait_cycle(0, 5);
        #50 begin
            at_reset_before = u0.mon.at_reset;
            rst_a = 1'b0;
        end
        n_resets = n_resets + 1;
        #1 at_reset_mid = u0.mon.at_reset - at_reset_before;
        repeat (3) @(posedge clk);
        #70 rst_a = 1'b1;
        wait_ready(0);
        repeat (40) @(posedge clk);

        // u0: reset in a cal conversion during clock-low, released in clock-low
        @(negedge clk);
        #1 cal_a = 1'b1;
        @(posedge clk);
        #1 cal_a = 1'b0;
        t = 0;
        while (!(u0.c.st == u0.c.S_CONV && u0.c.calm && u0.c.cyc == 4'd9) && t < 500) begin
            @(posedge clk);
            #1;
            t = t + 1;
        end
        saw_cal_reset = (t < 500);
        @(negedge clk);
        #40 rst_a = 1'b0;
        n_resets = n_resets + 1;
        repeat (2) @(negedge clk);
        #40 rst_a = 1'b1;
        wait_ready(0);
        repeat (60) @(posedge clk);

        // ------------------------------------------------------------------
        // Checks
        // ------------------------------------------------------------------

        $display("u0 (CAL_AT_RESET 1, M 1): searches %0d, weights %0d, cal conversions %0d, results %0d",
                 u0.n_search, u0.n_wgt, u0.n_cal, u0.n_valid);
        $display("u1 (CAL_AT_RESET 0, M 2): searches %0d, weights %0d, cal conversions %0d, results %0d",
                 u1.n_search, u1.n_wgt, u1.n_cal, u1.n_valid);
        for (int i = 0; i < 2; i++) begin
            if (i == 0)
                $display("u0 changes run1 %0d samp1 %0d step1 %0d cal1 %0d | run2 %0d step2 %0d rst2 %0d d2 %0d; off-edge rising %0d falling %0d; reset %0d (%0d bad); unknown %0d",
                         u0.mon.changes[7], u0.mon.changes[6], u0.mon.changes[5], u0.mon.changes[4],
                         u0.mon.changes[3], u0.mon.changes[2], u0.mon.changes[1], u0.mon.changes[0],
                         u0.mon.bad_rise, u0.mon.bad_fall, u0.mon.at_reset, u0.mon.bad_reset, u0.mon.unknown);
            else
                $display("u1 changes run1 %0d samp1 %0d step1 %0d cal1 %0d | run2 %0d step2 %0d rst2 %0d d2 %0d; off-edge rising %0d falling %0d; reset %0d (%0d bad); unknown %0d",
                         u1.mon.changes[7], u1.mon.changes[6], u1.mon.changes[5], u1.mon.changes[4],
                         u1.mon.changes[3], u1.mon.changes[2], u1.mon.changes[1], u1.mon.changes[0],
                         u1.mon.bad_rise, u1.mon.bad_fall, u1.mon.at_reset, u1.mon.bad_reset, u1.mon.unknown);
        end
        $display("reset in mid-conversion: %0d controls took their reset values at the instant rst_n fell",
                 at_reset_mid);
        $display("planted: wrong edges off-edge rising %0d falling %0d; never-reset control unknown %0d",
                 wrong.bad_rise, wrong.bad_fall, unset.unknown);

        check(u0.n_search >= 6 && u0.n_wgt >= 4 && u0.n_valid >= 10 && u0.n_cal >= 8 && n_resets == 2 &&
              saw_cal_reset, "u0 went through start-up, pairs, searches, weights, conversions and two resets");
        check(u1_def_first, "u1: BETA_DEF's weights load first although cal was high at the end of the wait");
        check(u1_est_after && u1.n_valid >= 10, "u1: the pending cal request then estimates; conversions follow");
        check(u0.mon.bad_rise == 0 && u1.mon.bad_rise == 0,
              "run1, samp1, step1, cal1 change only at rising edges");
        check(u0.mon.bad_fall == 0 && u1.mon.bad_fall == 0,
              "run2, step2, rst2, d2 change only at falling edges");
        check(u0.mon.bad_reset == 0 && u1.mon.bad_reset == 0 && at_reset_mid > 0,
              "at reset assertion the controls take their reset values at once and hold them while rst_n is low");
        check(u0.mon.unknown == 0 && u1.mon.unknown == 0, "every control known at every edge from the first reset");
        check(u0.mon.least_changes() >= 2 && u1.mon.least_changes() >= 2, "every control changed at least twice");
        check(wrong.bad_rise > 0 && wrong.bad_fall > 0,
              "planted: the monitor flags run1 from the falling edge and d2 from the rising edge");
        check(unset.unknown > 0, "planted: the monitor flags a control never reset");
        finish_bench("tb_retime");
    end
endmodule
