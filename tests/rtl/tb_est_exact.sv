// ----------------------------------------------------------------------
// tb_est_exact.sv    Estimates against the exact root, M = 1, 8 and 64
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// One engine sized as the controller sizes it for M pairs
module exact_engine #(
    parameter int M = 1
) (
    input logic clk,
    input logic rst_n
);
    localparam int SW = $clog2(M + 1) + 1;

    logic start = 1'b0;
    logic [15*SW-1:0] s = '0;
    logic busy, done, found, w_vld, w_done;
    logic [17:0] beta_est;
    logic [3:0]  w_idx;
    logic [16:0] w_val;

    selra_est #(.SW(SW)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .s(s), .wstart(1'b0), .wbeta(17'd120149),
        .busy(busy), .done(done), .found(found), .beta_est(beta_est),
        .w_vld(w_vld), .w_idx(w_idx), .w_val(w_val), .w_done(w_done));

    // S_n as signed bytes, sv[n*8-1 -: 8]; clocks from the edge sampling start to the one sampling done
    task automatic search(input logic [119:0] sv, output bit f, output logic [17:0] b, output integer clocks);
        for (int n = 1; n <= 15; n++) s[n*SW-1 -: SW] = SW'($signed(sv[n*8-1 -: 8]));
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        clocks = 0;
        while (!done && clocks < 1000) begin
            @(posedge clk);
            clocks = clocks + 1;
        end
        f = (done === 1'b1) && (found === 1'b1);
        b = beta_est;
    endtask
endmodule

module tb_est_exact;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    exact_engine #(.M(1))  m1  (.clk(clk), .rst_n(rst_n));
    exact_engine #(.M(8))  m8  (.clk(clk), .rst_n(rst_n));
    exact_engine #(.M(64)) m64 (.clk(clk), .rst_n(rst_n));

    localparam real TOL   = 1.0 / 16384.0;      // 2^-14
    localparam real W_LO  = 1.70;
    localparam real W_HI  = 1.95;

    // ------------------------------------------------------------------
    // Real arithmetic
    // ------------------------------------------------------------------

    // root of e in the window by halving to 1e-12; -1 without e(1.70) < 0 < e(1.95)
    function automatic real root_exact(input logic [119:0] sv);
        real lo, hi, mid;
        lo = W_LO;
        hi = W_HI;
        if (!(e_val(sv, lo) < 0.0 && e_val(sv, hi) > 0.0)) return -1.0;
        while (hi - lo > 1.0e-12) begin
            mid = 0.5 * (lo + hi);
            if (e_val(sv, mid) > 0.0) hi = mid;
            else                      lo = mid;
        end
        return 0.5 * (lo + hi);
    endfunction

    // sign changes of e over 2,500 steps of the window; with up_only, only those from e <= 0 to e > 0
    function automatic integer sign_changes(input logic [119:0] sv, input bit up_only);
        integer k, nc;
        real    e0, e1;
        nc = 0;
        e0 = e_val(sv, W_LO);
        for (k = 1; k <= 2500; k++) begin
            e1 = e_val(sv, W_LO + (W_HI - W_LO) * k / 2500.0);
            if (up_only ? (e0 <= 0.0 && e1 > 0.0) : ((e0 > 0.0) != (e1 > 0.0))) nc = nc + 1;
            e0 = e1;
        end
        return nc;
    endfunction

    function automatic logic [119:0] scaled(input logic [119:0] sv, input integer k);
        logic [119:0] o;
        for (int n = 1; n <= 15; n++) o[n*8-1 -: 8] = 8'(k * $signed(sv[n*8-1 -: 8]));
        return o;
    endfunction

    // S_n of k different pairs: the gain moved by up to 0.3% and the comparator offset by up to
    // 0.06 Vref from pair to pair, so that late decisions differ as noise makes them differ
    function automatic logic [119:0] spread(input real g, input integer k);
        logic [119:0] o, p;
        real gk, off;
        o = '0;
        for (int i = 0; i < k; i++) begin
            gk  = g * (1.0 + 0.001 * ((i % 7) - 3));
            off = 0.03 * ((i % 5) - 2);
            p = s_of_codes(stage_code(gk, 1'b1, off), stage_code(gk, 1'b0, off));
            for (int n = 1; n <= 15; n++) o[n*8-1 -: 8] = 8'($signed(o[n*8-1 -: 8]) + $signed(p[n*8-1 -: 8]));
        end
        return o;
    endfunction

    // ------------------------------------------------------------------
    // One case on one engine
    // ------------------------------------------------------------------

    real    worst [0:2];
    integer n_case [0:2];
    integer clk_min = 1000, clk_max = 0;

    task automatic judge(input integer which, input string name, input logic [119:0] sv);
        bit          f;
        logic [17:0] b;
        integer      clocks, nc, m;
        real         r, bb, gap;
        m = (which == 0) ? 1 : (which == 1) ? 8 : 64;
        case (which)
            0: m1.search(sv, f, b, clocks);
            1: m8.search(sv, f, b, clocks);
            default: m64.search(sv, f, b, clocks);
        endcase
        r    = root_exact(sv);
        nc   = sign_changes(sv, 1'b0);
        bb   = $itor(b) / 65536.0;
        gap = absr(bb - r);
        $display("M = %0d, %s: S_1 %0d, e(2.0) %.0f, root %.9f, beta %.6f, distance %.2e, %0d clocks",
                 m, name, $signed(sv[7:0]), e_val(sv, 2.0), r, bb, gap, clocks);
        check(r > 0.0 && nc == 1, $sformatf("M = %0d, %s: one root in 1.70 .. 1.95 (bench arithmetic)", m, name));
        check(f && gap <= TOL, $sformatf("M = %0d, %s: found, within 2^-14 of the exact root", m, name));
        check(b[1:0] == 2'b10, $sformatf("M = %0d, %s: the centre of a 2^-14 step", m, name));
        if (gap > worst[which]) worst[which] = gap;
        n_case[which] = n_case[which] + 1;
        if (clocks < clk_min) clk_min = clocks;
        if (clocks > clk_max) clk_max = clocks;
    endtask

    task automatic judge_none(input integer which, input string name, input logic [119:0] sv);
        bit          f;
        logic [17:0] b;
        integer      clocks, m;
        m = (which == 0) ? 1 : (which == 1) ? 8 : 64;
        case (which)
            0: m1.search(sv, f, b, clocks);
            1: m8.search(sv, f, b, clocks);
            default: m64.search(sv, f, b, clocks);
        endcase
        $display("M = %0d, %s: e(1.70) %.3f, e(1.95) %.1f, found %b, beta_est %0d, %0d clocks",
                 m, name, e_val(sv, W_LO), e_val(sv, W_HI), f, b, clocks);
        check(root_exact(sv) < 0.0 && sign_changes(sv, 1'b1) == 0,
              $sformatf("M = %0d, %s: no rising root in 1.70 .. 1.95 (bench arithmetic)", m, name));
        check(!f && b == 18'd0 && clocks < 1000,
              $sformatf("M = %0d, %s: the search ends with found = 0 and beta_est = 0", m, name));
    endtask

    // a rising root inside the window, or none
    task automatic judge_any(input integer which, input string name, input logic [119:0] sv);
        if (sign_changes(sv, 1'b1) == 0) judge_none(which, name, sv);
        else                 judge(which, name, sv);
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    localparam int NG = 14;
    real gains [0:NG-1] = '{1.7003, 1.705, 1.72, 1.74, 1.75, 1.78, 1.81, 1.8333, 1.85, 1.86, 1.89, 1.92,
                            1.945, 1.9497};
    real offs  [0:2]    = '{0.0, 0.05, -0.08};

    logic [119:0] paper, r1, widest, low, swapped, pair, edge_lo, edge_hi;
    integer       m;

    initial begin
        paper   = s_of_codes(15'b100010000000000, 15'b011100000000000);
        r1      = s_of_codes(15'b100010100110001, 15'b011101101100011);
        swapped = s_of_codes(15'b011100000000000, 15'b100010000000000);
        // S_1 = +1 and the largest e(2.0) of any S in {-1, 0, 1} with a root in the window, found by
        // listing all 3^14; its root lies 7e-5 above the window's lower end
        widest  = {8'(-1), 8'(0), 8'(0), 8'(-1), 8'(-1), 8'(0), 8'(-1), 8'(-1), 8'(-1), 8'(0), 8'(-1),
                   8'(-1), 8'(0), 8'(-1), 8'(1)};
        // the largest e(2.0) with a root in 1.5 .. 2.0: its root 1.500278 lies outside the window
        low     = {8'(0), 8'(-1), 8'(-1), 8'(-1), 8'(-1), 8'(0), 8'(-1), 8'(-1), 8'(-1), 8'(-1), 8'(-1),
                   8'(0), 8'(-1), 8'(0), 8'(1)};
        // roots in the lowest and the highest 2^-14 step, found by listing: the last halving lands on
        // the lower end, and the upper end, which no halving moved, is evaluated after the halvings
        edge_lo = {8'(1), 8'(-1), 8'(0), 8'(1), 8'(1), 8'(1), 8'(-1), 8'(1), 8'(1), 8'(1), 8'(0),
                   8'(-1), 8'(-1), 8'(-1), 8'(1)};
        edge_hi = {8'(1), 8'(1), 8'(1), 8'(1), 8'(0), 8'(0), 8'(1), 8'(1), 8'(0), 8'(-1), 8'(-1),
                   8'(-1), 8'(-1), 8'(-1), 8'(1)};
        for (int w = 0; w < 3; w++) begin
            worst[w]  = 0.0;
            n_case[w] = 0;
        end

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        for (int w = 0; w < 3; w++) begin
            m = (w == 0) ? 1 : (w == 1) ? 8 : 64;

            // one pair, M times
            judge(w, "paper's pair", scaled(paper, m));
            judge(w, "R1 pair", scaled(r1, m));
            judge(w, "widest e(2.0), S_1 = +M", scaled(widest, m));
            judge(w, "root in the lowest step", scaled(edge_lo, m));
            judge(w, "root in the highest step", scaled(edge_hi, m));
            for (int g = 0; g < NG; g++)
                for (int o = 0; o < 3; o++) begin
                    pair = s_of_codes(stage_code(gains[g], 1'b1, offs[o]), stage_code(gains[g], 1'b0, offs[o]));
                    judge_any(w, $sformatf("stage %.4f, offset %+.3f", gains[g], offs[o]), scaled(pair, m));
                end

            // M different pairs
            if (m > 1)
                for (int g = 0; g < NG; g += 2)
                    judge_any(w, $sformatf("stage %.4f, %0d pairs", gains[g], m), spread(gains[g], m));

            // no bracket in the window
            judge_none(w, "root 1.500278", scaled(low, m));
            judge_none(w, "swapped pair", scaled(swapped, m));
            judge_none(w, "no codes", '0);
        end

        $display("worst distance from the exact root: M = 1 %.2e over %0d cases, M = 8 %.2e over %0d, M = 64 %.2e over %0d (2^-14 = %.2e)",
                 worst[0], n_case[0], worst[1], n_case[1], worst[2], n_case[2], TOL);
        $display("search clocks: %0d to %0d", clk_min, clk_max);
        check(n_case[0] >= 30 && n_case[1] >= 30 && n_case[2] >= 30, "at least 30 cases with a root at each M");
        check(clk_min == 170 && clk_max == 184,
              "170 clocks a search (12 halvings of 14 clocks, start and centre), 184 with a window end");
        finish_bench("tb_est_exact");
    end
endmodule
