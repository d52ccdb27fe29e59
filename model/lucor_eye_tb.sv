// Slicer-input waveform of the model front end under PRBS7, for the eye against the transistor lane.
module lucor_eye_tb;
  import lucor_model_pkg::*;

  logic tick, event_toggle, tx_active = 1, run = 0, channel_long;
  real level, start, slicer_in, correction, offset_v = 0.0, tx_ppm = 0.0;
  logic sat;
  int bit_count, sent_count = 0, wave_fd, bits_fd;
  string channel, wave_name, bits_name;
  real stop_after;  // ps of flight allowed after the last bit leaves
  real run_after;  // ps from the first bit to run rising, as in the transistor lane

  step_clock steps (.tick);
  bench_tx transmitter (.active(tx_active), .ppm(tx_ppm), .level, .start, .event_toggle);

  // The front end starts from rest with the loop held, and run rises as in the transistor lane.
  lucor_front front (
    .tick, .level, .start, .event_toggle, .channel_long, .long(channel_long), .run, .offset_v,
    .slicer_in, .correction, .sat
  );

  initial begin
    if (!$value$plusargs("channel=%s", channel) || !(channel == "long" || channel == "short"))
      $fatal(1, "eye: +channel=long or +channel=short is needed");
    if (!$value$plusargs("bits=%d", bit_count) || bit_count < 140 || bit_count > 100000)
      $fatal(1, "eye: +bits= must give 140 to 100000 bits");
    if (!$value$plusargs("wave=%s", wave_name) || !$value$plusargs("sent=%s", bits_name))
      $fatal(1, "eye: +wave= and +sent= files are needed");
    if (!$value$plusargs("run_after_ps=%f", run_after) || run_after < 0.0 || run_after > 1.0e6)
      $fatal(1, "eye: +run_after_ps= must give 0 to 1e6 ps");
    channel_long = channel == "long";
    stop_after = channel_long ? 16000.0 : 4000.0;
    wave_fd = $fopen(wave_name, "w");
    bits_fd = $fopen(bits_name, "w");
    if (wave_fd == 0 || bits_fd == 0) $fatal(1, "eye: cannot open %s or %s", wave_name, bits_name);
    $fdisplay(wave_fd, "# time_ps slicer_in_v");
    $fdisplay(wave_fd, "%.3f %.6e", $realtime, slicer_in);
    $fdisplay(bits_fd, "# start_ps bit");
  end

  initial begin
    #(FIRST_BIT + run_after - $realtime);
    run = 1;
  end

  // RECORD
  always @(event_toggle) begin
    if (sent_count < bit_count) begin
      assert (level == 1.0 || level == -1.0) else $fatal(1, "eye: transmitter idle at bit %0d", sent_count);
      $fdisplay(bits_fd, "%.3f %0d", start, level > 0.0);
      sent_count++;
    end else if (sent_count == bit_count) begin
      sent_count++;
      #(stop_after);
      $fclose(wave_fd);
      $fclose(bits_fd);
      $display("eye: %0d bits on the %s channel", bit_count, channel);
      $finish;
    end
  end

  always @(posedge tick) begin
    assert (slicer_in == slicer_in) else $fatal(1, "eye: slicer input is not a number");
    $fdisplay(wave_fd, "%.3f %.6e", $realtime, slicer_in);
  end
endmodule
