// Receive logic of the LUCOR lane: 2:1 stage, DFE tap, CDR, PRBS7 checker, sequencer and registers.
module lucor_rx_logic
  import lucor_pkg::*;
(
  input  logic        clk200,
  input  logic        rstb,
  input  logic [7:0]  data,           // D+ in DFE mode
  input  logic [7:0]  data_m,         // D-
  input  logic [7:0]  err,            // error slicers, high above t
  input  logic [7:0]  \edge ,         // keyword, so the port name is escaped
  input  logic        wake,           // asynchronous, low is idle
  input  logic        sat,
  output logic        clk100,

  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  output logic [5:0]  code,           // Gray
  output logic        long,
  output logic        shunt,
  output logic        lin,
  output logic        run,
  output logic        h1_sign,
  output logic [5:0]  h1_code,
  output logic [5:0]  t_code,

  output logic [15:0] word,
  output logic        word_valid,
  output logic        locked,
  output logic        trained,
  output logic        fail
);

  // RESETS AND CLOCKS
  logic        rst200_n, rst100_n;
  logic [15:0] pair_data, pair_data_m, pair_err, pair_edge;

  lucor_reset_sync u_reset200 (
    .clk_i  (clk200),
    .rst_ni (rstb),
    .rst_no (rst200_n)
  );

  lucor_deser u_deser (
    .clk200_i (clk200),
    .rst_ni   (rst200_n),
    .data_i   (data),
    .data_m_i (data_m),
    .err_i    (err),
    .edge_i   (\edge ),
    .clk100_o (clk100),
    .data_o   (pair_data),
    .data_m_o (pair_data_m),
    .err_o    (pair_err),
    .edge_o   (pair_edge)
  );

  lucor_reset_sync u_reset100 (
    .clk_i  (clk100),
    .rst_ni (rstb),
    .rst_no (rst100_n)
  );

  // HOST INPUTS
  logic wake_sync, sat_sync;

  lucor_sync u_wake_sync (
    .clk_i  (clk100),
    .rst_ni (rst100_n),
    .d_i    (wake),
    .q_o    (wake_sync)
  );

  lucor_sync u_sat_sync (
    .clk_i  (clk100),
    .rst_ni (rst100_n),
    .d_i    (sat),
    .q_o    (sat_sync)
  );

  // The run wait is cleared as wake falls, even in a gap that u_wake_sync misses, and released on
  // the second clk100 edge after wake returns.
  logic wake_run_n;

  lucor_reset_sync u_wake_run (
    .clk_i  (clk100),
    .rst_ni (rst100_n & wake),
    .rst_no (wake_run_n)
  );

  // REGISTERS
  logic                 enable, dfe;
  logic [3:0]           kp_shift, ki_shift;
  logic [7:0]           settle;
  logic [3:0]           run_wait;
  seq_state_e           state;
  logic [CauseBits-1:0] cause;
  logic [5:0]           code_binary;
  logic [FreqBits-1:0]  freq;
  logic [15:0]          errors;
  logic [6:0]           h1_preset;
  logic [5:0]           level_a_preset, level_b_preset, level_a, level_b;
  logic                 converged;
  logic                 retrain;

  lucor_regs u_regs (
    .clk_i       (clk100),
    .rst_ni      (rst100_n),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_write_i (reg_write),
    .reg_rdata_o (reg_rdata),
    .enable_o    (enable),
    .long_o      (long),
    .shunt_o     (shunt),
    .dfe_o       (dfe),
    .retrain_o   (retrain),
    .kp_shift_o  (kp_shift),
    .ki_shift_o  (ki_shift),
    .settle_o    (settle),
    .run_wait_o  (run_wait),
    .h1_preset_o (h1_preset),
    .level_a_preset_o (level_a_preset),
    .level_b_preset_o (level_b_preset),
    .trained_i   (trained),
    .locked_i    (locked),
    .fail_i      (fail),
    .state_i     (state),
    .cause_i     (cause),
    .code_i      (code_binary),
    .freq_i      (freq),
    .errors_i    (errors),
    .level_a_i   (level_a),
    .level_b_i   (level_b),
    .h1_sign_i   (h1_sign),
    .h1_code_i   (h1_code),
    .converged_i (converged)
  );

  assign lin = dfe;

  // run falls with wake itself, ahead of the synchroniser, so the loop holds before the idle line
  // reaches the detectors. This AND is constrained as an asynchronous path.
  logic run_waited;

  assign run = wake & enable & run_waited;

  // DFE SELECTION
  logic [15:0] bits, bits_edge, bits_err;
  logic        bits_last;

  lucor_dfe_select u_select (
    .clk_i    (clk100),
    .rst_ni   (rst100_n),
    .dfe_i    (dfe),
    .data_p_i (pair_data),
    .data_m_i (pair_data_m),
    .edge_i   (pair_edge),
    .err_i    (pair_err),
    .data_o   (bits),
    .edge_o   (bits_edge),
    .err_o    (bits_err),
    .last_o   (bits_last)
  );

  // DFE ADAPTATION
  logic preset, adapt, level_end;

  lucor_dfe_adapt u_adapt (
    .clk_i            (clk100),
    .rst_ni           (rst100_n),
    .dfe_i            (dfe),
    .preset_i         (preset),
    .adapt_i          (adapt),
    .h1_preset_i      (h1_preset),
    .level_a_preset_i (level_a_preset),
    .level_b_preset_i (level_b_preset),
    .data_i           (bits),
    .last_i           (bits_last),
    .err_i            (bits_err),
    .t_code_o         (t_code),
    .h1_sign_o        (h1_sign),
    .h1_code_o        (h1_code),
    .level_a_o        (level_a),
    .level_b_o        (level_b),
    .converged_o      (converged),
    .level_end_o      (level_end)
  );

  // CDR
  logic track, clear_freq, transition, window_done, balanced;

  lucor_cdr u_cdr (
    .clk_i         (clk100),
    .rst_ni        (rst100_n),
    .data_i        (bits),
    .edge_i        (bits_edge),
    .track_i       (track),
    .clear_freq_i  (clear_freq),
    .kp_shift_i    (kp_shift),
    .ki_shift_i    (ki_shift),
    .code_o        (code_binary),
    .code_gray_o   (code),
    .freq_o        (freq),
    .transition_o  (transition),
    .window_done_o (window_done),
    .balanced_o    (balanced)
  );

  // CHECKER
  logic        seed, check, checked, word_error, zero_seed, valid;
  logic [15:0] word_q;
  logic        word_valid_q;

  lucor_prbs_check u_check (
    .clk_i       (clk100),
    .rst_ni      (rst100_n),
    .word_i      (bits),
    .seed_i      (seed),
    .zero_seed_o (zero_seed),
    .check_i     (check),
    .checked_o   (checked),
    .error_o     (word_error),
    .errors_o    (errors)
  );

  // SEQUENCER
  lucor_sequencer u_sequencer (
    .clk_i         (clk100),
    .rst_ni        (rst100_n),
    .wake_i        (wake_sync),
    .wake_run_ni   (wake_run_n),
    .sat_i         (sat_sync),
    .settle_i      (settle),
    .run_wait_i    (run_wait),
    .transition_i  (transition),
    .window_done_i (window_done),
    .balanced_i    (balanced),
    .checked_i     (checked),
    .error_i       (word_error),
    .zero_seed_i   (zero_seed),
    .dfe_i         (dfe),
    .retrain_i     (retrain),
    .converged_i   (converged),
    .level_end_i   (level_end),
    .run_o         (run_waited),
    .state_o       (state),
    .track_o       (track),
    .clear_freq_o  (clear_freq),
    .seed_o        (seed),
    .check_o       (check),
    .word_valid_o  (valid),
    .trained_o     (trained),
    .locked_o      (locked),
    .fail_o        (fail),
    .cause_o       (cause),
    .preset_o      (preset),
    .adapt_o       (adapt)
  );

  // WORD OUTPUT
  always_ff @(posedge clk100 or negedge rst100_n) begin
    if (!rst100_n) begin
      word_q       <= '0;
      word_valid_q <= 1'b0;
    end else begin
      word_q       <= bits;
      word_valid_q <= valid;
    end
  end

  assign word       = word_q;
  assign word_valid = word_valid_q;

endmodule
