// ----------------------------------------------------------------------
// tb_stop.sv    Order of run1 and run2 at stops and resumes
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// Stop and resume monitor
module stop_mon #(
    parameter real HALF = 125.0         // half clock period, ns
) (
    input logic clk,
    input logic rst_n,
    input logic run1,
    input logic run2,
    input logic samp1,
    input logic step1,
    input logic rst2
);
    integer n_stop = 0, n_resume = 0, n_stop_c15 = 0, n_stop_wait = 0;
    integer bad_order = 0, bad_last = 0, bad_after = 0;
    integer n_r1_only = 0, n_r1_only_bad = 0, n_r2_only = 0;
    integer k = -1;                     // conversion cycle, -1 outside one
    logic   r1_was = 1'b0, r2_was = 1'b0;
    bit     stop_pending = 0, resume_pending = 0;

    // rising edge: run1 falls only right after run2 did, rises only with run2 low
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (r1_was === 1'b0 && run1 === 1'b1) begin
                n_resume = n_resume + 1;
                resume_pending = 1;
                if (run2 !== 1'b0) bad_order = bad_order + 1;
            end
            if (r1_was === 1'b1 && run1 === 1'b0) begin
                if (!stop_pending) bad_order = bad_order + 1;
                if (samp1 !== 1'b0 || step1 !== 1'b0) bad_after = bad_after + 1;
            end else if (stop_pending) begin
                bad_order = bad_order + 1;
            end
            stop_pending = 0;

            if (run1 === 1'b1 && samp1 === 1'b1)   k = 0;
            else if (run1 === 1'b1 && k >= 0 && k < 15) k = k + 1;
            else                                   k = -1;
        end else begin
            k = -1;
            stop_pending = 0;
            resume_pending = 0;
        end
        r1_was = run1;
    end

    // falling edge: run2 falls only with run1 high, after cycle 15 or a wait; rises right after run1
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (r2_was === 1'b1 && run2 === 1'b0) begin
                n_stop = n_stop + 1;
                stop_pending = 1;
                if (run1 !== 1'b1) bad_order = bad_order + 1;
                if (k == 15 && rst2 === 1'b1)      n_stop_c15 = n_stop_c15 + 1;
                else if (k == -1 && rst2 === 1'b1) n_stop_wait = n_stop_wait + 1;
                else                               bad_last = bad_last + 1;
            end
            if (r2_was === 1'b0 && run2 === 1'b1) begin
                if (!resume_pending) bad_order = bad_order + 1;
            end else if (resume_pending) begin
                bad_order = bad_order + 1;
            end
            resume_pending = 0;
        end
        r2_was = run2;
    end

    // episodes of run1 alone (each half a period) and of run2 alone (none)
    logic [1:0] state = 2'b00;
    realtime    t_start;
    always @(run1 or run2) begin
        #0.001;
        if ({run1, run2} !== state) begin
            if (state === 2'b10 && ($realtime - t_start > HALF + 0.01 || $realtime - t_start < HALF - 0.01))
                n_r1_only_bad = n_r1_only_bad + 1;
            if ({run1, run2} === 2'b01) n_r2_only = n_r2_only + 1;
            if ({run1, run2} === 2'b10) begin
                n_r1_only = n_r1_only + 1;
                t_start   = $realtime;
            end
            state = {run1, run2};
        end
    end

    function automatic bit clean();
        return bad_order == 0 && bad_last == 0 && bad_after == 0 && n_r2_only == 0 && n_r1_only_bad == 0 &&
               n_r1_only == n_stop + n_resume;
    endfunction

    function automatic string figures();
        return $sformatf("stops %0d (after cycle 15 %0d, after a wait %0d), resumes %0d; run1 alone %0d times (%0d not half a period), run2 alone %0d times; order errors %0d, last-cycle errors %0d, samp1/step1 after a stop %0d",
                         n_stop, n_stop_c15, n_stop_wait, n_resume, n_r1_only, n_r1_only_bad, n_r2_only,
                         bad_order, bad_last, bad_after);
    endfunction
endmodule

// One controller on the residue model, with its monitor
module stop_case #(
    parameter int M            = 1,
    parameter int N_EST        = 2,
    parameter bit CAL_AT_RESET = 1'b1,
    parameter bit INV          = 1'b0   // DAC slip in the forced step: no estimate counts
) (
    input logic clk,
    input logic rst_n,
    input logic cal
);
    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl #(.M(M), .WARM(1), .N_EST(N_EST), .CAL_AT_RESET(CAL_AT_RESET)) c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr),
        .valid(valid), .beta(beta), .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(0.2), .inv_force(INV), .q(q));
    stop_mon mon (.clk(clk), .rst_n(rst_n), .run1(run1), .run2(run2), .samp1(samp1), .step1(step1),
                  .rst2(rst2));

    integer n_est = 0;
    always @(posedge clk) if (c.est_done === 1'b1) n_est = n_est + 1;
endmodule

module tb_stop;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0, cal1 = 1'b0, cald = 1'b0;
    always #125 clk = ~clk;

    stop_case #(.M(1), .N_EST(2))                     s1 (.clk(clk), .rst_n(rst_n), .cal(cal1));
    stop_case #(.M(8), .N_EST(5))                     s8 (.clk(clk), .rst_n(rst_n), .cal(1'b0));
    stop_case #(.M(2), .N_EST(3), .INV(1'b1))         sr (.clk(clk), .rst_n(rst_n), .cal(1'b0));
    stop_case #(.M(1), .N_EST(2), .CAL_AT_RESET(0))   sd (.clk(clk), .rst_n(rst_n), .cal(cald));

    // ------------------------------------------------------------------
    // Planted cases on s1's controls
    // ------------------------------------------------------------------

    // run2 copying run1 at each falling edge (the runt phi2 of a stop); run1 one cycle late
    logic run2_copy = 1'b0, run1_late = 1'b0;
    always @(negedge clk) run2_copy <= s1.run1;
    always @(posedge clk) run1_late <= s1.run1;
    stop_mon copy (.clk(clk), .rst_n(rst_n), .run1(s1.run1), .run2(run2_copy), .samp1(s1.samp1),
                   .step1(s1.step1), .rst2(s1.rst2));
    stop_mon late (.clk(clk), .rst_n(rst_n), .run1(run1_late), .run2(s1.run2), .samp1(s1.samp1),
                   .step1(s1.step1), .rst2(s1.rst2));

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    task automatic settle();
        integer t;
        t = 0;
        do begin
            @(posedge clk);
            t = t + 1;
        end while (!((s1.ready && !s1.busy && s8.ready && !s8.busy && sr.ready && !sr.busy &&
                      sd.ready && !sd.busy) === 1'b1 && t > 20) && t < 40000);
        repeat (40) @(posedge clk);
    endtask

    // Expected: each estimation stops once after its last pair (the weights follow the last search
    // with the phases still stopped) and resumes once; reset release resumes once more. Without
    // CAL_AT_RESET, BETA_DEF's weights add a stop after the wait and a resume.
    task automatic judge(input string name, input integer n_est, input integer n_est_want, input integer wait_stops,
                         input integer n_stop, input integer n_stop_c15, input integer n_stop_wait,
                         input integer n_resume, input bit clean, input string figures);
        $display("%s: %0d estimations; %s", name, n_est, figures);
        check(n_est == n_est_want, $sformatf("%s: %0d estimations", name, n_est_want));
        check(n_stop_c15 == n_est_want && n_stop_wait == wait_stops && n_stop == n_est_want + wait_stops,
              $sformatf("%s: %0d stops after cycle 15, %0d after the start-up wait", name, n_est_want, wait_stops));
        check(n_resume == 1 + n_est_want + wait_stops, $sformatf("%s: %0d resumes", name, 1 + n_est_want + wait_stops));
        check(clean,
              $sformatf("%s: run2 falls first and run1 at the next rising edge; run1 rises first and run2 at the next falling edge; run1 alone only for those half periods, run2 never alone",
                        name));
    endtask

    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // sd: a cal request raised between the falling and the rising edge of the last wait cycle;
        // BETA_DEF's weights load first, then the request estimates
        do begin
            @(posedge clk);
            #1;
        end while (!(sd.c.st == sd.c.S_WAIT && sd.c.cnt == 0 && !sd.ready));
        @(negedge clk);
        #10 cald = 1'b1;
        @(posedge clk);
        #10 cald = 1'b0;
        settle();

        // a cal request in mid-conversion on s1 and sd
        while (!(s1.c.st == s1.c.S_CONV && s1.c.cyc == 4'd7)) @(posedge clk);
        #40 begin
            cal1 = 1'b1;
            cald = 1'b1;
        end
        @(posedge clk);
        #40 begin
            cal1 = 1'b0;
            cald = 1'b0;
        end
        settle();

        judge("M 1, N_EST 2, start-up and one request", s1.n_est, 4, 0, s1.mon.n_stop, s1.mon.n_stop_c15,
              s1.mon.n_stop_wait, s1.mon.n_resume, s1.mon.clean(), s1.mon.figures());
        judge("M 8, N_EST 5, start-up", s8.n_est, 2, 0, s8.mon.n_stop, s8.mon.n_stop_c15,
              s8.mon.n_stop_wait, s8.mon.n_resume, s8.mon.clean(), s8.mon.figures());
        judge("M 2, N_EST 3, DAC slip: every estimation repeated", sr.n_est, 3, 0, sr.mon.n_stop, sr.mon.n_stop_c15,
              sr.mon.n_stop_wait, sr.mon.n_resume, sr.mon.clean(), sr.mon.figures());
        judge("CAL_AT_RESET 0, M 1, BETA_DEF's weights and two requests", sd.n_est, 4, 1, sd.mon.n_stop,
              sd.mon.n_stop_c15, sd.mon.n_stop_wait, sd.mon.n_resume, sd.mon.clean(), sd.mon.figures());

        $display("planted, run2 copying run1: %s", copy.figures());
        $display("planted, run1 one cycle late: %s", late.figures());
        check(!copy.clean() && copy.n_r2_only > 0, "planted: run2 copying run1 leaves run2 alone at every stop");
        check(!late.clean() && late.bad_order > 0 && late.n_r1_only_bad > 0,
              "planted: run1 one cycle late breaks the order and the half-period rule");
        finish_bench("tb_stop");
    end
endmodule
