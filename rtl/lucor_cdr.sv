// Second-order bang-bang CDR driving the interpolator code.
module lucor_cdr
  import lucor_pkg::*;
(
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [15:0]         data_i,         // bit 0 the oldest
  input  logic [15:0]         edge_i,         // edge i between data i and data i+1
  input  logic                track_i,        // votes move the loop; low keeps the phase turning at the frequency word
  input  logic                clear_freq_i,
  input  logic [3:0]          kp_shift_i,
  input  logic [3:0]          ki_shift_i,
  output logic [5:0]          code_o,
  output logic [5:0]          code_gray_o,
  output logic [FreqBits-1:0] freq_o,
  output logic                transition_o,
  output logic                window_done_o,
  output logic                balanced_o
);

  localparam int StepBits = FracBits + 2;
  localparam logic signed [StepBits-1:0] OneCode = StepBits'(1) <<< FracBits;
  localparam logic signed [FreqBits-1:0] FreqMax = FreqBits'(1) <<< (FracBits - 2);

  // VOTES
  // An edge sample equal to the bit before it means the clocks are early, so the code goes up
  // and sampling moves later.
  logic        last_data_q, last_edge_q, transition_q;
  logic [16:0] bits;
  logic [15:0] samples, early, late;

  assign bits    = {data_i, last_data_q};
  assign samples = {edge_i[14:0], last_edge_q};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      early[i] = (bits[i] != bits[i+1]) && (samples[i] == bits[i]);
      late[i]  = (bits[i] != bits[i+1]) && (samples[i] == bits[i+1]);
    end
  end

  // The pair arrives half a clk100 period before the edge that reads it, too little for the whole
  // count. Early minus late is summed over groups of four positions ahead of the register and over
  // the groups after it, so the votes are those that registered counts would give.
  logic signed [3:0] lead_d [4];
  logic signed [3:0] lead_q [4];
  logic signed [5:0] lead;

  always_comb begin
    for (int g = 0; g < 4; g++) begin
      lead_d[g] = '0;
      for (int i = 0; i < 4; i++) begin
        lead_d[g] = lead_d[g] + (early[4*g+i] ? 4'sd1 : 4'sd0) - (late[4*g+i] ? 4'sd1 : 4'sd0);
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_data_q  <= 1'b0;
      last_edge_q  <= 1'b0;
      transition_q <= 1'b0;
      for (int g = 0; g < 4; g++) begin
        lead_q[g] <= '0;
      end
    end else begin
      last_data_q  <= data_i[15];
      last_edge_q  <= edge_i[15];
      transition_q <= (early | late) != '0;
      for (int g = 0; g < 4; g++) begin
        lead_q[g] <= lead_d[g];
      end
    end
  end

  logic vote_up, vote_down;

  assign lead      = 6'(lead_q[0]) + 6'(lead_q[1]) + 6'(lead_q[2]) + 6'(lead_q[3]);
  assign vote_up   = lead > 6'sd0;
  assign vote_down = lead < 6'sd0;

  // LOOP FILTER
  // The votes settle late in the cycle, so every outcome is formed ahead and the votes only select.
  // The selects are one-hot AND-OR terms, because from a mux synthesis shares the adders and puts
  // the votes ahead of them.
  logic [PhaseBits-1:0]       phase_q, phase_d, phase_hold, phase_up, phase_down;
  logic signed [FreqBits-1:0] freq_q, freq_d, freq_up, freq_down;
  logic signed [FreqBits-1:0] ki_q, raise_limit_q, lower_limit_q;
  logic                       up, down;

  assign up   = track_i && vote_up;
  assign down = track_i && vote_down;

  // At most one code an update, so the Gray code changes one bit at a time. The bounds are read
  // from the top bits, because a compare would be built as another carry chain.
  function automatic logic signed [StepBits-1:0] limit(logic signed [StepBits-1:0] step);
    if (!step[FracBits+1] && step[FracBits] && (step[FracBits-1:0] != '0)) begin
      return OneCode;
    end else if (step[FracBits+1] && !step[FracBits]) begin
      return -OneCode;
    end
    return step;
  endfunction

  // The gains are decoded from their shifts into registers, and the proportional sums are formed
  // from the next frequency word and registered, so the vote and the phase each meet one adder in
  // their cycle. Each sum register holds freq_q +/- kp for the cycle it is read in, and a written
  // gain reaches the loop a cycle later.
  logic signed [StepBits-1:0] kp_next, sum_up_d, sum_down_d, sum_up_q, sum_down_q;

  assign kp_next = StepBits'(1) <<< kp_shift_i;

  lucor_adder #(.Width(StepBits)) u_sum_up (
    .a_i (StepBits'(freq_d)), .b_i (kp_next), .carry_i (1'b0), .sum_o (sum_up_d)
  );

  lucor_adder #(.Width(StepBits)) u_sum_down (
    .a_i (StepBits'(freq_d)), .b_i (~kp_next), .carry_i (1'b1), .sum_o (sum_down_d)
  );

  // The frequency word's saturation limits are decoded with its gain, so that each limit is a
  // register and the compares below are single subtractions.
  logic signed [FreqBits-1:0] ki_next;

  assign ki_next = FreqBits'(1) <<< ki_shift_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ki_q          <= FreqBits'(1) <<< KiShiftReset;
      raise_limit_q <= FreqMax - (FreqBits'(1) <<< KiShiftReset);
      lower_limit_q <= -FreqMax + (FreqBits'(1) <<< KiShiftReset);
      sum_up_q      <= StepBits'(1) <<< KpShiftReset;
      sum_down_q    <= -(StepBits'(1) <<< KpShiftReset);
    end else begin
      ki_q          <= ki_next;
      raise_limit_q <= FreqMax - ki_next;
      lower_limit_q <= -FreqMax + ki_next;
      sum_up_q      <= sum_up_d;
      sum_down_q    <= sum_down_d;
    end
  end

  lucor_adder #(.Width(PhaseBits)) u_phase_hold (
    .a_i (phase_q), .b_i (PhaseBits'(limit(StepBits'(freq_q)))), .carry_i (1'b0), .sum_o (phase_hold)
  );

  lucor_adder #(.Width(PhaseBits)) u_phase_up (
    .a_i (phase_q), .b_i (PhaseBits'(limit(sum_up_q))), .carry_i (1'b0), .sum_o (phase_up)
  );

  lucor_adder #(.Width(PhaseBits)) u_phase_down (
    .a_i (phase_q), .b_i (PhaseBits'(limit(sum_down_q))), .carry_i (1'b0), .sum_o (phase_down)
  );

  // FREQUENCY WORD
  // Saturates at +/-FreqMax. A compare is the sign of a difference taken one bit wider.
  logic [FreqBits:0]          raise_room, lower_room;
  logic signed [FreqBits-1:0] freq_raised, freq_lowered;

  lucor_adder #(.Width(FreqBits+1)) u_raise_room (
    .a_i ((FreqBits+1)'(raise_limit_q)), .b_i (~((FreqBits+1)'(freq_q))), .carry_i (1'b1), .sum_o (raise_room)
  );

  lucor_adder #(.Width(FreqBits+1)) u_lower_room (
    .a_i ((FreqBits+1)'(freq_q)), .b_i (~((FreqBits+1)'(lower_limit_q))), .carry_i (1'b1), .sum_o (lower_room)
  );

  lucor_adder #(.Width(FreqBits)) u_raise (
    .a_i (freq_q), .b_i (ki_q), .carry_i (1'b0), .sum_o (freq_raised)
  );

  lucor_adder #(.Width(FreqBits)) u_lower (
    .a_i (freq_q), .b_i (~ki_q), .carry_i (1'b1), .sum_o (freq_lowered)
  );

  assign freq_up   = raise_room[FreqBits] ? FreqMax : freq_raised;
  assign freq_down = lower_room[FreqBits] ? -FreqMax : freq_lowered;

  logic keep_phase, keep_freq, step_up, step_down;

  assign keep_phase = !up && !down;
  assign keep_freq  = !clear_freq_i && !up && !down;
  assign step_up    = !clear_freq_i && up;
  assign step_down  = !clear_freq_i && down;

  assign phase_d = ({PhaseBits{up}} & phase_up) | ({PhaseBits{down}} & phase_down)
                 | ({PhaseBits{keep_phase}} & phase_hold);
  assign freq_d  = ({FreqBits{step_up}} & freq_up) | ({FreqBits{step_down}} & freq_down)
                 | ({FreqBits{keep_freq}} & freq_q);

  logic [5:0] code_q, code_gray_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q     <= '0;
      freq_q      <= '0;
      code_q      <= '0;
      code_gray_q <= '0;
    end else begin
      phase_q     <= phase_d;
      freq_q      <= freq_d;
      code_q      <= phase_d[PhaseBits-1:FracBits];
      code_gray_q <= phase_d[PhaseBits-1:FracBits] ^ (phase_d[PhaseBits-1:FracBits] >> 1);
    end
  end

  // LOCK DETECTOR
  localparam logic signed [LockWindowBits+1:0] BalanceMax = (LockWindowBits+2)'(LockBalanceMax);
  localparam logic [LockWindowBits:0]          VotesMin   = (LockWindowBits+1)'(LockVotesMin);

  logic [LockWindowBits-1:0]        window_q;
  logic signed [LockWindowBits+1:0] balance_q, balance_next;
  logic [LockWindowBits:0]          votes_q, votes_next;
  logic                             window_done_q, balanced_q, balanced_next;

  function automatic logic settled(logic [LockWindowBits:0] votes, logic signed [LockWindowBits+1:0] balance);
    return (votes >= VotesMin) && (balance <= BalanceMax) && (balance >= -BalanceMax);
  endfunction

  always_comb begin
    if (vote_up) begin
      balance_next  = balance_q + 1;
      votes_next    = votes_q + 1'b1;
      balanced_next = settled(votes_q + 1'b1, balance_q + 1);
    end else if (vote_down) begin
      balance_next  = balance_q - 1;
      votes_next    = votes_q + 1'b1;
      balanced_next = settled(votes_q + 1'b1, balance_q - 1);
    end else begin
      balance_next  = balance_q;
      votes_next    = votes_q;
      balanced_next = settled(votes_q, balance_q);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q      <= '0;
      balance_q     <= '0;
      votes_q       <= '0;
      window_done_q <= 1'b0;
      balanced_q    <= 1'b0;
    end else begin
      window_q      <= window_q + 1'b1;
      window_done_q <= &window_q;
      if (&window_q) begin
        balanced_q <= balanced_next;
        balance_q  <= '0;
        votes_q    <= '0;
      end else begin
        balance_q <= balance_next;
        votes_q   <= votes_next;
      end
    end
  end

  assign code_o        = code_q;
  assign code_gray_o   = code_gray_q;
  assign freq_o        = freq_q;
  assign transition_o  = transition_q;
  assign window_done_o = window_done_q;
  assign balanced_o    = balanced_q;

endmodule
