// conv_ctrl: the Selra controller as ngspice's d_cosim runs it in Icarus Verilog for the
// whole-converter bench (conv). Bench code, not product RTL.
//
// One input vector and one output vector. d_cosim maps a vector's node list MSB first, so the deck
// lists the nodes in the order written here:
//
//   din[3:0]   = {clk, rst_n, conv, q}     deck: [clk rst_n conv q]
//   dout[12:0] = {run, samp, step, rstc, calm, force_d1, fval, lvl[3:0], win, done}
//                                          deck: [run samp step rstc calm force fval l3 l2 l1 l0 win done]
//
//   clk      4 MHz clock; the controller acts on its rising edge and samples q on its falling edge
//   rst_n    active-low reset: hold it low over at least one rising clk edge after time 0
//   conv     conversions requested (the deck raises it at a fixed time, after the estimation)
//   q        comparator output (1: residue positive)
//   run, samp, step, rstc, calm, force_d1 (forces D_1), fval: controls of the switch driver and clocks
//   lvl      index of the input level the deck applies (bench schedule): 0 until the first conversion
//            outside cal mode reaches cycle 8, then the index of the next such conversion, so that each
//            level is in place half a conversion before it is sampled, however long the estimation took
//   win      high from the first conversion outside cal mode to the end of the NCONV-th (power window)
//   done     high one clock after NCONV conversions outside cal mode have ended (the deck stops there)
//
// cal is tied low (the controller estimates by itself after reset).
// d_cosim (ivlng) passes an input bit through x for an instant when it changes, and 0 -> x -> 1 would be
// two rising edges: each input is therefore copied into a register that takes only 0 and 1.
// Results go to conv_results.txt in the current folder, one line per finished conversion and one
// per estimation, flushed after each line:
//   conv <index> value <v> code <c> ovr <o> beta <beta> ready <r> cal_err <e> calmode <0/1> bits <D_1..D_15> t_us <t> level <i>
// (level: the index of the input level applied when the conversion sampled; -1 for a cal conversion)
//   est <index> beta <beta> ok <0/1>
// A conversion line carries the decoder's result of that conversion (for a cal conversion, with the
// weights then loaded; those results do not reach the outputs), beta the value in use, bits the
// decisions MSB first (1: D = +1). An est line carries the search result and whether it counts
// (bracket found and 1.70 <= beta <= 1.95); beta 0 means no bracket.
//
// Compile: iverilog -g2012 -o conv_ctrl.vvp benches/conv_ctrl.sv rtl/selra_ctrl.sv rtl/selra_est.sv rtl/selra_dec.sv
`timescale 1ns / 1ps

module conv_ctrl #(
    parameter int NCONV = 11            // conversions of the deck's schedule
) (
    input  wire [3:0]  din,
    output wire [12:0] dout
);
    reg clk = 1'b0, rst_n = 1'b0, conv = 1'b0, q = 1'b0;
    always @(din) begin
        if (din[3] === 1'b1) clk = 1'b1;   else if (din[3] === 1'b0) clk = 1'b0;
        if (din[2] === 1'b1) rst_n = 1'b1; else if (din[2] === 1'b0) rst_n = 1'b0;
        if (din[1] === 1'b1) conv = 1'b1;  else if (din[1] === 1'b0) conv = 1'b0;
        if (din[0] === 1'b1) q = 1'b1;     else if (din[0] === 1'b0) q = 1'b0;
    end

    wire        run, samp, step, rstc, calm, force_d1, fval, ovr, valid, ready, cal_err, busy;
    wire [11:0] value;
    wire [9:0]  code;
    wire [16:0] beta;

    selra_ctrl u (
        .clk(clk), .rst_n(rst_n), .cal(1'b0), .conv(conv), .q(q),
        .run(run), .samp(samp), .step(step), .rstc(rstc), .calm(calm), .force_d1(force_d1),
        .fval(fval), .value(value), .code(code), .ovr(ovr), .valid(valid), .beta(beta),
        .ready(ready), .cal_err(cal_err), .busy(busy));

    // Bench schedule: input level index, power window, end of the run
    reg [3:0] lvl = 4'd0;
    reg       win = 1'b0, done = 1'b0;
    integer   n_norm = 0;                // conversions outside cal mode ended
    integer   cur_level = -1;            // level sampled by the conversion under way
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
        // one clock after the window closes, so that the deck sees the window's end before it stops
        if (n_norm >= NCONV && !win) done <= 1'b1;
    end

    assign dout = {run, samp, step, rstc, calm, force_d1, fval, lvl, win, done};

    integer fd;
    integer n_conv = 0;
    integer n_est = 0;

    initial begin
        fd = $fopen("conv_results.txt", "w");
        if (fd == 0) $display("conv_ctrl: cannot open conv_results.txt");
    end

    // Values sampled at the rising edge that ends a conversion or a search (before it updates them).
    always @(posedge clk) begin
        if (fd != 0 && u.conv_end === 1'b1) begin
            $fdisplay(fd, "conv %0d value %0d code %0d ovr %0d beta %.6f ready %0d cal_err %0d calmode %0d bits %b t_us %.3f level %0d",
                      n_conv, u.fin_value, u.fin_code, u.fin_ovr, $itor(beta) / 65536.0, ready, cal_err,
                      u.calm, u.conv_bits, $realtime / 1000.0, u.calm ? -1 : cur_level);
            $fflush(fd);
            n_conv = n_conv + 1;
        end
        if (fd != 0 && u.est_done === 1'b1) begin
            $fdisplay(fd, "est %0d beta %.6f ok %0d", n_est, $itor(u.est_beta) / 65536.0, u.est_ok);
            $fflush(fd);
            n_est = n_est + 1;
        end
    end
endmodule
