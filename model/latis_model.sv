// the channel chained from its blocks; voltages in mV from their rest levels, times in ns
module latis_model (
    input  logic clk,
    input  real  step_ns,
    input  real  charge_fc_ns,
    input  real  csa_gain_mv_fc,
    input  real  csa_rise_ns,
    input  real  csa_loop_ns,
    input  real  csa_decay_ns,
    input  real  y_low_mv,
    input  real  y_high_mv,
    input  real  diff_gain,
    input  real  diff_tau_ns,
    input  real  diff_cell_ns,
    input  real  pole_zero_ns,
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
    input  real  sf_gain,
    input  real  sf_tau_ns,
    input  real  out_low_mv,
    input  real  out_high_mv,
    input  real  baseline_mv,
    output real  y,
    output real  d,
    output real  na1,
    output real  n2,
    output real  na2,
    output real  n4,
    output real  out
);
    real y_change;

    csa preamp (.clk, .step_ns, .charge_fc_ns, .gain_mv_fc(csa_gain_mv_fc), .rise_ns(csa_rise_ns),
                .loop_ns(csa_loop_ns), .decay_ns(csa_decay_ns), .low_mv(y_low_mv), .high_mv(y_high_mv),
                .y, .y_change);

    differentiator cr (.clk, .step_ns, .y, .y_change, .gain(diff_gain), .tau_ns(diff_tau_ns),
                       .cell_ns(diff_cell_ns), .pole_zero_ns, .d);

    lp1 first (.clk, .step_ns, .d, .na1_gain, .na1_tau_ns, .na1_cell_ns, .na1_scale_mv, .na1_load_mv,
               .na1_low_mv, .na1_high_mv, .n2_gain, .n2_tau_ns, .n2_cell_ns, .n2_scale_mv, .n2_load_mv,
               .n2_low_mv, .n2_high_mv, .na1, .n2);

    lp2 second (.clk, .step_ns, .n2, .na2_gain, .na2_tau_ns, .na2_cell_ns, .na2_scale_mv, .na2_load_mv,
                .na2_low_mv, .na2_high_mv, .n4_gain, .n4_tau_ns, .n4_cell_ns, .n4_scale_mv, .n4_load_mv,
                .n4_low_mv, .n4_high_mv, .na2, .n4);

    follower output_stage (.clk, .step_ns, .n4, .gain(sf_gain), .tau_ns(sf_tau_ns),
                           .low_mv(out_low_mv), .high_mv(out_high_mv), .baseline_mv, .out);
endmodule
