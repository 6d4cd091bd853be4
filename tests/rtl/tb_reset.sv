// ----------------------------------------------------------------------
// tb_reset.sv    No unknown output after reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_reset;
    `include "selra_tb_util.svh"

    logic clk = 1'b0, rst_n = 1'b1, cal = 1'b0, conv = 1'b1;
    logic [15:0] lfsr = 16'hACE1;
    always #125 clk = ~clk;
    always @(posedge clk) lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

    real vin = 0.37;
    wire q_m;
    // output bits: run1 samp1 step1 cal1 run2 step2 rst2 d2 (0..7), value (8..19), code (20..29),
    // ovr (30), valid (31), beta (32..48), ready (49), cal_err (50), busy (51)
    wire [51:0] o0, o1, o2, o3;

    // product defaults, q from the residue model

    selra_ctrl c0 (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(conv), .q(q_m),
        .run1(o0[0]), .samp1(o0[1]), .step1(o0[2]), .cal1(o0[3]), .run2(o0[4]), .step2(o0[5]),
        .rst2(o0[6]), .d2(o0[7]), .value(o0[19:8]), .code(o0[29:20]), .ovr(o0[30]), .valid(o0[31]),
        .beta(o0[48:32]), .ready(o0[49]), .cal_err(o0[50]), .busy(o0[51]));
    selra_resmodel #(.BETA(1.81), .OFFSET(0.013)) mdl (
        .clk(clk), .run1(o0[0]), .samp1(o0[1]), .step1(o0[2]), .cal1(o0[3]), .run2(o0[4]),
        .step2(o0[5]), .rst2(o0[6]), .d2(o0[7]), .vin(vin), .inv_force(1'b0), .q(q_m));

    // q pseudo-random
    selra_ctrl c1 (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(conv), .q(lfsr[0]),
        .run1(o1[0]), .samp1(o1[1]), .step1(o1[2]), .cal1(o1[3]), .run2(o1[4]), .step2(o1[5]),
        .rst2(o1[6]), .d2(o1[7]), .value(o1[19:8]), .code(o1[29:20]), .ovr(o1[30]), .valid(o1[31]),
        .beta(o1[48:32]), .ready(o1[49]), .cal_err(o1[50]), .busy(o1[51]));

    // the given beta at start-up (CAL_AT_RESET = 0), q pseudo-random
    selra_ctrl #(.CAL_AT_RESET(1'b0)) c3 (
        .clk(clk), .rst_n(rst_n), .cal(cal), .conv(conv), .q(lfsr[2]),
        .run1(o3[0]), .samp1(o3[1]), .step1(o3[2]), .cal1(o3[3]), .run2(o3[4]), .step2(o3[5]),
        .rst2(o3[6]), .d2(o3[7]), .value(o3[19:8]), .code(o3[29:20]), .ovr(o3[30]), .valid(o3[31]),
        .beta(o3[48:32]), .ready(o3[49]), .cal_err(o3[50]), .busy(o3[51]));

    // never reset: shows that the count sees unknown outputs
    logic never = 1'b1;
    selra_ctrl c2 (
        .clk(clk), .rst_n(never), .cal(cal), .conv(conv), .q(lfsr[1]),
        .run1(o2[0]), .samp1(o2[1]), .step1(o2[2]), .cal1(o2[3]), .run2(o2[4]), .step2(o2[5]),
        .rst2(o2[6]), .d2(o2[7]), .value(o2[19:8]), .code(o2[29:20]), .ovr(o2[30]), .valid(o2[31]),
        .beta(o2[48:32]), .ready(o2[49]), .cal_err(o2[50]), .busy(o2[51]));

    function automatic integer n_unknown(input logic [51:0] v);
        integer n;
        n = 0;
        for (int i = 0; i < 52; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n = n + 1;
        return n;
    endfunction

    bit     judging = 0;
    integer unknown = 0, unknown_never = 0, samples = 0;
    always @(posedge clk or negedge clk) if (judging) begin
        unknown       = unknown + n_unknown(o0) + n_unknown(o1) + n_unknown(o3);
        unknown_never = unknown_never + n_unknown(o2);
        samples       = samples + 1;
    end

    // Start-up estimation, conversions, an estimation on request, conv low and high again, a second
    // request and reset asserted in its search, then start-up again; each step follows c0.
    bit     in_reset_ok = 1, saw_search = 0, saw_conv = 0, saw_cal_again = 0, did_reset = 0;
    integer cyc, step_n = 0, t_step = 0;
    initial begin
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        judging = 1;
        for (cyc = 0; cyc < 6000 && step_n < 8; cyc++) begin
            @(posedge clk);
            if (c0.st == c0.S_SRCH) saw_search = 1;
            if (o0[31] === 1'b1) saw_conv = 1;
            case (step_n)
                0: if (o0[49] === 1'b1) begin step_n = 1; t_step = cyc; end
                1: if (cyc == t_step + 100) begin cal = 1'b1; step_n = 2; end
                2: begin
                    cal = 1'b0;
                    if (o0[51] === 1'b1) begin saw_cal_again = 1; step_n = 3; end
                end
                3: if (o0[49] === 1'b1 && o0[51] === 1'b0) begin step_n = 4; t_step = cyc; end
                4: begin
                    if (cyc == t_step + 100) conv = 1'b0;
                    if (cyc == t_step + 200) begin conv = 1'b1; cal = 1'b1; step_n = 5; end
                end
                5: begin
                    cal = 1'b0;
                    if (c0.st == c0.S_SRCH) begin
                        did_reset = 1;
                        $display("reset asserted in the search at cycle %0d", cyc);
                        @(negedge clk) rst_n = 1'b0;
                        #30;
                        if (!(o0[7:0] === 8'b0100_0000 && o0[31] === 1'b0 && o0[48:32] === 17'd120149 &&
                              o0[49] === 1'b0 && o0[51] === 1'b0 && o0[50] === 1'b0)) in_reset_ok = 0;
                        repeat (3) @(posedge clk);
                        @(negedge clk) rst_n = 1'b1;
                        step_n = 6;
                    end
                end
                6: if (o0[49] === 1'b1) begin step_n = 7; t_step = cyc; end
                7: if (cyc == t_step + 200) step_n = 8;
                default: ;
            endcase
        end
        judging = 0;
        $display("unknown_outputs = %0d", unknown);
        $display("samples = %0d (rising and falling edges over %0d cycles, 3 controllers x 52 output bits)",
                 samples, cyc);
        $display("unknown outputs of the controller that was never reset = %0d", unknown_never);
        check(unknown == 0, "no unknown output after reset");
        check(unknown_never > 0, "the count sees the unknown outputs of a controller never reset");
        check(step_n == 8 && saw_search && saw_conv && saw_cal_again,
              "the run went through a search, conversions, a requested estimation and a second start-up");
        check(did_reset && in_reset_ok, "reset in a search: reset values while reset is asserted");
        check(samples >= 2 * cyc, "every clock edge sampled");
        finish_bench("tb_reset");
    end
endmodule
