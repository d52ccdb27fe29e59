// Pad to slicer inputs in the NRZ settings: channel, CTLE, limiting amplifier and offset loop.
module lucor_front #(
  parameter real DETECTOR_SCALE = 1.0,
  parameter real ZERO_SCALE = 1.0,
  parameter real POLE_SCALE = 1.0
) (
  input logic tick,
  input real level,
  input real start,
  input logic event_toggle,
  input logic channel_long,
  input logic long,
  input logic run,
  input real offset_v,
  output real slicer_in,
  output real correction,
  output logic sat
);
  import lucor_model_pkg::*;

  // The channel looks ahead by the six registered stages behind it, so slicer_in is on time.
  localparam real LEAD = 6.0 * STEP;

  real short_pads, long_pads, pads, first, second;
  real short_level, long_level;

  // CHANNELS
  always_comb short_level = channel_long ? 0.0 : level;
  always_comb long_level = channel_long ? level : 0.0;

  channel_short #(.LEAD(LEAD)) short_channel (
    .tick, .level(short_level), .start, .event_toggle, .pads(short_pads)
  );

  channel_long #(.LEAD(LEAD)) long_channel (
    .tick, .level(long_level), .start, .event_toggle, .pads(long_pads)
  );

  always @(posedge tick) pads <= channel_long ? long_pads : short_pads;

  // The NRZ long setting always carries its shunt, and the limiting stages never run lin.
  lucor_chain #(.DETECTOR_SCALE(DETECTOR_SCALE), .ZERO_SCALE(ZERO_SCALE), .POLE_SCALE(POLE_SCALE)) chain (
    .tick, .pads, .long, .shunt(long), .lin(1'b0), .run, .offset_v, .first, .second, .slicer_in, .correction, .sat
  );
endmodule
