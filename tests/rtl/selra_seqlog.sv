// ----------------------------------------------------------------------
// selra_seqlog.sv    Controller sequence seen at its outputs
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_seqlog (
    input  logic clk,
    input  logic rst_n,
    input  logic run1,
    input  logic samp1,
    input  logic step1,
    input  logic cal1,
    input  logic run2,
    input  logic step2,
    input  logic rst2,
    input  logic d2
);

    localparam int NE = 1024;

    // event kinds
    localparam int K_NONE = -1;      // no cycle classified since reset
    localparam int K_WAIT = 0;       // phases run, MDAC in reset, no conversion
    localparam int K_STOP = 1;       // run1 = 0
    localparam int K_CAL  = 2;       // conversion in cal mode
    localparam int K_CONV = 3;       // conversion outside cal mode

    integer ev_kind [0:NE-1];
    integer ev_len  [0:NE-1];
    bit     ev_fval [0:NE-1];        // D_1 of a cal conversion, as d2 forced it
    integer n_ev = 0;
    integer bad  = 0;                // controls out of their conversion pattern
    integer k    = -1;               // cycle of the conversion under way, -1 outside one
    integer cur  = K_NONE;           // kind of the cycle under way
    bit     c_cal;

    task automatic add(input integer kind);
        if (n_ev > 0 && kind < K_CAL && ev_kind[n_ev-1] == kind) begin
            ev_len[n_ev-1] = ev_len[n_ev-1] + 1;
        end else if (n_ev < NE) begin
            ev_kind[n_ev] = kind;
            ev_len[n_ev]  = 1;
            ev_fval[n_ev] = 1'b0;
            n_ev = n_ev + 1;
        end
    endtask

    // rising-edge group: the cycle that the edge starts
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (k >= 0 && k < 15) begin
                k = k + 1;
                ev_len[n_ev-1] = ev_len[n_ev-1] + 1;
                if (run1 !== 1'b1 || samp1 !== 1'b0 || cal1 !== c_cal) bad = bad + 1;
                if (step1 !== (k < 15)) bad = bad + 1;
            end else if (run1 === 1'b1 && samp1 === 1'b1) begin
                k     = 0;
                c_cal = cal1;
                cur   = cal1 ? K_CAL : K_CONV;
                if (step1 !== 1'b0 || (cal1 !== 1'b0 && cal1 !== 1'b1)) bad = bad + 1;
                add(cur);
            end else begin
                k = -1;
                if (run1 === 1'b1) begin
                    if (step1 !== 1'b0 || samp1 !== 1'b0) bad = bad + 1;
                    cur = K_WAIT;
                    add(K_WAIT);
                end else if (run1 === 1'b0) begin
                    cur = K_STOP;
                    add(K_STOP);
                end else begin
                    cur = K_NONE;
                    bad = bad + 1;
                end
            end
        end else begin
            k   = -1;
            cur = K_NONE;
        end
    end

    // falling-edge group of the same cycle; run2 may fall in cycle 15 or a wait, before a stop
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (cur == K_CAL || cur == K_CONV) begin
                if (step2 !== (k >= 1 && k <= 14) || rst2 !== (k == 15)) bad = bad + 1;
                if (k < 15 && run2 !== 1'b1) bad = bad + 1;
                if (k == 15 && run2 !== 1'b1 && run2 !== 1'b0) bad = bad + 1;
                if (k == 1 && c_cal) ev_fval[n_ev-1] = d2;
            end else if (cur == K_WAIT) begin
                if (step2 !== 1'b0 || rst2 !== 1'b1 || (run2 !== 1'b1 && run2 !== 1'b0)) bad = bad + 1;
            end else if (cur == K_STOP) begin
                if (run2 !== 1'b0) bad = bad + 1;
            end
            if (d2 !== 1'b0 && d2 !== 1'b1) bad = bad + 1;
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
