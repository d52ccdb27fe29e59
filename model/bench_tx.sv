// Bench transmitter, PRBS7 NRZ at its own frequency offset, zero differential while idle.
module bench_tx #(
  parameter real FIRST_BIT = lucor_model_pkg::FIRST_BIT  // ps
) (
  input logic active,
  input real ppm,
  output real level,  // +1, -1 or 0 for the bit now leaving
  output real start,  // ps, time the bit left
  output logic event_toggle
);
  import lucor_model_pkg::*;

  logic [6:0] state = 7'h7F;
  logic next_bit;
  real bit_time;

  initial begin
    level = 0.0;
    start = 0.0;
    event_toggle = 0;
    bit_time = FIRST_BIT;
    forever begin
      #(bit_time - $realtime);
      assert (ppm > -1000.0 && ppm < 1000.0) else $fatal(1, "bench_tx: ppm %g out of range", ppm);
      next_bit = state[6] ^ state[5];
      state = {state[5:0], next_bit};
      level = active ? (next_bit ? 1.0 : -1.0) : 0.0;
      start = bit_time;
      event_toggle = !event_toggle;
      bit_time += UI / (1.0 + ppm * 1.0e-6);
    end
  end
endmodule
