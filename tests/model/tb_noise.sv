// ----------------------------------------------------------------------
// tb_noise.sv    Sampling noise of repeated conversions, fixed seed
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_noise;
    `include "selra_tb_util.svh"

    localparam int  N     = 400;
    localparam real LEVEL = 0.1234;
    localparam real SIGMA = 1e-3;           // sigma_samp of the case

    logic clk = 1'b0, rst_n = 1'b0;
    always #125 clk = ~clk;

    // BETA_DEF's weights, the designed stage: the value is the sampled input
    selra_model_case #(.CAL_AT_RESET(1'b0)) u (.clk(clk), .rst_n(rst_n));

    integer seed, n, codes [0:N-1];
    real    v, sum, sum2, mean, rms;
    string  line;

    always @(posedge clk) if (u.valid && u.n_res < N) codes[u.n_res] = u.value;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        u.ideal_stage("tests/cases/model/noise.txt", 11.0 / 6.0);
        u.a.noise_on = 1'b1;
        u.a.seed     = seed;
        u.next       = LEVEL;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        n = 0;
        while (u.n_res < N && n < 16 * (N + 20)) begin
            @(posedge clk);
            n++;
        end
        check(u.n_res >= N && u.cal_err === 1'b0, "400 conversions of one level");
        sum  = 0.0;
        sum2 = 0.0;
        for (int i = 0; i < N; i++) begin
            v    = ($itor(codes[i]) - 2048.0) / 2048.0 * 0.7;
            sum  = sum + v;
            sum2 = sum2 + v * v;
        end
        mean = sum / N;
        rms  = $sqrt(sum2 / N - mean * mean);
        $display("noise_mean_mv = %.4f", 1000.0 * mean);
        $display("noise_rms_uv = %.2f", 1e6 * rms);
        line = "codes =";
        for (int i = 0; i < N; i++) line = $sformatf("%s %0d", line, codes[i]);
        $display("%s", line);
        check(absr(rms / SIGMA - 1.0) <= 0.10, "rms of the values within 10% of sigma_samp (1 mV)");
        check(absr(mean - LEVEL) <= 0.3e-3, "mean within 0.3 mV of the level");
        finish_bench("tb_noise");
    end
endmodule
