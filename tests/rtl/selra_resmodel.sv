// ----------------------------------------------------------------------
// selra_resmodel.sv    MDAC and comparator model of the controller tests
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module selra_resmodel #(
    parameter real BETA   = 1.81,
    parameter real OFFSET = 0.013       // comparator offset, Vref units
) (
    input  logic clk,
    input  logic run1,
    input  logic samp1,
    input  logic step1,
    input  logic cal1,
    input  logic run2,
    input  logic step2,
    input  logic rst2,
    input  logic d2,
    input  real  vin,                   // Vref units, full scale +-1
    input  logic inv_force,             // DAC slip: the first step of a cal conversion uses !d2
    output logic q
);
    real    y;                          // residue held on Cf
    real    ys;                         // charge that phi1 left on Cs
    real    gain;                       // BETA at start; a test may change it between conversions
    logic   d;
    bit     in_cal;
    integer n_step;

    initial begin
        y      = 0.0;
        ys     = 0.0;
        gain   = BETA;
        q      = 1'b0;
        in_cal = 1'b0;
        n_step = 0;
    end

    // phi1 ends just after the falling edge: sample, track or clear Cs
    always @(negedge clk) if (run1) begin
        if (samp1) begin
            ys     = cal1 ? 0.0 : vin;
            in_cal = cal1;
            n_step = 0;
        end else if (step1) begin
            ys = y;
        end else begin
            ys = 0.0;
        end
    end

    // phi2 ends just after the rising edge, where the strobe (clk & run2) leads it
    always @(posedge clk) if (run2) begin
        if (step2) begin
            n_step = n_step + 1;
            d = d2 ^ (inv_force && in_cal && n_step == 1);
            y = y + (gain - 1.0) * (ys - (d ? 1.0 : -1.0));
        end else if (rst2) begin
            y = 0.0;
        end else begin
            y = ys;
        end
        q <= (y + OFFSET > 0.0);
    end
endmodule
