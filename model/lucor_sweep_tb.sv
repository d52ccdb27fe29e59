// Static-code sweep of the link model: PRBS7 errors and edge votes at each interpolator code.
module lucor_sweep_tb;
  import lucor_model_pkg::*;

  logic rstb = 0, long, run = 1, channel_long, tx_active = 1, sat, clk200;
  logic [5:0] code = 0;
  logic [7:0] data, edge_bits;
  real tx_ppm = 0.0, offset_v = 0.0;
  int dwell_words = 64;
  int errors, checked, early, late;
  logic [6:0] history;
  logic last_bit, last_edge;
  bit counting;

  lucor_link_model link (
    .rstb, .code, .long, .run, .channel_long, .tx_active, .tx_ppm, .offset_v, .data, .\edge (edge_bits),
    .clk200, .sat
  );

  // CHECK WORDS
  // PRBS7 is self-synchronising: each bit is the XOR of the bits 7 and 6 places before it.
  always @(posedge clk200) begin
    for (int i = 0; i < 8; i++) begin
      if (counting) begin
        checked++;
        if (data[i] != (history[6] ^ history[5])) errors++;
        if (data[i] != last_bit) begin
          if ((i == 0 ? last_edge : edge_bits[i - 1]) == data[i]) early++;
          else late++;
        end
      end
      history = {history[5:0], data[i]};
      last_bit = data[i];
    end
    last_edge = edge_bits[7];
  end

  // WAVEFORM AT THE SLICER INPUTS
  int dump = 0;
  always @(posedge link.tick) if (dump != 0) $fwrite(dump, "%.3f %.6f %.6f\n", $realtime, link.slicer_in, link.correction);

  initial begin
    string channel, dump_name;
    if ($value$plusargs("dump=%s", dump_name)) dump = $fopen(dump_name, "w");
    if (!$value$plusargs("channel=%s", channel)) channel = "short";
    channel_long = channel == "long";
    long = channel_long;
    void'($value$plusargs("words=%d", dwell_words));
    #(20000.0);
    rstb = 1;
    #(300000.0);
    for (int step = 0; step < 64; step++) begin
      code = 6'(step ^ (step >> 1));
      repeat (8) @(posedge clk200);
      errors = 0; checked = 0; early = 0; late = 0;
      counting = 1;
      repeat (dwell_words) @(posedge clk200);
      counting = 0;
      $display("code %0d errors %0d of %0d early %0d late %0d", step, errors, checked, early, late);
    end
    $finish;
  end
endmodule
