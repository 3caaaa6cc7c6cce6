module tileclk_error (
  input  logic [9:0]         phase,
  input  logic [9:0]         phase_previous,
  input  logic [4:0]         n_target,
  output logic signed [10:0] error
);

  logic signed [11:0] delta;
  logic signed [11:0] increment;

  // increment modulo 768, taken into -384..383
  always_comb begin
    delta = 12'(phase) - 12'(phase_previous);
    if (delta < 0) delta = delta + 12'sd768;
    increment = (delta >= 12'sd384) ? delta - 12'sd768 : delta;
  end

  assign error = 11'(increment - 12'(6 * n_target));

endmodule
