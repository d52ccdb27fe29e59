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
  logic        last_data_q, last_edge_q;
  logic [16:0] bits;
  logic [15:0] samples, early, late;
  logic [4:0]  early_count, late_count;

  assign bits    = {data_i, last_data_q};
  assign samples = {edge_i[14:0], last_edge_q};

  always_comb begin
    early_count = '0;
    late_count  = '0;
    for (int i = 0; i < 16; i++) begin
      early[i] = (bits[i] != bits[i+1]) && (samples[i] == bits[i]);
      late[i]  = (bits[i] != bits[i+1]) && (samples[i] == bits[i+1]);
      early_count = early_count + 5'(early[i]);
      late_count  = late_count + 5'(late[i]);
    end
  end

  logic vote_up_q, vote_down_q, transition_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_data_q  <= 1'b0;
      last_edge_q  <= 1'b0;
      vote_up_q    <= 1'b0;
      vote_down_q  <= 1'b0;
      transition_q <= 1'b0;
    end else begin
      last_data_q  <= data_i[15];
      last_edge_q  <= edge_i[15];
      vote_up_q    <= early_count > late_count;
      vote_down_q  <= late_count > early_count;
      transition_q <= (early | late) != '0;
    end
  end

  // LOOP FILTER
  logic [PhaseBits-1:0]       phase_q, phase_d;
  logic signed [FreqBits-1:0] freq_q, freq_d;
  logic signed [StepBits-1:0] kp, step, step_raw;
  logic signed [FreqBits-1:0] ki;
  logic                       up, down;

  assign up   = track_i && vote_up_q;
  assign down = track_i && vote_down_q;
  assign kp   = StepBits'(1) <<< kp_shift_i;
  assign ki   = FreqBits'(1) <<< ki_shift_i;

  always_comb begin
    step_raw = StepBits'(freq_q);
    if (up) begin
      step_raw = step_raw + kp;
    end else if (down) begin
      step_raw = step_raw - kp;
    end

    // At most one code an update, so the Gray code changes one bit at a time
    if (step_raw > OneCode) begin
      step = OneCode;
    end else if (step_raw < -OneCode) begin
      step = -OneCode;
    end else begin
      step = step_raw;
    end
    phase_d = phase_q + PhaseBits'(step);

    freq_d = freq_q;
    if (clear_freq_i) begin
      freq_d = '0;
    end else if (up) begin
      freq_d = (freq_q > FreqMax - ki) ? FreqMax : freq_q + ki;
    end else if (down) begin
      freq_d = (freq_q < -FreqMax + ki) ? -FreqMax : freq_q - ki;
    end
  end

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
  logic                             window_done_q, balanced_q;

  always_comb begin
    balance_next = balance_q;
    if (vote_up_q) begin
      balance_next = balance_q + 1;
    end else if (vote_down_q) begin
      balance_next = balance_q - 1;
    end
    votes_next = votes_q + (LockWindowBits+1)'(vote_up_q | vote_down_q);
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
        balanced_q <= (votes_next >= VotesMin) && (balance_next <= BalanceMax)
                      && (balance_next >= -BalanceMax);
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
