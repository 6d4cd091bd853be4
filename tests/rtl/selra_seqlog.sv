// ----------------------------------------------------------------------
// selra_seqlog.sv    Controller sequence seen at its outputs
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_seqlog (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    input  logic samp,
    input  logic step,
    input  logic rstc,
    input  logic calm,
    input  logic force_d1,
    input  logic fval
);

    localparam int NE = 1024;

    // event kinds
    localparam int K_WAIT = 0;       // run, MDAC in reset, no conversion
    localparam int K_STOP = 1;       // run = 0
    localparam int K_CAL  = 2;       // conversion in cal mode
    localparam int K_CONV = 3;       // conversion outside cal mode

    integer ev_kind [0:NE-1];
    integer ev_len  [0:NE-1];
    bit     ev_fval [0:NE-1];
    integer n_ev = 0;
    integer bad  = 0;                // controls out of their conversion pattern
    integer k    = -1;               // cycle of the conversion under way, -1 outside one
    bit     c_calm, c_fval;

    task automatic add(input integer kind, input bit fv);
        if (n_ev > 0 && kind < K_CAL && ev_kind[n_ev-1] == kind) begin
            ev_len[n_ev-1] = ev_len[n_ev-1] + 1;
        end else if (n_ev < NE) begin
            ev_kind[n_ev] = kind;
            ev_len[n_ev]  = 1;
            ev_fval[n_ev] = fv;
            n_ev = n_ev + 1;
        end
    endtask

    // classify the cycle that each rising edge starts
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (k >= 0 && k < 15) begin
                k = k + 1;
                ev_len[n_ev-1] = ev_len[n_ev-1] + 1;
                if (run !== 1'b1 || samp !== 1'b0 || calm !== c_calm || fval !== c_fval) bad = bad + 1;
                if (k < 15 && (step !== 1'b1 || rstc !== 1'b0)) bad = bad + 1;
                if (k == 15 && (step !== 1'b0 || rstc !== 1'b1)) bad = bad + 1;
                if (force_d1 !== (c_calm && k == 1)) bad = bad + 1;
            end else if (run === 1'b1 && samp === 1'b1) begin
                k      = 0;
                c_calm = calm;
                c_fval = fval;
                if (step !== 1'b0 || rstc !== 1'b0 || force_d1 !== 1'b0) bad = bad + 1;
                if (n_ev < NE) begin
                    ev_kind[n_ev] = calm ? K_CAL : K_CONV;
                    ev_len[n_ev]  = 1;
                    ev_fval[n_ev] = fval;
                    n_ev = n_ev + 1;
                end
            end else begin
                k = -1;
                if (run === 1'b1) begin
                    if (rstc !== 1'b1 || step !== 1'b0 || force_d1 !== 1'b0) bad = bad + 1;
                    add(K_WAIT, 1'b0);
                end else if (run === 1'b0) begin
                    add(K_STOP, 1'b0);
                end else begin
                    bad = bad + 1;
                end
            end
        end else begin
            k = -1;
        end
    end

    // one letter an event: W wait, S stop, A / B cal conversions, C conversion; lengths of waits
    // and stops in brackets
    function automatic string text(input integer from, input integer upto);
        string s;
        s = "";
        for (int i = from; i < upto && i < n_ev; i++) begin
            case (ev_kind[i])
                K_WAIT:  s = {s, $sformatf("W%0d ", ev_len[i])};
                K_STOP:  s = {s, $sformatf("S%0d ", ev_len[i])};
                K_CAL:   s = {s, ev_fval[i] ? "A " : "B "};
                default: s = {s, "C "};
            endcase
        end
        return s;
    endfunction

endmodule
