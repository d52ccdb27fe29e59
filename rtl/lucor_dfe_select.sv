// Choice between the speculative data pair of the DFE tap, one clk100 word at a time.
module lucor_dfe_select (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        dfe_i,
  input  logic [15:0] data_p_i,       // D+, slicers at +h1; bit 0 the oldest
  input  logic [15:0] data_m_i,       // D-, slicers at -h1
  input  logic [15:0] edge_i,
  input  logic [15:0] err_i,
  output logic [15:0] data_o,         // resolved bits, bit 0 the oldest
  output logic [15:0] edge_o,         // aligned with data_o
  output logic [15:0] err_o,          // aligned with data_o, DFE mode only
  output logic        last_o          // bit 15 of the previous data_o, DFE mode only
);

  // RETIMING
  // The pair reaches clk100 half a period before the edge that reads it, too little for a
  // chain of 16 muxes and the vote sums behind it. In DFE mode the words are registered on
  // clk100 first, so the chain has a whole cycle. NRZ modes keep their latency.
  logic [15:0] data_p_q, data_m_q, edge_q, err_q;
  logic        last_q;
  logic [15:0] chosen;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_p_q <= '0;
      data_m_q <= '0;
      edge_q   <= '0;
      err_q    <= '0;
      last_q   <= 1'b0;
    end else begin
      data_p_q <= data_p_i;
      data_m_q <= data_m_i;
      edge_q   <= edge_i;
      err_q    <= err_i;
      last_q   <= chosen[15];
    end
  end

  // SELECTION
  // Bit 0 is the earliest, so each bit takes D+ after a one and D- after a zero in the bit
  // before it, and bit 0 follows bit 15 of the previous word. Written as a chain that is 16
  // muxes deep from last_q, which missed setup at the slow corner. Each bit is instead a map of
  // the bit before it, held as its value after a one (hi) and after a zero (lo); maps compose in
  // a prefix of four levels, and last_q picks from the composed pair in one last mux.
  logic [15:0] hi [5];
  logic [15:0] lo [5];

  always_comb begin
    hi[0] = data_p_q;
    lo[0] = data_m_q;
    for (int level = 0; level < 4; level++) begin
      for (int i = 0; i < 16; i++) begin
        // Bits in the upper half of each block of 2^(level+1) take the map that ends at the
        // top of the lower half first, so bit i then covers bits 0 to i.
        if (i[level]) begin
          hi[level + 1][i] = hi[level][((i >> level) << level) - 1] ? hi[level][i] : lo[level][i];
          lo[level + 1][i] = lo[level][((i >> level) << level) - 1] ? hi[level][i] : lo[level][i];
        end else begin
          hi[level + 1][i] = hi[level][i];
          lo[level + 1][i] = lo[level][i];
        end
      end
    end
    chosen = last_q ? hi[4] : lo[4];
  end

  assign data_o = dfe_i ? chosen : data_p_i;
  assign edge_o = dfe_i ? edge_q : edge_i;
  assign err_o  = err_q;
  assign last_o = last_q;

endmodule
