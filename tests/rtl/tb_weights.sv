// ----------------------------------------------------------------------
// tb_weights.sv    Decoder weights W_n = round(2^17 (beta - 1) beta^-n)
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_weights;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b0, wstart = 1'b0;
    logic [16:0] wbeta = '0;
    logic busy, done, found, w_vld, w_done;
    logic [17:0] beta_est;
    logic [3:0]  w_idx;
    logic [16:0] w_val;

    selra_est #(.SW(2)) dut (
        .clk(clk), .rst_n(rst_n), .start(1'b0), .s('0), .wstart(wstart), .wbeta(wbeta),
        .busy(busy), .done(done), .found(found), .beta_est(beta_est),
        .w_vld(w_vld), .w_idx(w_idx), .w_val(w_val), .w_done(w_done));

    always #125 clk = ~clk;

    integer wgot [1:15];
    integer clocks;

    task automatic derive(input integer b);
        integer n_w;
        wbeta = 17'(b);
        for (int n = 1; n <= 15; n++) wgot[n] = -1;
        @(posedge clk);
        wstart <= 1'b1;
        @(posedge clk);
        wstart <= 1'b0;
        clocks = 0;
        n_w = 0;
        while (!w_done && clocks < 200) begin
            @(posedge clk);
            clocks = clocks + 1;
            if (w_vld) wgot[w_idx] = w_val;
        end
    endtask

    // every W_n within 1 unit (1/64 LSB) of the formula in real arithmetic
    task automatic judge(input integer b);
        real bb, ideal;
        integer worst, e;
        bit all;
        bb = $itor(b) / 65536.0;
        worst = 0;
        all = 1;
        for (int n = 1; n <= 15; n++) begin
            ideal = 131072.0 * (bb - 1.0) * (bb ** (-n));
            if (wgot[n] < 0) all = 0;
            e = wgot[n] - $rtoi(ideal + 0.5);
            if (e < 0) e = -e;
            if (e > worst) worst = e;
        end
        $display("beta %.6f: W_1 %0d W_2 %0d W_15 %0d, worst |W_n - formula| = %0d, %0d clocks",
                 bb, wgot[1], wgot[2], wgot[15], worst, clocks);
        check(all && worst <= 1, $sformatf("beta %.6f: 15 weights within 1 unit of the formula", bb));
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        // 1/3 and 2/9 at beta 1.5, 5/11 at 11/6
        derive(98304);  judge(98304);
        check(wgot[1] == 43691 && wgot[2] == 29127, "beta 1.5: W_1 = 43691, W_2 = 29127");
        derive(111412); judge(111412);
        derive(112858); judge(112858);
        derive(120149); judge(120149);
        check(wgot[1] == 59578, "beta 11/6: W_1 = 59578");
        derive(127795); judge(127795);
        $display("weight_clocks = %0d (edge sampling wstart to edge sampling w_done)", clocks);
        check(clocks == 55, "weights take 55 clocks (24 division steps, 1 set-up, 29 products and weights, done)");
        finish_bench("tb_weights");
    end
endmodule
