// Sign-sign adaptation of the two data levels of the DFE tap, from which h1 follows.
module lucor_dfe_adapt
  import lucor_pkg::*;
(
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 dfe_i,
  input  logic                 preset_i,         // levels and h1 held at their presets
  input  logic                 adapt_i,          // levels step
  input  logic [6:0]           h1_preset_i,      // sign and magnitude
  input  logic [LevelBits-1:0] level_a_preset_i,
  input  logic [LevelBits-1:0] level_b_preset_i,
  input  logic [15:0]          data_i,           // resolved bits, bit 0 the oldest
  input  logic                 last_i,           // the bit before data_i[0]
  input  logic [15:0]          err_i,            // high where the sample was above t
  output logic [LevelBits-1:0] t_code_o,
  output logic                 h1_sign_o,
  output logic [LevelBits-1:0] h1_code_o,
  output logic [LevelBits-1:0] level_a_o,        // ones after a one
  output logic [LevelBits-1:0] level_b_o,        // ones after a zero
  output logic                 converged_o,
  output logic                 level_end_o       // a level held at a range end
);

  localparam int StepIndexBits = $clog2(StepCycles);
  localparam logic [LevelBits-1:0] LevelTop = '1;

  // WINDOWS
  // A window counts only if adaptation ran from its first cycle, so one cut short by idle or a
  // state change leaves the step sums and the convergence record alone.
  logic [WindowBits-1:0] cycle_q;
  logic                  window_b_q, live_q, running, counted, step_due, window_end;

  assign running    = dfe_i && adapt_i && !preset_i;
  assign window_end = &cycle_q;
  assign counted    = live_q && running && (cycle_q >= WindowBits'(SkipCycles));
  assign step_due   = counted && (&cycle_q[StepIndexBits-1:0]);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cycle_q    <= '0;
      window_b_q <= 1'b0;
      live_q     <= 1'b0;
    end else begin
      cycle_q <= cycle_q + 1'b1;
      if (window_end) window_b_q <= !window_b_q;
      live_q <= (window_end || live_q) && running;
    end
  end

  // QUALIFYING ERROR BITS
  // Ones after a one in tA's windows, ones after a zero in tB's. Each votes up where its
  // sample was above the level and down where it was below.
  logic [15:0]       data_q, err_q, previous, wanted;
  logic              last_q;
  logic signed [3:0] group_d [4];
  logic signed [3:0] group_q [4];
  logic signed [5:0] vote;

  assign previous = {data_q[14:0], last_q};
  assign wanted = window_b_q ? (data_q & ~previous) : (data_q & previous);

  always_comb begin
    for (int g = 0; g < 4; g++) begin
      group_d[g] = '0;
      for (int i = 0; i < 4; i++) begin
        if (wanted[4*g+i]) begin
          group_d[g] = group_d[g] + (err_q[4*g+i] ? 4'sd1 : -4'sd1);
        end
      end
    end
  end

  assign vote = 6'(group_q[0]) + 6'(group_q[1]) + 6'(group_q[2]) + 6'(group_q[3]);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q <= '0;
      err_q  <= '0;
      last_q <= 1'b0;
      for (int g = 0; g < 4; g++) begin
        group_q[g] <= '0;
      end
    end else begin
      data_q <= data_i;
      err_q  <= err_i;
      last_q <= last_i;
      for (int g = 0; g < 4; g++) begin
        group_q[g] <= group_d[g];
      end
    end
  end

  // STEPS
  logic signed [8:0]    sum_q, sum_d;     // at most 128 votes a step
  logic                 step_up, step_down;
  logic [LevelBits-1:0] level_a_q, level_b_q, active;

  assign sum_d     = sum_q + 9'(vote);
  assign step_up   = step_due && (sum_d > 9'sd0);
  assign step_down = step_due && (sum_d < 9'sd0);
  assign active    = window_b_q ? level_b_q : level_a_q;

  function automatic logic [LevelBits-1:0] stepped(logic [LevelBits-1:0] level, logic up, logic down);
    if (up && level != LevelTop) return level + 1'b1;
    if (down && level != '0) return level - 1'b1;
    return level;
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sum_q     <= '0;
      level_a_q <= LevelPresetReset;
      level_b_q <= LevelPresetReset;
    end else begin
      sum_q <= (counted && !step_due) ? sum_d : '0;
      if (preset_i) begin
        level_a_q <= level_a_preset_i;
        level_b_q <= level_b_preset_i;
      end else if (window_b_q) begin
        level_b_q <= stepped(level_b_q, step_up, step_down);
      end else begin
        level_a_q <= stepped(level_a_q, step_up, step_down);
      end
    end
  end

  // CONVERGENCE
  // A level has settled when its steps reversed at least twice over its last four windows. Two
  // levels climbing together reverse nothing, however close their difference is to the answer.
  // Bit 0 of moved_q and rising_q is tA and bit 1 tB.
  logic [1:0] moved_q, rising_q;
  logic [1:0] reversals_q, reversals_d;
  logic [7:0] history_a_q, history_b_q, history;   // reversals in the last four windows, newest lowest
  logic       converged_q, reversal, record;

  function automatic logic settled(logic [7:0] counts);
    return 4'(counts[1:0]) + 4'(counts[3:2]) + 4'(counts[5:4]) + 4'(counts[7:6]) >= 4'(ReversalsMin);
  endfunction

  assign record      = window_end && live_q && running;
  assign reversal    = (step_up || step_down) && moved_q[window_b_q] && (rising_q[window_b_q] != step_up);
  assign reversals_d = (reversal && reversals_q != 2'd3) ? reversals_q + 1'b1 : reversals_q;
  assign history     = {(window_b_q ? history_b_q[5:0] : history_a_q[5:0]), reversals_d};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      {moved_q, rising_q, reversals_q, history_a_q, history_b_q, converged_q} <= '0;
    end else if (preset_i) begin
      {moved_q, rising_q, reversals_q, history_a_q, history_b_q, converged_q} <= '0;
    end else begin
      if (step_up || step_down) begin
        moved_q[window_b_q]  <= 1'b1;
        rising_q[window_b_q] <= step_up;
      end
      reversals_q <= window_end ? '0 : reversals_d;
      if (record && !window_b_q) history_a_q <= history;
      if (record && window_b_q) history_b_q <= history;
      converged_q <= settled(history_a_q) && settled(history_b_q);
    end
  end

  // RANGE ENDS
  // A level that stays at 0 or at full scale through a whole window of its own is held there.
  logic       away_q, at_end, held;
  logic [4:0] ends_a_q, ends_b_q, ends, ends_d;   // own windows held in a row

  assign at_end = (active == '0) || (active == LevelTop);
  assign held   = !away_q && at_end;
  assign ends   = window_b_q ? ends_b_q : ends_a_q;
  assign ends_d = !held ? '0 : (ends == 5'(EndWindowsMax)) ? ends : ends + 1'b1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      {away_q, ends_a_q, ends_b_q} <= '0;
    end else if (preset_i) begin
      {away_q, ends_a_q, ends_b_q} <= '0;
    end else begin
      away_q <= !window_end && (away_q || !at_end);
      if (record && !window_b_q) ends_a_q <= ends_d;
      if (record && window_b_q) ends_b_q <= ends_d;
    end
  end

  // THRESHOLD CODES
  // h1 = (tA - tB) / 2, rounded towards zero and sent as sign and magnitude. It stays at its
  // preset until adaptation first runs. NRZ modes hold every threshold at zero.
  logic signed [LevelBits:0] spread;
  logic [LevelBits:0]        width;
  logic [LevelBits-1:0]      halved;
  logic                      use_levels_q;
  logic [LevelBits-1:0]      t_code_q, h1_code_q, h1_code;
  logic                      h1_sign_q, h1_sign;

  assign spread  = $signed({1'b0, level_a_q}) - $signed({1'b0, level_b_q});
  assign width   = spread[LevelBits] ? -spread : spread;
  assign halved  = LevelBits'(width >> 1);
  assign h1_code = use_levels_q ? halved : h1_preset_i[LevelBits-1:0];
  assign h1_sign = use_levels_q ? (spread[LevelBits] && halved != '0) : h1_preset_i[6];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      use_levels_q <= 1'b0;
      t_code_q     <= '0;
      h1_code_q    <= '0;
      h1_sign_q    <= 1'b0;
    end else begin
      if (preset_i) begin
        use_levels_q <= 1'b0;
      end else if (running) begin
        use_levels_q <= 1'b1;
      end
      t_code_q  <= dfe_i ? active : '0;
      h1_code_q <= dfe_i ? h1_code : '0;
      h1_sign_q <= dfe_i && h1_sign;
    end
  end

  assign t_code_o    = t_code_q;
  assign h1_sign_o   = h1_sign_q;
  assign h1_code_o   = h1_code_q;
  assign level_a_o   = level_a_q;
  assign level_b_o   = level_b_q;
  assign converged_o = converged_q;
  assign level_end_o = (ends_a_q == 5'(EndWindowsMax)) || (ends_b_q == 5'(EndWindowsMax));

endmodule
