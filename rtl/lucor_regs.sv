// Host register block on clk100.
module lucor_regs
  import lucor_pkg::*;
(
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [5:0]          reg_addr_i,
  input  logic [15:0]         reg_wdata_i,
  input  logic                reg_write_i,
  output logic [15:0]         reg_rdata_o,

  output logic                enable_o,
  output logic                long_o,         // CTLE long boost, long and dfe modes
  output logic                shunt_o,        // CTLE long shunt
  output logic                dfe_o,
  output logic                retrain_o,      // a lane setting changed: train again from cold
  output logic [3:0]          kp_shift_o,
  output logic [3:0]          ki_shift_o,
  output logic [7:0]          settle_o,
  output logic [3:0]          run_wait_o,     // for the channel that the mode selects
  output logic [6:0]          h1_preset_o,    // sign and magnitude
  output logic [5:0]          level_a_preset_o,
  output logic [5:0]          level_b_preset_o,

  input  logic                trained_i,
  input  logic                locked_i,
  input  logic                fail_i,
  input  seq_state_e          state_i,
  input  logic [CauseBits-1:0] cause_i,
  input  logic [5:0]          code_i,
  input  logic [FreqBits-1:0] freq_i,
  input  logic [15:0]         errors_i,
  input  logic [5:0]          level_a_i,
  input  logic [5:0]          level_b_i,
  input  logic                h1_sign_i,
  input  logic [5:0]          h1_code_i,
  input  logic                converged_i
);

  // CONTROL REGISTERS
  // ENABLE is kept inverted, because the kit's set flop is about 0.3 ns slower from clock to Q
  // than its reset flop and run has little time left after the clk100 tree.
  logic       disable_q, dfe_shunt_q;
  mode_e      mode_q;
  logic [3:0] kp_shift_q, ki_shift_q;
  logic [7:0] settle_q;
  logic [3:0] run_wait_short_q, run_wait_long_q;
  logic [6:0] h1_preset_q;
  logic [5:0] level_a_preset_q, level_b_preset_q;

  // The unused mode value 3 is taken as long, so that a host writing the old LONG bit with
  // bit 2 set still gets the long setting.
  function automatic mode_e written_mode(logic [1:0] field);
    unique case (field)
      2'd0:    return MODE_SHORT;
      2'd2:    return MODE_DFE;
      default: return MODE_LONG;
    endcase
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      disable_q        <= !EnableReset;
      mode_q           <= ModeReset;
      dfe_shunt_q      <= DfeShuntReset;
      kp_shift_q       <= KpShiftReset;
      ki_shift_q       <= KiShiftReset;
      settle_q         <= SettleReset;
      run_wait_short_q <= RunWaitShortReset;
      run_wait_long_q  <= RunWaitLongReset;
      h1_preset_q      <= H1PresetReset;
      level_a_preset_q <= LevelPresetReset;
      level_b_preset_q <= LevelPresetReset;
    end else if (reg_write_i) begin
      unique case (reg_addr_i)
        AddrCtrl: begin
          disable_q <= !reg_wdata_i[0];
          mode_q    <= written_mode(reg_wdata_i[2:1]);
        end
        AddrCdrGain: begin
          kp_shift_q <= reg_wdata_i[3:0];
          ki_shift_q <= reg_wdata_i[7:4];
        end
        AddrSettle:  settle_q <= reg_wdata_i[7:0];
        AddrRunWait: begin
          run_wait_short_q <= reg_wdata_i[3:0];
          run_wait_long_q  <= reg_wdata_i[7:4];
        end
        AddrDfeCtrl:  dfe_shunt_q <= reg_wdata_i[0];
        AddrH1Preset: h1_preset_q <= reg_wdata_i[6:0];
        AddrLevelPreset: begin
          level_a_preset_q <= reg_wdata_i[5:0];
          level_b_preset_q <= reg_wdata_i[13:8];
        end
        default: ;
      endcase
    end
  end

  // READ BACK
  logic [15:0] rdata_q, rdata_d;

  always_comb begin
    unique case (reg_addr_i)
      AddrCtrl:        rdata_d = {13'd0, mode_q, !disable_q};
      AddrCdrGain:     rdata_d = {8'd0, ki_shift_q, kp_shift_q};
      AddrSettle:      rdata_d = {8'd0, settle_q};
      AddrStatus:      rdata_d = {9'd0, state_i, 1'b0, fail_i, locked_i, trained_i};
      AddrCause:       rdata_d = {(16 - CauseBits)'(0), cause_i};
      AddrCode:        rdata_d = {10'd0, code_i};
      AddrFreq:        rdata_d = freq_i;
      AddrErrors:      rdata_d = errors_i;
      AddrRunWait:     rdata_d = {8'd0, run_wait_long_q, run_wait_short_q};
      AddrDfeCtrl:     rdata_d = {15'd0, dfe_shunt_q};
      AddrH1Preset:    rdata_d = {9'd0, h1_preset_q};
      AddrLevelPreset: rdata_d = {2'd0, level_b_preset_q, 2'd0, level_a_preset_q};
      AddrLevels:      rdata_d = {2'd0, level_b_i, 2'd0, level_a_i};
      AddrH1:          rdata_d = {7'd0, converged_i, 1'b0, h1_sign_i, h1_code_i};
      default:         rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  // MODE OUTPUTS
  // The long setting keeps its shunt. DFE mode runs the long boost with the shunt under its own bit.
  // The settings are decoded into registers, so the lane ports leave from flops, a cycle after a write.
  // A change of any of them leaves the frequency word, the DFE levels and the checker's seed
  // trained on another equaliser, so retrain rises with the new setting and the sequencer trains
  // from cold.
  logic long_q, shunt_q, dfe_q, retrain_q;
  logic long_d, shunt_d, dfe_d;

  assign long_d  = mode_q != MODE_SHORT;
  assign shunt_d = (mode_q == MODE_LONG) || ((mode_q == MODE_DFE) && dfe_shunt_q);
  assign dfe_d   = mode_q == MODE_DFE;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      long_q    <= ModeReset != MODE_SHORT;
      shunt_q   <= (ModeReset == MODE_LONG) || ((ModeReset == MODE_DFE) && DfeShuntReset);
      dfe_q     <= ModeReset == MODE_DFE;
      retrain_q <= 1'b0;
    end else begin
      long_q    <= long_d;
      shunt_q   <= shunt_d;
      dfe_q     <= dfe_d;
      retrain_q <= (long_d != long_q) || (shunt_d != shunt_q) || (dfe_d != dfe_q);
    end
  end

  assign long_o  = long_q;
  assign shunt_o = shunt_q;
  assign dfe_o   = dfe_q;
  assign retrain_o = retrain_q;

  assign reg_rdata_o      = rdata_q;
  assign enable_o         = !disable_q;
  assign kp_shift_o       = kp_shift_q;
  assign ki_shift_o       = ki_shift_q;
  assign settle_o         = settle_q;
  assign run_wait_o       = (mode_q == MODE_SHORT) ? run_wait_short_q : run_wait_long_q;
  assign h1_preset_o      = h1_preset_q;
  assign level_a_preset_o = level_a_preset_q;
  assign level_b_preset_o = level_b_preset_q;

endmodule
