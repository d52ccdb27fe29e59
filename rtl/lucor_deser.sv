// 2:1 stage from the demux bytes at 200 MHz to 16-bit pairs at 100 MHz, with the clk100 divider.
module lucor_deser (
  input  logic        clk200_i,
  input  logic        rst_ni,      // synchronous to clk200
  input  logic [7:0]  data_i,      // D+ in DFE mode
  input  logic [7:0]  data_m_i,    // D-
  input  logic [7:0]  err_i,
  input  logic [7:0]  edge_i,
  output logic        clk100_o,
  output logic [15:0] data_o,      // bit 0 the oldest
  output logic [15:0] data_m_o,
  output logic [15:0] err_o,
  output logic [15:0] edge_o
);

  logic        clk100_q, take_first_q;
  logic [7:0]  data_first_q, data_m_first_q, err_first_q, edge_first_q;
  logic [15:0] data_pair_q, data_m_pair_q, err_pair_q, edge_pair_q;

  // take_first_q is the inverse of clk100_q and gives the byte enables and the divider's next
  // state, so that clk100 drives clock pins and the port alone. The clock tree builder takes a
  // data load on a clock net for a sink and delays it to match the registers.
  // The pair is loaded on the clk200 edge that lowers clk100, so it is stable for half a
  // clk100 period on each side of the clk100 rising edge that reads it.
  always_ff @(posedge clk200_i or negedge rst_ni) begin
    if (!rst_ni) begin
      clk100_q     <= 1'b0;
      take_first_q <= 1'b1;
      data_first_q   <= '0;
      data_m_first_q <= '0;
      err_first_q    <= '0;
      edge_first_q   <= '0;
      data_pair_q    <= '0;
      data_m_pair_q  <= '0;
      err_pair_q     <= '0;
      edge_pair_q    <= '0;
    end else begin
      clk100_q     <= take_first_q;
      take_first_q <= !take_first_q;
      if (take_first_q) begin
        data_first_q   <= data_i;
        data_m_first_q <= data_m_i;
        err_first_q    <= err_i;
        edge_first_q   <= edge_i;
      end else begin
        data_pair_q   <= {data_i, data_first_q};
        data_m_pair_q <= {data_m_i, data_m_first_q};
        err_pair_q    <= {err_i, err_first_q};
        edge_pair_q   <= {edge_i, edge_first_q};
      end
    end
  end

  assign clk100_o = clk100_q;
  assign data_o   = data_pair_q;
  assign data_m_o = data_m_pair_q;
  assign err_o    = err_pair_q;
  assign edge_o   = edge_pair_q;

endmodule
