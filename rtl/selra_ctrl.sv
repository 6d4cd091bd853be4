// selra_ctrl: sequencer, radix estimation and decoder of the Selra 10-bit non-binary cyclic ADC.
//
// Clock clk (4 MHz), rising edge; asynchronous active-low reset rst_n. Every output is a register.
//
// Conversion: 16 cycles, counted 0..15. samp (cycle 0), step (cycles 1..14) and rstc (cycle 15, or the
// MDAC held in reset) give the type of the current cycle; they change at the rising edge that starts
// it, and exactly one of them is high at any time. The comparator is strobed at every rising edge and
// its latch holds q until the next one; q is sampled on the falling edge, halfway between strobes.
// Decision D_k (k = 1..15) is the q sampled at the falling edge of cycle k: D_1 decides on the
// transferred input, D_15 is sampled in cycle 15. q = 1 means the residue is positive (D = +1).
//
// Estimation (cal mode, calm = 1: the bottom plates sample vcm). Conversion A forces D_1 = +1
// (force_d1 = 1 in cycle 1, fval = 1 through the conversion), B forces D_1 = -1 (fval = 0); the forced
// value is recorded as D_1. With S_n = sum over M pairs of (bA_n - bB_n), the engine (selra_est)
// finds the root of e(beta) = sum_n S_n beta^(15-n) in 1.5..2.0 with run = 0 (analog phases stopped).
// An estimate counts only when its bracket held and 1.70 <= beta <= 1.95; beta is accepted when two
// successive estimates count and agree within 2^-12. Otherwise the estimation is repeated: the first
// one and at most four repeats (N_EST = 5 in all); then the designed beta (BETA_DEF, 1 + Cs/Cf = 11/6)
// is used and cal_err is raised. After an estimation the weights are derived once by the engine and
// loaded into the decoder (selra_dec).
// Clocks: one estimation 32 M + 88 (forced conversions, 87 of search), then RESUME_CYCLES before the
// next; weights 37. From reset release to ready with two agreeing estimates (M = 1, defaults): 307.
//
// Sequence: after reset, run = 1 with rstc held for WAIT_CYCLES (bias and CMFB settling, R5), then an
// estimation. After each period with run = 0 the phases run with rstc held for RESUME_CYCLES before the
// next conversion, so the CMFB refreshes. While ready and conv is high the converter converts
// continuously; with conv low it waits with run = 1 and rstc held. A high cal while not busy requests
// an estimation, made at the end of the current conversion (a request made while busy is served by the
// estimation under way).
//
// Status outputs:
//   busy    - an estimation is under way (from its first forced conversion to its weights loaded).
//   ready   - weights are loaded and no estimation is under way: conversions run while conv is high.
//   cal_err - the last estimation failed, and the designed beta (1.8333) is in use. ready stays high
//             after a failure: the converter still converts, decoded with the designed beta.
//   beta    - the beta in use, beta/2^16 (the designed value until the first estimation ends).
//   value/code/ovr - updated with a one-clock valid pulse at the end of each conversion outside cal
//             mode (the rising edge that ends cycle 15).

`timescale 1ns / 1ps

module selra_ctrl #(
    // Start-up wait (R5): twice the worst settling measured by bias_startup over the five corners with
    // the 10 ns supply ramp (bias current 0.82 us at ss_hot, output common mode under the CMFB 2.75 us):
    // 5.5 us, rounded up to 24 cycles of 250 ns.
    parameter int          WAIT_CYCLES   = 24,          // start-up wait, cycles of clk
    parameter int          RESUME_CYCLES = 4,           // cycles with run, rstc after run = 0 (>= 1)
    parameter int          M             = 1,           // forced pairs per estimation (1..64)
    parameter int          N_EST         = 5,           // estimations before cal_err (first + 4 repeats)
    parameter logic [16:0] BETA_DEF      = 17'd120149   // 11/6 * 2^16, the designed 1 + Cs/Cf
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic        conv,
    input  logic        q,
    output logic        run,
    output logic        samp,
    output logic        step,
    output logic        rstc,
    output logic        calm,
    output logic        force_d1,   // forces D_1 to fval ("force" is a Verilog keyword)
    output logic        fval,
    output logic [11:0] value,
    output logic [9:0]  code,
    output logic        ovr,
    output logic        valid,
    output logic [16:0] beta,
    output logic        ready,
    output logic        cal_err,
    output logic        busy
);

    localparam int SW = $clog2(M + 1) + 1;              // width of a signed S_n
    localparam int PCW = (M > 1) ? $clog2(M) : 1;       // pair counter width
    localparam int CW = 16;                             // wait counter width

    localparam logic [17:0] B_MIN = 18'd111412;         // ceil(1.70 * 2^16)
    localparam logic [17:0] B_MAX = 18'd127795;         // floor(1.95 * 2^16)
    localparam logic [17:0] B_TOL = 18'd16;             // 2^-12

    localparam logic [2:0] S_WAIT = 3'd0,               // run, rstc held (start-up, resume, idle)
                           S_CONV = 3'd1,               // a conversion, cycles 0..15
                           S_SRCH = 3'd2,               // engine searching, run = 0
                           S_WGT  = 3'd3;               // engine deriving the weights, run = 0

    // ---------------------------------------------------------------- registers
    logic [2:0]          st;
    logic [3:0]          cyc;
    logic [CW-1:0]       cnt;          // cycles left in S_WAIT before it may end
    logic                w_est;        // S_WAIT ends in an estimation's forced conversion
    logic                cal_pend;
    logic [PCW-1:0]      pair;
    logic [2:0]          est_n;        // estimations made in this sequence
    logic                prev_ok;
    logic [17:0]         prev_beta;
    logic [15*SW-1:0]    s_acc;        // S_n in s_acc[n*SW-1 -: SW]
    logic [13:0]         dsh;          // D_1 .. D_14 of this conversion, D_1 first in
    logic                new_err;
    logic [16:0]         new_beta;
    logic                est_go, wgt_go;
    logic                qn;           // q sampled at the falling edge

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) qn <= 1'b0;
        else        qn <= q;
    end

    // ---------------------------------------------------------------- decisions
    logic d_vld, d_bit, conv_end;
    logic [14:0] conv_bits;            // D_1 .. D_15, MSB first, valid with conv_end
    assign d_vld     = (st == S_CONV) && (cyc != 4'd0);
    assign d_bit     = (calm && cyc == 4'd1) ? fval : qn;
    assign conv_end  = (st == S_CONV) && (cyc == 4'd15);
    assign conv_bits = {dsh, d_bit};

    // S_n after this conversion (A adds its bits, B subtracts them).
    logic [15*SW-1:0] s_upd;
    always_comb begin
        for (int n = 1; n <= 15; n++) begin
            if (fval) s_upd[n*SW-1 -: SW] = s_acc[n*SW-1 -: SW] + SW'(conv_bits[15-n]);
            else      s_upd[n*SW-1 -: SW] = s_acc[n*SW-1 -: SW] - SW'(conv_bits[15-n]);
        end
    end

    // ---------------------------------------------------------------- engine and decoder
    logic        est_busy, est_done, est_found, w_vld, w_done;
    logic [17:0] est_beta;
    logic [3:0]  w_idx;
    logic [16:0] w_val;

    selra_est #(.SW(SW)) u_est (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (est_go),
        .s        (s_acc),
        .wstart   (wgt_go),
        .wbeta    (new_beta),
        .busy     (est_busy),
        .done     (est_done),
        .found    (est_found),
        .beta_est (est_beta),
        .w_vld    (w_vld),
        .w_idx    (w_idx),
        .w_val    (w_val),
        .w_done   (w_done)
    );

    logic [11:0] fin_value;
    logic [9:0]  fin_code;
    logic        fin_ovr;

    selra_dec u_dec (
        .clk       (clk),
        .rst_n     (rst_n),
        .w_vld     (w_vld),
        .w_idx     (w_idx),
        .w_val     (w_val),
        .d_vld     (d_vld),
        .d_idx     (cyc),
        .d         (d_bit),
        .pub       (!calm),
        .value     (value),
        .code      (code),
        .ovr       (ovr),
        .valid     (valid),
        .fin_value (fin_value),
        .fin_code  (fin_code),
        .fin_ovr   (fin_ovr)
    );

    // Acceptance of an estimate.
    logic        est_ok, est_agree;
    logic [17:0] est_diff;
    assign est_ok    = est_found && (est_beta >= B_MIN) && (est_beta <= B_MAX);
    assign est_diff  = (est_beta >= prev_beta) ? est_beta - prev_beta : prev_beta - est_beta;
    assign est_agree = est_ok && prev_ok && (est_diff <= B_TOL);

    // ---------------------------------------------------------------- sequencer
    logic cal_req;
    assign cal_req = cal_pend || cal;

    logic [2:0]    n_st;
    logic [3:0]    n_cyc;
    logic          n_calm, n_fval;
    logic [CW-1:0] n_cnt;
    logic          n_w_est;
    logic          seq_start;      // a new estimation begins with this edge
    logic          est_again;      // a repeat begins (after the resume wait)
    logic          est_fin;        // the search ended: weights to derive

    always_comb begin
        n_st      = st;
        n_cyc     = cyc;
        n_calm    = calm;
        n_fval    = fval;
        n_cnt     = cnt;
        n_w_est   = w_est;
        seq_start = 1'b0;
        est_again = 1'b0;
        est_fin   = 1'b0;
        case (st)
            S_WAIT: begin
                if (cnt != '0) begin
                    n_cnt = cnt - 1'b1;
                end else if (w_est || (!ready && !busy)) begin
                    // forced conversion A of an estimation (the first after reset, or a repeat)
                    seq_start = !busy;
                    n_st   = S_CONV;
                    n_cyc  = 4'd0;
                    n_calm = 1'b1;
                    n_fval = 1'b1;
                end else if (cal_req) begin
                    seq_start = 1'b1;
                    n_st   = S_CONV;
                    n_cyc  = 4'd0;
                    n_calm = 1'b1;
                    n_fval = 1'b1;
                end else if (conv && ready) begin
                    n_st   = S_CONV;
                    n_cyc  = 4'd0;
                    n_calm = 1'b0;
                    n_fval = 1'b0;
                end
            end
            S_CONV: begin
                n_cyc = cyc + 4'd1;
                if (cyc == 4'd15) begin
                    if (calm) begin
                        if (fval) begin
                            n_fval = 1'b0;                      // B follows A
                        end else if (pair != PCW'(M - 1)) begin
                            n_fval = 1'b1;                      // next pair (M > 1)
                        end else begin
                            n_st   = S_SRCH;                    // all pairs made: search
                            n_calm = 1'b0;
                            n_fval = 1'b0;
                        end
                    end else if (cal_req) begin
                        seq_start = 1'b1;
                        n_calm = 1'b1;
                        n_fval = 1'b1;
                    end else if (!conv) begin
                        n_st = S_WAIT;
                        n_cnt = '0;
                        n_w_est = 1'b0;
                    end
                end
            end
            S_SRCH: begin
                if (est_done) begin
                    if (est_agree || est_n == 3'(N_EST)) begin
                        est_fin = 1'b1;
                        n_st    = S_WGT;
                    end else begin
                        est_again = 1'b1;
                        n_st    = S_WAIT;
                        n_cnt   = CW'(RESUME_CYCLES - 1);
                        n_w_est = 1'b1;
                    end
                end
            end
            S_WGT: begin
                if (w_done) begin
                    n_st    = S_WAIT;
                    n_cnt   = CW'(RESUME_CYCLES - 1);
                    n_w_est = 1'b0;
                end
            end
            default: n_st = S_WAIT;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= S_WAIT;
            cyc       <= 4'd0;
            cnt       <= CW'(WAIT_CYCLES);
            w_est     <= 1'b0;
            cal_pend  <= 1'b0;
            pair      <= '0;
            est_n     <= 3'd0;
            prev_ok   <= 1'b0;
            prev_beta <= '0;
            s_acc     <= '0;
            dsh       <= '0;
            new_err   <= 1'b0;
            new_beta  <= BETA_DEF;
            est_go    <= 1'b0;
            wgt_go    <= 1'b0;
            run       <= 1'b1;
            samp      <= 1'b0;
            step      <= 1'b0;
            rstc      <= 1'b1;
            calm      <= 1'b0;
            force_d1  <= 1'b0;
            fval      <= 1'b0;
            beta      <= BETA_DEF;
            ready     <= 1'b0;
            cal_err   <= 1'b0;
            busy      <= 1'b0;
        end else begin
            st    <= n_st;
            cyc   <= n_cyc;
            cnt   <= n_cnt;
            w_est <= n_w_est;
            calm  <= n_calm;
            fval  <= n_fval;

            // outputs of the next cycle
            run   <= (n_st == S_WAIT) || (n_st == S_CONV);
            samp  <= (n_st == S_CONV) && (n_cyc == 4'd0);
            step  <= (n_st == S_CONV) && (n_cyc != 4'd0) && (n_cyc != 4'd15);
            rstc  <= !((n_st == S_CONV) && (n_cyc != 4'd15));
            force_d1 <= (n_st == S_CONV) && n_calm && (n_cyc == 4'd1);

            // requests
            if (seq_start)  cal_pend <= 1'b0;
            else if (cal && !busy) cal_pend <= 1'b1;

            // decisions of this conversion
            if (d_vld && cyc != 4'd15) dsh <= {dsh[12:0], d_bit};

            // estimation sequence
            est_go <= 1'b0;
            wgt_go <= 1'b0;
            if (seq_start) begin
                busy    <= 1'b1;
                ready   <= 1'b0;
                est_n   <= 3'd0;
                prev_ok <= 1'b0;
                pair    <= '0;
                s_acc   <= '0;
            end
            if (conv_end && calm) begin
                s_acc <= s_upd;
                if (!fval) pair <= pair + 1'b1;
            end
            if (n_st == S_SRCH && st != S_SRCH) begin
                est_go <= 1'b1;
                est_n  <= est_n + 3'd1;
            end
            if (est_again) begin
                prev_ok   <= est_ok;
                prev_beta <= est_beta;
                pair      <= '0;
                s_acc     <= '0;
            end
            if (est_fin) begin
                wgt_go   <= 1'b1;
                new_err  <= !est_agree;
                new_beta <= est_agree ? est_beta[16:0] : BETA_DEF;
            end
            if (st == S_WGT && w_done) begin
                beta    <= new_beta;
                cal_err <= new_err;
                ready   <= 1'b1;
                busy    <= 1'b0;
            end
        end
    end

endmodule
