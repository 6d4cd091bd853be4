// ----------------------------------------------------------------------
// tb_decision.sv    Decision d2: forced value, falling-edge q, decoded bits
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_decision;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0, cal = 1'b0, q = 1'b0;
    always #125 clk = ~clk;

    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    // WARM 1, M 1: each estimation converts B, A, B
    selra_ctrl #(.M(1), .WARM(1), .N_EST(2)) c (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(1'b1), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(value), .code(code), .ovr(ovr),
        .valid(valid), .beta(beta), .ready(ready), .cal_err(cal_err), .busy(busy));

    // ------------------------------------------------------------------
    // Cycle tracking from the rising-edge group
    // ------------------------------------------------------------------

    integer k = -1;              // cycle of the conversion under way, -1 outside one
    bit     in_cal = 0;
    integer n_since_stop = 0;    // cal conversions since the last stop of the phases
    bit     fexp = 0;            // forced D_1 expected: B A B after each stop
    always @(posedge clk) begin
        #1;
        if (rst_n !== 1'b1 || run1 !== 1'b1) begin
            k = -1;
            n_since_stop = 0;
        end else if (samp1 === 1'b1) begin
            k      = 0;
            in_cal = cal1;
            if (cal1) begin
                fexp = (n_since_stop % 3 == 1);
                n_since_stop = n_since_stop + 1;
            end
        end else if (k >= 0 && k < 15) begin
            k = k + 1;
        end else begin
            k = -1;
        end
    end

    // ------------------------------------------------------------------
    // q: one value at the rising edge, the other at the falling edge
    // ------------------------------------------------------------------

    // In cycle 1 of a cal conversion q is held at the opposite of the forced value at both edges.
    logic [15:0] lfsr = 16'hB5C3;
    bit          q_rise, q_fall;
    initial forever begin
        @(posedge clk);
        #105;
        q = (in_cal && k == 1) ? !fexp : !q;
        @(negedge clk);
        #105;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        q = (in_cal && k == 0) ? !fexp : lfsr[0];
    end
    always @(posedge clk) q_rise = q;
    always @(negedge clk) q_fall = q;

    // ------------------------------------------------------------------
    // d2 against the rule, and three wrong decision paths against it
    // ------------------------------------------------------------------

    // wrong paths: q taken at the rising edge; no forcing; the mux inputs swapped
    integer n_fa = 0, n_fb = 0, n_q = 0, n_bad = 0, n_qdiff = 0;
    integer bad_rise = 0, bad_noforce = 0, bad_swap = 0;
    bit     expect_d, forced;
    logic [15:1] rec, rec_rise;
    always @(negedge clk) if (rst_n === 1'b1) begin
        #1;
        forced   = in_cal && k == 1;
        expect_d = forced ? fexp : q_fall;
        if (q_rise != q_fall) n_qdiff = n_qdiff + 1;
        if (forced && fexp) n_fa = n_fa + 1;
        else if (forced)    n_fb = n_fb + 1;
        else                n_q  = n_q + 1;
        if (d2 !== expect_d) n_bad = n_bad + 1;
        if ((forced ? fexp : q_rise) !== expect_d) bad_rise = bad_rise + 1;
        if (q_fall !== expect_d) bad_noforce = bad_noforce + 1;
        if ((forced ? q_fall : fexp) !== expect_d) bad_swap = bad_swap + 1;
        if (k >= 1) begin
            rec[k]      = d2;
            rec_rise[k] = forced ? fexp : q_rise;
        end
    end

    // ------------------------------------------------------------------
    // Decoded bits
    // ------------------------------------------------------------------

    function automatic integer decode(input logic [15:1] bits);
        integer acc, v;
        acc = 131072;
        for (int n = 1; n <= 15; n++) acc = bits[n] ? acc + c.u_dec.wr[n] : acc - c.u_dec.wr[n];
        v = (acc + 32) >>> 6;
        return (v < 0) ? 0 : (v > 4095) ? 4095 : v;
    endfunction

    function automatic logic [14:0] msb_first(input logic [15:1] bits);
        logic [14:0] m;
        for (int n = 1; n <= 15; n++) m[15-n] = bits[n];
        return m;
    endfunction

    integer n_conv = 0, n_bits_bad = 0, n_pub = 0, n_val_bad = 0, n_val_rise_same = 0, v_rec, v_rise;
    bit     pending = 0;
    always @(posedge clk) if (rst_n === 1'b1) begin
        if (c.conv_end === 1'b1) begin
            n_conv = n_conv + 1;
            if (c.conv_bits !== msb_first(rec)) n_bits_bad = n_bits_bad + 1;
            if (!c.calm) begin
                pending = 1;
                v_rec   = decode(rec);
                v_rise  = decode(rec_rise);
            end
        end
        #1;
        if (pending && valid === 1'b1) begin
            pending = 0;
            n_pub = n_pub + 1;
            if (value != 12'(v_rec)) n_val_bad = n_val_bad + 1;
            if (v_rise == v_rec) n_val_rise_same = n_val_rise_same + 1;
        end
    end

    integer t;
    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        // start-up estimation, then two more on request, each followed by conversions
        for (int e = 0; e < 3; e++) begin
            if (e > 0) begin
                @(negedge clk) cal = 1'b1;
                @(negedge clk) cal = 1'b0;
            end
            t = 0;
            do begin
                @(posedge clk);
                t = t + 1;
            end while (!(ready === 1'b1 && busy === 1'b0 && t > 20) && t < 20000);
            repeat (16 * 15) @(posedge clk);
        end

        $display("falling edges: %0d forced A, %0d forced B, %0d from q; q differed between the edges %0d times",
                 n_fa, n_fb, n_q, n_qdiff);
        $display("d2 against the rule: %0d mismatches; wrong paths: q at the rising edge %0d, no forcing %0d, mux swapped %0d",
                 n_bad, bad_rise, bad_noforce, bad_swap);
        $display("conversions %0d (published %0d): conv_bits differing from d2 %0d, value differing from d2's decode %0d, rising-edge decode equal %0d",
                 n_conv, n_pub, n_bits_bad, n_val_bad, n_val_rise_same);
        check(n_fa >= 4 && n_fb >= 8 && n_q >= 1000 && n_qdiff >= n_q, "forced A, forced B and q decisions all met, q differing at the two edges");
        check(n_bad == 0, "d2 = fval in cycle 1 of a cal conversion, q at the falling edge otherwise");
        check(n_conv >= 46 && n_bits_bad == 0, "S_n's bits are the d2 of cycles 1 to 15 in every conversion");
        check(n_pub >= 40 && n_val_bad == 0, "every published value decodes d2's bits with the loaded weights");
        check(bad_rise > 0 && bad_noforce > 0 && bad_swap > 0,
              "planted: the rule flags q taken at the rising edge, a missing force and a swapped mux");
        check(bad_noforce >= n_fa + n_fb, "planted: a missing force fails in every forced cycle, q being held opposite");
        check(n_val_rise_same < n_pub, "planted: a decode of rising-edge decisions differs from the published values");
        finish_bench("tb_decision");
    end
endmodule
