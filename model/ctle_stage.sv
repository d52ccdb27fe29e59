// CTLE stage as one zero and two poles in each setting, bilinear at the model step.
module ctle_stage (
  input logic tick,
  input logic long,
  input logic shunt,  // long shunt across the outputs, meaningful only with long
  input real in,
  output real out
);
  import lucor_model_pkg::*;

  real b[3][3];  // [setting][tap], settings short, long with its shunt, long without it
  real a[3][3];
  real state1 = 0.0, state2 = 0.0;
  bit unshunted_loaded = 0;

  function automatic void set_coefficients(int setting, string name);
    real gain, zero, pole1, pole2, c, n0, n1, d0, d1, d2, a0;
    gain = param({"ctle_", name, "_gain"});
    zero = 6.283185307179586 * param({"ctle_", name, "_zero_hz"});
    pole1 = 6.283185307179586 * param({"ctle_", name, "_pole1_hz"});
    pole2 = 6.283185307179586 * param({"ctle_", name, "_pole2_hz"});
    assert (gain > 0.0 && gain < 4.0) else $fatal(1, "ctle_stage: %s gain %g", name, gain);
    assert (zero > 0.0 && pole1 > 0.0 && pole2 > 0.0)
      else $fatal(1, "ctle_stage: %s zero and poles must be positive", name);
    assert (pole1 < 0.4e12 && pole2 < 0.4e12 && zero < 0.4e12)
      else $fatal(1, "ctle_stage: %s zero or pole too close to the step rate", name);

    // H(s) = gain (1 + s/zero) / ((1 + s/pole1)(1 + s/pole2)), s -> c (1 - 1/z) / (1 + 1/z)
    c = 2.0 / (STEP / PS);
    n0 = gain;
    n1 = gain / zero;
    d0 = 1.0;
    d1 = 1.0 / pole1 + 1.0 / pole2;
    d2 = 1.0 / (pole1 * pole2);
    a0 = d0 + d1 * c + d2 * c * c;
    b[setting][0] = (n0 + n1 * c) / a0;
    b[setting][1] = 2.0 * n0 / a0;
    b[setting][2] = (n0 - n1 * c) / a0;
    a[setting][1] = (2.0 * d0 - 2.0 * d2 * c * c) / a0;
    a[setting][2] = (d0 - d1 * c + d2 * c * c) / a0;
  endfunction

  initial begin
    set_coefficients(0, "short");
    set_coefficients(1, "long");
  end

  // Read on first use, so that the NRZ benches' parameter files need not carry these entries
  task automatic load_unshunted();
    set_coefficients(2, "long_unshunted");
    unshunted_loaded = 1;
  endtask

  // TRANSPOSED DIRECT FORM II
  always @(posedge tick) begin
    real y;
    int s;
    assert (in == in && in < 2.0 && in > -2.0) else $fatal(1, "ctle_stage: input %g", in);
    assert (long || !shunt) else $fatal(1, "ctle_stage: the shunt is given only with the long setting");
    if (long && !shunt && !unshunted_loaded) load_unshunted();
    s = !long ? 0 : shunt ? 1 : 2;
    y = b[s][0] * in + state1;
    state1 <= b[s][1] * in - a[s][1] * y + state2;
    state2 <= b[s][2] * in - a[s][2] * y;
    assert (y == y && y < 4.0 && y > -4.0) else $fatal(1, "ctle_stage: output %g runs away", y);
    out <= y;
  end
endmodule
