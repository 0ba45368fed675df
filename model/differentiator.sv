// cd into node d, held by 1/gm_d, with the pole-zero current from the csa
module differentiator (
    input  logic clk,
    input  real  step_ns,
    input  real  y,
    input  real  y_change,
    input  real  gain,
    input  real  tau_ns,
    input  real  cell_ns,
    input  real  pole_zero_ns,
    output real  d
);
    real sensed;

    initial begin
        sensed = 0.0;
        d = 0.0;
    end

    // gain is cd over the whole capacitance at d, and the pole-zero current sees the same share;
    // the cells holding d answer through their own lag
    always_ff @(posedge clk) begin
        d <= d + gain * (y_change + (y - d) * step_ns / pole_zero_ns) - sensed * step_ns / tau_ns;
        sensed <= sensed + (d - sensed) * (1.0 - $exp(-step_ns / cell_ns));
    end
endmodule
