// gm-C section: the node integrates its input cells' current against its load cells', and both
// kinds of cell pass their input on through their own lag and compress it on their own scale
module section
    import limits::clip;
    import limits::compress;
(
    input  logic clk,
    input  real  step_ns,
    input  real  in,
    input  real  gain,
    input  real  tau_ns,
    input  real  cell_ns,
    input  real  scale_mv,
    input  real  load_mv,
    input  real  low_mv,
    input  real  high_mv,
    output real  out
);
    real sensed_in;
    real sensed_out;

    initial begin
        sensed_in = 0.0;
        sensed_out = 0.0;
        out = 0.0;
    end

    always_ff @(posedge clk) begin
        sensed_in <= sensed_in + (in - sensed_in) * (1.0 - $exp(-step_ns / cell_ns));
        out <= clip(out + (gain * compress(sensed_in, scale_mv) - compress(sensed_out, load_mv)) * step_ns / tau_ns,
                    low_mv, high_mv);
        sensed_out <= sensed_out + (out - sensed_out) * (1.0 - $exp(-step_ns / cell_ns));
    end
endmodule
