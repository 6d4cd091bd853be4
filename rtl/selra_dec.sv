// ----------------------------------------------------------------------
// selra_dec.sv    Decoder of the decisions into value and code
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_dec (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        w_vld,
    input  logic [3:0]  w_idx,      // 1 .. 15
    input  logic [16:0] w_val,      // W_n = round(2^17 w_n)
    input  logic        d_vld,
    input  logic [3:0]  d_idx,      // 1 starts a conversion, 15 ends it
    input  logic        d,          // 1: D = +1
    input  logic        pub,        // with d_idx 15: publish
    output logic [11:0] value,
    output logic [9:0]  code,
    output logic        ovr,
    output logic        valid,
    output logic [11:0] fin_value,  // what the last decision would publish
    output logic [9:0]  fin_code,
    output logic        fin_ovr
);

    localparam int AW = 20;                               // -2^17 - 8 .. 2^18 + 8

    // ------------------------------------------------------------------
    // Weights
    // ------------------------------------------------------------------

    // No reset on the weights: until the last of the first set is in, they read as zero, as a reset
    // would leave them, so that a cal conversion before it decodes to a defined value.
    logic [15:1][16:0] wr;
    logic              w_in;

    always_ff @(posedge clk) if (w_vld && w_idx != 4'd0) wr[w_idx] <= w_val;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                          w_in <= 1'b0;
        else if (w_vld && w_idx == 4'd15)    w_in <= 1'b1;
    end

    // ------------------------------------------------------------------
    // Accumulation, 2^17 + sum D_n W_n
    // ------------------------------------------------------------------

    logic signed [AW-1:0] acc;
    logic                 d_first;                        // D_1
    logic                 all_eq;                         // D_1 .. D_(idx-1) equal

    logic signed [AW-1:0] wsel, base, acc_n;
    assign wsel  = $signed({{(AW-17){1'b0}}, w_in ? wr[d_idx] : 17'd0});
    assign base  = (d_idx == 4'd1) ? $signed(AW'(1) <<< 17) : acc;
    assign acc_n = d ? base + wsel : base - wsel;

    logic eq_n;
    assign eq_n = (d_idx == 4'd1) ? 1'b1 : (all_eq && (d == d_first));

    // ------------------------------------------------------------------
    // Rounding, clipping, code
    // ------------------------------------------------------------------

    // value = round(acc / 64) clipped to 0 .. 4095; code = round(value / 4), 4094 and 4095 giving 1023.
    // The decoded sum never passes +-(1 - beta^-15), so nothing clips at -full scale: overload is
    // flagged by 15 equal decisions as well as by clipping.
    logic signed [AW-1:0] vr;
    logic                 clip_lo, clip_hi;
    logic [12:0]          cr;
    assign vr        = (acc_n + $signed(AW'(32))) >>> 6;
    assign clip_lo   = (vr < 0);
    assign clip_hi   = (vr > $signed(AW'(4095)));
    assign fin_value = clip_lo ? 12'd0 : clip_hi ? 12'd4095 : vr[11:0];
    assign cr        = ({1'b0, fin_value} + 13'd2) >> 2;
    assign fin_code  = (cr > 13'd1023) ? 10'd1023 : cr[9:0];
    assign fin_ovr   = clip_lo | clip_hi | eq_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc     <= '0;
            d_first <= 1'b0;
            all_eq  <= 1'b0;
            value   <= '0;
            code    <= '0;
            ovr     <= 1'b0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;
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
