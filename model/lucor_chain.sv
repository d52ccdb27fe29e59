// Pads to slicer inputs: CTLE, limiting amplifier and offset loop, in any channel setting.
module lucor_chain #(
  parameter real DETECTOR_SCALE = 1.0,
  parameter real ZERO_SCALE = 1.0,
  parameter real POLE_SCALE = 1.0
) (
  input logic tick,
  input real pads,
  input logic long,
  input logic shunt,
  input logic lin,
  input logic run,
  input real offset_v,
  output real first,  // la_first output, for the benches
  output real second,  // first la_stage output, for the benches
  output real slicer_in,
  output real correction,
  output logic sat
);
  import lucor_model_pkg::*;

  real ctle1, ctle2, ctl, pkp, pkn;

  // EQUALISER
  ctle_stage ctle_first (.tick, .long, .shunt, .in(pads), .out(ctle1));
  ctle_stage ctle_second (.tick, .long, .shunt, .in(ctle1), .out(ctle2));

  // LIMITING AMPLIFIER AND OFFSET LOOP
  la_first #(.DETECTOR_SCALE(DETECTOR_SCALE)) amplifier (
    .tick, .in(ctle2), .offset_v, .ctl, .out(first), .correction, .pkp, .pkn
  );

  offset_comp #(.ZERO_SCALE(ZERO_SCALE), .POLE_SCALE(POLE_SCALE)) compensator (
    .tick, .pkp, .pkn, .run, .ctl, .sat
  );

  la_stage second_stage (.tick, .lin, .in(first), .out(second));
  la_stage third_stage (.tick, .lin, .in(second), .out(slicer_in));
endmodule
