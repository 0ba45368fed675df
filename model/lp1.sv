// first lowpass: na1 from the differentiator's copy current, n2 from na1
module lp1 (
    input  logic clk,
    input  real  step_ns,
    input  real  d,
    input  real  na1_gain,
    input  real  na1_tau_ns,
    input  real  na1_cell_ns,
    input  real  na1_scale_mv,
    input  real  na1_load_mv,
    input  real  na1_low_mv,
    input  real  na1_high_mv,
    input  real  n2_gain,
    input  real  n2_tau_ns,
    input  real  n2_cell_ns,
    input  real  n2_scale_mv,
    input  real  n2_load_mv,
    input  real  n2_low_mv,
    input  real  n2_high_mv,
    output real  na1,
    output real  n2
);
    section first (.clk, .step_ns, .in(d), .gain(na1_gain), .tau_ns(na1_tau_ns), .cell_ns(na1_cell_ns),
                   .scale_mv(na1_scale_mv), .load_mv(na1_load_mv), .low_mv(na1_low_mv),
                   .high_mv(na1_high_mv), .out(na1));
    section second (.clk, .step_ns, .in(na1), .gain(n2_gain), .tau_ns(n2_tau_ns), .cell_ns(n2_cell_ns),
                    .scale_mv(n2_scale_mv), .load_mv(n2_load_mv), .low_mv(n2_low_mv),
                    .high_mv(n2_high_mv), .out(n2));
endmodule
