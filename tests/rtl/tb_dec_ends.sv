// ----------------------------------------------------------------------
// tb_dec_ends.sv    Decoder ends, rounding, clipping and overload
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_dec_ends;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    // ------------------------------------------------------------------
    // Decoder alone, binary weights W_n = 2^(17-n)
    // ------------------------------------------------------------------

    logic        w_vld = 1'b0, d_vld = 1'b0, d = 1'b0, pub = 1'b0;
    logic [3:0]  w_idx = 4'd0, d_idx = 4'd0;
    logic [16:0] w_val = '0;
    wire  [11:0] value, fin_value;
    wire  [9:0]  code, fin_code;
    wire         ovr, valid, fin_ovr;

    selra_dec dec (
        .clk(clk), .rst_n(rst_n), .w_vld(w_vld), .w_idx(w_idx), .w_val(w_val), .d_vld(d_vld),
        .d_idx(d_idx), .d(d), .pub(pub), .value(value), .code(code), .ovr(ovr), .valid(valid),
        .fin_value(fin_value), .fin_code(fin_code), .fin_ovr(fin_ovr));

    task automatic load_w(input integer n, input integer w);
        @(negedge clk);
        w_vld = 1'b1; w_idx = 4'(n); w_val = 17'(w);
        @(negedge clk);
        w_vld = 1'b0;
    endtask

    // Decisions MSB first (bit 14 = D_1), one a clock; pb: publish.
    integer n_valid_seen;
    task automatic stream(input logic [14:0] bits, input bit pb);
        n_valid_seen = 0;
        for (int k = 1; k <= 15; k++) begin
            @(negedge clk);
            d_vld = 1'b1; d_idx = 4'(k); d = bits[15-k]; pub = pb;
        end
        @(negedge clk);
        d_vld = 1'b0; pub = 1'b0;
        if (valid === 1'b1) n_valid_seen = n_valid_seen + 1;
        @(negedge clk);
        if (valid === 1'b1) n_valid_seen = n_valid_seen + 1;
    endtask

    task automatic expect_out(input logic [14:0] bits, input integer v, input integer c, input bit o);
        stream(bits, 1'b1);
        check(value == 12'(v) && code == 10'(c) && ovr === o && n_valid_seen == 1,
              $sformatf("decisions %b: value %0d code %0d ovr %0b (expected %0d %0d %0b), one valid pulse",
                        bits, value, code, ovr, v, c, o));
    endtask

    // ------------------------------------------------------------------
    // Whole controller on the residue model, q then held at 1 and at 0
    // ------------------------------------------------------------------

    wire run1, samp1, step1, cal1, run2, step2, rst2, d2, c_ovr, c_valid, ready, cal_err, busy, q_m;
    wire [11:0] c_value;
    wire [9:0]  c_code;
    wire [16:0] beta;
    logic hold_q = 1'b0, q_val = 1'b0;
    real  vin = 0.3;

    selra_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(1'b1), .q(hold_q ? q_val : q_m),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .value(c_value), .code(c_code), .ovr(c_ovr),
        .valid(c_valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));

    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2), .vin(vin), .inv_force(1'b0), .q(q_m));

    // Wait for an edge that samples c_valid high (at most 100 clocks).
    task automatic wait_cvalid();
        integer t;
        t = 0;
        do begin
            @(posedge clk);
            t = t + 1;
        end while (c_valid !== 1'b1 && t < 100);
    endtask

    task automatic ctrl_ends(input bit level, input integer v, input integer c);
        integer n, bad;
        hold_q = 1'b1;
        q_val  = level;
        n = 0;
        bad = 0;
        // skip the conversion under way, then judge three
        wait_cvalid();
        while (n < 3) begin
            wait_cvalid();
            n = n + 1;
            if (!(c_value == 12'(v) && c_code == 10'(c) && c_ovr === 1'b1)) bad = bad + 1;
        end
        check(bad == 0, $sformatf("controller, q held at %0d: value %0d code %0d ovr %b (expected %0d %0d 1)",
                                  level, c_value, c_code, c_ovr, v, c));
    endtask

    integer cnt;
    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        for (int n = 1; n <= 15; n++) load_w(n, 1 << (17 - n));
        expect_out(15'b111111111111111, 4095, 1023, 1'b1);
        expect_out(15'b000000000000000,    0,    0, 1'b1);
        expect_out(15'b111111111101111, 4094, 1023, 1'b0);
        expect_out(15'b111111111100111, 4093, 1023, 1'b0);
        expect_out(15'b111111111000111, 4089, 1022, 1'b0);
        expect_out(15'b110000000000000, 3072,  768, 1'b0);
        expect_out(15'b001111111111111, 1024,  256, 1'b0);
        expect_out(15'b100000000000000, 2048,  512, 1'b0);
        stream(15'b111111111111111, 1'b0);
        check(value == 12'd2048 && code == 10'd512 && ovr === 1'b0 && n_valid_seen == 0,
              "a conversion without pub changes no output and gives no valid");
        check(fin_value == 12'd4095 && fin_ovr === 1'b1, "fin_value still shows that conversion (4095, ovr)");
        expect_out(15'b111111111111110, 4095, 1023, 1'b1);   // clipped, not all equal

        // W_1 raised to 65600: acc -63 and -52, clipped at 0
        load_w(1, 65600);
        expect_out(15'b000000000000000,    0,    0, 1'b1);
        expect_out(15'b000000000000001,    0,    0, 1'b1);   // acc -52: clipped, not all equal
        load_w(1, 65536);

        cnt = 0;
        while (!(ready === 1'b1 && busy === 1'b0) && cnt < 20000) begin
            @(posedge clk);
            cnt = cnt + 1;
        end
        $display("controller estimated beta %.6f, cal_err %b", $itor(beta) / 65536.0, cal_err);
        check(ready === 1'b1 && cal_err === 1'b0, "controller: estimation accepted");
        ctrl_ends(1'b1, 4095, 1023);
        ctrl_ends(1'b0, 0, 0);
        finish_bench("tb_dec_ends");
    end
endmodule
