// ----------------------------------------------------------------------
// selra_ctrl.sv    Sequencer, radix estimation and decoder
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_ctrl #(
    // Twice the worst bias and CMFB settling of bias_startup (2.75 us at ss_hot), rounded up
    parameter int          WAIT_CYCLES   = 24,
    parameter int          RESUME_CYCLES = 4,           // after each stop, at least 1
    parameter int          WARM          = 1,           // forced conversions before the pairs
    parameter int          M             = 8,           // forced pairs, 1 .. 64
    parameter int          N_EST         = 5,           // estimations before cal_err
    parameter logic [16:0] BETA_DEF      = 17'd120149,  // 11/6
    parameter bit          CAL_AT_RESET  = 1'b1         // 0: BETA_DEF's weights at start-up
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic        conv,
    input  logic        q,
    // rising-edge group
    output logic        run1,
    output logic        samp1,
    output logic        step1,
    output logic        cal1,
    // falling-edge group
    output logic        run2,
    output logic        step2,
    output logic        rst2,
    output logic        d2,
    output logic [11:0] value,
    output logic [9:0]  code,
    output logic        ovr,
    output logic        valid,
    output logic [16:0] beta,
    output logic        ready,
    output logic        cal_err,
    output logic        busy
);

    // ------------------------------------------------------------------
    // Widths and constants
    // ------------------------------------------------------------------

    // S_n spans -M .. +M
    localparam int SW  = $clog2(M + 1) + 1;
    localparam int PCW = (M > 1) ? $clog2(M) : 1;
    localparam int WCW = (WARM > 0) ? $clog2(WARM + 1) : 1;
    localparam int ECW = $clog2(N_EST + 1);
    localparam int CW  = $clog2(((WAIT_CYCLES > RESUME_CYCLES) ? WAIT_CYCLES : RESUME_CYCLES) + 1);

    localparam logic [17:0] B_MIN = 18'd111412;         // ceil(1.70 * 2^16)
    localparam logic [17:0] B_MAX = 18'd127795;         // floor(1.95 * 2^16)
    localparam logic [17:0] B_TOL = 18'd64;             // 2^-10

    localparam logic [2:0] S_WAIT = 3'd0,               // phases run, MDAC in reset
                           S_CONV = 3'd1,               // cycles 0 .. 15
                           S_SRCH = 3'd2,               // search, phases stopped
                           S_WGT  = 3'd3;               // weights, phases stopped

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    logic [2:0]       st;
    logic [3:0]       cyc;
    logic [CW-1:0]    cnt;          // S_WAIT cycles left
    logic             w_est;        // S_WAIT leads to a repeated estimation
    logic             cal_pend;
    logic [WCW-1:0]   wleft;        // WARM conversions left, this one included
    logic [PCW-1:0]   pair;
    logic [ECW-1:0]   est_n;
    logic             prev_ok;
    logic [17:0]      prev_beta;
    logic [15*SW-1:0] s_acc;        // S_n in s_acc[n*SW-1 -: SW]
    logic [13:0]      dsh;          // D_1 .. D_14, D_1 first in
    logic             new_err;
    logic [16:0]      new_beta;
    logic             est_go, wgt_go;
    logic             calm;         // cal mode
    logic             fval;         // forced D_1: 1 in conversion A, 0 in B

    // ------------------------------------------------------------------
    // Decisions and S_n
    // ------------------------------------------------------------------

    // D_k is d2 of cycle k, the level that the DAC used
    logic        d_vld, forced, conv_end, warm;
    logic [14:0] conv_bits;         // D_1 .. D_15, MSB first, with conv_end
    assign d_vld     = (st == S_CONV) && (cyc != 4'd0);
    assign forced    = (st == S_CONV) && calm && (cyc == 4'd1);
    assign conv_end  = (st == S_CONV) && (cyc == 4'd15);
    assign conv_bits = {dsh, d2};
    assign warm      = (wleft != '0);

    // WARM conversions alternate and end with a B, so that every A follows a B as in the pairs
    localparam logic FVAL_FIRST = (WARM % 2 == 0);
    logic [WCW-1:0] wleft_dec;
    logic           fval_warm;
    assign wleft_dec = wleft - 1'b1;
    assign fval_warm = !wleft_dec[0];

    // A adds its bits, B subtracts them. s_acc turns by one S_n at each decision of a pair, so that
    // it is in order again after the fifteenth and one adder serves all fifteen.
    logic          s_turn;
    logic [SW-1:0] s_head;
    assign s_turn = d_vld && calm && !warm;
    assign s_head = fval ? s_acc[SW-1:0] + SW'(d2) : s_acc[SW-1:0] - SW'(d2);

    // ------------------------------------------------------------------
    // Engine and decoder
    // ------------------------------------------------------------------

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
        .d         (d2),
        .pub       (!calm),
        .value     (value),
        .code      (code),
        .ovr       (ovr),
        .valid     (valid),
        .fin_value (fin_value),
        .fin_code  (fin_code),
        .fin_ovr   (fin_ovr)
    );

    // ------------------------------------------------------------------
    // Acceptance
    // ------------------------------------------------------------------

    logic               est_ok, est_agree;
    logic signed [18:0] est_dev;
    logic        [18:0] est_sum;
    assign est_ok    = est_found && (est_beta >= B_MIN) && (est_beta <= B_MAX);
    assign est_dev   = $signed({1'b0, est_beta}) - $signed({1'b0, prev_beta});
    assign est_agree = est_ok && prev_ok && (est_dev <= $signed({1'b0, B_TOL})) &&
                       (est_dev >= -$signed({1'b0, B_TOL}));

    // mean, half a step rounded up
    assign est_sum   = {1'b0, est_beta} + {1'b0, prev_beta} + 19'd1;

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    logic cal_req;
    assign cal_req = cal_pend || cal;

    // The two stops of the phases, from registers alone: the falling edge that lowers run2 and the
    // rising edge that lowers run1 then take the same decision.
    logic last_pair, def_wgt, halt;
    assign last_pair = (st == S_CONV) && (cyc == 4'd15) && calm && !warm && !fval &&
                       (pair == PCW'(M - 1));
    assign def_wgt   = (st == S_WAIT) && (cnt == '0) && !w_est && !ready && !CAL_AT_RESET;
    assign halt      = last_pair || def_wgt;

    logic [2:0]     n_st;
    logic [3:0]     n_cyc;
    logic           n_calm, n_fval;
    logic [CW-1:0]  n_cnt;
    logic           n_w_est;
    logic [WCW-1:0] n_wleft;
    logic           seq_start;      // a new estimation sequence
    logic           est_start;      // its first conversion, or a repeat's
    logic           est_again;
    logic           est_fin;
    logic           def_fin;        // weights of BETA_DEF without an estimation

    always_comb begin
        n_st      = st;
        n_cyc     = cyc;
        n_calm    = calm;
        n_fval    = fval;
        n_cnt     = cnt;
        n_w_est   = w_est;
        n_wleft   = wleft;
        seq_start = 1'b0;
        est_start = 1'b0;
        est_again = 1'b0;
        est_fin   = 1'b0;
        def_fin   = 1'b0;
        case (st)
            // Without CAL_AT_RESET, BETA_DEF's weights load first and a cal request waits in cal_pend
            // until they are in place: the stop must not hang on an input that may change between
            // the falling edge and the rising edge.
            S_WAIT: begin
                if (cnt != '0) begin
                    n_cnt = cnt - 1'b1;
                end else if (w_est) begin
                    est_start = 1'b1;
                end else if (def_wgt) begin
                    def_fin = 1'b1;
                    n_st    = S_WGT;
                end else if (cal_req || !ready) begin
                    seq_start = 1'b1;
                    est_start = 1'b1;
                end else if (conv) begin
                    n_st   = S_CONV;
                    n_cyc  = 4'd0;
                    n_calm = 1'b0;
                    n_fval = 1'b0;
                end
            end

            S_CONV: begin
                n_cyc = cyc + 4'd1;
                if (last_pair) begin
                    n_st   = S_SRCH;
                    n_calm = 1'b0;
                    n_fval = 1'b0;
                end else if (cyc == 4'd15) begin
                    if (calm) begin
                        if (warm) begin
                            n_wleft = wleft_dec;
                            n_fval  = fval_warm;
                        end else begin
                            n_fval = !fval;
                        end
                    end else if (cal_req) begin
                        seq_start = 1'b1;
                        est_start = 1'b1;
                    end else if (!conv) begin
                        n_st    = S_WAIT;
                        n_cnt   = '0;
                        n_w_est = 1'b0;
                    end
                end
            end

            S_SRCH: begin
                if (est_done) begin
                    if (est_agree || est_n == ECW'(N_EST)) begin
                        est_fin = 1'b1;
                        n_st    = S_WGT;
                    end else begin
                        est_again = 1'b1;
                        n_st      = S_WAIT;
                        n_cnt     = CW'(RESUME_CYCLES - 1);
                        n_w_est   = 1'b1;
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

        // first conversion of an estimation: WARM, then the pairs
        if (est_start) begin
            n_st    = S_CONV;
            n_cyc   = 4'd0;
            n_calm  = 1'b1;
            n_w_est = 1'b0;
            n_wleft = WCW'(WARM);
            n_fval  = FVAL_FIRST;
        end
    end

    // ------------------------------------------------------------------
    // Falling-edge controls
    // ------------------------------------------------------------------

    // Each holds from this falling edge to the next one, across this cycle's phi2. run2 falls one
    // half cycle before run1 at a stop, while phi1 still blocks phi2, and rises one half cycle
    // after it at a resume. rst_n lowers run1 and run2 together at once: a phase under way ends
    // early and none starts.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run2  <= 1'b0;
            step2 <= 1'b0;
            rst2  <= 1'b1;
            d2    <= 1'b0;
        end else begin
            run2  <= run1 && !halt;
            step2 <= (st == S_CONV) && (cyc != 4'd0) && (cyc != 4'd15);
            rst2  <= !((st == S_CONV) && (cyc != 4'd15));
            d2    <= forced ? fval : q;
        end
    end

    // ------------------------------------------------------------------
    // Rising-edge registers
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st        <= S_WAIT;
            cyc       <= 4'd0;
            cnt       <= CW'(WAIT_CYCLES);
            w_est     <= 1'b0;
            cal_pend  <= 1'b0;
            wleft     <= '0;
            pair      <= '0;
            est_n     <= '0;
            prev_ok   <= 1'b0;
            s_acc     <= '0;
            dsh       <= '0;
            new_err   <= 1'b0;
            est_go    <= 1'b0;
            wgt_go    <= 1'b0;
            run1      <= 1'b0;
            samp1     <= 1'b0;
            step1     <= 1'b0;
            cal1      <= 1'b0;
            calm      <= 1'b0;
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
            wleft <= n_wleft;

            // controls of the cycle that this edge starts, across its phi1
            run1  <= (n_st == S_WAIT) || (n_st == S_CONV);
            samp1 <= (n_st == S_CONV) && (n_cyc == 4'd0);
            step1 <= (n_st == S_CONV) && (n_cyc != 4'd0) && (n_cyc != 4'd15);
            cal1  <= n_calm;

            // requests made while busy are served by the estimation under way
            if (seq_start)         cal_pend <= 1'b0;
            else if (cal && !busy) cal_pend <= 1'b1;

            if (d_vld && cyc != 4'd15) dsh <= {dsh[12:0], d2};

            // estimation sequence
            est_go <= 1'b0;
            wgt_go <= 1'b0;
            if (seq_start) begin
                busy    <= 1'b1;
                ready   <= 1'b0;
                est_n   <= '0;
                prev_ok <= 1'b0;
                pair    <= '0;
                s_acc   <= '0;
            end

            // WARM codes dropped
            if (s_turn) s_acc <= {s_head, s_acc[15*SW-1:SW]};
            if (conv_end && calm && !warm && !fval) pair <= pair + 1'b1;

            if (n_st == S_SRCH && st != S_SRCH) begin
                est_go <= 1'b1;
                est_n  <= est_n + 1'b1;
            end

            if (est_again) begin
                prev_ok   <= est_ok;
                pair      <= '0;
                s_acc     <= '0;
            end

            if (est_fin) begin
                wgt_go  <= 1'b1;
                new_err <= !est_agree;
            end

            if (def_fin) begin
                wgt_go  <= 1'b1;
                new_err <= 1'b0;
            end

            if (st == S_WGT && w_done) begin
                beta    <= new_beta;
                cal_err <= new_err;
                ready   <= 1'b1;
                busy    <= 1'b0;
            end
        end
    end

    // estimates, written before they are read
    always_ff @(posedge clk) begin
        if (est_again) prev_beta <= est_beta;
        if (est_fin)   new_beta  <= est_agree ? est_sum[17:1] : BETA_DEF;
        if (def_fin)   new_beta  <= BETA_DEF;
    end

endmodule
