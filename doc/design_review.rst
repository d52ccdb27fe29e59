Design review
=============

Before any design work, reviewers with no part in the plan worked concrete cases through it and recomputed its budgets (R1 to R12). A second reading of the revised plan added three cases (S1 to S3), found without simulation. A review of the model and logic section added M1 to M5, a reading of the first lane as built added L1 to L5, a review of the drawn block and the wake path added W1 to W5, a review of the loop repairs added V1 to V5, and a review of the correction's move and the DFE plan added D1 to D7, D2 and D5 with the correction's move, and D1 to D7 for the DFE mode on the model and in the logic, the transistor parts still open. The table keeps each fault, what was done about it and the test or run that covers it. A row that a test still misses stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loop zero above crossover, so the slow closed-loop pole sits near 0.7 of crossover and settling takes 42 to 80 ns.
     - serious
     - Zero on the detectors' effective pole, crossover about 25 MHz, constant-gm bias for the OTA and the correction pair (bias_gen).
     - loop_ac at every corner prints crossover and phase margin, with a phase-margin row of 45 degrees (crossover 24.6 MHz at tt). amp_settle on both channels at every corner and offset_settle_model over every spread combination, both missed (signoff/pending).
   * - R2
     - Settling read on the peak detectors, whose pattern ripple exceeds 1 mV on the 8-UI average.
     - serious
     - Settling read on the applied correction referred through la_dc's slope, detectors that droop only during transitions, a 0.5 mV ripple budget.
     - Unit test of the settle measurement on an exponential with PRBS ripple (tests/test_measure.py). amp_settle prints ripple_mv with the offset_ripple row of 0.5 mV, missed with 12.2 to 21.6 mV at the corners on the extracted block (see the failure notes).
   * - R3
     - A PWL source holds its first bit through the operating point, so the correction rails and needs 95 UI to recover.
     - serious
     - The bench transmitter holds zero differential at the common mode through the operating point with ``run`` high.
     - lane_long and lane_short print start_offset_mv with a row of 1 mV, still missed at some corners (signoff/pending). Unit tests of the transmitter's quiet start and of a railed start reading 40 mV or more.
   * - R4
     - The code found on the model can put the transistor slicers on the eye edge.
     - serious
     - The model bench measures the absolute delays at each corner, including la_first's output pole, and the lane benches apply the circular mean of the CDR's last 64 codes after training on the model at 0 ppm. Without that pole the model's slicer input arrived 49 to 78 ps early and the left margin at ss_hot fell to 0.159 UI.
     - Rows margin_left and margin_right of at least 0.15 UI on both lane benches. Unit test of the margins with a 0.25 UI shift.
   * - R5
     - Edge retiming windows shorter than the 1.1 ns budget, so edges pair with the wrong bits at ss_hot.
     - serious
     - D0 and E0 retimed on ckd, D1 and E1 on ckd_b, the ckd_b pair crossing at the 400 MHz stage.
     - Rows edge_pairing on both lane benches. demux_timing at every corner, with cke skewed by 104 ps either way and rows on setup slack, hold slack and output words.
   * - R6
     - An offset beyond the correction range still slices on the long channel and raises no flag.
     - major
     - ``sat`` on offset_comp. The sequencer flags ``fail`` when it stays high after the settle wait.
     - Logic bench cases offset_below, offset_above, offset_twice and offset_four, set as 0.8, 1.2, 2 and 4 times the correction range in the parameters.
   * - R7
     - A multi-bit code change glitches the recovered clock and slips the divider.
     - major
     - Thermometer weights with odd quadrants counting backwards, code retimed inside phase_interp away from the output edge, one step an update.
     - pi_sweep rows. A code-step monitor in every logic bench case. pi_step at every corner, with rows of zero runt pulses and zero divider slips over 64 single-bit steps (7 to 8, 15 to 16, 31 to 32, 63 to 0, both ways), each direction at eight arrivals over 1.25 ns with 250 ps of skew across the bus.
   * - R8
     - la_first near 80 % of full swing on the long channel, where its incremental gain falls.
     - major
     - Budget on the 1010 pattern, long-setting DC gain of -7 dB with 15 dB boost, amp_settle scale from a held-loop companion run.
     - lane_long prints first_stage_swing_pct. Unit test in which a scale of 2 moves the settle result. amp_settle prints its scale from a held-loop companion run. On the long channel the first stage still runs at 84 % of full swing at tt and 98 % at ss_hot, over the 70 % budget (no locked row; see the failure notes).
   * - R9
     - An inverted correction pair still reads 60 mV, and a tenfold detector capacitor barely moves settling.
     - major
     - Correction range signed in the loop's polarity. The second circuit fault is a compensator capacitor four times too large.
     - la_dc prints the signed range. Faults correction_sign (caught by correction_range at every corner) and compensator_capacitor (built, not yet catchable because offset_settle_model misses without it).
   * - R10
     - CPU budget undercounted.
     - major
     - Re-budgeted at about 100 CPU-minutes with a 10-minute critical path.
     - CI prints the CPU seconds of each bench.
   * - R11
     - A 16 dB long-setting boost over-equalises by 4 dB.
     - minor
     - Aim at 15 dB typical, the least that keeps 14 dB at every corner.
     - ctle_ac at every corner. Eye rows at ss_hot.
   * - R12
     - A registered ``run`` behind the wake synchroniser starts the loop 20 to 30 ns late.
     - minor
     - ``run`` is ``wake`` AND an enable register. Hold opens the OTA output from its capacitors.
     - Logic bench case run_wake. Model wake cases count from ``wake``.
   * - S1
     - A binary code bus captured mid-change (31 to 32) can jump the clock by 180 degrees.
     - serious
     - ``code`` is a registered Gray code, synchronised inside phase_interp and decoded after the synchroniser.
     - pi_sweep drives the Gray code. pi_step at every corner steps the Gray code from bench sources standing for the logic's register, with the arrival swept over 1.25 ns, and counts runt pulses and divider slips (rows pi_runts and pi_slips).
   * - S2
     - The clk200 edge on which data and edge change is undefined, so the routed logic can capture the next byte.
     - serious
     - The demux launches data and edge on the falling edge of clk200, and the logic captures on the rising edge.
     - Lane benches sample on the rising edge. demux_timing prints the loaded output delays from clk200 falling, and the logic's SDC takes its input delays on clk200 falling from them (the minimum at ff_cold, the maximum at ss_hot). The demux_window row holds the measured delays inside that window at every corner, and the flow bench times the routed logic against it.
   * - S3
     - The host has no clock for the 100 MHz word and register ports.
     - major
     - clk100 becomes an output of lucor_rx_logic, and word, status and register ports are synchronous to its rising edge.
     - Logic bench case registers, with every host access on the clk100 port. The SDC times every host port against clk100 as it leaves the logic, and the flow bench meets setup and hold at the slow and fast corners.
   * - M1
     - The mean code straddles the 63 to 0 wrap, and a delay table measured from clock I jumps by a period.
     - serious
     - Circular mean of the decoded codes. The model schedules each sampling edge from the previous one plus 1.25 ns plus the table difference wrapped into 0.625 ns either way.
     - tests/test_cdr.py on a dither across 63 and 0. Logic bench case full_circle at 100 ppm.
   * - M2
     - The model's offset loop cannot show the detector ripple that fails the transistors.
     - serious
     - Detector attack, droop and the held node's steps measured under PRBS7 at the corner.
     - model_ripple_agreement row of 0.3 mV, met at ss_hot and missed at tt and ff_cold with la_first extracted (signoff/pending).
   * - M3
     - The model's correction has no range, so calibration always succeeds.
     - serious
     - Correction as a tanh with the signed range from la_dc, OTA output clipped at its swing, ``sat`` at 90 % of the range.
     - Logic bench offset cases as multiples of the range in use.
   * - M4
     - The CPU budget is 3 to 4 times low.
     - major
     - Lane deck profiled (KLU, 25 ps cap), the front-end run dropped now that the code comes from the model, interpolator table from a coarse pass, CPU printed for every bench.
     - The CPU table in the README from the CI run.
   * - M5
     - A fixed step of one code makes the stated jitter vanish.
     - major
     - Each slicer is read at its real instant by interpolating between steps.
     - tests/test_model.py: 2 ps rms of jitter gives 2.1 ps of spread in sampled crossing times.
   * - L1
     - The correction wanders 7 to 17 mV under PRBS7 in the lane.
     - serious
     - Split into its parts on amp_settle's waveforms: pattern-dependent peaks at la_first's output dominate. Not fixed.
     - amp_settle settle_ns and ripple_mv at every corner, missed (signoff/pending).
   * - L2
     - Every wake from an idle line swings the correction by 36 to 46 mV.
     - serious
     - ``run`` held for RUN_WAIT after ``wake`` (at least 74 UI of data at la_first). The swing is 0.67 mV on transistors at tt (long channel) and 0.32 mV in the model, and wake takes 126.9 ns in the model at tt.
     - The model bench's wake_swing_mv, the logic bench's run_wake case, and start_offset in both lanes.
   * - L3
     - The slicer's sampling instant was a typed-in table by corner.
     - major
     - Measured at the corner by a short slicer run.
     - The lane and model benches measure and print it.
   * - L4
     - la_dc and loop_ac loaded la_first with an ideal-tail stand-in.
     - major
     - la_stage followed by la_stage, as in the lane.
     - la_dc and loop_ac at every corner.
   * - L5
     - The lane's step cap, not the circuit, set most of its time points.
     - major
     - Profiled: 70 % of the steps sat at the 10 ps cap and the sparse solver took 40 % of the time. KLU and a 25 ps cap, checked against the 10 ps run. A second profile found the bench clock's PULSE corners adding about 19 points a period, and a smooth bench clock with a step at each ramp end took 6 to 9 % of the lane's iterations away.
     - The CPU table in the README from the CI run.
   * - W1
     - A trained wake on a silent line declares lock on all-zero words, because the checker seeds from the lock-up state of PRBS7.
     - serious
     - SEED refuses a zero seed (it counts toward the seed time-out), and a matching word counts only when the CDR saw a transition in it.
     - Logic bench cases silent_wake_neg and silent_wake_pos (offset at -0.5 and +0.5 times the range, no transmitter): no lock, halt on NO_SEED after 76 cycles. Both failed on the RTL before the fix (doc/failures.rst). The testbench's stream check rejects runs of more than seven equal bits.
   * - W2
     - The loop corrects only part of the offset where la_first compresses.
     - serious
     - The long setting switches a shunt across each CTLE stage's outputs, so la_first stays under 70 % of its full swing on lines of 8 to 16 dB at every corner. The OTA is cascoded (about 47 dB), which raises the loop's DC gain from 38 to 43 (over the corners) to 112 to 147.
     - amp_settle prints final_error_mv, the offset left at la_first's output against the same bits of the held run before the step, read at the eye midpoint and at the crossing level, with unit tests on known offsets and on a waveform where the two readings part. Row final_error (1 mV) and row first_stage_swing_long (70 %) on lane_long. final_error still misses at every corner (signoff/pending); first_stage_swing_long is met.
   * - W3
     - A wake gap of 10 to 30 ns lets ``run`` rise without RUN_WAIT.
     - major
     - A run-wait synchroniser cleared at once by the raw ``wake`` falling, released on the second clk100 edge, and timed as recovery and removal in the flow.
     - Logic bench case run_gap (gaps of 12, 15, 20 and 25 ns starting 1 and 9 ns after a clk100 edge): ``run`` rises 51.1 to 59.1 ns after ``wake`` returns. Seven of the eight gaps failed on the RTL before the fix. The Icarus reset test checks all 45 output bits.
   * - W4
     - start_offset is read 5 to 10 ns after the bit it stands for.
     - major
     - Read at the data clock edge that sampled the first counted bit, found from the lane's alignment shift and checked against the demultiplexer's latency of 14.5 UI.
     - Unit tests of the mapping (known alignment, word and pattern slips, a correction step between the two instants). Both lanes print start_read_ns and window_start_ns. start_offset_long misses at tt and start_offset_short at every corner on the new read (signoff/pending).
   * - W5
     - The loop's wander is three to six times the ideal-detector bound.
     - major
     - The loop crosses over at 10.6 to 17.7 MHz instead of 16.5 to 27.8 MHz, set by the slowest corner with every pole and zero moved 25 %, and a ripple capacitor at ctlp takes away the flat proportional path of the lag-lead network. The detectors, in the drawn la_first, were not changed.
     - amp_settle prints ripple_bound_mv (ideal detectors with a fixed 0.3 mV/ns droop on the held run's la_first outputs, closed by a first-order loop that settles 20 mV to 1 mV in 60 ns) and ripple_to_bound, with unit tests on signals of known droop and wander. Row ripple_to_bound (1.5) misses at every corner after four recorded attempts (signoff/pending). ``make loop-settle`` gives the loop's own settling apart from the pattern.
   * - V1
     - The logic bench's case offset_below (offset at 0.8 of the range) flags ``sat``, so a die with that offset fails its wake.
     - serious
     - The cold loop overshoots such an offset two to three times for up to a microsecond, and ``sat`` was read 640 ns after ``run``. The comparators now read the integrating node cz (the model its held state), and from cold ``sat`` is read as frequency acquisition ends. The overshoot itself stays (doc/failures.rst).
     - Logic bench: offset_below passes, offset_above, offset_twice and offset_four flag. Row logic_bench (0 failures) and the fault cdr_vote_sign.
   * - V2
     - la_first's compression hides part of the offset from its detectors.
     - serious
     - A pfet pair from vdd steers a 0.58 mA tail between the split tails' sources, so the transfer moves along the input axis by the half difference times XRS (198 Ohm), its limits included. The main tails rose to 0.82 mA, the input pair to 28 um, the common-mode replica takes its share of the injection, and offset_comp's lag-lead network was scaled by 1.4 for the slope of 0.39 V/V. A first reading under data, taken against a window where the detectors were still charging, made the move look blind on the short channel (doc/failures.rst).
     - la_dc prints the crossing with the correction at 80 % of its range and the gain at the long and short channels' peaks with and without it, at every corner. ``make loop-settle`` reads loop_left at every corner on both channels (doc/datasheet.rst). Row final_error stays in signoff/pending.
   * - V3
     - The lock's out_of_reach entries were sentences, which signoff can't read as records.
     - serious
     - One record file an attempt and one for the bounding analysis, in doc/attempts/offset_loop and doc/attempts/offset_residual, named by the lock for offset_settle, offset_settle_model and offset_residual and by signoff/lucor.toml for offset_ripple.
     - signoff's spec check reads the records under those rows in CI.
   * - V4
     - The long shunt costs 12 dB of DC gain and four times the residual at the pad.
     - major
     - Shunt halves of 1.09 kOhm in place of 298 Ohm and long zero capacitors of 242 fF give -12.7 dB at tt in place of -19.5 dB. A lighter shunt takes boost_long under 14 dB at ff_cold or la_first over 70 % at ss_hot, so -7 to -9 dB is not reached (doc/failures.rst).
     - Row first_stage_swing_long at every corner, and ``make offset-mc-slow`` before and after (doc/datasheet.rst).
   * - V5
     - The fourth fault catches nothing, because its row is out of reach.
     - major
     - Eight more attempts on la_first, recorded in doc/attempts/fourth_fault: a load resistor a tenth long, the hold capacitors at a quarter, a tenth and a dropped digit of their size, a hold capacitor across the held nodes and a steering tail one unit of three. None is counted. The model never sees la_first's offset, model_ripple_agreement misses at ff_cold without a fault, and the wake rows are set by the sequencer. compensator_capacitor stays on its out-of-reach row.
     - The faults check in CI. compensator_capacitor stands in signoff/pending.
   * - D1
     - Adaptation can stop with tA and tB still climbing together from reset, and h1 then sits at its preset.
     - serious
     - Convergence needs each level to have reversed direction at least twice in its last four windows, a level steps every 8 cycles within its window, and the first 8 cycles of each window are skipped.
     - Logic bench case cold_dfe from reset on the 26 dB line: trained, 2048 error-free words, h1 within two codes of the widest-eye code on the model (4 against 6). dfe_fail raises LEVEL_END.
   * - D2
     - Holding la_first at 70 % down to 9 dB lines would take the long setting's DC gain to -12.25 dB or less and put the residual at the pad over its budget.
     - serious
     - The long shunt is sized for the 16 dB line alone (V4). Lighter lines on the long setting may take la_first up to 85 %, and lighter lines still use the short setting. A 12 dB line ran with la_first at 79.9 % at ss_hot, no error in 168 bits and final_error 4.49 mV (hand run, doc/datasheet.rst).
     - Row first_stage_swing_long and ``make offset-mc-slow``.
   * - D3
     - The DFE level plan misses both ends of the usable range, and one ``long`` bit can't serve both NRZ and DFE.
     - serious
     - Levels budgeted from the linear stages back, 150 to 250 mV pp at the slicers, with ``lin`` for the limiting stages and ``shunt`` as the CTLE's own control (CTRL MODE, DFE_CTRL). Built on the model's design values and in the logic; the transistor stages are not built.
     - The DFE harness prints the slicer swing (189 to 199 mV pp on the 26 dB line over corner-scaled design values). lane_dfe on transistors stands in signoff/pending.
   * - D4
     - A 6-bit DAC can't reach 320 mV in steps of 5 mV, and different steps for h1 and t break h1 = (tA - tB) / 2.
     - major
     - One DAC table for both codes, 2.5 mV a code, 0 to 157.5 mV, whose model checks monotonic steps under 5 mV and a top level over 125 mV. Built in the model; the transistor DAC is not built.
     - The model's th_dac assertions on every load. dfe_dac on transistors stands in signoff/pending.
   * - D5
     - A degeneration of 430 Ohm asks la_first for a gm/Id that is out of reach at 125 degC.
     - major
     - XRS is 198 Ohm with its heads, the correction tail 0.58 mA for about 60 mV of range, and the input pair 28 um at about 6.5 mS for 4.5 dB at tt.
     - la_dc (gain, range and the peaks' gain) and ctle_ac at every corner on the extracted block.
   * - D6
     - The 22 dB line does not need the tap.
     - serious
     - A 26 dB line, the long stripline at 3.214 m in seven sections (25.99 dB at 800 MHz), in the benches and in the model at tt.
     - Unit tests of its loss and of its pulse against an inverse FFT of its S21. On design values its raw eye is 0.489 UI at tt and closed at the ff_cold-scaled values. The model bench does not yet characterise it at ss_hot and ff_cold, and the DFE eye rows wait for lane_dfe (signoff/pending).
   * - D7
     - h1 can be negative, and a DAC and adaptation that take it as non-negative hold the tap at zero.
     - serious
     - A sign bit that swaps th_dac's h1 pair (in the model) and a signed tA - tB in the logic, sent as sign and magnitude.
     - Logic bench case dfe_negative: the 16 dB line in dfe mode trains with h1 at -6.
   * - P1
     - The documents overstated the common-mode range, ``sat``'s threshold and the crossed corners, and named no supply rise or transmitter clock through idle.
     - major
     - Documents corrected, circuits unchanged.
     - No bench. The correction range at ss_cold stands in signoff/pending.
