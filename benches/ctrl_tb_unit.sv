// ----------------------------------------------------------------------
// ctrl_tb_unit.sv    One controller, its model front end, monitors
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb_unit #(
    parameter int M             = 8,
    parameter int WARM          = 1,
    parameter int N_EST         = 5,
    parameter int WAIT_CYCLES   = 24,
    parameter int RESUME_CYCLES = 4,
    parameter bit CAL_AT_RESET  = 1'b1
) (
    input logic clk,
    input logic rst_n,
    input logic cal,
    input logic conv
);

    // ------------------------------------------------------------------
    // Controller and front end
    // ------------------------------------------------------------------

    wire        run1, samp1, step1, cal1, run2, step2, rst2, d2, q_fe;
    wire        ovr, valid, ready, cal_err, busy;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    // comparator output: the front end's, or held at 0 or 1
    logic stuck     = 1'b0;
    logic stuck_val = 1'b0;
    wire  q         = stuck ? stuck_val : q_fe;

    real vin = 0.0;

    selra_ctrl #(
        .WAIT_CYCLES   (WAIT_CYCLES),
        .RESUME_CYCLES (RESUME_CYCLES),
        .WARM          (WARM),
        .M             (M),
        .N_EST         (N_EST),
        .CAL_AT_RESET  (CAL_AT_RESET)
    ) c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(conv), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2),
        .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));

    selra_afe a (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .q(q_fe));

    wire [51:0] outs = {busy, cal_err, ready, beta, valid, ovr, code, value,
                        d2, rst2, step2, run2, cal1, step1, samp1, run1};

    // ------------------------------------------------------------------
    // Front end set-up
    // ------------------------------------------------------------------

    // the stage fitted to the parameter file, with the OTA's transfer and settling
    task automatic fe_fitted(input string path);
        a.read_params(path);
        a.fit_stage();
        a.set_variant(3);
    endtask

    // the same stage with beta_c moved until the line of the recorded steps (mdac_step's beta_eff)
    // has the given slope
    task automatic fe_beta_eff(input string path, input real target);
        real b;
        fe_fitted(path);
        for (int i = 0; i < 6; i++) begin
            a.line_of_steps(b);
            a.beta_c = a.beta_c + (target - b);
        end
    endtask

    task automatic fe_step_line(output real b);
        a.line_of_steps(b);
    endtask

    // slope of the line that this front end's cal-mode steps followed: the beta that the pairs saw
    task automatic fe_pair_line(output real b);
        if (a.log_n < 14) b = -1.0;
        else              a.line_of_log(b);
    endtask

    // ------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------

    function automatic integer n_unknown(input logic [51:0] v);
        integer n;
        n = 0;
        for (int i = 0; i < 52; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    // every edge after the first reset, and 1 ns after each assertion of reset
    bit     was_reset = 1'b0;
    integer unknown   = 0;
    integer n_samples = 0;
    integer n_resets  = 0;
    always @(negedge rst_n) begin
        was_reset = 1'b1;
        n_resets++;
        #1;
        unknown += n_unknown(outs);
        n_samples++;
    end
    always @(posedge clk or negedge clk) if (was_reset) begin
        #1;
        unknown += n_unknown(outs);
        n_samples++;
    end

    // ------------------------------------------------------------------
    // Retiming
    // ------------------------------------------------------------------

    // run1, samp1, step1 and cal1 change only at rising edges; run2, step2, rst2 and d2 only at falling
    // edges; reset lowers both groups at once
    realtime t_rise = -1.0, t_fall = -1.0, t_reset = -1.0;
    integer  bad_rise = 0, bad_fall = 0;
    always @(posedge clk) t_rise = $realtime;
    always @(negedge clk) t_fall = $realtime;
    always @(negedge rst_n) t_reset = $realtime;
    always @(run1 or samp1 or step1 or cal1)
        if (was_reset && $realtime != t_rise && $realtime != t_reset) bad_rise++;
    always @(run2 or step2 or rst2 or d2)
        if (was_reset && $realtime != t_fall && $realtime != t_reset) bad_fall++;

    // ------------------------------------------------------------------
    // Conversions from the ports
    // ------------------------------------------------------------------

    // k: cycle of the conversion under way, -1 outside one; bits: D_1 .. D_15 (bits[15 - n] = D_n)
    integer      k = -1;
    bit          k_cal = 1'b0;
    logic [14:0] bits;

    // input levels of the normal conversions, taken in turn at each sample
    real    level [0:63];
    integer n_level = 0, i_level = 0;

    task automatic add_level(input real v);
        level[n_level] = v;
        n_level++;
    endtask

    // published results {value code ovr} and the input each one sampled
    real    res_vin   [0:63];
    integer res_value [0:63];
    integer res_code  [0:63];
    bit     res_ovr   [0:63];
    integer n_res     = 0;
    real    pend_vin;
    bit     pend      = 1'b0;
    integer n_valid_orphan = 0;

    // estimation segments, each ended by a stop: cal conversions, S_n of the pairs, order of D_1
    localparam int NSEG = 16;
    integer      seg         = 0;
    integer      seg_conv    [0:NSEG-1];
    integer      seg_pairs   [0:NSEG-1];
    integer      seg_s       [0:NSEG-1][1:15];
    bit          seg_order   [0:NSEG-1];        // D_1 of WARM alternating to a B, then A, B per pair
    bit          seg_same    [0:NSEG-1];        // every A alike and every B alike
    logic [14:0] seg_a       [0:NSEG-1];
    logic [14:0] seg_b       [0:NSEG-1];

    task automatic seg_clear(input integer s);
        seg_conv[s]  = 0;
        seg_pairs[s] = 0;
        seg_order[s] = 1'b1;
        seg_same[s]  = 1'b1;
        for (int n = 1; n <= 15; n++) seg_s[s][n] = 0;
    endtask

    initial for (int s = 0; s < NSEG; s++) seg_clear(s);

    // a cal-mode conversion of the segment: the i-th, i from 0
    task automatic seg_add(input logic [14:0] b);
        integer i, sgn;
        bit     want_a;
        if (seg >= NSEG) return;
        i = seg_conv[seg];
        // WARM conversions alternate and end with a B (D_1 = 0); then A (D_1 = 1), B per pair
        want_a = (i < WARM) ? ((WARM - 1 - i) % 2 == 1) : ((i - WARM) % 2 == 0);
        if (b[14] !== want_a) seg_order[seg] = 1'b0;
        if (i >= WARM && i < WARM + 2 * M) begin
            sgn = want_a ? 1 : -1;
            for (int n = 1; n <= 15; n++) seg_s[seg][n] += sgn * (b[15 - n] ? 1 : 0);
            if (want_a) begin
                if (i == WARM) seg_a[seg] = b;
                else if (b !== seg_a[seg]) seg_same[seg] = 1'b0;
            end else begin
                if (i == WARM + 1) seg_b[seg] = b;
                else if (b !== seg_b[seg]) seg_same[seg] = 1'b0;
                seg_pairs[seg]++;
            end
        end
        seg_conv[seg] = i + 1;
    endtask

    // e(beta) of a segment's S_n, and its root in (1.5, 2.0) by 60 halvings (-1 without a bracket)
    function automatic real seg_e(input integer s, input real b);
        real acc;
        acc = 0.0;
        for (int n = 1; n <= 15; n++) acc = acc * b + $itor(seg_s[s][n]);
        return acc;
    endfunction

    function automatic real seg_root(input integer s);
        real lo, hi, mid;
        lo = 1.5;
        hi = 2.0;
        if (!(seg_e(s, lo) < 0.0 && seg_e(s, hi) > 0.0)) return -1.0;
        for (int i = 0; i < 60; i++) begin
            mid = 0.5 * (lo + hi);
            if (seg_e(s, mid) > 0.0) hi = mid;
            else                     lo = mid;
        end
        return 0.5 * (lo + hi);
    endfunction

    // the segments s0 .. s1 - 1 of one estimation: shape (WARM conversions ending with a B, then M
    // pairs A, B) and S_1 = +M with every pair alike
    task automatic judge_segs(input integer s0, input integer s1, output bit shape, output bit pairs,
                              output string text);
        shape = (s1 > s0) && (s1 <= NSEG);
        pairs = shape;
        text  = $sformatf("%0d estimations", s1 - s0);
        for (int s = s0; s < s1 && s < NSEG; s++) begin
            if (!(seg_conv[s] == WARM + 2 * M && seg_pairs[s] == M && seg_order[s])) shape = 1'b0;
            if (!(seg_s[s][1] == M && seg_same[s])) pairs = 1'b0;
            text = {text, $sformatf("; %0d conversions, %0d pairs, order %s, S_1 %0d, e(1.5) %.0f, e(2.0) %.0f",
                                    seg_conv[s], seg_pairs[s], seg_order[s] ? "right" : "wrong", seg_s[s][1],
                                    seg_e(s, 1.5), seg_e(s, 2.0))};
        end
    endtask

    // ------------------------------------------------------------------
    // Edges: results, conversions and decisions
    // ------------------------------------------------------------------

    // a stop ends the estimation segment, and so does a reset, which leaves it unjudged
    bit r1_was = 1'b0;
    always @(negedge rst_n) begin
        r1_was = 1'b0;
        k      = -1;
        pend   = 1'b0;
        if (seg < NSEG && seg_conv[seg] != 0) begin
            seg++;
            if (seg < NSEG) seg_clear(seg);
        end
    end

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            // the result published at this edge belongs to the last normal sample
            if (valid === 1'b1) begin
                if (pend && n_res < 64) begin
                    res_vin[n_res]   = pend_vin;
                    res_value[n_res] = value;
                    res_code[n_res]  = code;
                    res_ovr[n_res]   = ovr;
                    n_res++;
                end else begin
                    n_valid_orphan++;
                end
                pend = 1'b0;
            end

            // cycle of the conversion; the next input level goes in before phi1 ends
            if (run1 === 1'b1 && samp1 === 1'b1) begin
                k     = 0;
                k_cal = cal1;
                if (!cal1) begin
                    vin      = (i_level < n_level) ? level[i_level] : 0.0;
                    pend_vin = vin;
                    pend     = 1'b1;
                    i_level++;
                end
            end else if (run1 === 1'b1 && k >= 0 && k < 15) begin
                k++;
            end else begin
                k = -1;
            end

            if (r1_was && run1 !== 1'b1 && seg < NSEG) begin
                seg++;
                if (seg < NSEG) seg_clear(seg);
            end
            r1_was = (run1 === 1'b1);
        end
    end

    // D_k is d2 of cycle k, the level that the DAC used
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1 && k >= 1) begin
            bits[15 - k] = d2;
            if (k == 15 && k_cal) seg_add(bits);
        end
    end

    ctrl_tb_phases #(
        .WAIT_CYCLES   (WAIT_CYCLES),
        .RESUME_CYCLES (RESUME_CYCLES),
        .CAL_AT_RESET  (CAL_AT_RESET)
    ) ph (
        .clk(clk), .rst_n(rst_n), .run1(run1), .run2(run2), .samp1(samp1), .step1(step1), .rst2(rst2));

    // ------------------------------------------------------------------
    // Waiting
    // ------------------------------------------------------------------

    // clocks from reset release, and to the first ready after it
    integer n_clk = 0, t_ready = -1;
    always @(negedge rst_n) begin
        n_clk   = 0;
        t_ready = -1;
    end
    always @(posedge clk) if (rst_n === 1'b1) begin
        #1;
        n_clk++;
        if (t_ready < 0 && ready === 1'b1 && busy === 1'b0) t_ready = n_clk;
    end

    // rising edges until cycle kk of a normal conversion, at most limit; returns 1 when reached
    task automatic wait_cycle(input integer kk, input integer limit, output bit ok);
        integer n;
        n = 0;
        while (!(k == kk && !k_cal) && n < limit) begin
            @(posedge clk);
            #2;
            n++;
        end
        ok = (k == kk && !k_cal);
    endtask

    // rising edges until ready is high and busy low, at most limit; returns the count, or -1
    task automatic wait_ready(input integer limit, output integer n);
        n = 0;
        do begin
            @(posedge clk);
            #2;
            n++;
        end while (!(ready === 1'b1 && busy === 1'b0) && n < limit);
        if (!(ready === 1'b1 && busy === 1'b0)) n = -1;
    endtask

    // rising edges until n_res reaches count, at most limit; returns 1 when reached
    task automatic wait_results(input integer count, input integer limit, output bit ok);
        integer n;
        n = 0;
        while (n_res < count && n < limit) begin
            @(posedge clk);
            #2;
            n++;
        end
        ok = (n_res >= count);
    endtask

endmodule
