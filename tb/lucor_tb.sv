// Self-checking bench of lucor_rx_logic closed around the lane model, one case a run.
`timescale 1ps/1fs
module lucor_tb #(
  parameter bit DfeLane = 1'b0  // lucor_dfe_link_model in place of lucor_link_model
);

  localparam longint TrainLimitPs = 25_000_000; // cold training must end within this
  localparam longint SeqEndLimitPs = 30_000_000; // a case with a flag or a time-out must end within this
  localparam longint BurstPs = 2_500_000;
  localparam longint IdlePs = 1_000_000;
  localparam real WakeLimitNs = 250.0;

  // REGISTER ADDRESSES AND FIELDS
  localparam logic [5:0] AddrCtrl = 6'h00, AddrCdrGain = 6'h01, AddrSettle = 6'h02, AddrStatus = 6'h03;
  localparam logic [5:0] AddrCause = 6'h04, AddrCode = 6'h05, AddrFreq = 6'h06, AddrErrors = 6'h07;
  localparam logic [5:0] AddrRunWait = 6'h08, AddrH1Preset = 6'h0a, AddrLevelPreset = 6'h0b;
  localparam logic [5:0] AddrLevels = 6'h0c, AddrH1 = 6'h0d;
  localparam logic [15:0] CtrlLong = 16'h0003, CtrlDfe = 16'h0005;
  localparam logic [15:0] RunWaitReset = 16'h0054;
  localparam logic [3:0] CauseSat = 4'b0001, CauseTimeouts = 4'b1110, CauseNoTransition = 4'b0010;
  localparam logic [3:0] CauseNoLock = 4'b0100, CauseNoSeed = 4'b1000;
  localparam logic [5:0] CauseLevelEnd = 6'b010000;
  localparam logic [2:0] StateSettle = 3'd1, StateTrack = 3'd4, StateHalt = 3'd5;
  localparam int ColdSettleCycles = 64;

  // LINK AND LOGIC
  logic        rstb = 1'b0;
  logic        wake = 1'b0;
  logic        channel_long = 1'b0;
  logic        channel_dfe = 1'b1;    // DFE lane: the 26 dB line, else the 16 dB long line
  logic        tx_active = 1'b1;
  real         tx_ppm = 0.0;
  real         offset_v = 0.0;
  logic [7:0]  data, edge_bits;
  logic        clk200, clk100, sat;
  logic [5:0]  code;
  logic        long, run;
  logic        shunt, lin, h1_sign;
  logic [5:0]  h1_code, t_code;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic [15:0] word;
  logic        word_valid, locked, trained, fail;

  logic [7:0]  data_m, err, lane_data, lane_data_m;
  logic        model_tick;
  real         correction;

  if (DfeLane) begin : lane
    lucor_dfe_link_model u_model (
      .rstb, .code, .channel_dfe, .long, .shunt, .lin, .run, .h1_sign, .h1_code, .t_code, .tx_active, .tx_ppm,
      .offset_v, .data_p (data), .data_m, .err, .\edge (edge_bits), .clk200, .sat
    );
    assign model_tick = u_model.tick;
    assign correction = u_model.correction;
  end else begin : lane
    // No D- or error slicers in the NRZ lane, so D- repeats D+ and the error bits are low
    lucor_link_model u_model (
      .rstb, .code, .long, .run, .channel_long, .tx_active, .tx_ppm, .offset_v,
      .data, .\edge (edge_bits), .clk200, .sat
    );
    assign data_m = data;
    assign err = 8'h00;
    assign model_tick = u_model.tick;
    assign correction = u_model.correction;
  end

  // REFERENCE SELECTION
  // In the _ref cases the bench resolves d[i] = d[i-1] ? D+[i] : D-[i] itself in DFE mode and hands
  // the logic the resolved word on both inputs, so that the logic's own choice has no effect.
  bit          reference_select = 1'b0;
  logic        reference_last = 1'b0;
  logic [7:0]  reference_word;

  always_comb begin
    logic prior;
    prior = reference_last;
    for (int i = 0; i < 8; i++) begin
      reference_word[i] = prior ? data[i] : data_m[i];
      prior = reference_word[i];
    end
  end

  always @(posedge clk200) reference_last <= reference_word[7];

  assign lane_data = (reference_select && u_logic.dfe) ? reference_word : data;
  assign lane_data_m = (reference_select && u_logic.dfe) ? reference_word : data_m;

  lucor_rx_logic u_logic (
    .clk200, .rstb, .data (lane_data), .data_m (lane_data_m), .err, .\edge (edge_bits), .wake, .sat, .clk100,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
    .code, .long, .shunt, .lin, .run, .h1_sign, .h1_code, .t_code,
    .word, .word_valid, .locked, .trained, .fail
  );

  // TRAINING TRACE
  // With +trace=FILE, the code and the model's applied correction at every clk100 edge, and on the
  // DFE lane also tA, tB, the h1 sign and the h1 magnitude after them.
  int trace_file = 0;

  initial begin
    string trace_name;
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "cannot write %s", trace_name);
    end
  end

  always @(posedge clk100)
    if (trace_file != 0) begin
      if (DfeLane)
        $fwrite(trace_file, "%.0f %0d %.6e %0d %0d %0d %0d\n", $realtime, gray_to_binary(code), correction,
                u_logic.level_a, u_logic.level_b, h1_sign, h1_code);
      else
        $fwrite(trace_file, "%.0f %0d %.6e\n", $realtime, gray_to_binary(code), correction);
    end

  // WAKE TRACE
  // With +wake_trace=FILE, the applied correction at every model step from 20 ns before run rises after
  // the idle line until WakeTracePs after it.
  localparam longint WakeTracePs = 300_000;
  int     wake_file = 0;
  bit     wake_tracing = 1'b0;
  longint wake_run = -1;

  task automatic trace_wake_run();
    string name;
    if (!$value$plusargs("wake_trace=%s", name)) return;
    wake_file = $fopen(name, "w");
    if (wake_file == 0) $fatal(1, "cannot write %s", name);
    wake_tracing = 1'b1;
    wait (run === 1'b1);
    wake_run = $time;
    $fwrite(wake_file, "# t_run_ps %0d\n", wake_run);
  endtask

  real    wake_history[$];

  always @(posedge model_tick) begin
    if (wake_tracing) begin
      if (wake_run < 0) begin
        wake_history.push_back($realtime);
        wake_history.push_back(correction);
        while (wake_history.size() > 2 * 1024) void'(wake_history.pop_front());
      end else if ($time <= wake_run + WakeTracePs) begin
        while (wake_history.size() > 0) begin
          real t, value;
          t = wake_history.pop_front();
          value = wake_history.pop_front();
          $fwrite(wake_file, "%.1f %.6e\n", t, value);
        end
        $fwrite(wake_file, "%.1f %.6e\n", $realtime, correction);
      end else begin
        wake_tracing = 1'b0;
        $fclose(wake_file);
        wake_file = 0;
      end
    end
  end

  // VERDICT
  string case_name;
  string reason = "";
  int    failed_checks = 0;

  function automatic void check(bit condition, string what);
    if (!condition) begin
      failed_checks++;
      if (reason.len() == 0) reason = what;
      $display("check failed: %s", what);
    end
  endfunction

  task automatic finish_case();
    if (failed_checks == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      $display("case %s: fail (%s)", case_name, reason);
    end
    $display("failed_checks = %0d", failed_checks);
    $finish;
  endtask

  // HOST ON CLK100
  // The host acts 1 ps after each clk100 rising edge, as a flop on that clock would.
  task automatic tick();
    @(posedge clk100);
    #1;
  endtask

  task automatic write_reg(logic [5:0] address, logic [15:0] value);
    tick();
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    tick();
    reg_write = 1'b0;
  endtask

  // reg_rdata is registered, so it shows the addressed register after the next edge.
  task automatic read_reg(logic [5:0] address, output logic [15:0] value);
    tick();
    reg_addr = address;
    tick();
    value = reg_rdata;
  endtask

  task automatic wait_cycles(int count);
    repeat (count) tick();
  endtask

  // WORD STREAM CHECK
  // Every bit with seven predecessors in an unbroken run of valid words must follow PRBS7.
  // All zeros also follow the recurrence, so a run of more than seven equal bits, longer than any
  // in PRBS7, is an error too.
  localparam int LongestRun = 7;
  logic [6:0] history;
  int         history_bits = 0;
  int         equal_bits = 0;           // length of the run that ends at the newest bit
  longint     run_start = -1;           // first word of the current error-free run
  longint     word_errors = 0;          // bit errors since counting was armed
  longint     bad_words = 0;            // words with an error since counting was armed
  bit         count_errors = 1'b0;

  always @(posedge clk100) begin
    #1;
    if (!word_valid || !rstb) begin
      history_bits = 0;
      equal_bits = 0;
      run_start = -1;
    end else begin
      bit bad, bad_word;
      bad = 1'b0;
      bad_word = 1'b0;
      for (int i = 0; i < 16; i++) begin
        equal_bits = (history_bits > 0 && word[i] == history[6]) ? equal_bits + 1 : 1;
        if ((history_bits >= 7 && word[i] != (history[0] ^ history[1])) || equal_bits > LongestRun) begin
          bad = 1'b1;
          if (count_errors) word_errors++;
          if (count_errors && !bad_word) bad_words++;
          bad_word = 1'b1;
        end
        history = {word[i], history[6:1]};
        if (history_bits < 7) history_bits++;
      end
      if (bad) begin
        run_start = -1;
      end else if (run_start < 0) begin
        run_start = $time - 1;
      end
    end
  end

  // CODE STEPS
  // The code must move by at most one step an update, one Gray bit at a time.
  logic [5:0] last_code;
  int         code_turn = 0;           // unwrapped binary code
  int         code_jumps = 0;

  function automatic int gray_to_binary(logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return int'(binary);
  endfunction

  bit code_reset = 1'b0;   // a reset clears the code outside the step rule

  always @(negedge rstb) code_reset = 1'b1;

  always @(posedge clk100) begin
    int step;
    #1;
    step = gray_to_binary(code) - gray_to_binary(last_code);
    if (step > 32) step -= 64;
    if (step < -32) step += 64;
    if (code_reset) begin
      code_reset = 1'b0;
    end else begin
      if ($countones(code ^ last_code) > 1 || step > 1 || step < -1) code_jumps++;
      code_turn += step;
    end
    last_code = code;
  end

  // SEQUENCES
  // Writes are taken once the clk100 reset synchroniser has released, from the third edge on.
  task automatic set_ctrl(logic [15:0] value);
    logic [15:0] readback;
    wait_cycles(3);
    write_reg(AddrCtrl, value);
    read_reg(AddrCtrl, readback);
    check(readback == value, $sformatf("CTRL reads %h after writing %h", readback, value));
  endtask

  longint reset_release;
  longint trained_time = -1;

  task automatic start_link(bit long_channel, real ppm);
    channel_long = long_channel;
    tx_ppm = ppm;
    tx_active = 1'b1;
    #20000;
    rstb = 1'b1;
    reset_release = $time;
    set_ctrl({14'd0, long_channel, 1'b1});
    wake = 1'b1;
  endtask

  // Waits for trained, or for the sequencer to stop in a time-out, within the bound.
  task automatic wait_trained(output bit ok, input longint limit = TrainLimitPs);
    longint start;
    start = $time;
    ok = 1'b0;
    while ($time - start < limit) begin
      tick();
      if (trained && locked) begin
        ok = 1'b1;
        trained_time = $time - 1;
        break;
      end
      if (u_logic.state == StateHalt) break;
    end
  endtask

  // Waits for the sequencer to reach TRACK or HALT, within the bound.
  task automatic wait_settled_state(output bit ended);
    longint start;
    start = $time;
    ended = 1'b0;
    while ($time - start < SeqEndLimitPs) begin
      tick();
      if (u_logic.state == StateTrack || u_logic.state == StateHalt) begin
        ended = 1'b1;
        break;
      end
    end
  endtask

  task automatic expect_clean_run(string what);
    logic [15:0] value;
    check(run_start >= 0, {what, ": no error-free run at the end"});
    read_reg(AddrErrors, value);
    check(value == 0, $sformatf("%s: checker counted %0d bit errors", what, value));
    check(!fail, {what, ": fail is set"});
  endtask

  task automatic cold_case(bit long_channel);
    bit ok;
    start_link(long_channel, 100.0);
    wait_trained(ok);
    check(ok, "cold training did not end in trained within 25 us");
    #2_000_000;
    expect_clean_run("cold");
    if (run_start >= 0) $display("cold_train_us = %.3f", real'(run_start - reset_release) / 1.0e6);
    if (ok) $display("trained_us = %.3f", real'(trained_time - reset_release) / 1.0e6);
  endtask

  // Idle line for IdlePs, then a wake with the burst; the first error-free word must follow within
  // WakeLimitNs.
  task automatic idle_and_wake();
    longint wake_time;
    real wake_ns;
    tick();
    #3210;
    wake = 1'b0;
    tx_active = 1'b0;
    #1;
    check(run == 1'b0, "run stayed high with wake low");
    fork
      trace_wake_run();
    join_none
    #(IdlePs);
    wake = 1'b1;
    tx_active = 1'b1;
    wake_time = $time;
    count_errors = 1'b1;
    #(BurstPs);
    check(wake_file == 0, "wake trace not closed by the end of the burst");
    check(locked, "not locked at the end of the burst");
    check(run_start >= 0, "no error-free run at the end of the burst");
    check(!fail, "fail is set");
    if (run_start >= 0) begin
      wake_ns = real'(run_start - wake_time) / 1000.0;
      $display("wake_ns = %.1f", wake_ns);
      check(wake_ns <= WakeLimitNs, $sformatf("wake took %.1f ns", wake_ns));
    end
  endtask

  task automatic wake_case(bit long_channel, real ppm);
    bit ok;
    start_link(long_channel, ppm);
    wait_trained(ok);
    check(ok, "cold training did not end in trained within 25 us");
    #3_000_000;
    idle_and_wake();
  endtask

  // Trained, then a wake on a silent line with the offset moved by half the range while idle, so
  // that the slicers read runs of all-zero and all-ones words. The sequencer must stop on a time-out
  // without lock, and the next wake with data must lock. The bound counts clk100 edges after wake:
  // 3 for the synchroniser, RUN_WAIT to run, SETTLE + 1 to SEED and 65 to the time-out's HALT.
  // The loop runs on the idle detectors and may reach its range, so sat is not judged.
  task automatic silent_wake_case(real multiple);
    bit ok, locked_seen;
    real range;
    int cycles, bound;
    logic [15:0] cause, settle_cycles, run_wait_cycles;
    if (!$value$plusargs("range=%f", range)) $fatal(1, "silent wake cases need +range=V, the correction range in use");
    start_link(1'b0, 100.0);
    wait_trained(ok);
    check(ok, "cold training did not end in trained within 25 us");
    read_reg(AddrSettle, settle_cycles);
    read_reg(AddrRunWait, run_wait_cycles);
    bound = 3 + int'(run_wait_cycles[3:0]) + int'(settle_cycles[7:0]) + 1 + 65;
    #1_000_000;

    // Idle line, then wake with the transmitter still silent
    tick();
    #3210;
    wake = 1'b0;
    tx_active = 1'b0;
    offset_v = multiple * range;
    $display("offset_mv = %.1f", offset_v * 1000.0);
    #(IdlePs);
    wake = 1'b1;
    locked_seen = 1'b0;
    cycles = 0;
    while (cycles < bound + 64 && u_logic.state != StateHalt) begin
      tick();
      cycles++;
      if (locked) locked_seen = 1'b1;
    end
    $display("halt_cycles = %0d", cycles);
    check(!locked_seen, "locked on a silent line");
    check(u_logic.state == StateHalt, "sequencer is not halted");
    check(cycles <= bound, $sformatf("halted %0d cycles after wake, bound %0d", cycles, bound));
    read_reg(AddrCause, cause);
    $display("cause = %0d", cause);
    check((cause[3:0] & CauseTimeouts) == CauseNoTransition || (cause[3:0] & CauseTimeouts) == CauseNoSeed,
          $sformatf("cause %0d, not the no-transition or no-seed time-out", cause));
    check(fail, "fail is not set");
    check(!locked, "locked after the halt");
    check(run_start < 0, "the stream check took the silent line for PRBS7");

    // The next wake finds data and locks
    wake = 1'b0;
    #(IdlePs);
    wake = 1'b1;
    tx_active = 1'b1;
    count_errors = 1'b1;
    #(BurstPs);
    check(locked, "not locked at the end of the burst after the silent wake");
    check(run_start >= 0, "no error-free run at the end of the burst after the silent wake");
    check(!fail, "fail is set after the silent wake");
  endtask

  // Outcomes by offset: below the range it trains with no flag, above it sat is flagged and the
  // long channel still trains, and at four times the range training ends in a time-out.
  task automatic offset_case(real multiple, bit expect_sat, bit expect_timeout);
    bit ended;
    real range;
    logic [15:0] cause, status;
    if (!$value$plusargs("range=%f", range)) $fatal(1, "offset cases need +range=V, the correction range in use");
    offset_v = multiple * range;
    $display("offset_mv = %.1f", offset_v * 1000.0);
    start_link(1'b1, 0.0);
    wait_settled_state(ended);
    check(ended, "sequencer neither trained nor stopped within 30 us");
    read_reg(AddrCause, cause);
    read_reg(AddrStatus, status);
    $display("cause = %0d", cause);
    $display("trained = %0d", status[0]);
    check(((cause[3:0] & CauseSat) != 0) == expect_sat, expect_sat ? "sat was not flagged" : "sat was flagged");
    check(((cause[3:0] & CauseTimeouts) != 0) == expect_timeout,
          expect_timeout ? "no time-out" : $sformatf("time-out with cause %0d", cause));
    check(fail == (cause[3:0] != 0), "fail does not match the cause");
    if (!expect_timeout) check(status[0] && status[1], "not trained and locked");
  endtask

  task automatic no_transitions_case();
    bit ended;
    logic [15:0] cause;
    real range;
    if (!$value$plusargs("range=%f", range)) $fatal(1, "no_transitions needs +range=V, the correction range in use");
    // A held loop and an offset inside its range give a stuck line with no sat
    channel_long = 1'b0;
    tx_active = 1'b0;
    offset_v = 0.5 * range;
    #20000;
    rstb = 1'b1;
    set_ctrl(16'h0000);
    wake = 1'b1;
    wait_settled_state(ended);
    check(ended, "sequencer did not stop within 30 us");
    read_reg(AddrCause, cause);
    $display("cause = %0d", cause);
    check(u_logic.state == StateHalt, "sequencer is not halted");
    check(cause[3:0] == CauseNoTransition, $sformatf("cause %0d, not the no-transition time-out", cause));
    check(fail, "fail is not set");
    check(!trained, "trained on a stuck line");
  endtask

  // 900 ppm is beyond the frequency word's range of about 490 ppm, so the votes never balance.
  task automatic no_lock_case();
    bit ended;
    logic [15:0] cause;
    start_link(1'b0, 900.0);
    wait_settled_state(ended);
    check(ended, "sequencer did not stop within 30 us");
    read_reg(AddrCause, cause);
    $display("cause = %0d", cause);
    check(u_logic.state == StateHalt, "sequencer is not halted");
    check(cause[3:0] == CauseNoLock, $sformatf("cause %0d, not the no-lock time-out", cause));
    check(fail, "fail is not set");
    check(!trained, "trained beyond the frequency range");
  endtask

  task automatic reset_mid_burst_case();
    bit ok;
    start_link(1'b0, 100.0);
    wait_trained(ok);
    check(ok, "first training failed");
    #1_000_000;

    // Assert between clock edges, so the clear must be asynchronous
    #2345;
    rstb = 1'b0;
    #1;
    check(!trained && !locked && !fail && !word_valid, "status outputs not cleared by reset");
    check(code == 6'd0, "code not cleared by reset");
    #100_000;
    rstb = 1'b1;
    reset_release = $time;
    wait_trained(ok);
    check(ok, "training after the reset did not end in trained");
    #2_000_000;
    expect_clean_run("after reset");
  endtask

  task automatic wake_toggle_case();
    bit ok;
    start_link(1'b0, 100.0);
    #2_000_000;
    check(!trained, "trained before the toggle");
    wake = 1'b0;
    #200_000;
    wake = 1'b1;
    #8_000;
    wake = 1'b0;    // shorter than the synchroniser can be sure to see
    #7_000;
    wake = 1'b1;
    wait_trained(ok);
    check(ok, "training after the toggles did not end in trained");
    #2_000_000;
    expect_clean_run("after toggles");
  endtask

  // 100 ppm is 1 ps in each 10 ns update, 65536 * 1 / 19.53125 in the frequency word
  localparam real FreqAt100Ppm = 3355.4;

  task automatic full_circle_case();
    bit ok;
    int turn_start;
    logic [15:0] value;
    start_link(1'b0, 100.0);
    wait_trained(ok);
    check(ok, "training failed");
    count_errors = 1'b1;
    turn_start = code_turn;
    #14_000_000;
    $display("code_turn = %0d", code_turn - turn_start);
    check(code_turn - turn_start <= -64 || code_turn - turn_start >= 64, "code did not turn a full circle");
    check(word_errors == 0, $sformatf("%0d bit errors while turning", word_errors));
    check(locked, "lock lost while turning");
    read_reg(AddrFreq, value);
    $display("freq_word = %0d", $signed(value));
    check($signed(value) < -0.8 * FreqAt100Ppm && $signed(value) > -1.2 * FreqAt100Ppm,
          "frequency word not within 20 % of 100 ppm fast");
    expect_clean_run("turning");
  endtask

  task automatic registers_case();
    logic [15:0] value;
    #20000;
    rstb = 1'b1;
    wait_cycles(4);
    read_reg(AddrCtrl, value);
    check(value == 16'h0001, $sformatf("CTRL reset %h", value));
    read_reg(AddrCdrGain, value);
    check(value == 16'h006e, $sformatf("CDR_GAIN reset %h", value));
    read_reg(AddrSettle, value);
    check(value == 16'h0004, $sformatf("SETTLE reset %h", value));
    read_reg(AddrStatus, value);
    check(value == 16'h0000, $sformatf("STATUS reset %h", value));
    read_reg(AddrCause, value);
    check(value == 16'h0000, $sformatf("CAUSE reset %h", value));
    read_reg(AddrCode, value);
    check(value == 16'h0000, $sformatf("CODE reset %h", value));
    read_reg(AddrFreq, value);
    check(value == 16'h0000, $sformatf("FREQ reset %h", value));
    read_reg(AddrRunWait, value);
    check(value == RunWaitReset, $sformatf("RUN_WAIT reset %h", value));

    write_reg(AddrCtrl, 16'hfffe);
    read_reg(AddrCtrl, value);
    check(value == 16'h0002, $sformatf("CTRL read %h after writing fffe", value));
    check(long == 1'b1 && run == 1'b0, "long and run do not follow CTRL");
    write_reg(AddrCdrGain, 16'h5a3c);
    read_reg(AddrCdrGain, value);
    check(value == 16'h003c, $sformatf("CDR_GAIN read %h after writing 5a3c", value));
    write_reg(AddrSettle, 16'h12c5);
    read_reg(AddrSettle, value);
    check(value == 16'h00c5, $sformatf("SETTLE read %h after writing 12c5", value));
    write_reg(AddrRunWait, 16'hc35a);
    read_reg(AddrRunWait, value);
    check(value == 16'h005a, $sformatf("RUN_WAIT read %h after writing c35a", value));
    write_reg(AddrStatus, 16'hffff);
    read_reg(AddrStatus, value);
    check(value == 16'h0000, $sformatf("STATUS read %h after a write", value));
    write_reg(6'h3f, 16'hffff);
    read_reg(6'h3f, value);
    check(value == 16'h0000, $sformatf("unused address read %h", value));
    write_reg(AddrCtrl, 16'h0001);
    read_reg(AddrCtrl, value);
    check(value == 16'h0001 && long == 1'b0, "CTRL not restored");
  endtask

  // Time from wake rising to run rising, or -1 if run stays low for the bound.
  task automatic time_to_run(longint bound, output longint delay);
    longint start;
    start = $time;
    delay = -1;
    while ($time - start < bound) begin
      #100;
      if (run) begin
        delay = $time - start;
        break;
      end
    end
  endtask

  // run rises WAIT + 1 to WAIT + 2 clk100 periods after wake, as the synchroniser catches it.
  task automatic check_run_after(int wait_cycles_set, string what, output longint delay);
    longint least, most;
    least = longint'(wait_cycles_set + 1) * 10_000;
    most = longint'(wait_cycles_set + 2) * 10_000 + 100;
    check(run == 1'b0, {what, ": run high as wake rose"});
    time_to_run(most + 10_000, delay);
    check(delay >= least && delay <= most,
          $sformatf("%s: run rose %0d ps after wake, not within %0d to %0d ps", what, delay, least, most));
  endtask

  task automatic expect_run_after(int wait_cycles_set, string what);
    longint delay;
    check_run_after(wait_cycles_set, what, delay);
    $display("%s_run_delay_ns = %.1f", what, real'(delay) / 1000.0);
  endtask

  task automatic run_wake_case();
    longint run_rise, settle_end;
    logic [15:0] value;
    #20000;
    rstb = 1'b1;
    wait_cycles(4);
    read_reg(AddrRunWait, value);

    // Reset wait of the short channel, with wake changing away from every clock edge
    #3333;
    wake = 1'b1;
    expect_run_after(int'(value[3:0]), "short_reset");
    run_rise = $time;

    // The settle wait counts from run
    while (u_logic.state == StateSettle && $time - run_rise < 100 * 10_000) #100;
    settle_end = $time;
    $display("settle_after_run_ns = %.1f", real'(settle_end - run_rise) / 1000.0);
    check(settle_end - run_rise >= longint'(ColdSettleCycles) * 10_000 - 100 &&
          settle_end - run_rise <= longint'(ColdSettleCycles + 1) * 10_000 + 100,
          $sformatf("SETTLE ended %0d ps after run rose", settle_end - run_rise));

    // run falls with wake, ahead of the synchroniser
    #2000;
    wake = 1'b0;
    #1;
    check(run == 1'b0, "run did not fall with wake");

    // Programmed waits, each used with its channel setting
    wait_cycles(4);
    write_reg(AddrRunWait, 16'h00b9);
    wait_cycles(2);
    #4321;
    wake = 1'b1;
    expect_run_after(9, "short_programmed");
    #5000;
    wake = 1'b0;
    #1;
    check(run == 1'b0, "run did not fall with wake after the short wait");
    wait_cycles(4);
    write_reg(AddrCtrl, 16'h0003);
    wait_cycles(2);
    #1234;
    wake = 1'b1;
    expect_run_after(11, "long_programmed");
    #5000;
    wake = 1'b0;
    #1;
    check(run == 1'b0, "run did not fall with wake after the long wait");

    // The enable gates run after the wait
    wait_cycles(4);
    write_reg(AddrCtrl, 16'h0000);
    #4321;
    wake = 1'b1;
    wait_cycles(14);
    check(run == 1'b0, "run rose with the enable cleared");
    write_reg(AddrCtrl, 16'h0001);
    #1;
    check(run == 1'b1, "run did not rise with the enable set");
  endtask

  // Short gaps in wake, each starting a set time after a clk100 edge, from a run that has waited
  task automatic run_gap_case();
    int gaps_ns[4] = '{12, 15, 20, 25};
    int starts_ns[2] = '{1, 9};
    longint delay, least, most;
    logic [15:0] value;
    #20000;
    rstb = 1'b1;
    wait_cycles(4);
    read_reg(AddrRunWait, value);
    #3333;
    wake = 1'b1;
    wait_cycles(int'(value[3:0]) + 4);
    check(run == 1'b1, "run low before the gaps");
    least = -1;
    most = -1;
    foreach (gaps_ns[g]) begin
      foreach (starts_ns[s]) begin
        string what;
        what = $sformatf("gap of %0d ns at %0d ns", gaps_ns[g], starts_ns[s]);
        @(posedge clk100);
        repeat (starts_ns[s]) #1000;
        wake = 1'b0;
        #1;
        check(run == 1'b0, {what, ": run did not fall with wake"});
        #999;
        repeat (gaps_ns[g] - 1) #1000;
        wake = 1'b1;
        check_run_after(int'(value[3:0]), what, delay);
        if (least < 0 || delay < least) least = delay;
        if (delay > most) most = delay;
        wait_cycles(4);
        check(run == 1'b1, {what, ": run low after the wait"});
      end
    end
    $display("least_run_delay_ns = %.1f", real'(least) / 1000.0);
    $display("most_run_delay_ns = %.1f", real'(most) / 1000.0);
  endtask

  task automatic lane_code_case(bit long_channel);
    bit ok;
    string codes;
    start_link(long_channel, 0.0);
    wait_trained(ok);
    check(ok, "training failed");
    count_errors = 1'b1;
    #2_000_000;
    codes = "";
    repeat (64) begin
      tick();
      codes = {codes, $sformatf(" %0d", gray_to_binary(code))};
    end
    $display("codes =%s", codes);
    check(word_errors == 0, $sformatf("%0d bit errors after training", word_errors));
    expect_clean_run("lane code");
  endtask


  // DFE MODE
  // The sequencer's own limits bound cold training in DFE mode: the cold settle wait, the lock
  // time-out, the adaptation time-out and the seed time-out, 5760 clk100 cycles in all.
  localparam longint DfeTrainLimitPs = 60_000_000;
  localparam int CleanWords = 2048;
  localparam int FlipErrorsMax = 4;     // the flipped bit and three more taken from the wrong slicer
  localparam int FlipWordsMax = 2;
  localparam logic [2:0] StateIdle = 3'd0;

  task automatic start_mode(logic [15:0] ctrl, bit line_dfe, real ppm);
    if (!DfeLane) $fatal(1, "case %s needs the bench built with the DFE lane", case_name);
    channel_dfe = line_dfe;
    tx_ppm = ppm;
    tx_active = 1'b1;
    #20000;
    rstb = 1'b1;
    reset_release = $time;
    set_ctrl(ctrl);
    wake = 1'b1;
  endtask

  task automatic wait_dfe_trained(output bit ok);
    wait_trained(ok, DfeTrainLimitPs);
    if (ok) $display("trained_us = %.3f", real'(trained_time - reset_release) / 1.0e6);
  endtask

  // h1 as a signed code, from the register that the host reads
  task automatic read_h1(output int h1, output bit converged);
    logic [15:0] value;
    read_reg(AddrH1, value);
    h1 = value[6] ? -int'(value[5:0]) : int'(value[5:0]);
    converged = value[8];
  endtask

  task automatic print_levels();
    logic [15:0] value;
    read_reg(AddrLevels, value);
    $display("level_a = %0d", value[5:0]);
    $display("level_b = %0d", value[13:8]);
  endtask

  // CleanWords words counted from trained, with no bit error and the sequencer in TRACK
  task automatic clean_words(string what);
    longint errors_before;
    count_errors = 1'b1;
    errors_before = word_errors;
    repeat (CleanWords) tick();
    $display("clean_words = %0d", CleanWords);
    check(word_errors == errors_before, $sformatf("%s: %0d bit errors in %0d words", what,
          word_errors - errors_before, CleanWords));
    check(u_logic.state == StateTrack, {what, ": sequencer left TRACK"});
    expect_clean_run(what);
  endtask

  // Adapted h1 against the signed code of the widest DFE eye in lucor.dfe's sweep of the same line,
  // design values and seed
  task automatic check_h1_near(int best);
    bit converged;
    int h1;
    read_h1(h1, converged);
    print_levels();
    $display("h1_code = %0d", h1);
    $display("converged = %0d", converged);
    $display("best_h1_code = %0d", best);
    $display("h1_from_best = %0d", h1 - best);
    check(h1 - best <= 2 && best - h1 <= 2, $sformatf("adapted h1 code %0d is not within two steps of %0d", h1, best));
  endtask

  // Cold training in DFE mode on the 26 dB line
  task automatic cold_dfe_case();
    bit ok;
    int best;
    if (!$value$plusargs("h1_best=%d", best)) $fatal(1, "cold_dfe needs +h1_best=CODE from the model's h1 sweep");
    start_mode(CtrlDfe, 1'b1, 100.0);
    wait_dfe_trained(ok);
    check(ok, "cold training in DFE mode did not end in trained within 60 us");
    $display("h1_at_trained = %0d", h1_sign ? -int'(h1_code) : int'(h1_code));
    clean_words("cold DFE");
    check_h1_near(best);
  endtask

  task automatic dfe_negative_case();
    bit ok, converged;
    int h1;
    start_mode(CtrlDfe, 1'b0, 100.0);
    wait_dfe_trained(ok);
    check(ok, "cold training in DFE mode on the 16 dB line did not end in trained within 60 us");
    clean_words("16 dB line");
    read_h1(h1, converged);
    print_levels();
    $display("h1_code = %0d", h1);
    $display("converged = %0d", converged);
    check(h1 < 0, $sformatf("h1 code %0d on the 16 dB line is not negative", h1));
  endtask

  // The codes must be kept through idle, so h1 at the wake is the h1 of the trained link.
  task automatic dfe_wake_case();
    bit ok;
    int h1_before, h1_after;
    start_mode(CtrlDfe, 1'b1, 100.0);
    wait_dfe_trained(ok);
    check(ok, "cold training in DFE mode did not end in trained within 60 us");
    #3_000_000;

    // Adaptation may still step until the sequencer sees the idle line, so h1 is taken in IDLE
    fork
      begin
        wait (u_logic.state == StateIdle);
        wait_cycles(2);
        h1_before = h1_sign ? -int'(h1_code) : int'(h1_code);
        wait (u_logic.state != StateIdle);
        h1_after = h1_sign ? -int'(h1_code) : int'(h1_code);
      end
    join_none
    idle_and_wake();
    $display("h1_before_idle = %0d", h1_before);
    $display("h1_at_wake = %0d", h1_after);
    check(h1_after == h1_before, "h1 not kept through idle");
    check(u_logic.state == StateTrack, "sequencer not in TRACK after the wake");
  endtask

  // The line given by +params carries levels beyond the DAC's top code.
  task automatic dfe_fail_case();
    bit ended, ok;
    logic [15:0] cause, levels;
    start_mode(CtrlDfe, 1'b1, 100.0);
    wait_trained(ok, DfeTrainLimitPs);
    ended = ok || u_logic.state == StateHalt;
    check(ended, "sequencer neither trained nor stopped within 60 us");
    if (ended) $display("fail_us = %.3f", real'($time - reset_release) / 1.0e6);
    read_reg(AddrCause, cause);
    read_reg(AddrLevels, levels);
    $display("cause = %0d", cause);
    $display("level_a = %0d", levels[5:0]);
    $display("level_b = %0d", levels[13:8]);
    check(u_logic.state == StateHalt, "sequencer is not halted");
    check((cause[5:0] & CauseLevelEnd) != 0, $sformatf("cause %0d does not name a level at its range end", cause));
    check(fail, "fail is not set");
    check(!trained, "trained with the levels beyond the DAC");
  endtask

  // One resolved bit made wrong at the slicers by the model's +flip_ps hook. The line is that of
  // dfe_tap, whose raw eye is closed, so the next bit, taken from the other slicer of the pair, can be
  // wrong too. The burst is counted by the checker and by the bench, and the link must stay in TRACK
  // without reseeding.
  task automatic dfe_flip_case();
    bit ok, left_track;
    int best;
    real flip_at;
    logic [15:0] errors_before, errors_after;
    longint bad_before;
    if (!$value$plusargs("flip_ps=%f", flip_at)) $fatal(1, "dfe_flip needs +flip_ps=T for the model's flip");
    start_preset(best);
    wait_dfe_trained(ok);
    check(ok, "cold training in DFE mode did not end in trained within 60 us");
    count_errors = 1'b1;
    check($realtime < flip_at - 2.0e6, "trained less than 2 us ahead of the flip");
    while ($realtime < flip_at - 1.0e6) tick();
    check(word_errors == 0, "bit errors ahead of the flip");
    read_reg(AddrErrors, errors_before);
    bad_before = bad_words;
    left_track = 1'b0;
    repeat (300) begin
      tick();
      if (u_logic.state != StateTrack || !locked || !trained) left_track = 1'b1;
    end
    read_reg(AddrErrors, errors_after);
    $display("flip_errors = %0d", errors_after - errors_before);
    $display("flip_words = %0d", bad_words - bad_before);
    check(errors_after > errors_before, "the checker counted no error from the flip");
    check(errors_after - errors_before <= FlipErrorsMax,
          $sformatf("the flip cost %0d bit errors", errors_after - errors_before));
    check(bad_words - bad_before <= FlipWordsMax, $sformatf("the flip cost %0d words", bad_words - bad_before));
    check(!left_track, "the link left TRACK or lost lock after the flip");
    errors_before = errors_after;
    repeat (CleanWords) tick();
    read_reg(AddrErrors, errors_after);
    check(errors_after == errors_before, "errors after the burst");
    expect_clean_run_after_flip();
  endtask

  task automatic expect_clean_run_after_flip();
    check(run_start >= 0, "no error-free run after the flip");
    check(u_logic.state == StateTrack, "sequencer not in TRACK after the flip");
    check(!fail, "fail is set after the flip");
  endtask

  // A line that needs the tap, with h1 and the levels preset by the host to the code of the widest
  // DFE eye, so that acquisition already decides through the speculative pair.
  task automatic start_preset(output int best);
    if (!DfeLane) $fatal(1, "case %s needs the bench built with the DFE lane", case_name);
    if (!$value$plusargs("h1_best=%d", best) || best < -31 || best > 31)
      $fatal(1, "case %s needs +h1_best=CODE from the model's h1 sweep, -31 to 31", case_name);
    channel_dfe = 1'b1;
    tx_ppm = 100.0;
    tx_active = 1'b1;
    #20000;
    rstb = 1'b1;
    reset_release = $time;
    wait_cycles(3);
    write_reg(AddrH1Preset, {9'd0, best < 0, 6'(best < 0 ? -best : best)});
    write_reg(AddrLevelPreset, {2'd0, 6'(32 - best), 2'd0, 6'(32 + best)});
    set_ctrl(CtrlDfe);
    wake = 1'b1;
  endtask

  task automatic dfe_tap_case();
    bit ok;
    int best;
    start_preset(best);
    wait_dfe_trained(ok);
    check(ok, "cold training in DFE mode on the echoed line did not end in trained within 60 us");
    clean_words("echoed line");
    check_h1_near(best);
  endtask

  // DAC codes away from zero in an NRZ mode while the link runs
  int stale_cycles = 0;

  always @(posedge clk100) begin
    #1;
    if (DfeLane && rstb && run && !u_logic.dfe && (h1_code != 0 || t_code != 0 || h1_sign))
      stale_cycles++;
  end

  // Entries into frequency acquisition and into adaptation, and the levels as adaptation starts
  localparam logic [2:0] StateAcquire = 3'd2, StateAdapt = 3'd6;
  int acquisitions = 0, adaptations = 0;
  bit adapt_from_preset = 1'b1;
  logic [2:0] state_seen = 3'd0;

  always @(posedge clk100) begin
    #1;
    if (rstb && u_logic.state != state_seen) begin
      if (u_logic.state == StateAcquire) acquisitions++;
      if (u_logic.state == StateAdapt) begin
        adaptations++;
        if (u_logic.u_adapt.level_a_q != u_logic.level_a_preset || u_logic.u_adapt.level_b_q != u_logic.level_b_preset)
          adapt_from_preset = 1'b0;
      end
    end
    state_seen = u_logic.state;
  end

  // Host procedure for a new mode: idle the line, write the mode, wake. The new setting must
  // clear trained and train again from cold: acquisition, and adaptation in DFE mode.
  task automatic change_mode(logic [15:0] ctrl, string what);
    longint start;
    int acquired, adapted;
    tick();
    wake = 1'b0;
    tx_active = 1'b0;
    #(IdlePs);
    acquired = acquisitions;
    adapted = adaptations;
    write_reg(AddrCtrl, ctrl);
    wait_cycles(2);
    check(!trained, {what, ": trained still set after the mode write"});
    wake = 1'b1;
    tx_active = 1'b1;
    start = $time;
    while (!(trained && locked && u_logic.state == StateTrack) && $time - start < DfeTrainLimitPs) tick();
    check(trained && locked && u_logic.state == StateTrack, {what, ": not locked in TRACK within 60 us"});
    $display("%s_lock_us = %.3f", what, real'($time - start) / 1.0e6);
    $display("%s_acquisitions = %0d", what, acquisitions - acquired);
    $display("%s_adaptations = %0d", what, adaptations - adapted);
    check(acquisitions - acquired == 1, {what, ": frequency acquisition did not run once after the mode change"});
    check(adaptations - adapted == (ctrl == CtrlDfe ? 1 : 0),
          {what, ": adaptation did not run once in DFE mode, or ran in an NRZ mode"});
    check(adapt_from_preset, {what, ": adaptation started away from the level presets"});
  endtask

  // Long to DFE and back on the 16 dB line, each retrained and run clean
  task automatic dfe_mode_change_case();
    bit ok, converged;
    int h1;
    start_mode(CtrlLong, 1'b0, 100.0);
    wait_trained(ok);
    check(ok, "cold training in the long setting did not end in trained within 25 us");
    clean_words("long");

    change_mode(CtrlDfe, "dfe");
    check(u_logic.dfe, "DFE mode not set");
    $display("h1_at_change = %0d", h1_sign ? -int'(h1_code) : int'(h1_code));
    clean_words("long to DFE");
    read_h1(h1, converged);
    print_levels();
    $display("h1_code = %0d", h1);
    $display("converged = %0d", converged);
    check(t_code != 0, "t code still at zero in DFE mode");

    change_mode(CtrlLong, "long");
    check(!u_logic.dfe, "DFE mode still set");
    clean_words("DFE to long");
    $display("stale_cycles = %0d", stale_cycles);
    check(stale_cycles == 0, $sformatf("threshold codes away from zero in the long setting for %0d cycles", stale_cycles));
  endtask

  // CASE SELECTION
  // A name ending in _ref runs its case with the reference selection.
  initial begin
    string base;
    last_code = '0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    base = case_name;
    if (base.len() > 4 && base.substr(base.len() - 4, base.len() - 1) == "_ref") begin
      base = base.substr(0, base.len() - 5);
      reference_select = 1'b1;
    end
    case (base)
      "cold_short":      cold_case(1'b0);
      "cold_long":       cold_case(1'b1);
      "wake_short_pos":  wake_case(1'b0, 100.0);
      "wake_short_neg":  wake_case(1'b0, -100.0);
      "wake_long_pos":   wake_case(1'b1, 100.0);
      "wake_long_neg":   wake_case(1'b1, -100.0);
      "offset_below":    offset_case(0.8, 1'b0, 1'b0);
      "offset_above":    offset_case(1.2, 1'b1, 1'b0);
      "offset_twice":    offset_case(2.0, 1'b1, 1'b0);
      "offset_four":     offset_case(4.0, 1'b1, 1'b1);
      "no_transitions":  no_transitions_case();
      "silent_wake_neg": silent_wake_case(-0.5);
      "silent_wake_pos": silent_wake_case(0.5);
      "no_lock":         no_lock_case();
      "reset_mid_burst": reset_mid_burst_case();
      "wake_toggle":     wake_toggle_case();
      "full_circle":     full_circle_case();
      "registers":       registers_case();
      "run_wake":        run_wake_case();
      "run_gap":         run_gap_case();
      "lane_code_short": lane_code_case(1'b0);
      "lane_code_long":  lane_code_case(1'b1);
      "cold_dfe":        cold_dfe_case();
      "dfe_negative":    dfe_negative_case();
      "dfe_wake":        dfe_wake_case();
      "dfe_fail":        dfe_fail_case();
      "dfe_flip":        dfe_flip_case();
      "dfe_mode_change": dfe_mode_change_case();
      "dfe_tap":         dfe_tap_case();
      default: $fatal(1, "unknown case %s", base);
    endcase
    check(code_jumps == 0, $sformatf("code moved more than one step or Gray bit %0d times", code_jumps));
    finish_case();
  end

endmodule
