// Two-flop synchroniser for a level from another clock or from the host.
module lucor_sync (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  logic [1:0] stages_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      stages_q <= 2'b00;
    end else begin
      stages_q <= {stages_q[0], d_i};
    end
  end

  assign q_o = stages_q[1];

endmodule
