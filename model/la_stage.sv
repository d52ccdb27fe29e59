// Limiting stage as a tanh with one output pole, or in its lin setting a near-unity linear stage.
module la_stage (
  input logic tick,
  input logic lin,  // source degeneration between split tails, DFE mode
  input real in,
  output real out
);
  import lucor_model_pkg::*;

  real gain[2], half_swing[2], b0[2], a1[2];  // [setting], setting 1 is lin
  bit lin_loaded = 0;
  real last_in = 0.0;

  function automatic void set_setting(int setting, string prefix);
    real c, w;
    gain[setting] = param({prefix, "_gain"});
    half_swing[setting] = param({prefix, "_full_swing"}) / 2.0;
    w = 6.283185307179586 * param({prefix, "_pole_hz"});
    assert (half_swing[setting] > 0.05 && half_swing[setting] < 1.0)
      else $fatal(1, "la_stage: %s full swing %g", prefix, 2.0 * half_swing[setting]);
    assert (w > 0.0 && w < 0.4e12) else $fatal(1, "la_stage: %s pole %g rad/s", prefix, w);
    c = 2.0 / (STEP / PS);
    b0[setting] = w / (w + c);
    a1[setting] = (w - c) / (w + c);
  endfunction

  initial begin
    set_setting(0, "la_stage");
    assert (gain[0] > 1.0 && gain[0] < 10.0) else $fatal(1, "la_stage: gain %g", gain[0]);
  end

  // The lin entries are read when the setting is first used, so that the NRZ benches' parameter
  // files need not carry them.
  task automatic load_lin();
    set_setting(1, "la_stage_lin");
    assert (gain[1] > 0.3 && gain[1] < 2.0) else $fatal(1, "la_stage: lin gain %g is not near 0 dB", gain[1]);
    lin_loaded = 1;
  endtask

  always @(posedge tick) begin
    real limited;
    int s;
    assert (in == in && in < 2.0 && in > -2.0) else $fatal(1, "la_stage: input %g", in);
    if (lin && !lin_loaded) load_lin();
    s = lin ? 1 : 0;
    limited = half_swing[s] * tanh(gain[s] * in / half_swing[s]);
    out <= b0[s] * (limited + last_in) - a1[s] * out;
    last_in <= limited;
  end
endmodule
