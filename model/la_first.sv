// First limiting stage with its correction pair and the two peak detectors.
module la_first #(
  parameter real DETECTOR_SCALE = 1.0  // detector attack time constant multiplier
) (
  input logic tick,
  input real in,
  input real offset_v,  // extra input-referred offset
  input real ctl,  // ctlp - ctln
  output real out,
  output real correction,  // input-referred
  output real pkp,
  output real pkn
);
  import lucor_model_pkg::*;

  real gain, half_swing, offset, range, magnitude, slope;
  real attack, rise_p, fall_p, rise_n, fall_n, idle_level, droop, b0, a1;
  real held_p = 0.0, held_n = 0.0;
  real last = 0.0;
  int quiet = 0;  // steps since the output last crossed zero

  // The block runs fit the transition steps and attack under PRBS7, whose runs are at most 7 UI, so the
  // idle droop starts only after a longer quiet spell and leaves that fit alone.
  localparam int QUIET_STEPS = 16 * 32;

  initial begin
    real c, w;
    gain = param("la_first_gain");
    half_swing = param("la_first_full_swing") / 2.0;
    offset = param("la_first_offset");
    range = param("correction_range");
    slope = param("correction_slope");
    magnitude = range < 0.0 ? -range : range;
    attack = 1.0 - $exp(-STEP / (param("detector_attack_tau") * PS * DETECTOR_SCALE));
    rise_p = param("detector_p_rise_step");
    fall_p = param("detector_p_fall_step");
    rise_n = param("detector_n_rise_step");
    fall_n = param("detector_n_fall_step");
    idle_level = param("detector_idle_level");
    droop = 1.0 - $exp(-STEP / (param("detector_idle_tau") * PS));
    w = 6.283185307179586 * param("la_first_pole_hz");
    c = 2.0 / (STEP / PS);
    b0 = w / (w + c);
    a1 = (w - c) / (w + c);
    assert (gain > 0.5 && gain < 5.0) else $fatal(1, "la_first: gain %g", gain);
    assert (half_swing > 0.1 && half_swing < 1.0) else $fatal(1, "la_first: full swing %g", 2.0 * half_swing);
    assert (range != 0.0 && range > -0.5 && range < 0.5) else $fatal(1, "la_first: correction range %g", range);
    assert (slope != 0.0 && slope > -2.0 && slope < 2.0) else $fatal(1, "la_first: correction slope %g", slope);
    assert (attack > 0.0 && attack < 1.0) else $fatal(1, "la_first: detector attack %g per step", attack);
    assert (w > 0.0 && w < 0.4e12) else $fatal(1, "la_first: pole %g rad/s", w);
    assert (droop > 0.0 && droop < 0.01) else $fatal(1, "la_first: idle droop %g per step", droop);
    assert (idle_level > -half_swing && idle_level < half_swing)
      else $fatal(1, "la_first: detector idle level %g", idle_level);
  end

  // CORRECTION PAIR
  // The slope carries the pair's polarity, so an inverted pair turns the loop's feedback positive.
  always_comb correction = -magnitude * tanh(slope * ctl / magnitude);

  // AMPLIFIER AND DETECTORS
  // The detectors read the stage ahead of its output pole. Their attack and steps are fitted to the
  // transistors' held nodes, which already carry the pole's effect.
  always @(posedge tick) begin
    real y, up_p, up_n;
    assert (in == in && in < 2.0 && in > -2.0) else $fatal(1, "la_first: input %g", in);
    assert (offset_v == offset_v && offset_v < 1.0 && offset_v > -1.0) else $fatal(1, "la_first: offset_v %g", offset_v);
    y = half_swing * tanh(gain * (in + offset + offset_v + correction) / half_swing);

    // Under data each held node tracks its own output upwards and moves by its step at a transition.
    // On a quiet line it relaxes to its idle level, which sits below the level under data.
    up_p = held_p;
    up_n = held_n;
    if (y > 0.0 && last <= 0.0) begin
      up_p += rise_p;
      up_n += fall_n;
      quiet <= 0;
    end else if (y < 0.0 && last >= 0.0) begin
      up_p += fall_p;
      up_n += rise_n;
      quiet <= 0;
    end else if (quiet < QUIET_STEPS) begin
      quiet <= quiet + 1;
    end
    if (quiet >= QUIET_STEPS) begin
      up_p += droop * (y / 2.0 + idle_level - up_p);
      up_n += droop * (-y / 2.0 + idle_level - up_n);
    end else begin
      if (y / 2.0 > up_p) up_p += attack * (y / 2.0 - up_p);
      if (-y / 2.0 > up_n) up_n += attack * (-y / 2.0 - up_n);
    end
    assert (up_p < half_swing + 0.1 && up_p > -half_swing - 0.5 && up_n < half_swing + 0.1 && up_n > -half_swing - 0.5)
      else $fatal(1, "la_first: held nodes %g %g out of range", up_p, up_n);

    held_p <= up_p;
    held_n <= up_n;
    last <= y;
    out <= b0 * (y + last) - a1 * out;
  end

  assign pkp = held_p;
  assign pkn = held_n;
endmodule
