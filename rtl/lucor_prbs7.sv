// PRBS7 generator (x^7 + x^6 + 1) advancing 16 bits a cycle, loadable from received bits.
module lucor_prbs7 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        load_i,
  input  logic [6:0]  load_state_i,   // bit 0 the oldest of the last seven bits
  input  logic        advance_i,
  output logic [15:0] bits_o          // next sixteen bits, bit 0 the oldest
);

  function automatic logic [15:0] extend(logic [6:0] state);
    logic [22:0] bits;
    bits = {16'd0, state};
    for (int i = 7; i < 23; i++) begin
      bits[i] = bits[i-7] ^ bits[i-6];
    end
    return bits[22:7];
  endfunction

  logic [6:0]  state_q;
  logic [15:0] stream;

  assign stream = extend(state_q);

  // All ones after reset because the all-zero state never leaves itself
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= 7'h7f;
    end else if (load_i) begin
      state_q <= load_state_i;
    end else if (advance_i) begin
      state_q <= stream[15:9];
    end
  end

  assign bits_o = stream;

endmodule
