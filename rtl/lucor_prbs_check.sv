// PRBS7 checker that seeds its generator from the received word.
module lucor_prbs_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,         // bit 0 the oldest
  input  logic        seed_i,         // load the generator from this word
  input  logic        check_i,        // compare this word with the generator
  output logic        checked_o,      // a word was compared in the last cycle
  output logic        error_o,        // and it held at least one error
  output logic [15:0] errors_o        // bit errors since the last seed, saturating
);

  logic [15:0] expected;
  logic [4:0]  mismatches;

  lucor_prbs7 u_generator (
    .clk_i,
    .rst_ni,
    .load_i       (seed_i),
    .load_state_i (word_i[15:9]),
    .advance_i    (check_i),
    .bits_o       (expected)
  );

  always_comb begin
    mismatches = '0;
    for (int i = 0; i < 16; i++) begin
      mismatches = mismatches + 5'(word_i[i] ^ expected[i]);
    end
  end

  logic        checked_q, error_q;
  logic [15:0] errors_q;
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors_q} + 17'(mismatches);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      checked_q <= 1'b0;
      error_q   <= 1'b0;
      errors_q  <= '0;
    end else begin
      checked_q <= check_i && !seed_i;
      error_q   <= check_i && !seed_i && (mismatches != '0);
      if (seed_i) begin
        errors_q <= '0;
      end else if (check_i) begin
        errors_q <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
      end
    end
  end

  assign checked_o = checked_q;
  assign error_o   = error_q;
  assign errors_o  = errors_q;

endmodule
