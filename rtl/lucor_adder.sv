// Kogge-Stone adder, whose carries take log2 of the width in gate stages.
module lucor_adder #(
  parameter int unsigned Width = 16
) (
  input  logic [Width-1:0] a_i,
  input  logic [Width-1:0] b_i,
  input  logic             carry_i,
  output logic [Width-1:0] sum_o
);

  // The flow maps a + b onto a ripple of majority gates, about 0.7 ns a bit at the slow corner,
  // so the CDR's wide sums are written out as a prefix tree instead.
  logic [Width-2:0] carry_out;            // out of each bit but the top one
  logic [Width-1:0] carries;

  localparam int unsigned Stages = $clog2(Width);

  always_comb begin
    logic [Width-1:0] g, p, g_next, p_next;
    p = a_i ^ b_i;
    g = (a_i & b_i) | (p & Width'(carry_i));
    for (int stage = 0; stage < Stages; stage++) begin
      g_next = g;
      p_next = p;
      for (int i = 0; i < Width; i++) begin
        if (i >= (1 << stage)) begin
          g_next[i] = g[i] | (p[i] & g[i-(1<<stage)]);
          p_next[i] = p[i] & p[i-(1<<stage)];
        end
      end
      g = g_next;
      p = p_next;
    end
    carry_out = (Width-1)'(g);
  end

  // Carry out of bit i-1 into bit i, the carry in into bit 0
  assign carries = {carry_out, carry_i};
  assign sum_o   = a_i ^ b_i ^ carries;

endmodule
