// DFE mode's channel (26 dB at 800 MHz) into rx_term.
module channel_dfe #(
  parameter real LEAD = 0.0
) (
  input logic tick,
  input real level,
  input real start,
  input logic event_toggle,
  output real pads
);
  channel_fir #(.NAME("dfe"), .LEAD(LEAD)) fir (.*);
endmodule
