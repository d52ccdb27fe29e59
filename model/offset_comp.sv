// Offset loop OTA and lag-lead network, integrated at the model step.
module offset_comp #(
  parameter real ZERO_SCALE = 1.0,  // multiplies the zero's time constant
  parameter real POLE_SCALE = 1.0  // multiplies the pole's time constant
) (
  input logic tick,
  input real pkp,
  input real pkn,
  input logic run,
  output real ctl,  // ctlp - ctln
  output logic sat
);
  import lucor_model_pkg::*;

  real gm, resistance, capacitance, output_resistance, swing, range, slope;
  real held = 0.0;  // integrating capacitor voltage
  real dt;

  initial begin
    gm = param("ota_gm");
    resistance = param("compensator_r") * ZERO_SCALE;
    capacitance = param("compensator_c");
    output_resistance = (param("ota_rout") + param("compensator_r")) * POLE_SCALE - resistance;
    swing = param("ota_swing");
    range = param("correction_range");
    slope = param("correction_slope");
    dt = STEP / PS;
    assert (gm > 1.0e-6 && gm < 1.0e-2) else $fatal(1, "offset_comp: gm %g", gm);
    assert (resistance > 0.0 && capacitance > 0.0) else $fatal(1, "offset_comp: R %g C %g", resistance, capacitance);
    assert (output_resistance > 0.0) else $fatal(1, "offset_comp: output resistance %g", output_resistance);
    assert (swing > 0.05 && swing < 1.8) else $fatal(1, "offset_comp: swing %g", swing);
    assert (resistance * capacitance > 20.0 * dt) else $fatal(1, "offset_comp: zero too fast for the step");
  end

  // LAG-LEAD
  // The OTA drives R in series with C, its output clipping at the measured swing.
  always @(posedge tick) begin
    real current, drive;
    assert (pkp == pkp && pkn == pkn && pkp - pkn < 1.0 && pkp - pkn > -1.0)
      else $fatal(1, "offset_comp: detector difference %g", pkp - pkn);
    if (run) begin
      current = (gm * (pkp - pkn) - held / output_resistance) / (1.0 + resistance / output_resistance);
      drive = held + resistance * current;
      if (drive > swing || drive < -swing) begin
        drive = drive > 0.0 ? swing : -swing;
        current = (drive - held) / resistance;
      end
    end else begin
      current = 0.0;
      drive = held;
    end
    held <= held + current * dt / capacitance;
    ctl <= drive;
    assert (drive <= swing + 1.0e-9 && drive >= -swing - 1.0e-9) else $fatal(1, "offset_comp: ctl %g", drive);
  end

  // SATURATION FLAG
  always_comb sat = tanh(slope * ctl / range) >= 0.9 || tanh(slope * ctl / range) <= -0.9;
endmodule
