// Wake and training sequencer with a time-out on every wait.
module lucor_sequencer
  import lucor_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       wake_i,          // synchronised
  input  logic       wake_run_ni,     // low clears the run wait at once, released on clk_i
  input  logic       sat_i,           // synchronised
  input  logic [7:0] settle_i,
  input  logic [3:0] run_wait_i,
  input  logic       transition_i,
  input  logic       window_done_i,
  input  logic       balanced_i,
  input  logic       checked_i,
  input  logic       error_i,
  input  logic       zero_seed_i,
  input  logic       dfe_i,
  input  logic       retrain_i,       // a lane setting changed
  input  logic       converged_i,
  input  logic       level_end_i,

  output logic       run_o,           // wait after wake done, gated with wake outside
  output seq_state_e state_o,
  output logic       track_o,
  output logic       clear_freq_o,
  output logic       seed_o,
  output logic       check_o,
  output logic       word_valid_o,
  output logic       trained_o,
  output logic       locked_o,
  output logic       fail_o,
  output logic [CauseBits-1:0] cause_o,
  output logic       preset_o,        // DFE levels and h1 at their presets
  output logic       adapt_o          // DFE levels step
);

  seq_state_e  state_q, state_d;
  logic [15:0] count_q, count_d;
  logic [7:0]  quiet_q, quiet_d;
  logic [3:0]  good_q, good_d;
  logic [CauseBits-1:0] cause_q, cause_d;
  logic        trained_q, trained_d;
  logic        locked_q, locked_d;
  logic        seed_due_q, seed_due;
  logic        watching, quiet_timeout;
  logic [3:0]  wake_count_q;
  logic        run_q;

  // RUN AFTER THE WAKE WAIT
  // The detectors start well below their level under data after an idle line, and the first
  // identical bits would charge one alone, so the loop stays held until both have charged.
  // The wait is cleared as wake falls rather than through the synchroniser, which can miss a short
  // gap or see it two cycles late while run follows wake at once.
  always_ff @(posedge clk_i or negedge wake_run_ni) begin
    if (!wake_run_ni) begin
      wake_count_q <= '0;
      run_q        <= 1'b0;
    end else begin
      if (wake_count_q != '1) wake_count_q <= wake_count_q + 1'b1;
      run_q <= 5'(wake_count_q) + 5'd1 >= 5'(run_wait_i);
    end
  end

  // The transition watch starts after the settle wait, which has its own end. From cold, a quiet
  // line halts acquisition before sat is read, and the cause then names the line alone.
  assign watching      = (state_q == ACQUIRE) || (state_q == ADAPT) || (state_q == SEED);
  assign quiet_timeout = watching && (quiet_q >= 8'(NoTransitionCycles - 1)) && !transition_i;

  assign seed_due = seed_due_q || (checked_i && error_i);

  always_comb begin
    state_d      = state_q;
    count_d      = (count_q == '1) ? count_q : count_q + 1'b1;
    quiet_d      = (watching && !transition_i) ? quiet_q + 1'b1 : '0;
    good_d       = good_q;
    cause_d      = cause_q;
    trained_d    = trained_q;
    locked_d     = locked_q;
    clear_freq_o = 1'b0;
    seed_o       = 1'b0;

    if (retrain_i) begin
      // A new equaliser setting: cold training again, from the settle wait if the line is up
      trained_d = 1'b0;
      locked_d  = 1'b0;
      cause_d   = '0;
      state_d   = IDLE;
      if (wake_i) state_d = SETTLE;
      count_d   = '0;
    end else if (!wake_i && state_q != IDLE) begin
      // Idle line: the offset loop holds through run and the CDR turns at its frequency word
      state_d  = IDLE;
      locked_d = 1'b0;
    end else if (quiet_timeout) begin
      cause_d[CauseNoTransition] = 1'b1;
      state_d = HALT;
    end else begin
      unique case (state_q)
        IDLE: begin
          if (wake_i) begin
            state_d = SETTLE;
            cause_d = '0;
          end
        end

        // Offset loop settle wait from run, then sat flags a correction beyond its range. From
        // cold the loop overshoots a large offset for up to a microsecond, so sat is read only as
        // frequency acquisition ends.
        SETTLE: begin
          if (!run_q) begin
            count_d = '0;
          end else if (count_q >= (trained_q ? 16'(settle_i) : 16'(ColdSettleCycles))) begin
            if (trained_q && sat_i) begin
              cause_d[CauseSat] = 1'b1;
            end
            if (trained_q) begin
              state_d = SEED;
            end else begin
              state_d      = ACQUIRE;
              clear_freq_o = 1'b1;
            end
          end
        end

        // Frequency acquisition from zero, ended by a balanced vote window
        ACQUIRE: begin
          if (count_q >= 16'(AcquireMinCycles) && window_done_i && balanced_i) begin
            if (sat_i) cause_d[CauseSat] = 1'b1;
            state_d = SEED;
            if (dfe_i) state_d = ADAPT;
          end else if (count_q >= 16'(LockTimeoutCycles)) begin
            if (sat_i) cause_d[CauseSat] = 1'b1;
            cause_d[CauseNoLock] = 1'b1;
            state_d = HALT;
          end
        end

        // Checker seeding, again after every word with an error. A word that would seed the
        // lock-up state is refused and the next one tried, and a word counts as good only with
        // a transition in it, so a stuck line can't lock.
        SEED: begin
          seed_o = seed_due && !zero_seed_i;
          if (seed_due) begin
            good_d = '0;
          end else if (checked_i && transition_i) begin
            good_d = good_q + 1'b1;
          end
          if (good_d >= (trained_q ? 4'(WakeGoodWords) : 4'(ColdGoodWords))) begin
            state_d   = TRACK;
            trained_d = 1'b1;
            locked_d  = 1'b1;
          end else if (count_q >= 16'(SeedTimeoutCycles)) begin
            cause_d[CauseNoSeed] = 1'b1;
            state_d = HALT;
          end
        end

        // DFE levels from their presets until both have settled
        ADAPT: begin
          if (level_end_i) begin
            cause_d[CauseLevelEnd] = 1'b1;
            state_d = HALT;
          end else if (converged_i) begin
            state_d = SEED;
          end else if (count_q >= 16'(AdaptTimeoutCycles)) begin
            cause_d[CauseNoConverge] = 1'b1;
            state_d = HALT;
          end
        end

        // A level that runs to a range end while tracking flags it and tracking goes on
        TRACK: begin
          if (dfe_i && level_end_i) cause_d[CauseLevelEnd] = 1'b1;
        end

        HALT: ;

        default: state_d = IDLE;
      endcase
    end

    if (state_d != state_q) begin
      count_d = '0;
      good_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= IDLE;
      count_q    <= '0;
      quiet_q    <= '0;
      good_q     <= '0;
      cause_q    <= '0;
      trained_q  <= 1'b0;
      locked_q   <= 1'b0;
      seed_due_q <= 1'b0;
    end else begin
      state_q    <= state_d;
      count_q    <= count_d;
      quiet_q    <= quiet_d;
      good_q     <= good_d;
      cause_q    <= cause_d;
      trained_q  <= trained_d;
      locked_q   <= locked_d;
      seed_due_q <= (state_d == SEED) && ((state_q != SEED) || (seed_due && zero_seed_i));
    end
  end

  assign run_o        = run_q;
  assign state_o      = state_q;
  assign track_o      = (state_q == SETTLE) || (state_q == ACQUIRE) || (state_q == ADAPT) || (state_q == SEED)
                     || (state_q == TRACK);
  assign check_o      = ((state_q == SEED) && !seed_due) || (state_q == TRACK);
  assign word_valid_o = (state_q == ACQUIRE) || (state_q == ADAPT) || (state_q == SEED) || (state_q == TRACK);
  assign trained_o    = trained_q;
  assign locked_o     = locked_q;
  assign fail_o       = cause_q != '0;
  assign cause_o      = cause_q;

  // DFE LEVELS
  // Cold training holds the presets through the settle wait and acquisition. After that the
  // levels and h1 are kept through idle, seeding and the settle wait of a wake.
  assign preset_o = !trained_q && ((state_q == SETTLE) || (state_q == ACQUIRE));
  assign adapt_o  = dfe_i && ((state_q == ADAPT) || (state_q == TRACK));

endmodule
