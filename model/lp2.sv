// second lowpass: na2 from n2, n4 from na2
module lp2 (
    input  logic clk,
    input  real  step_ns,
    input  real  n2,
    input  real  na2_gain,
    input  real  na2_tau_ns,
    input  real  na2_cell_ns,
    input  real  na2_scale_mv,
    input  real  na2_load_mv,
    input  real  na2_low_mv,
    input  real  na2_high_mv,
    input  real  n4_gain,
    input  real  n4_tau_ns,
    input  real  n4_cell_ns,
    input  real  n4_scale_mv,
    input  real  n4_load_mv,
    input  real  n4_low_mv,
    input  real  n4_high_mv,
    output real  na2,
    output real  n4
);
    section first (.clk, .step_ns, .in(n2), .gain(na2_gain), .tau_ns(na2_tau_ns), .cell_ns(na2_cell_ns),
                   .scale_mv(na2_scale_mv), .load_mv(na2_load_mv), .low_mv(na2_low_mv),
                   .high_mv(na2_high_mv), .out(na2));
    section second (.clk, .step_ns, .in(na2), .gain(n4_gain), .tau_ns(n4_tau_ns), .cell_ns(n4_cell_ns),
                    .scale_mv(n4_scale_mv), .load_mv(n4_load_mv), .low_mv(n4_low_mv),
                    .high_mv(n4_high_mv), .out(n4));
endmodule
