// ----------------------------------------------------------------------
// conv_ctrl.sv    Controller top for the conv bench's d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module conv_ctrl #(
    parameter int NCONV        = 10,    // conversions of the deck's schedule
    parameter bit CAL_AT_RESET = 1'b1
) (
    // d_cosim maps a vector MSB first: the deck lists [clk rst_n conv q]
    input  wire [3:0]  din,
    // deck: [run1 run2 samp1 step1 cal1 step2 rst2 d2 l3 l2 l1 l0 win done]
    output wire [13:0] dout
);

    // ------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------

    // d_cosim passes a changing input through x, and 0 -> x -> 1 would be two rising edges: each input
    // is copied into a register that takes only 0 and 1.
    reg clk = 1'b0, rst_n = 1'b0, conv = 1'b0, q = 1'b0;
    always @(din) begin
        if (din[3] === 1'b1) clk = 1'b1;   else if (din[3] === 1'b0) clk = 1'b0;
        if (din[2] === 1'b1) rst_n = 1'b1; else if (din[2] === 1'b0) rst_n = 1'b0;
        if (din[1] === 1'b1) conv = 1'b1;  else if (din[1] === 1'b0) conv = 1'b0;
        if (din[0] === 1'b1) q = 1'b1;     else if (din[0] === 1'b0) q = 1'b0;
    end

    // ------------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------------

    wire        run1, samp1, step1, cal1, run2, step2, rst2, d2, ovr, valid, ready, cal_err, busy;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    // Bench sequence: one pair an estimation and at most two estimations, to bound the run time. No WARM
    // conversion: with and without one the pairs decided the same codes at tt and ff_hot.
    selra_ctrl #(
        .WAIT_CYCLES   (24),
        .RESUME_CYCLES (4),
        .WARM          (0),
        .M             (1),
        .N_EST         (2),
        .CAL_AT_RESET  (CAL_AT_RESET)
    ) u (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(conv), .q(q),
        .run1(run1), .samp1(samp1), .step1(step1), .cal1(cal1),
        .run2(run2), .step2(step2), .rst2(rst2), .d2(d2),
        .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));

    // ------------------------------------------------------------------
    // Bench schedule
    // ------------------------------------------------------------------

    // lvl: index of the input level, stepped at cycle 8 of each conversion outside cal mode so that the
    // next level is in place half a conversion before it is sampled.
    // win: from the first such conversion to the end of the NCONV-th (power window).
    // done: one clock after win closes, so that the deck sees the window's end before it stops.
    reg [3:0] lvl = 4'd0;
    reg       win = 1'b0, done = 1'b0;
    integer   n_norm = 0;
    integer   cur_level = -1;
    always @(posedge clk) begin
        if (u.st == u.S_CONV && !u.calm) begin
            if (u.cyc == 4'd0) begin
                cur_level = lvl;
                if (n_norm < NCONV) win <= 1'b1;
            end
            if (u.cyc == 4'd8 && lvl < 4'd15) lvl <= lvl + 4'd1;
        end
        if (u.conv_end === 1'b1 && !u.calm) begin
            n_norm = n_norm + 1;
            if (n_norm >= NCONV) win <= 1'b0;
        end
        if (n_norm >= NCONV && !win) done <= 1'b1;
    end

    assign dout = {run1, run2, samp1, step1, cal1, step2, rst2, d2, lvl, win, done};

    // ------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------

    integer fd;
    integer n_conv = 0;
    integer n_est = 0;

    initial begin
        fd = $fopen("conv_results.txt", "w");
        if (fd == 0) $display("conv_ctrl: cannot open conv_results.txt");
    end

    // Sampled at the edge that ends a conversion or a search, before it updates them.
    // A cal conversion's value is decoded with the weights then loaded and never reaches the outputs;
    // its level is -1, and warm 1 marks a WARM conversion, whose code is dropped.
    always @(posedge clk) begin
        if (fd != 0 && u.conv_end === 1'b1) begin
            $fdisplay(fd, "conv %0d value %0d code %0d ovr %0d beta %.6f ready %0d cal_err %0d calmode %0d bits %b t_us %.3f level %0d warm %0d",
                      n_conv, u.fin_value, u.fin_code, u.fin_ovr, $itor(beta) / 65536.0, ready, cal_err,
                      u.calm, u.conv_bits, $realtime / 1000.0, u.calm ? -1 : cur_level, u.calm && u.warm);
            $fflush(fd);
            n_conv = n_conv + 1;
        end
        // beta 0: no bracket; ok: bracket and 1.70 <= beta <= 1.95
        if (fd != 0 && u.est_done === 1'b1) begin
            $fdisplay(fd, "est %0d beta %.6f ok %0d", n_est, $itor(u.est_beta) / 65536.0, u.est_ok);
            $fflush(fd);
            n_est = n_est + 1;
        end
    end

endmodule
