// Retiming, 1:4 demultiplexer and divide-by-four of the slicer decisions.
module demux (
  input logic ckd,
  input logic ckd_b,
  input logic d0,
  input logic d1,
  input logic e0,
  input logic e1,
  input logic rstb,
  output logic [7:0] data,
  output logic [7:0] edges,
  output logic clk200
);
  import lucor_model_pkg::*;

  real clock_delay, data_delay;
  logic d0_q, e0_q, d1_q, e1_q;  // first retiming
  logic [3:0] pair;  // {e1, d1, e0, d0} of one ckd period, aligned
  logic [15:0] words;
  logic [1:0] count;

  initial begin
    clock_delay = param("demux_clock_delay") * PS;
    data_delay = param("demux_data_delay") * PS;
    assert (clock_delay > 0.0 && data_delay > 0.0 && clock_delay + data_delay < BENCH_PERIOD - STEP)
      else $fatal(1, "demux: delays %g and %g ps", clock_delay, data_delay);
    data = 0;
    edges = 0;
    clk200 = 0;
    count = 0;
  end

  // RETIMING
  always @(posedge ckd_b) begin
    d1_q <= d1;
    e1_q <= e1;
  end

  // DEMULTIPLEXER AND DIVIDER
  // D0/E0 wait one ckd period so that they leave with the D1/E1 of the same period.
  always @(posedge ckd) begin
    logic [15:0] shifted;
    logic [1:0] next_count;
    logic [7:0] next_data, next_edges;
    d0_q <= d0;
    e0_q <= e0;
    pair <= {e1_q, d1_q, e0_q, d0_q};
    shifted = {pair, words[15:4]};
    words <= shifted;
    next_count = rstb ? count + 2'd1 : 2'd0;
    count <= next_count;
    for (int k = 0; k < 4; k++) begin
      next_data[2 * k] = shifted[4 * k];
      next_edges[2 * k] = shifted[4 * k + 1];
      next_data[2 * k + 1] = shifted[4 * k + 2];
      next_edges[2 * k + 1] = shifted[4 * k + 3];
    end

    #(clock_delay);
    clk200 = next_count[1];
    if (rstb && next_count == 2'd0) begin
      #(data_delay);
      data = next_data;
      edges = next_edges;
    end
  end
endmodule
