// ----------------------------------------------------------------------
// ctrl_tb_phases.sv    Phase requests at stops and resumes
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb_phases #(
    parameter int WAIT_CYCLES   = 24,
    parameter int RESUME_CYCLES = 4,
    parameter bit CAL_AT_RESET  = 1'b1
) (
    input logic clk,
    input logic rst_n,
    input logic run1,
    input logic run2,
    input logic samp1,
    input logic step1,
    input logic rst2
);
    // A cycle has phi1 when run1 is high after its rising edge, phi2 when run2 is high after its
    // falling edge. An episode runs from a resume to a stop: its waits plus 16 cycles a conversion,
    // with one phi2 fewer than phi1; its lead is the wait before its first sample.
    integer n_phi1 = 0, n_phi2 = 0, n_stop = 0, n_resume = 0;
    integer bad_order = 0, bad_alone = 0, bad_last = 0, bad_lead = 0, bad_count = 0, bad_wait = 0;
    integer lead_last = -1;             // lead of the last episode after a reset

    integer k = -1;                     // conversion cycle, -1 outside one
    integer ep_phi1 = 0, ep_phi2 = 0, ep_lead = 0, ep_conv = 0, ep_wait = 0;
    bit     ep_after_reset = 1'b0, ep_seen_samp = 1'b0, reset_seen = 1'b0;
    bit     r1_was = 1'b0, r2_was = 1'b0, stop_pending = 1'b0, resume_pending = 1'b0;

    task automatic episode_start(input bit after_reset);
        ep_phi1        = 0;
        ep_phi2        = 0;
        ep_lead        = 0;
        ep_conv        = 0;
        ep_wait        = 0;
        ep_seen_samp   = 1'b0;
        ep_after_reset = after_reset;
    endtask

    task automatic episode_end();
        if (ep_lead != (ep_after_reset ? WAIT_CYCLES : RESUME_CYCLES) && ep_seen_samp) bad_lead++;
        if (ep_phi1 != ep_wait + 16 * ep_conv || ep_phi2 != ep_phi1 - 1) bad_count++;
    endtask

    // reset lowers run1 and run2 together at once; the episode under way is left unjudged
    always @(negedge rst_n) begin
        reset_seen     = 1'b1;
        stop_pending   = 1'b0;
        resume_pending = 1'b0;
        r1_was         = 1'b0;
        r2_was         = 1'b0;
        k              = -1;
    end

    // A stop lowers run2 at the falling edge of the last running cycle, with run1 still high, and run1
    // at the next rising edge; a resume raises run1 first and run2 at the next falling edge.
    // rising edge: cycle, resume, stop, phi1
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (run1 === 1'b1 && samp1 === 1'b1)        k = 0;
            else if (run1 === 1'b1 && k >= 0 && k < 15) k = k + 1;
            else                                         k = -1;

            if (!r1_was && run1 === 1'b1) begin
                n_resume++;
                resume_pending = 1'b1;
                if (run2 !== 1'b0) bad_order++;
                episode_start(reset_seen);
                reset_seen = 1'b0;
            end
            if (r1_was && run1 === 1'b0) begin
                if (!stop_pending) bad_order++;
                if (samp1 !== 1'b0 || step1 !== 1'b0) bad_order++;
                episode_end();
            end else if (stop_pending) begin
                bad_order++;
            end
            stop_pending = 1'b0;

            if (run1 === 1'b1) begin
                n_phi1++;
                ep_phi1++;
                if (k == 0) begin
                    if (!ep_seen_samp && ep_after_reset) lead_last = ep_lead;
                    ep_conv++;
                    ep_seen_samp = 1'b1;
                end else if (k < 0) begin
                    ep_wait++;
                    if (!ep_seen_samp) ep_lead++;
                end
            end
            r1_was = (run1 === 1'b1);
        end
    end

    // falling edge: stop, resume, phi2
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (r2_was && run2 === 1'b0) begin
                n_stop++;
                stop_pending = 1'b1;
                if (run1 !== 1'b1) bad_order++;
                // the last running cycle: cycle 15 of a conversion, or a wait before BETA_DEF's weights
                if (!((k == 15 && rst2 === 1'b1) || (k < 0 && !CAL_AT_RESET))) bad_last++;
            end
            if (!r2_was && run2 === 1'b1) begin
                if (!resume_pending) bad_order++;
            end else if (resume_pending) begin
                bad_order++;
            end
            resume_pending = 1'b0;

            if (run2 === 1'b1) begin
                n_phi2++;
                ep_phi2++;
            end
            // waits run the phases with the MDAC in reset
            if (run1 === 1'b1 && k < 0 && rst2 !== 1'b1) bad_wait++;
            r2_was = (run2 === 1'b1);
        end
    end

    // run2 high with run1 low at any instant, counted once an episode
    bit alone = 1'b0;
    always @(run1 or run2) begin
        #0.001;
        if (rst_n === 1'b1 && run2 === 1'b1 && run1 !== 1'b1) begin
            if (!alone) bad_alone++;
            alone = 1'b1;
        end else begin
            alone = 1'b0;
        end
    end

    function automatic bit clean();
        return bad_order == 0 && bad_alone == 0 && bad_last == 0 && bad_lead == 0 && bad_count == 0 &&
               bad_wait == 0;
    endfunction

    function automatic string text();
        return {$sformatf("phi1 %0d, phi2 %0d, stops %0d, resumes %0d; errors: ", n_phi1, n_phi2, n_stop, n_resume),
                $sformatf("order %0d, run2 alone %0d, stop not after cycle 15 %0d, lead %0d, episode count %0d, ",
                          bad_order, bad_alone, bad_last, bad_lead, bad_count),
                $sformatf("wait out of reset %0d", bad_wait)};
    endfunction
endmodule
