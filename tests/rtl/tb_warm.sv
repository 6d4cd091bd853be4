// ----------------------------------------------------------------------
// tb_warm.sv    WARM conversions, RESUME waits and the sequence
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One controller with the residue model and the sequence logger
module warm_case #(
    parameter int WAIT_CYCLES   = 24,
    parameter int RESUME_CYCLES = 4,
    parameter int WARM          = 2,
    parameter int M             = 1,
    parameter int N_EST         = 5,
    parameter bit INV           = 1'b0    // forced level inverted: no estimate counts
) (
    input logic clk,
    input logic rst_n
);
    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy, q;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl #(
        .WAIT_CYCLES(WAIT_CYCLES), .RESUME_CYCLES(RESUME_CYCLES), .WARM(WARM), .M(M), .N_EST(N_EST)
    ) c (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(0.37), .inv_force(INV), .q(q));
    selra_seqlog log (
        .clk(clk), .rst_n(rst_n), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2));

    localparam int SW = $clog2(M + 1) + 1;      // as the controller sizes S_n

    // S_n of the pairs, as the bench sums them from the recorded codes
    integer s_ref [1:15];
    integer warm_seen = 0, warm_moved = 0, s_bad = 0, searches = 0, valid_cal = 0;
    logic [15*SW-1:0] s_before;
    initial for (int n = 1; n <= 15; n++) s_ref[n] = 0;

    always @(posedge clk) if (rst_n) begin
        if (c.conv_end === 1'b1 && cal1 === 1'b1) begin
            s_before = c.s_acc;
            if (c.warm) begin
                warm_seen = warm_seen + 1;
                #1;
                if (c.s_acc !== s_before || c.s_acc !== '0) warm_moved = warm_moved + 1;
            end else begin
                for (int n = 1; n <= 15; n++)
                    s_ref[n] = s_ref[n] + (c.fval ? 1 : -1) * c.conv_bits[15-n];
            end
        end
        if (c.est_go === 1'b1) begin
            searches = searches + 1;
            for (int n = 1; n <= 15; n++) begin
                if ($signed(c.s_acc[n*SW-1 -: SW]) != s_ref[n]) s_bad = s_bad + 1;
                s_ref[n] = 0;
            end
        end
        if (valid === 1'b1 && busy === 1'b1) valid_cal = valid_cal + 1;
    end
endmodule

module tb_warm;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    warm_case #(.WAIT_CYCLES(10), .RESUME_CYCLES(6), .WARM(0), .M(2))              k0 (.clk(clk), .rst_n(rst_n));
    warm_case #(.WAIT_CYCLES(24), .RESUME_CYCLES(4), .WARM(1), .M(1), .N_EST(2))   k1 (.clk(clk), .rst_n(rst_n));
    warm_case #(.WAIT_CYCLES(24), .RESUME_CYCLES(4), .WARM(2), .M(8))              k2 (.clk(clk), .rst_n(rst_n));
    warm_case #(.WAIT_CYCLES(7),  .RESUME_CYCLES(1), .WARM(3), .M(2), .N_EST(3),
                .INV(1'b1))                                                        k3 (.clk(clk), .rst_n(rst_n));

    // Expected events up to the first conversion: the wait, then each estimation's WARM conversions
    // (alternating, the last a B) and pairs, the search (171 clocks, 184 when the bracket fails) with
    // RESUME before a repeat, the last search with the 56 clocks of weights, RESUME.
    function automatic string expected(input integer wait_c, input integer resume, input integer warm,
                                       input integer m, input integer n_est, input integer srch);
        string s;
        s = $sformatf("W%0d ", wait_c);
        for (int e = 0; e < n_est; e++) begin
            for (int w = warm; w >= 1; w--) s = {s, (w % 2 == 1) ? "B " : "A "};
            for (int p = 0; p < m; p++) s = {s, "A B "};
            s = {s, $sformatf("S%0d W%0d ", (e < n_est - 1) ? srch : srch + 56, resume)};
        end
        return {s, "C "};
    endfunction

    function automatic integer n_events(input integer warm, input integer m, input integer n_est);
        return 1 + n_est * (warm + 2 * m + 2) + 1;
    endfunction

    string got, want;
    integer cnt;

    task automatic judge(input string name, input string g, input string w, input integer bad,
                         input integer warm_seen, input integer warm_want, input integer warm_moved,
                         input integer s_bad, input integer searches, input integer n_est,
                         input integer valid_cal, input bit err_want, input bit err);
        $display("%s: %s", name, g);
        check(g == w, $sformatf("%s: sequence %s", name, w));
        check(bad == 0, $sformatf("%s: controls follow the conversion pattern", name));
        check(warm_seen == warm_want && warm_moved == 0,
              $sformatf("%s: %0d WARM conversions, S_n unchanged by them", name, warm_want));
        check(searches == n_est && s_bad == 0, $sformatf("%s: S_n at each search is the pairs' sum", name));
        check(valid_cal == 0, $sformatf("%s: no valid pulse during the estimation", name));
        check(err == err_want, $sformatf("%s: cal_err %0b", name, err_want));
    endtask

    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        cnt = 0;
        while (!(k0.ready && k1.ready && k2.ready && k3.ready) && cnt < 20000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        repeat (40) @(posedge clk);

        judge("WARM 0, M 2, WAIT 10, RESUME 6", k0.log.text(0, n_events(0, 2, 2)), expected(10, 6, 0, 2, 2, 171),
              k0.log.bad, k0.warm_seen, 0, k0.warm_moved, k0.s_bad, k0.searches, 2, k0.valid_cal, 0, k0.cal_err);
        judge("WARM 1, M 1 (conv bench)", k1.log.text(0, n_events(1, 1, 2)), expected(24, 4, 1, 1, 2, 171),
              k1.log.bad, k1.warm_seen, 2, k1.warm_moved, k1.s_bad, k1.searches, 2, k1.valid_cal, 0, k1.cal_err);
        judge("WARM 2, M 8", k2.log.text(0, n_events(2, 8, 2)), expected(24, 4, 2, 8, 2, 171),
              k2.log.bad, k2.warm_seen, 4, k2.warm_moved, k2.s_bad, k2.searches, 2, k2.valid_cal, 0, k2.cal_err);
        judge("WARM 3, M 2, RESUME 1, forced level inverted", k3.log.text(0, n_events(3, 2, 3)),
              expected(7, 1, 3, 2, 3, 184), k3.log.bad, k3.warm_seen, 9, k3.warm_moved, k3.s_bad, k3.searches, 3,
              k3.valid_cal, 1, k3.cal_err);
        finish_bench("tb_warm");
    end
endmodule
