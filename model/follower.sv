// coupling capacitor and pmos follower into the 10 pF load, on the held baseline
module follower
    import limits::clip;
(
    input  logic clk,
    input  real  step_ns,
    input  real  n4,
    input  real  gain,
    input  real  tau_ns,
    input  real  low_mv,
    input  real  high_mv,
    input  real  baseline_mv,
    output real  out
);
    real pulse;

    initial pulse = 0.0;

    always_ff @(posedge clk)
        pulse <= clip(pulse + (gain * n4 - pulse) * (1.0 - $exp(-step_ns / tau_ns)), low_mv, high_mv);

    assign out = baseline_mv + pulse;
endmodule
