// Offset loop settling over the pole and zero spread, and the detector block under PRBS7.
module lucor_settle_tb;
  import lucor_model_pkg::*;

  localparam int COMBINATIONS = 9;  // nominal, then every pole and zero at 0.75 and 1.25 of its frequency
  localparam real T_HOLD = 400000.0;  // ps, loop held following settling on data
  localparam real T_RUN = 420000.0;  // run rises with the 20 mV step
  localparam real T_STOP = 820000.0;
  localparam real STEP_V = 0.020;
  localparam int DUMP_EVERY = 4;

  // Block source, matching the transistor block run
  localparam real BLOCK_START = 2000.0;
  localparam real BLOCK_SWING = 0.6;
  localparam real BLOCK_RAMP = 100.0;  // 60 ps 20-80 %
  localparam int BLOCK_BITS = 340;

  function automatic real time_constant(int combination, int bit_index);
    if (combination == 0) return 1.0;
    return ((combination - 1) >> bit_index) & 1 ? 1.0 / 1.25 : 1.0 / 0.75;
  endfunction

  logic tick, event_toggle, tx_active = 1, run = 1;
  real level, start, offset_v = 0.0, tx_ppm = 0.0;

  step_clock steps (.tick);
  bench_tx transmitter (.active(tx_active), .ppm(tx_ppm), .level, .start, .event_toggle);

  // SPREAD ON BOTH CHANNELS
  real correction[2][COMBINATIONS];

  for (genvar c = 0; c < 2; c++) begin : channels
    for (genvar i = 0; i < COMBINATIONS; i++) begin : spread
      real slicer_in;
      logic sat;
      lucor_front #(
        .DETECTOR_SCALE(time_constant(i, 0)), .ZERO_SCALE(time_constant(i, 1)), .POLE_SCALE(time_constant(i, 2))
      ) front (
        .tick, .level, .start, .event_toggle, .channel_long(c == 1), .long(c == 1), .run, .offset_v,
        .slicer_in, .correction(correction[c][i]), .sat
      );
    end
  end

  // DETECTOR BLOCK
  logic [BLOCK_BITS-1:0] block_bits;
  real block_in, block_ctle, block_out, block_correction, block_ctl, block_pkp, block_pkn;
  logic block_sat;

  function automatic real block_level(real t);
    int index;
    real boundary, previous, following;
    if (t < BLOCK_START) return 0.0;
    index = int'($floor((t - BLOCK_START) / UI));
    if (index >= BLOCK_BITS) return block_bits[BLOCK_BITS - 1] ? 1.0 : -1.0;
    following = block_bits[index] ? 1.0 : -1.0;
    previous = index == 0 ? 0.0 : (block_bits[index - 1] ? 1.0 : -1.0);
    boundary = BLOCK_START + real'(index) * UI;
    if (index == 0 && t < boundary + BLOCK_RAMP / 2.0) return following * (t - boundary) / (BLOCK_RAMP / 2.0);
    if (t < boundary + BLOCK_RAMP / 2.0) return previous + (following - previous) * (t - boundary + BLOCK_RAMP / 2.0) / BLOCK_RAMP;
    if (index + 1 < BLOCK_BITS && t > boundary + UI - BLOCK_RAMP / 2.0) begin
      previous = following;
      following = block_bits[index + 1] ? 1.0 : -1.0;
      return previous + (following - previous) * (t - boundary - UI + BLOCK_RAMP / 2.0) / BLOCK_RAMP;
    end
    return following;
  endfunction

  initial begin
    logic [6:0] state = 7'h7F;
    for (int k = 0; k < BLOCK_BITS; k++) begin
      block_bits[k] = state[6] ^ state[5];
      state = {state[5:0], block_bits[k]};
    end
  end

  always @(posedge tick) block_in <= BLOCK_SWING / 2.0 * block_level($realtime);

  ctle_stage block_stage (.tick, .long(1'b0), .shunt(1'b0), .in(block_in), .out(block_ctle));
  la_first block_first (
    .tick, .in(block_ctle), .offset_v(0.0), .ctl(block_ctl), .out(block_out), .correction(block_correction),
    .pkp(block_pkp), .pkn(block_pkn)
  );
  offset_comp block_comp (.tick, .pkp(block_pkp), .pkn(block_pkn), .run(1'b1), .ctl(block_ctl), .sat(block_sat));

  // RECORD
  int out = 0, count = 0;

  always @(posedge tick) begin
    count++;
    if (out != 0 && count % DUMP_EVERY == 0) begin
      $fwrite(out, "%.3f %.9e", $realtime, block_ctl);
      for (int c = 0; c < 2; c++)
        for (int i = 0; i < COMBINATIONS; i++) $fwrite(out, " %.9e", correction[c][i]);
      $fwrite(out, "\n");
    end
  end

  initial begin
    string name;
    if (!$value$plusargs("out=%s", name)) name = "settle.txt";
    out = $fopen(name, "w");
    if (out == 0) $fatal(1, "cannot write %s", name);
    $fwrite(out, "# time_ps block_ctl");
    for (int c = 0; c < 2; c++)
      for (int i = 0; i < COMBINATIONS; i++)
        $fwrite(out, " %s:%0.2f:%0.2f:%0.2f", c == 1 ? "long" : "short", time_constant(i, 0), time_constant(i, 1),
                time_constant(i, 2));
    $fwrite(out, "\n# t_run_ps %.1f\n", T_RUN);
    #(T_HOLD);
    run = 0;
    #(T_RUN - T_HOLD);
    run = 1;
    offset_v = STEP_V;
    #(T_STOP - T_RUN);
    $fclose(out);
    $finish;
  end
endmodule
