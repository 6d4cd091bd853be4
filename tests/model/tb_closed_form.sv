// ----------------------------------------------------------------------
// tb_closed_form.sv    Stage slope against the linear-OTA closed form
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_closed_form;
    `include "selra_tb_util.svh"

    logic q;
    selra_afe u (
        .clk(1'b0), .run1(1'b0), .samp1(1'b0), .step1(1'b0), .cal1(1'b0), .run2(1'b0), .step2(1'b0),
        .rst2(1'b0), .d2(1'b0), .vin(0.0), .q(q));

    localparam real BETA = 11.0 / 6.0;

    // held-to-held slope of the designed stage, full settling, no noise; worst of both decisions
    function automatic real slope(input integer d);
        real y0, y1;
        y0 = -0.2;
        y1 = 0.3;
        return (u.stage(y1, y1, d, 1'b0, BETA, 0.0, 1.0, 1.0) - u.stage(y0, y0, d, 1'b0, BETA, 0.0, 1.0, 1.0)) /
               (y1 - y0);
    endfunction

    task automatic case_gain(input string file, input real a0, input real p, input string tag);
        real s_pos, s_neg, closed, textbook;
        u.read_params(file);
        u.p          = p;
        u.use_ota    = 1'b1;
        u.use_settle = 1'b0;
        s_pos    = slope(1);
        s_neg    = slope(-1);
        closed   = (a0 * BETA + 1.0 + p) / (a0 + BETA + p);
        textbook = a0 / (a0 + BETA) * BETA;
        $display("slope_%s = %.9f", tag, s_pos);
        $display("%s: slope D=+1 %.9f, D=-1 %.9f, closed form %.9f, textbook %.9f", tag, s_pos, s_neg, closed,
                 textbook);
        check(absr(s_pos - closed) <= 1e-4 && absr(s_neg - closed) <= 1e-4,
              {tag, ": slope equals (A0 beta + 1 + p) / (A0 + beta + p) within 1e-4"});
        if (p == 0.0)
            check(absr((s_pos - textbook) - 1.0 / (a0 + BETA)) <= 1e-5,
                  {tag, ": slope less textbook A0 beta / (A0 + beta) is 1 / (A0 + beta) within 1e-5"});
    endtask

    initial begin
        case_gain("tests/cases/model/linear_a1000.txt", 1000.0, 0.0, "a1000");
        case_gain("tests/cases/model/linear_a300.txt", 300.0, 0.0, "a300");
        case_gain("tests/cases/model/linear_a1000.txt", 1000.0, 0.2, "a1000_p02");

        // the ideal OTA gives the capacitor ratio alone
        u.use_ota = 1'b0;
        check(absr(slope(1) - BETA) <= 1e-12, "ideal OTA: slope 11/6");
        finish_bench("tb_closed_form");
    end
endmodule
