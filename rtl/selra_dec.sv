// selra_dec: decoder of the Selra converter.
//
// The input is Vin / Vref = (beta - 1) sum_n D_n beta^-n, D_n = +-1, n = 1..15 ("Experimental
// Implementation of Non-binary Cyclic ADCs with Radix Value Estimation Algorithm", section 2, eq. 7,
// with the bits mapped to +-1). The 12-bit value is 2048 + 2048 * Vin / Vref, accumulated as
// +-W_n while the decisions arrive, W_n = round(2^17 w_n): 6 guard bits below the 12-bit LSB.
//
//   value = round(acc / 64) clipped to 0..4095, acc = 2^17 + sum_n D_n W_n
//   code  = round(value / 4), saturated at 1023 (value 4094 and 4095 give 1023, never 0)
//   ovr   = the value was clipped, or all 15 decisions are equal. The decoded sum never passes
//           +-(1 - beta^-15), so at -full scale nothing clips: the all-equal rule flags overload at
//           both ends.
//
// Weights are loaded one at a time (w_vld, w_idx 1..15, w_val) from the estimation engine.
// A decision D_idx arrives with d_vld; idx 1 starts a conversion, idx 15 ends it. When pub is high
// with the last decision, value/code/ovr are updated and valid pulses for one clock; without pub
// (a conversion of the estimation) the outputs keep their values. fin_* show the result that the
// last decision would give; they are read by the whole-converter bench.

`timescale 1ns / 1ps

module selra_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        w_vld,
    input  logic [3:0]  w_idx,
    input  logic [16:0] w_val,
    input  logic        d_vld,
    input  logic [3:0]  d_idx,
    input  logic        d,          // 1: D = +1 (residue positive), 0: D = -1
    input  logic        pub,        // with d_idx = 15: publish the result
    output logic [11:0] value,
    output logic [9:0]  code,
    output logic        ovr,
    output logic        valid,
    output logic [11:0] fin_value,
    output logic [9:0]  fin_code,
    output logic        fin_ovr
);

    localparam int AW = 20;                               // holds -2^17 - 8 .. 2^18 + 8

    logic [15:0][16:0]    wr;                             // wr[n] = W_n, wr[0] unused
    logic signed [AW-1:0] acc;
    logic                 d_first;                        // D_1
    logic                 all_eq;                         // D_1 .. D_(idx-1) all equal

    logic signed [AW-1:0] wsel, base, acc_n;
    assign wsel  = $signed({{(AW-17){1'b0}}, wr[d_idx]});
    assign base  = (d_idx == 4'd1) ? $signed(AW'(1) <<< 17) : acc;
    assign acc_n = d ? base + wsel : base - wsel;

    logic                 eq_n;
    assign eq_n = (d_idx == 4'd1) ? 1'b1 : (all_eq && (d == d_first));

    // Final rounding, clipping and the 10-bit code.
    logic signed [AW-1:0] vr;
    logic                 clip_lo, clip_hi;
    logic [12:0]          cr;
    assign vr      = (acc_n + $signed(AW'(32))) >>> 6;
    assign clip_lo = (vr < 0);
    assign clip_hi = (vr > $signed(AW'(4095)));
    assign fin_value = clip_lo ? 12'd0 : clip_hi ? 12'd4095 : vr[11:0];
    assign cr        = ({1'b0, fin_value} + 13'd2) >> 2;
    assign fin_code  = (cr > 13'd1023) ? 10'd1023 : cr[9:0];
    assign fin_ovr   = clip_lo | clip_hi | eq_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wr      <= '0;
            acc     <= '0;
            d_first <= 1'b0;
            all_eq  <= 1'b0;
            value   <= '0;
            code    <= '0;
            ovr     <= 1'b0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (w_vld && w_idx != 4'd0) wr[w_idx] <= w_val;
            if (d_vld) begin
                acc    <= acc_n;
                all_eq <= eq_n;
                if (d_idx == 4'd1) d_first <= d;
                if (d_idx == 4'd15 && pub) begin
                    value <= fin_value;
                    code  <= fin_code;
                    ovr   <= fin_ovr;
                    valid <= 1'b1;
                end
            end
        end
    end

endmodule
