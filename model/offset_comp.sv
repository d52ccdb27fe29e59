// Offset loop OTA and lag-lead network, integrated at the model step.
module offset_comp #(
  parameter real ZERO_SCALE = 1.0,  // multiplies the zero's time constant
  parameter real POLE_SCALE = 1.0  // multiplies both poles' time constants
) (
  input logic tick,
  input real pkp,
  input real pkn,
  input logic run,
  output real ctl,  // ctlp - ctln
  output logic sat  // judged on the integrating capacitor, as the circuit's comparators are
);
  import lucor_model_pkg::*;

  real gm, resistance, capacitance, shunt, output_resistance, swing, range, slope;
  real series, series_scaled, dominant;
  real node = 0.0;  // ctl, across the shunt capacitance
  real held = 0.0;  // integrating capacitor voltage
  real dt;

  initial begin
    gm = param("ota_gm");
    resistance = param("compensator_r");
    capacitance = param("compensator_c");
    shunt = param("compensator_shunt_c");
    swing = param("ota_swing");
    range = param("correction_range");
    slope = param("correction_slope");
    dt = STEP / PS;
    assert (gm > 1.0e-6 && gm < 1.0e-2) else $fatal(1, "offset_comp: gm %g", gm);
    assert (resistance > 0.0 && capacitance > 0.0) else $fatal(1, "offset_comp: R %g C %g", resistance, capacitance);
    assert (shunt > 0.0 && param("ota_rout") > 0.0)
      else $fatal(1, "offset_comp: shunt %g rout %g", shunt, param("ota_rout"));
    assert (swing > 0.05 && swing < 1.8) else $fatal(1, "offset_comp: swing %g", swing);

    // POLE_SCALE multiplies the series of C and the shunt, which sets the compensator's pole with R,
    // and rout is then chosen so that the OTA's output pole moves by the same factor.
    series = capacitance * shunt / (capacitance + shunt);
    series_scaled = series * POLE_SCALE;
    assert (series_scaled < capacitance) else $fatal(1, "offset_comp: pole scale %g too large for C", POLE_SCALE);
    dominant = param("ota_rout") * (capacitance + shunt) + resistance * capacitance;
    resistance = resistance * ZERO_SCALE;
    shunt = capacitance * series_scaled / (capacitance - series_scaled);
    output_resistance = (dominant * POLE_SCALE - resistance * capacitance) / (capacitance + shunt);
    assert (output_resistance > 0.0) else $fatal(1, "offset_comp: output resistance %g", output_resistance);

    // Both states are integrated by forward Euler, so every time constant must be long against the step.
    assert (resistance * capacitance > 20.0 * dt) else $fatal(1, "offset_comp: zero too fast for the step");
    assert (resistance * shunt > 20.0 * dt) else $fatal(1, "offset_comp: compensator pole too fast for the step");
    assert (output_resistance * shunt > 20.0 * dt) else $fatal(1, "offset_comp: output pole too fast for the step");
  end

  // LAG-LEAD
  // The OTA drives the shunt and R in series with C, its output clipping at the measured swing.
  // Held, the OTA is off and the shunt and C share their charge through R, as in the circuit.
  always @(posedge tick) begin
    real drive, branch, next;
    assert (pkp == pkp && pkn == pkn && pkp - pkn < 1.0 && pkp - pkn > -1.0)
      else $fatal(1, "offset_comp: detector difference %g", pkp - pkn);
    drive = run ? gm * (pkp - pkn) - node / output_resistance : 0.0;
    branch = (node - held) / resistance;
    next = node + (drive - branch) * dt / shunt;
    if (next > swing) next = swing;
    if (next < -swing) next = -swing;
    node <= next;
    held <= held + branch * dt / capacitance;
    ctl <= next;
    assert (next == next) else $fatal(1, "offset_comp: ctl %g", next);
  end

  // SATURATION FLAG
  // The held state carries the mean correction without the pattern wander that ctl shows.
  always_comb sat = tanh(slope * held / range) >= 0.9 || tanh(slope * held / range) <= -0.9;
endmodule
