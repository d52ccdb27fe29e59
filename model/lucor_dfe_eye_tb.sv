// Slicer-input waveform and resolved decisions of the DFE-mode lane under PRBS7, at fixed codes.
module lucor_dfe_eye_tb;
  import lucor_model_pkg::*;

  logic rstb = 0, run = 0, tx_active = 1, channel_dfe, long = 1, shunt, lin, h1_sign, clk200, sat;
  logic [5:0] code, h1_code, t_code;
  logic [7:0] data_p, data_m, err, edge_bits;
  real tx_ppm = 0.0, offset_v = 0.0;
  int bit_count, sent_count = 0, wave_fd, bits_fd, instants_fd = 0, h1_signed, t_value, code_value;
  int lin_value = 1, shunt_value = 0;
  string channel, wave_name, bits_name, instants_name;
  real stop_after;  // ps of flight allowed after the last bit leaves
  real run_after;  // ps from the first bit to run rising

  lucor_dfe_link_model link (
    .rstb, .code, .channel_dfe, .long, .shunt, .lin, .run, .h1_sign, .h1_code, .t_code, .tx_active, .tx_ppm,
    .offset_v, .data_p, .data_m, .err, .\edge (edge_bits), .clk200, .sat
  );

  // SETTINGS
  initial begin
    if (!$value$plusargs("channel=%s", channel) || !(channel == "long" || channel == "dfe"))
      $fatal(1, "dfe eye: +channel=long or +channel=dfe is needed");
    if (!$value$plusargs("bits=%d", bit_count) || bit_count < 140 || bit_count > 100000)
      $fatal(1, "dfe eye: +bits= must give 140 to 100000 bits");
    if (!$value$plusargs("wave=%s", wave_name) || !$value$plusargs("sent=%s", bits_name))
      $fatal(1, "dfe eye: +wave= and +sent= files are needed");
    if (!$value$plusargs("run_after_ps=%f", run_after) || run_after < 0.0 || run_after > 1.0e6)
      $fatal(1, "dfe eye: +run_after_ps= must give 0 to 1e6 ps");
    if (!$value$plusargs("h1=%d", h1_signed) || h1_signed < -63 || h1_signed > 63)
      $fatal(1, "dfe eye: +h1= must give a signed code from -63 to 63");
    if (!$value$plusargs("t=%d", t_value) || t_value < 0 || t_value > 63)
      $fatal(1, "dfe eye: +t= must give a code from 0 to 63");
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 63)
      $fatal(1, "dfe eye: +code= must give an interpolator code from 0 to 63");
    void'($value$plusargs("lin=%d", lin_value));
    void'($value$plusargs("shunt=%d", shunt_value));
    assert (lin_value == 0 || lin_value == 1) else $fatal(1, "dfe eye: +lin= is 0 or 1");
    assert (shunt_value == 0 || shunt_value == 1) else $fatal(1, "dfe eye: +shunt= is 0 or 1");

    channel_dfe = channel == "dfe";
    lin = lin_value == 1;
    shunt = shunt_value == 1;
    h1_sign = h1_signed < 0;
    h1_code = 6'(h1_signed < 0 ? -h1_signed : h1_signed);
    t_code = 6'(t_value);
    code = 6'(code_value ^ (code_value >> 1));
    stop_after = 24000.0;

    wave_fd = $fopen(wave_name, "w");
    bits_fd = $fopen(bits_name, "w");
    if (wave_fd == 0 || bits_fd == 0) $fatal(1, "dfe eye: cannot open %s or %s", wave_name, bits_name);
    if ($value$plusargs("instants=%s", instants_name)) begin
      instants_fd = $fopen(instants_name, "w");
      if (instants_fd == 0) $fatal(1, "dfe eye: cannot open %s", instants_name);
      $fdisplay(instants_fd, "# sampling_instant_ps of the D+ slicers");
    end
    $fdisplay(bits_fd, "# start_ps bit");
  end

  // The DAC's levels go into the record, so that the h1 sweep reads the model's own table.
  initial begin
    #(1.0);
    $fdisplay(wave_fd, "# h1_code %0d h1_v %.6e t_code %0d t_v %.6e lin %0d shunt %0d", h1_signed, link.h1_plus,
              t_value, link.t, lin_value, shunt_value);
    $fwrite(wave_fd, "# th_dac_h1_level");
    for (int k = 0; k < 64; k++) $fwrite(wave_fd, " %.6e", link.thresholds.h1_level[k]);
    $fwrite(wave_fd, "\n# time_ps first_v second_v slicer_in_v\n");
  end

  initial begin
    #(20000.0);
    rstb = 1;
  end

  initial begin
    #(FIRST_BIT + run_after - $realtime);
    run = 1;
  end

  // RESOLVED DECISIONS
  // d[i] = d[i-1] ? D+[i] : D-[i], checked against PRBS7's own recurrence.
  int errors = 0, checked = 0, error_ones = 0;
  logic [6:0] history = 0;
  logic last_bit = 0;
  int words = 0;
  localparam int SKIPPED_WORDS = 40;  // run-in of the offset loop and the demux

  always @(posedge clk200) begin
    logic resolved;
    words++;
    for (int i = 0; i < 8; i++) begin
      resolved = last_bit ? data_p[i] : data_m[i];
      if (words > SKIPPED_WORDS) begin
        checked++;
        if (resolved != (history[6] ^ history[5])) errors++;
        if (err[i]) error_ones++;
      end
      history = {history[5:0], resolved};
      last_bit = resolved;
    end
  end

  // RECORD
  bit recording = 1;

  always @(link.event_toggle) begin
    if (sent_count < bit_count) begin
      assert (link.level == 1.0 || link.level == -1.0) else $fatal(1, "dfe eye: transmitter idle at bit %0d", sent_count);
      $fdisplay(bits_fd, "%.3f %0d", link.start, link.level > 0.0);
      sent_count++;
    end else if (sent_count == bit_count) begin
      sent_count++;
      #(stop_after);
      recording = 0;
      $fclose(wave_fd);
      $fclose(bits_fd);
      if (instants_fd != 0) $fclose(instants_fd);
      $display("dfe eye: %0d bits on the %s line, h1 code %0d (%.2f mV), t code %0d (%.2f mV), interpolator code %0d",
               bit_count, channel, h1_signed, 1.0e3 * link.h1_plus, t_value, 1.0e3 * link.t, code_value);
      $display("resolved_errors = %0d", errors);
      $display("resolved_bits = %0d", checked);
      $display("error_slicer_ones = %0d", error_ones);
      $finish;
    end
  end

  always @(posedge link.tick) begin
    assert (link.slicer_in == link.slicer_in) else $fatal(1, "dfe eye: slicer input is not a number");
    if (recording)
      $fdisplay(wave_fd, "%.3f %.6e %.6e %.6e", $realtime, link.first, link.second, link.slicer_in);
  end

  always @(posedge clk200) if (instants_fd != 0 && recording)
    $fdisplay(instants_fd, "%.3f\n%.3f", link.instant[0], link.instant[4]);
endmodule
