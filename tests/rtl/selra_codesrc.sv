// ----------------------------------------------------------------------
// selra_codesrc.sv    Comparator that plays scripted cal codes
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_codesrc (
    input  logic       clk,
    input  logic       calm,
    input  logic       fval,
    input  logic       warm,        // the controller's WARM conversion flag
    input  logic       in_conv,
    input  logic [3:0] cyc,
    input  logic       est_done,
    output logic       q
);

    // codes MSB first (bit 14 = D_1), one A and one B per estimation; the test fills them
    logic [14:0] code_a [0:7];
    logic [14:0] code_b [0:7];
    logic [14:0] code_warm = 15'b010110011100011;
    integer      n_est = 0;

    // estimation index; the test clears n_est before a cal request
    always @(posedge clk) if (est_done === 1'b1) n_est = n_est + 1;

    logic [14:0] cur;
    integer      idx;
    always_comb begin
        idx = (n_est > 7) ? 7 : n_est;
        cur = warm ? code_warm : (fval ? code_a[idx] : code_b[idx]);
    end

    // D_k is sampled in cycle k: present bit 15 - k for the whole cycle
    assign q = (in_conv && calm && cyc != 4'd0) ? cur[4'd15 - cyc] : 1'b0;

endmodule
