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
  output logic                long_o,
  output logic [3:0]          kp_shift_o,
  output logic [3:0]          ki_shift_o,
  output logic [7:0]          settle_o,
  output logic [3:0]          run_wait_o,     // for the channel that long_o selects

  input  logic                trained_i,
  input  logic                locked_i,
  input  logic                fail_i,
  input  seq_state_e          state_i,
  input  logic [3:0]          cause_i,
  input  logic [5:0]          code_i,
  input  logic [FreqBits-1:0] freq_i,
  input  logic [15:0]         errors_i
);

  // CONTROL REGISTERS
  logic       enable_q, long_q;
  logic [3:0] kp_shift_q, ki_shift_q;
  logic [7:0] settle_q;
  logic [3:0] run_wait_short_q, run_wait_long_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q   <= EnableReset;
      long_q     <= LongReset;
      kp_shift_q <= KpShiftReset;
      ki_shift_q <= KiShiftReset;
      settle_q   <= SettleReset;
      run_wait_short_q <= RunWaitShortReset;
      run_wait_long_q  <= RunWaitLongReset;
    end else if (reg_write_i) begin
      unique case (reg_addr_i)
        AddrCtrl: begin
          enable_q <= reg_wdata_i[0];
          long_q   <= reg_wdata_i[1];
        end
        AddrCdrGain: begin
          kp_shift_q <= reg_wdata_i[3:0];
          ki_shift_q <= reg_wdata_i[7:4];
        end
        AddrSettle:  settle_q   <= reg_wdata_i[7:0];
        AddrRunWait: begin
          run_wait_short_q <= reg_wdata_i[3:0];
          run_wait_long_q  <= reg_wdata_i[7:4];
        end
        default: ;
      endcase
    end
  end

  // READ BACK
  logic [15:0] rdata_q, rdata_d;

  always_comb begin
    unique case (reg_addr_i)
      AddrCtrl:    rdata_d = {14'd0, long_q, enable_q};
      AddrCdrGain: rdata_d = {8'd0, ki_shift_q, kp_shift_q};
      AddrSettle:  rdata_d = {8'd0, settle_q};
      AddrStatus:  rdata_d = {9'd0, state_i, 1'b0, fail_i, locked_i, trained_i};
      AddrCause:   rdata_d = {12'd0, cause_i};
      AddrCode:    rdata_d = {10'd0, code_i};
      AddrFreq:    rdata_d = freq_i;
      AddrErrors:  rdata_d = errors_i;
      AddrRunWait: rdata_d = {8'd0, run_wait_long_q, run_wait_short_q};
      default:     rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign reg_rdata_o = rdata_q;
  assign enable_o    = enable_q;
  assign long_o      = long_q;
  assign kp_shift_o  = kp_shift_q;
  assign ki_shift_o  = ki_shift_q;
  assign settle_o    = settle_q;
  assign run_wait_o  = long_q ? run_wait_long_q : run_wait_short_q;

endmodule
