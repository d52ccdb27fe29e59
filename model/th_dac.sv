// Threshold DAC of the DFE slicers as its level at each code, referred to the slicer inputs.
module th_dac (
  input logic h1_sign,  // high swaps the h1 pair, so h1 is negative
  input logic [5:0] h1_code,
  input logic [5:0] t_code,
  output real h1_plus,  // threshold of D+
  output real h1_minus,  // threshold of D-
  output real t  // threshold of the error slicers
);
  import lucor_model_pkg::*;

  real h1_level[64];
  real t_level[64];
  bit loaded = 0;

  // Both codes come from one DAC design, so h1 = (tA - tB) / 2 in codes holds by matching.
  localparam real LARGEST_STEP = 5.0e-3;
  localparam real LARGEST_LEVEL = 0.125;  // a level at the highest-gain corner

  function automatic void check_levels(string name, real level[64]);
    assert (level[0] > -LARGEST_STEP && level[0] < LARGEST_STEP)
      else $fatal(1, "th_dac: %s level %g V at code 0", name, level[0]);
    for (int k = 1; k < 64; k++)
      assert (level[k] > level[k - 1] && level[k] - level[k - 1] < LARGEST_STEP)
        else $fatal(1, "th_dac: %s step of %g V into code %0d", name, level[k] - level[k - 1], k);
    assert (level[63] > LARGEST_LEVEL) else $fatal(1, "th_dac: %s reaches only %g V", name, level[63]);
  endfunction

  initial begin
    for (int k = 0; k < 64; k++) begin
      h1_level[k] = param("th_dac_h1_level", 64, k);
      t_level[k] = param("th_dac_t_level", 64, k);
    end
    check_levels("h1", h1_level);
    check_levels("t", t_level);
    loaded = 1;
  end

  always_comb begin
    real magnitude;
    magnitude = loaded ? h1_level[h1_code] : 0.0;
    h1_plus = h1_sign ? -magnitude : magnitude;
    h1_minus = -h1_plus;
    t = loaded ? t_level[t_code] : 0.0;
  end
endmodule
