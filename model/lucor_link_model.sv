// Bench transmitter, both channels and the lane from pad to demux outputs.
module lucor_link_model (
  input logic rstb,
  input logic [5:0] code,
  input logic long,
  input logic run,
  input logic channel_long,
  input logic tx_active,
  input real tx_ppm,
  input real offset_v,
  output logic [7:0] data,
  output logic [7:0] \edge ,  // keyword, so the name is escaped
  output logic clk200,
  output logic sat
);
  import lucor_model_pkg::*;

  logic tick, event_toggle, ckd, ckd_b, cke, cke_b, d0, d1, e0, e1;
  real level, start, slicer_in, correction;  // slicer_in and correction are read by the benches
  real d0_instant, d1_instant, e0_instant, e1_instant;

  step_clock steps (.tick);

  bench_tx transmitter (.active(tx_active), .ppm(tx_ppm), .level, .start, .event_toggle);

  lucor_front front (
    .tick, .level, .start, .event_toggle, .channel_long, .long, .run, .offset_v, .slicer_in, .correction, .sat
  );

  // CLOCKS
  phase_interp #(.NAME("data")) data_interp (.code, .rstb, .clk(ckd), .clk_b(ckd_b));
  phase_interp #(.NAME("edge")) edge_interp (.code, .rstb, .clk(cke), .clk_b(cke_b));

  // SLICERS
  slicer #(.SALT(1)) slicer_d0 (.tick, .clk(ckd), .in(slicer_in), .threshold(0.0), .q(d0), .instant(d0_instant));
  slicer #(.SALT(2)) slicer_e0 (.tick, .clk(cke), .in(slicer_in), .threshold(0.0), .q(e0), .instant(e0_instant));
  slicer #(.SALT(3)) slicer_d1 (.tick, .clk(ckd_b), .in(slicer_in), .threshold(0.0), .q(d1), .instant(d1_instant));
  slicer #(.SALT(4)) slicer_e1 (.tick, .clk(cke_b), .in(slicer_in), .threshold(0.0), .q(e1), .instant(e1_instant));

  // NRZ: each data slicer stands for both speculative inputs, and no error slicer is fitted.
  demux outputs (
    .ckd, .ckd_b, .d0p(d0), .d0m(d0), .x0(1'b0), .e0, .d1p(d1), .d1m(d1), .x1(1'b0), .e1, .rstb,
    .data_p(data), .data_m(), .err(), .edges(\edge ), .clk200
  );
endmodule
