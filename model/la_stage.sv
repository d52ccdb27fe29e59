// Limiting stage as a tanh with one output pole.
module la_stage (
  input logic tick,
  input real in,
  output real out
);
  import lucor_model_pkg::*;

  real gain, half_swing, b0, a1;
  real last_in = 0.0;

  initial begin
    real c, w;
    gain = param("la_stage_gain");
    half_swing = param("la_stage_full_swing") / 2.0;
    w = 6.283185307179586 * param("la_stage_pole_hz");
    assert (gain > 1.0 && gain < 10.0) else $fatal(1, "la_stage: gain %g", gain);
    assert (half_swing > 0.05 && half_swing < 1.0) else $fatal(1, "la_stage: full swing %g", 2.0 * half_swing);
    assert (w > 0.0 && w < 0.4e12) else $fatal(1, "la_stage: pole %g rad/s", w);
    c = 2.0 / (STEP / PS);
    b0 = w / (w + c);
    a1 = (w - c) / (w + c);
  end

  always @(posedge tick) begin
    real limited;
    assert (in == in && in < 2.0 && in > -2.0) else $fatal(1, "la_stage: input %g", in);
    limited = half_swing * tanh(gain * in / half_swing);
    out <= b0 * (limited + last_in) - a1 * out;
    last_in <= limited;
  end
endmodule
