// selra_est: radix estimation engine of the Selra converter.
//
// Search. Given S_n = sum over the forced pairs of (bA_n - bB_n), n = 1..15, conversion A having its
// first bit forced to 1 and B to 0, the error
//     e(beta) = sum_n S_n beta^(15-n)          (MSB weight beta^14)
// rises through zero at the effective radix ("Experimental Implementation of Non-binary Cyclic ADCs
// with Radix Value Estimation Algorithm", section 4, eq. 19, written here as value(A) - value(B)).
// The engine checks e(1.5) < 0 < e(2.0), then halves [1.5, 2.0] by the sign of e at the midpoint for
// 15 passes (interval 2^-16) and returns the end of the last interval whose |e| is smaller (the
// paper's "|e(beta)| nearest to 0"). A missing bracket (stuck comparator, swapped pair, no codes)
// returns found = 0 and beta_est = 0: it never converges silently to an edge.
//
// e is evaluated by Horner, e <- e*beta + S_n, n = 1..15, from e = 0: 15 multiply-adds, 3 chained in
// one clock, so one evaluation takes 5 clocks and one search 2 + 15 evaluations = 85 clocks, plus one
// clock to start and one to pick the end.
// Accumulator: sign, 22 integer bits (|e| < 64 * 2^15 for up to 64 pairs at beta = 2) and 16
// fraction bits, each product rounded to the nearest 2^-16; the rounding error of a search stays
// below 2^-18 in beta for codes of a stage between 1.7 and 1.95.
//
// Weights. Given beta (1.16), the engine derives the decoder weights
//     w_n = (beta - 1) beta^-n = (1 - r) r^(n-1),  r = 1/beta,   n = 1..15
// r comes from a 19-step restoring division (r*2^18 rounded), then one weight a clock through the
// first multiplier, each kept with 37 fraction bits and sent as round(w_n * 2^17): the 12-bit LSB
// (2^-11 of Vref) with 6 guard bits. The stream is w_vld / w_idx / w_val, ended by w_done. beta must
// lie in 1.5..2.0 (the controller passes only an accepted estimate or the designed value).
//
// The engine holds no converter state: a column of converters can share one, each converter
// keeping its own S_n and weight registers.

`timescale 1ns / 1ps

module selra_est #(
    parameter int SW = 2                    // width of each signed S_n (M pairs need |S_n| <= M)
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,        // pulse: search on s (held stable while busy)
    input  logic [15*SW-1:0]  s,            // S_n in s[n*SW-1 -: SW], two's complement
    input  logic              wstart,       // pulse: derive the weights of wbeta
    input  logic [16:0]       wbeta,        // beta * 2^16
    output logic              busy,
    output logic              done,         // pulse: search finished, found/beta_est valid
    output logic              found,        // e(1.5) < 0 < e(2.0) held
    output logic [17:0]       beta_est,     // beta * 2^16 (0 when not found)
    output logic              w_vld,        // pulse: w_val is weight number w_idx
    output logic [3:0]        w_idx,
    output logic [16:0]       w_val,        // round(w_n * 2^17)
    output logic              w_done        // pulse: the last weight was sent
);

    localparam int IB = 22;                 // integer bits of the accumulator
    localparam int FB = 16;                 // fraction bits of the accumulator and of beta
    localparam int AW = 1 + IB + FB;        // 39
    localparam int PW = AW + 19;            // product of AW signed by 18 unsigned bits

    localparam logic [17:0] B_LO = 18'd98304;    // 1.5
    localparam logic [17:0] B_HI = 18'd131072;   // 2.0

    localparam logic [2:0] E_IDLE = 3'd0, E_EVAL = 3'd1, E_PICK = 3'd2,
                           E_DIV = 3'd3, E_WINIT = 3'd4, E_WGT = 3'd5;
    localparam logic [1:0] P_LO = 2'd0, P_HI = 2'd1, P_BIS = 2'd2;

    // One multiply-add: round(e * b / 2^16) + sn * 2^16.
    function automatic logic signed [AW-1:0] mac(input logic signed [AW-1:0] e,
                                                 input logic [17:0] b,
                                                 input logic [SW-1:0] sn);
        logic signed [PW-1:0] p;
        logic signed [PW-1:0] pr;
        logic signed [AW-1:0] sx;
        p  = e * $signed({1'b0, b});
        pr = (p + $signed(PW'(32768))) >>> FB;
        sx = $signed({{(AW-SW-FB){sn[SW-1]}}, sn, {FB{1'b0}}});
        mac = $signed(pr[AW-1:0]) + sx;
    endfunction

    logic [2:0]  st;
    logic [1:0]  ph;
    logic [2:0]  k;                          // clock within an evaluation, 0..4
    logic [3:0]  pass;                       // bisection pass (also weight index, division step)
    logic [17:0] lo, hi, bm;                 // interval ends and the beta of this evaluation
    logic signed [AW-1:0] e_q, e_lo, e_hi;   // Horner state (weight in E_WGT), e at the ends
    logic [17:0] rem;                        // division remainder
    logic [18:0] quo;                        // division quotient floor(2^35 / B)
    logic [4:0]  dcnt;

    // Coefficients of this clock: S_(3k+1), S_(3k+2), S_(3k+3).
    logic [4:0]    ci;
    logic [SW-1:0] c0, c1, c2;
    assign ci = 5'd3 * {2'b00, k};
    assign c0 = s[ci*SW +: SW];
    assign c1 = s[(ci+5'd1)*SW +: SW];
    assign c2 = s[(ci+5'd2)*SW +: SW];

    // Three chained multiply-adds. In E_WGT the first one computes 4 w r (weight times bm = r*2^18).
    logic signed [AW-1:0] e0, e1, e2, e3;
    logic                 wmode;
    assign wmode = (st == E_WGT);
    assign e0 = (st == E_EVAL && k == 3'd0) ? '0 : e_q;
    assign e1 = mac(e0, bm, wmode ? '0 : c0);
    assign e2 = mac(e1, bm, c1);
    assign e3 = mac(e2, bm, c2);             // e after this clock

    // Next interval after the sign of e(bm), and its midpoint.
    logic [17:0] lo_n, hi_n;
    logic [18:0] mid_sum;
    assign lo_n    = (e3 > 0) ? lo : bm;
    assign hi_n    = (e3 > 0) ? bm : hi;
    assign mid_sum = {1'b0, lo_n} + {1'b0, hi_n};

    // Division step and the first weight.
    logic [18:0] rem2;
    logic [18:0] bq;                         // r * 2^18, rounded
    assign rem2 = {rem, 1'b0};
    assign bq   = (quo + 19'd1) >> 1;

    logic signed [AW-1:0] w_next;            // round(4 w r / 4)
    assign w_next = (e1 + $signed(AW'(2))) >>> 2;

    logic signed [AW-1:0] neg_lo;
    assign neg_lo = -e_lo;

    assign busy = (st != E_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st       <= E_IDLE;
            ph       <= P_LO;
            k        <= 3'd0;
            pass     <= 4'd0;
            lo       <= B_LO;
            hi       <= B_HI;
            bm       <= B_LO;
            e_q      <= '0;
            e_lo     <= '0;
            e_hi     <= '0;
            rem      <= '0;
            quo      <= '0;
            dcnt     <= '0;
            done     <= 1'b0;
            found    <= 1'b0;
            beta_est <= '0;
            w_vld    <= 1'b0;
            w_idx    <= 4'd0;
            w_val    <= '0;
            w_done   <= 1'b0;
        end else begin
            done   <= 1'b0;
            w_vld  <= 1'b0;
            w_done <= 1'b0;
            case (st)
                E_IDLE: begin
                    if (start) begin
                        st   <= E_EVAL;
                        ph   <= P_LO;
                        k    <= 3'd0;
                        pass <= 4'd0;
                        lo   <= B_LO;
                        hi   <= B_HI;
                        bm   <= B_LO;
                    end else if (wstart) begin
                        st   <= E_DIV;
                        rem  <= 18'd65536;       // 2^35 >> 19: the dividend bits above the quotient
                        quo  <= '0;
                        dcnt <= 5'd0;
                    end
                end

                E_EVAL: begin
                    k   <= (k == 3'd4) ? 3'd0 : k + 3'd1;
                    e_q <= e3;
                    if (k == 3'd4) begin
                        case (ph)
                            P_LO: begin
                                e_lo <= e3;
                                ph   <= P_HI;
                                bm   <= B_HI;
                            end
                            P_HI: begin
                                e_hi <= e3;
                                if (e_lo < 0 && e3 > 0) begin
                                    ph   <= P_BIS;
                                    pass <= 4'd0;
                                    bm   <= mid_sum[18:1];
                                end else begin
                                    st       <= E_IDLE;
                                    done     <= 1'b1;
                                    found    <= 1'b0;
                                    beta_est <= '0;
                                end
                            end
                            default: begin
                                lo <= lo_n;
                                hi <= hi_n;
                                if (e3 > 0) e_hi <= e3;
                                else        e_lo <= e3;
                                bm <= mid_sum[18:1];
                                if (pass == 4'd14) st <= E_PICK;
                                else               pass <= pass + 4'd1;
                            end
                        endcase
                    end
                end

                E_PICK: begin
                    st       <= E_IDLE;
                    done     <= 1'b1;
                    found    <= 1'b1;
                    beta_est <= (neg_lo <= e_hi) ? lo : hi;
                end

                E_DIV: begin
                    if (rem2 >= {2'b00, wbeta}) begin
                        rem <= 18'(rem2 - {2'b00, wbeta});
                        quo <= {quo[17:0], 1'b1};
                    end else begin
                        rem <= rem2[17:0];
                        quo <= {quo[17:0], 1'b0};
                    end
                    dcnt <= dcnt + 5'd1;
                    if (dcnt == 5'd18) st <= E_WINIT;
                end

                E_WINIT: begin
                    // w_1 = 1 - r with 37 fraction bits; bm holds r * 2^18 for the weight products.
                    bm   <= bq[17:0];
                    e_q  <= $signed(AW'(1) <<< 37) - $signed({2'b00, bq[17:0], 19'd0});
                    pass <= 4'd1;
                    st   <= E_WGT;
                end

                E_WGT: begin
                    w_vld <= 1'b1;
                    w_idx <= pass;
                    w_val <= 17'((e_q + $signed(AW'(1) <<< 19)) >>> 20);
                    e_q   <= w_next;
                    if (pass == 4'd15) begin
                        st     <= E_IDLE;
                        w_done <= 1'b1;
                    end else begin
                        pass <= pass + 4'd1;
                    end
                end

                default: st <= E_IDLE;
            endcase
        end
    end

endmodule
