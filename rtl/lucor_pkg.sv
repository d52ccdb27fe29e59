// Register map, sequencer states and sizes shared by the receive logic.
package lucor_pkg;

  // REGISTER ADDRESSES
  localparam logic [5:0] AddrCtrl        = 6'h00;  // 0 enable, 2:1 mode
  localparam logic [5:0] AddrCdrGain     = 6'h01;  // 3:0 kp shift, 7:4 ki shift
  localparam logic [5:0] AddrSettle      = 6'h02;
  localparam logic [5:0] AddrStatus      = 6'h03;  // 0 trained, 1 locked, 2 fail, 6:4 state
  localparam logic [5:0] AddrCause       = 6'h04;
  localparam logic [5:0] AddrCode        = 6'h05;
  localparam logic [5:0] AddrFreq        = 6'h06;
  localparam logic [5:0] AddrErrors      = 6'h07;
  localparam logic [5:0] AddrRunWait     = 6'h08;  // 3:0 short, 7:4 long and dfe
  localparam logic [5:0] AddrDfeCtrl     = 6'h09;  // 0 shunt in dfe mode
  localparam logic [5:0] AddrH1Preset    = 6'h0a;  // 5:0 magnitude, 6 sign
  localparam logic [5:0] AddrLevelPreset = 6'h0b;  // 5:0 tA, 13:8 tB
  localparam logic [5:0] AddrLevels      = 6'h0c;  // 5:0 tA, 13:8 tB, read only
  localparam logic [5:0] AddrH1          = 6'h0d;  // 5:0 magnitude, 6 sign, 8 converged, read only

  // CHANNEL MODES
  typedef enum logic [1:0] {
    MODE_SHORT = 2'd0,
    MODE_LONG  = 2'd1,
    MODE_DFE   = 2'd2
  } mode_e;

  // RESET VALUES
  localparam logic        EnableReset       = 1'b1;
  localparam mode_e       ModeReset         = MODE_SHORT;
  localparam logic        DfeShuntReset     = 1'b0;
  localparam logic [3:0]  KpShiftReset      = 4'd14;  // 0.25 code an update
  localparam logic [3:0]  KiShiftReset      = 4'd6;   // 1/1024 code an update per update
  localparam logic [7:0]  SettleReset       = 8'd4;   // clk100 cycles after run
  localparam logic [3:0]  RunWaitShortReset = 4'd4;   // clk100 cycles after the wake synchroniser
  localparam logic [3:0]  RunWaitLongReset  = 4'd5;   // a cycle more for the long channel's flight
  localparam logic [6:0]  H1PresetReset     = 7'd0;   // sign and magnitude
  localparam logic [5:0]  LevelPresetReset  = 6'd32;  // 80 mV at the slicer, mid-range

  // PHASE ACCUMULATOR
  localparam int unsigned FracBits = 16;          // below one interpolator code
  localparam int unsigned PhaseBits = 6 + FracBits;
  localparam int unsigned FreqBits = 16;

  // WAITS AND TIME-OUTS IN CLK100 CYCLES
  localparam int unsigned ColdSettleCycles   = 64;  // the loop starts from zero, not from its held state
  localparam int unsigned NoTransitionCycles = 64;
  localparam int unsigned AcquireMinCycles   = 512;
  localparam int unsigned LockTimeoutCycles  = 1536;
  localparam int unsigned SeedTimeoutCycles  = 64;
  localparam int unsigned AdaptTimeoutCycles = 4096;  // past a full-range climb and 16 windows at the end

  // LOCK DETECTOR
  localparam int unsigned LockWindowBits = 6;     // 64 updates a window
  localparam int unsigned LockBalanceMax = 8;     // largest vote sum of a balanced window
  localparam int unsigned LockVotesMin   = 16;    // fewest updates with a vote in a balanced window

  // CHECKER
  localparam int unsigned ColdGoodWords = 8;
  localparam int unsigned WakeGoodWords = 1;

  // DFE ADAPTATION
  localparam int unsigned LevelBits     = 6;
  localparam int unsigned WindowBits    = 6;   // 64 cycles a window
  localparam int unsigned SkipCycles    = 8;   // error bits still taken at the other level
  localparam int unsigned StepCycles    = 8;   // cycles summed for each step
  localparam int unsigned ReversalsMin  = 2;   // over a level's last four windows
  localparam int unsigned EndWindowsMax = 16;  // own windows held at a range end

  // CAUSE BITS
  localparam int unsigned CauseSat          = 0;
  localparam int unsigned CauseNoTransition = 1;
  localparam int unsigned CauseNoLock       = 2;
  localparam int unsigned CauseNoSeed       = 3;
  localparam int unsigned CauseLevelEnd     = 4;
  localparam int unsigned CauseNoConverge   = 5;
  localparam int unsigned CauseBits         = 6;

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    SETTLE  = 3'd1,
    ACQUIRE = 3'd2,
    SEED    = 3'd3,
    TRACK   = 3'd4,
    HALT    = 3'd5,
    ADAPT   = 3'd6
  } seq_state_e;

endpackage
