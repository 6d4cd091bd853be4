// ----------------------------------------------------------------------
// selra_est.sv    Radix estimation engine
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_est #(
    parameter int SW = 2                    // width of each signed S_n
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,        // search on s, held while busy
    input  logic [15*SW-1:0]  s,            // S_n in s[n*SW-1 -: SW]
    input  logic              wstart,       // derive the weights of wbeta
    input  logic [16:0]       wbeta,        // beta * 2^16, 1.5 to 2.0
    output logic              busy,
    output logic              done,
    output logic              found,
    output logic [17:0]       beta_est,     // beta * 2^16, 0 when not found
    output logic              w_vld,
    output logic [3:0]        w_idx,
    output logic [16:0]       w_val,        // round(w_n * 2^17)
    output logic              w_done
);

    // ------------------------------------------------------------------
    // Words
    // ------------------------------------------------------------------

    // e saturates at 2^SW: above 2^(SW-1) / (beta - 1) its sign no longer changes. A weight needs
    // 22 fraction bits and takes the whole word.
    localparam int XW = (SW + 17 > 22) ? SW + 17 : 22;      // e and w
    localparam int F  = XW - SW - 1;                        // fraction bits of e
    localparam int YW = XW + 2;
    localparam int PW = XW + 14;

    localparam logic signed [XW-1:0] E_MAX = {1'b0, {(XW-1){1'b1}}};

    // search grid d = 2^14 (2 - beta), its ends rounded into 1.70 .. 1.95: 4915 at 1.700012 and 820
    // at 1.949951, 12 halvings apart
    localparam logic [12:0] D_LO = 13'd4915;
    localparam logic [12:0] D_HI = 13'd820;

    localparam logic [2:0] E_IDLE = 3'd0, E_SRCH = 3'd1, E_PICK = 3'd2,
                           E_DIV  = 3'd3, E_WINIT = 3'd4, E_WGT = 3'd5;
    localparam logic [1:0] P_BIS = 2'd0, P_LO = 2'd1, P_HI = 2'd2;

    logic [2:0]  st;
    logic [1:0]  ph;
    logic [3:0]  n;                         // Horner term, weight index
    logic [4:0]  pass;                      // halving, division step
    logic        half;                      // second product of a weight step
    logic        lo_set, hi_set;            // end moved by a halving

    logic [12:0]          d_lo, d_hi;       // bracket ends
    logic signed [XW-1:0] e_q;              // e, then w_n
    logic signed [XW-1:0] e_aux;            // division remainder, then a weight's low product
    logic [23:0]          rho;              // (beta - 1) / beta * 2^25

    // ------------------------------------------------------------------
    // Multiply-add, one a clock
    // ------------------------------------------------------------------

    // y = a - round(x d / 2^14) + c, saturated
    //   search: x = e, a = 2e, c = S_n 2^F, d = 2^14 (2 - beta): y = e beta + S_n
    //   weight: w r = w - w rho over two clocks, rho's low 12 bits first
    logic [12:0]          d_mid, d;
    logic [SW-1:0]        s_n;
    logic signed [YW-1:0] a, c;
    logic signed [PW-1:0] m;
    logic signed [YW-1:0] y_raw;
    logic signed [XW-1:0] y;

    assign d_mid = 13'(({1'b0, d_lo} + {1'b0, d_hi} + 14'd1) >> 1);

    always_comb begin
        s_n = '0;
        for (int i = 1; i <= 15; i++) if (n == 4'(i)) s_n = s[i*SW-1 -: SW];
    end

    assign d = (st == E_WGT) ? (half ? {rho[23:12], 1'b0} : {rho[11:0], 1'b0}) :
               (ph == P_LO)  ? D_LO :
               (ph == P_HI)  ? D_HI : d_mid;
    assign a = (st != E_WGT) ? YW'(e_q) <<< 1 :
               half          ? YW'(e_q) : '0;
    assign c = (st != E_WGT) ? YW'($signed(s_n)) <<< F :
               half          ? YW'((e_aux + $signed(XW'(2048))) >>> 12) : '0;

    assign m     = e_q * $signed({1'b0, d});
    assign y_raw = a - YW'(m >>> 14) - $signed(YW'({1'b0, m[13]})) + c;   // m[13] rounds
    assign y     = (y_raw > YW'(E_MAX))  ? E_MAX :
                   (y_raw < -YW'(E_MAX)) ? -E_MAX : XW'(y_raw);

    // ------------------------------------------------------------------
    // Division and weight word
    // ------------------------------------------------------------------

    logic [17:0] rem2;
    logic        q_bit;
    assign rem2  = {e_aux[16:0], 1'b0};
    assign q_bit = (rem2 >= {1'b0, wbeta});

    assign w_val = 17'(e_q[XW-1 -: 17] + e_q[XW-18]);

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    logic up, lo_set_n, hi_set_n;
    assign up       = (y > 0);
    assign lo_set_n = lo_set || !up;
    assign hi_set_n = hi_set || up;

    assign busy = (st != E_IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st     <= E_IDLE;
            ph     <= P_BIS;
            n      <= 4'd2;
            pass   <= '0;
            half   <= 1'b0;
            lo_set <= 1'b0;
            hi_set <= 1'b0;
            done   <= 1'b0;
            found  <= 1'b0;
            w_vld  <= 1'b0;
            w_idx  <= '0;
            w_done <= 1'b0;
        end else begin
            done   <= 1'b0;
            w_vld  <= 1'b0;
            w_done <= 1'b0;
            case (st)
                E_IDLE: begin
                    ph     <= P_BIS;
                    pass   <= '0;
                    n      <= 4'd2;
                    lo_set <= 1'b0;
                    hi_set <= 1'b0;
                    if (start)       st <= E_SRCH;
                    else if (wstart) st <= E_DIV;
                end

                // Horner, e <- e beta + S_n from e = S_1, 14 clocks an evaluation
                E_SRCH: begin
                    n <= n + 4'd1;
                    if (n == 4'd15) begin
                        n <= 4'd2;
                        case (ph)
                            P_BIS: begin
                                lo_set <= lo_set_n;
                                hi_set <= hi_set_n;
                                pass   <= pass + 5'd1;
                                // an end that no halving moved is evaluated last
                                if (pass == 5'd11) begin
                                    if (!lo_set_n)      ph <= P_LO;
                                    else if (!hi_set_n) ph <= P_HI;
                                    else                st <= E_PICK;
                                end
                            end
                            P_LO: begin
                                if (y < 0) st <= E_PICK;
                                else begin
                                    st    <= E_IDLE;
                                    done  <= 1'b1;
                                    found <= 1'b0;
                                end
                            end
                            default: begin
                                if (up) st <= E_PICK;
                                else begin
                                    st    <= E_IDLE;
                                    done  <= 1'b1;
                                    found <= 1'b0;
                                end
                            end
                        endcase
                    end
                end

                E_PICK: begin
                    st    <= E_IDLE;
                    done  <= 1'b1;
                    found <= 1'b1;
                end

                // rho = (beta - 1) / beta, bits 2^-2 .. 2^-25
                E_DIV: begin
                    pass <= pass + 5'd1;
                    if (pass == 5'd23) st <= E_WINIT;
                end

                E_WINIT: begin
                    n    <= 4'd1;
                    half <= 1'b0;
                    st   <= E_WGT;
                end

                // w_1 = rho, w_(n+1) = w_n - w_n rho
                E_WGT: begin
                    half <= !half;
                    if (!half) begin
                        w_vld <= 1'b1;
                        w_idx <= n;
                        if (n == 4'd15) begin
                            st     <= E_IDLE;
                            w_done <= 1'b1;
                        end
                    end else begin
                        n <= n + 4'd1;
                    end
                end

                default: st <= E_IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Data registers, each written before it is read
    // ------------------------------------------------------------------

    always_ff @(posedge clk) begin
        case (st)
            E_IDLE: begin
                d_lo  <= D_LO;
                d_hi  <= D_HI;
                e_q   <= XW'($signed(s[SW-1:0])) <<< F;
                e_aux <= XW'({wbeta[15:0], 1'b0});         // 2 (beta - 1): the first quotient bit is 0
            end

            E_SRCH: begin
                e_q <= (n == 4'd15) ? XW'($signed(s[SW-1:0])) <<< F : y;
                if (n == 4'd15 && ph == P_BIS) begin
                    if (up) d_hi <= d_mid;
                    else    d_lo <= d_mid;
                end
                if (n == 4'd15 && (ph == P_LO && !(y < 0) || ph == P_HI && !up)) beta_est <= '0;
            end

            // the centre of the last bracket, 2^-15 from either end
            E_PICK: beta_est <= 18'(18'd131074 - {3'd0, d_lo, 2'd0});

            E_DIV: begin
                e_aux <= XW'(q_bit ? 18'(rem2 - {1'b0, wbeta}) : rem2);
                rho   <= {rho[22:0], q_bit};
            end

            E_WINIT: e_q <= XW'(rho >> (25 - XW));

            E_WGT: begin
                if (!half) e_aux <= y;
                else       e_q   <= y;
            end

            default: ;
        endcase
    end

endmodule
