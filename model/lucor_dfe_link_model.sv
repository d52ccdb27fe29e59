// Bench transmitter, the long and DFE lines and the DFE-mode lane from pad to demux outputs.
module lucor_dfe_link_model (
  input logic rstb,
  input logic [5:0] code,
  input logic channel_dfe,  // 26 dB line, else the 16 dB long line
  input logic long,
  input logic shunt,
  input logic lin,
  input logic run,
  input logic h1_sign,
  input logic [5:0] h1_code,
  input logic [5:0] t_code,
  input logic tx_active,
  input real tx_ppm,
  input real offset_v,
  output logic [7:0] data_p,
  output logic [7:0] data_m,
  output logic [7:0] err,
  output logic [7:0] \edge ,  // keyword, so the name is escaped
  output logic clk200,
  output logic sat
);
  import lucor_model_pkg::*;

  // The channel looks ahead by the six registered stages behind it, so slicer_in is on time.
  localparam real LEAD = 6.0 * STEP;

  logic tick, event_toggle, ckd, ckd_b, cke, cke_b;
  logic d0p, d0m, d0p_q, d0m_q, x0, e0, d1p, d1m, x1, e1;
  real level, start, long_level, dfe_level, long_pads, dfe_pads, pads;
  real first, second, slicer_in, correction;  // read by the benches
  real h1_plus, h1_minus, t;
  real instant[8];

  step_clock steps (.tick);

  bench_tx transmitter (.active(tx_active), .ppm(tx_ppm), .level, .start, .event_toggle);

  // CHANNELS
  always_comb long_level = channel_dfe ? 0.0 : level;
  always_comb dfe_level = channel_dfe ? level : 0.0;

  channel_long #(.LEAD(LEAD)) long_channel (.tick, .level(long_level), .start, .event_toggle, .pads(long_pads));
  channel_dfe #(.LEAD(LEAD)) dfe_channel (.tick, .level(dfe_level), .start, .event_toggle, .pads(dfe_pads));

  always @(posedge tick) pads <= channel_dfe ? dfe_pads : long_pads;

  lucor_chain chain (
    .tick, .pads, .long, .shunt, .lin, .run, .offset_v, .first, .second, .slicer_in, .correction, .sat
  );

  // CLOCKS
  phase_interp #(.NAME("data")) data_interp (.code, .rstb, .clk(ckd), .clk_b(ckd_b));
  phase_interp #(.NAME("edge")) edge_interp (.code, .rstb, .clk(cke), .clk_b(cke_b));

  // SLICERS
  th_dac thresholds (.h1_sign, .h1_code, .t_code, .h1_plus, .h1_minus, .t);

  slicer #(.SALT(1)) slicer_d0p (.tick, .clk(ckd), .in(slicer_in), .threshold(h1_plus), .q(d0p_q), .instant(instant[0]));
  slicer #(.SALT(5)) slicer_d0m (.tick, .clk(ckd), .in(slicer_in), .threshold(h1_minus), .q(d0m_q), .instant(instant[1]));
  slicer #(.SALT(6)) slicer_x0 (.tick, .clk(ckd), .in(slicer_in), .threshold(t), .q(x0), .instant(instant[2]));
  slicer #(.SALT(2)) slicer_e0 (.tick, .clk(cke), .in(slicer_in), .threshold(0.0), .q(e0), .instant(instant[3]));
  slicer #(.SALT(3)) slicer_d1p (.tick, .clk(ckd_b), .in(slicer_in), .threshold(h1_plus), .q(d1p), .instant(instant[4]));
  slicer #(.SALT(7)) slicer_d1m (.tick, .clk(ckd_b), .in(slicer_in), .threshold(h1_minus), .q(d1m), .instant(instant[5]));
  slicer #(.SALT(8)) slicer_x1 (.tick, .clk(ckd_b), .in(slicer_in), .threshold(t), .q(x1), .instant(instant[6]));
  slicer #(.SALT(4)) slicer_e1 (.tick, .clk(cke_b), .in(slicer_in), .threshold(0.0), .q(e1), .instant(instant[7]));

  // BENCH FLIP
  // With +flip_ps=T the D0+ and D0- decisions of the first ckd period after T are inverted, so the
  // resolved bit of that instant is wrong whichever of the pair the logic takes.
  real flip_at = -1.0;
  logic flip_q = 1'b0;
  bit flipped = 1'b0;

  initial void'($value$plusargs("flip_ps=%f", flip_at));

  always @(posedge ckd) begin
    if (flip_q) flipped = 1'b1;
    flip_q <= !flipped && flip_at >= 0.0 && $realtime >= flip_at;
  end

  assign d0p = d0p_q ^ flip_q;
  assign d0m = d0m_q ^ flip_q;

  demux outputs (
    .ckd, .ckd_b, .d0p, .d0m, .x0, .e0, .d1p, .d1m, .x1, .e1, .rstb, .data_p, .data_m, .err, .edges(\edge ), .clk200
  );
endmodule
