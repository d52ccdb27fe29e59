// Unit checks of the model: channel superposition and slicer jitter.
module lucor_check_tb;
  import lucor_model_pkg::*;

  logic tick, event_toggle = 0, clk = 0, q;
  real level = 0.0, start = 0.0, pads, ramp = 0.0, instant;
  string mode;
  int out = 0;

  step_clock steps (.tick);
  channel_short #(.LEAD(0.0)) channel (.tick, .level, .start, .event_toggle, .pads);
  slicer #(.SALT(7)) sampler (.tick, .clk, .in(ramp), .threshold(0.0), .q, .instant);

  // CHANNEL: unipolar PRBS7 bits from FIRST_BIT, one line per step
  localparam real FIRST_BIT = 1007.3;  // ps, off the step grid
  localparam int BITS = 48;

  // pads holds the value of the last rising tick, half a step back
  always @(negedge tick) if (out != 0 && mode == "channel") $fwrite(out, "%.4f %.9e\n", $realtime - STEP / 2.0, pads);

  task automatic send_bits();
    logic [6:0] state = 7'h7F;
    logic next_bit;
    for (int k = 0; k < BITS; k++) begin
      #(FIRST_BIT + real'(k) * UI - $realtime);
      next_bit = state[6] ^ state[5];
      state = {state[5:0], next_bit};
      level = next_bit ? 1.0 : 0.0;
      start = $realtime;
      event_toggle = !event_toggle;
    end
  endtask

  // JITTER: a ramp through zero at a known offset from each nominal sampling instant
  localparam real SLOPE = 1.0e-3;  // V/ps
  localparam real FIRST_EDGE = 2003.7;
  localparam int OFFSETS = 41;  // -10 ps to +10 ps
  localparam int REPEATS = 300;
  real aperture, crossing = 0.0;

  always @(posedge tick) ramp <= mode == "jitter" ? SLOPE * ($realtime + STEP - crossing) : 0.0;

  // The ramp moves to the next crossing as the clock falls, half a period before the next edge.
  task automatic sample_ramp();
    real edge_time;
    aperture = param("slicer_aperture") * PS;
    crossing = FIRST_EDGE + aperture + offset_of(0);
    for (int n = 0; n < REPEATS * OFFSETS; n++) begin
      edge_time = FIRST_EDGE + real'(n) * BENCH_PERIOD;
      #(edge_time - $realtime);
      clk = 1;
      #(UI);
      clk = 0;
      crossing = edge_time + BENCH_PERIOD + aperture + offset_of(n + 1);
      #(UI - STEP);
      $fwrite(out, "%.2f %0d\n", offset_of(n), q);
    end
  endtask

  function automatic real offset_of(int n);
    return -10.0 + 0.5 * real'(n % OFFSETS);
  endfunction

  initial begin
    string name;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
    if (!$value$plusargs("out=%s", name)) $fatal(1, "no +out");
    out = $fopen(name, "w");
    if (out == 0) $fatal(1, "cannot write %s", name);
    if (mode == "channel") begin
      send_bits();
      #(param("channel_short_start") * PS + real'(int'(param("channel_short_taps"))) * STEP);
    end else if (mode == "jitter") sample_ramp();
    else $fatal(1, "unknown mode %s", mode);
    $fclose(out);
    $finish;
  end
endmodule
