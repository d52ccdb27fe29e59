// Retiming, 1:4 demultiplexer and divide-by-four of the eight slicer decisions.
module demux (
  input logic ckd,
  input logic ckd_b,
  input logic d0p,
  input logic d0m,
  input logic x0,
  input logic e0,
  input logic d1p,
  input logic d1m,
  input logic x1,
  input logic e1,
  input logic rstb,
  output logic [7:0] data_p,
  output logic [7:0] data_m,
  output logic [7:0] err,
  output logic [7:0] edges,
  output logic clk200
);
  import lucor_model_pkg::*;

  real clock_delay, data_delay;
  logic [3:0] phase0_q, phase1_q;  // first retiming, {e, x, d-, d+}
  logic [7:0] pair;  // both phases of one ckd period, aligned
  logic [31:0] words;
  logic [1:0] count;

  initial begin
    clock_delay = param("demux_clock_delay") * PS;
    data_delay = param("demux_data_delay") * PS;
    assert (clock_delay > 0.0 && data_delay > 0.0 && clock_delay + data_delay < BENCH_PERIOD - STEP)
      else $fatal(1, "demux: delays %g and %g ps", clock_delay, data_delay);
    data_p = 0;
    data_m = 0;
    err = 0;
    edges = 0;
    clk200 = 0;
    count = 0;
  end

  // RETIMING
  always @(posedge ckd_b) phase1_q <= {e1, x1, d1m, d1p};

  // DEMULTIPLEXER AND DIVIDER
  // Phase 0 waits one ckd period so that it leaves with phase 1 of the same period. All four
  // bits of both phases share the one divider, so every word of a cycle comes from the same edges.
  always @(posedge ckd) begin
    logic [31:0] shifted;
    logic [1:0] next_count;
    logic [7:0] next_p, next_m, next_err, next_edges;
    phase0_q <= {e0, x0, d0m, d0p};
    pair <= {phase1_q, phase0_q};
    shifted = {pair, words[31:8]};
    words <= shifted;
    next_count = rstb ? count + 2'd1 : 2'd0;
    count <= next_count;
    for (int k = 0; k < 8; k++) begin
      next_p[k] = shifted[4 * k];
      next_m[k] = shifted[4 * k + 1];
      next_err[k] = shifted[4 * k + 2];
      next_edges[k] = shifted[4 * k + 3];
    end

    #(clock_delay);
    clk200 = next_count[1];
    if (rstb && next_count == 2'd0) begin
      #(data_delay);
      data_p = next_p;
      data_m = next_m;
      err = next_err;
      edges = next_edges;
    end
  end
endmodule
