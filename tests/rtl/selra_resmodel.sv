// Behavioural model of the Selra MDAC and comparator for the controller's benches (bench code).
//
// Levels are in units of Vref (full scale +-1). At each rising clk edge the model first completes the
// cycle that ends (seen through the controls of that cycle) and then strobes the comparator:
//   cycle 0 (samp): transfer, y = vin, or 0 in cal mode (the bottom plates sample vcm)
//   cycle k (step): y = beta*y - (beta - 1) D_k, D_k = fval when force_d1, else the latched q
//   cycle 15 (rstc): y = 0
//   strobe: q = (y > -offset), held until the next rising edge (comparator offset: offset)
// inv_force models a slip in the switch driver: the forced DAC level is the opposite of fval.
// gain starts at BETA; a bench may change it between conversions (mdl.gain = ...).
`timescale 1ns / 1ps

module selra_resmodel #(
    parameter real BETA   = 1.81,
    parameter real OFFSET = 0.013
) (
    input  logic clk,
    input  logic run,
    input  logic samp,
    input  logic step,
    input  logic rstc,
    input  logic calm,
    input  logic force_d1,
    input  logic fval,
    input  real  vin,
    input  logic inv_force,
    output logic q
);
    real  y;
    real  gain;
    logic d;

    initial begin
        y    = 0.0;
        gain = BETA;
        q    = 1'b0;
    end

    always @(posedge clk) begin
        if (run) begin
            if (samp) y = calm ? 0.0 : vin;
            else if (step) begin
                d = force_d1 ? (fval ^ inv_force) : q;
                y = gain * y - (gain - 1.0) * (d ? 1.0 : -1.0);
            end else if (rstc) y = 0.0;
        end
        q <= (y + OFFSET > 0.0);
    end
endmodule
