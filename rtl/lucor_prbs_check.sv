// PRBS7 checker that seeds its generator from the received word.
module lucor_prbs_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,         // bit 0 the oldest
  input  logic        seed_i,         // load the generator from this word
  output logic        zero_seed_o,    // this word would load the lock-up state
  input  logic        check_i,        // compare this word with the generator
  output logic        checked_o,      // a word was compared in the last cycle
  output logic        error_o,        // and it held at least one error
  output logic [15:0] errors_o        // bit errors since the last seed, saturating
);

  logic [15:0] expected;

  // All zeros is the generator's lock-up state, whose output is all zeros
  assign zero_seed_o = word_i[15:9] == '0;

  lucor_prbs7 u_generator (
    .clk_i,
    .rst_ni,
    .load_i       (seed_i),
    .load_state_i (word_i[15:9]),
    .advance_i    (check_i),
    .bits_o       (expected)
  );

  // The pair arrives half a clk100 period before the edge that reads it, too little for the whole
  // count and sum. Mismatches are counted in groups of four bits ahead of the register and added
  // after it, so errors_o is the value that a registered sum would hold in the same cycle.
  logic        checked_q, error_q, seed_q;
  logic [15:0] differ, errors_q, errors;
  logic [2:0]  group_d [4];
  logic [2:0]  group_q [4];
  logic [4:0]  mismatches;
  logic [16:0] errors_sum;

  assign differ = word_i ^ expected;

  always_comb begin
    for (int g = 0; g < 4; g++) begin
      group_d[g] = '0;
      for (int i = 0; i < 4; i++) begin
        group_d[g] = group_d[g] + 3'(differ[4*g+i]);
      end
    end
  end

  assign mismatches = 5'(group_q[0]) + 5'(group_q[1]) + 5'(group_q[2]) + 5'(group_q[3]);
  assign errors_sum = {1'b0, errors_q} + 17'(mismatches);
  assign errors     = seed_q ? '0 : (errors_sum[16] ? 16'hffff : errors_sum[15:0]);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      checked_q <= 1'b0;
      error_q   <= 1'b0;
      seed_q    <= 1'b0;
      errors_q  <= '0;
      for (int g = 0; g < 4; g++) begin
        group_q[g] <= '0;
      end
    end else begin
      checked_q <= check_i && !seed_i;
      error_q   <= check_i && !seed_i && (differ != '0);
      seed_q    <= seed_i;
      errors_q  <= errors;
      for (int g = 0; g < 4; g++) begin
        group_q[g] <= (check_i && !seed_i) ? group_d[g] : '0;
      end
    end
  end

  assign checked_o = checked_q;
  assign error_o   = error_q;
  assign errors_o  = errors;

endmodule
