// charge-sensitive preamplifier and cd driver, seen at y
module csa (
    input  logic clk,
    input  real  step_ns,
    input  real  charge_fc_ns,
    input  real  gain_mv_fc,
    input  real  rise_ns,
    input  real  loop_ns,
    input  real  decay_ns,
    input  real  low_mv,
    input  real  high_mv,
    output real  y,
    output real  y_change
);
    real feedback_fc;
    real last_y;

    initial begin
        feedback_fc = 0.0;
        last_y = 0.0;
    end

    // charge on cf, discharged by rf
    always_ff @(posedge clk) begin
        feedback_fc <= feedback_fc * $exp(-step_ns / decay_ns) + charge_fc_ns * step_ns;
        last_y <= y;
    end

    // the loop's response to the charge on cf, the second order of a gm-C section; its cells see
    // charge rather than volts and stay linear, so their scale is set far out of reach
    section response (.clk, .step_ns, .in(feedback_fc), .gain(gain_mv_fc), .tau_ns(rise_ns),
                      .cell_ns(loop_ns), .scale_mv(1e12), .load_mv(1e12),
                      .low_mv, .high_mv, .out(y));

    assign y_change = y - last_y;
endmodule
