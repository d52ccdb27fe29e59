# LUCOR receive slice

LUCOR is the receive slice of a 1.6 Gb/s NRZ host link on SKY130 at 1.8 V ±5 % from -40 to 125 °C. It takes the stream from a pad behind a short (4 dB at 800 MHz) or a long (16 dB) channel and delivers 8 data and 8 edge bits at 200 MHz to the logic, which builds 16-bit words. Its first amplifier stage carries a peak-detector offset loop with lag-lead compensation, designed to settle the offset within 60 ns of wake so that the CDR, not the offset loop, sets wake latency. That settling is not met yet: under PRBS7 the correction wanders with the pattern (see Status).

The lane is hand-written SPICE on the kit's devices, one block a file in `circuits/`. Every block of the data path is transistors. The first amplifier stage, la_first, is drawn in Magic from the kit's device generators (`layout/la_first.tcl`), and every bench that holds it simulates its extracted layout. A real-number SystemVerilog model of every block and both channels, fed by block runs at each corner, carries training and wake, and the SystemVerilog logic (`lucor_rx_logic`) trains on it. The logic goes through the kit's stock OpenROAD flow on sky130hd (`flow/`). A DFE mode with one loop-unrolled tap for a 26 dB line runs so far on the model's design values and in the logic, and its transistor blocks are not built yet (see Status).

## Block diagram

```
 bench TX ─ pad ─ channel ─┐
 (800 mVppd, 50 Ω)          │
            rx_term ─ ctle_stage ─ ctle_stage ─ la_first ─ la_stage ─ la_stage ─┬─ slicer D0 (ckd)
            (pad, ESD,   (long/short RC          │  ▲  pkp,pkn                   ├─ slicer E0 (cke)
             100 Ω)       degeneration)          │  └── offset_comp (OTA lag-lead)├─ slicer D1 (ckd_b)
                                                 └──────────▲ ctlp,ctln ─ sat    └─ slicer E1 (cke_b)
 bench I/Q 800 MHz ─ phase_interp (data) ─ ckd, ckd_b                                  │
                   └ phase_interp (edge, Q and -I) ─ cke, cke_b    demux 1:4 + ÷4 ─────┘
 code[5:0] (Gray) ─ both interpolators                             data[7:0] edge[7:0] clk200
 iref ─ bias_gen ─ every tail and bias (constant-gm for la_first and offset_comp)
```

`circuits/rx_front.spice` holds the pad-to-slicer chain and `circuits/rx_lane.spice` the whole lane. Both are levels above the leaf blocks, which sign-off supplies.

## Results

Every bench that holds la_first (both lanes, amp_settle, offset_mc, model, la_dc, loop_ac and ctle_ac) simulates its extracted layout (capacitance only) with the other blocks as schematics, and says "extracted" below. The other transistor figures come from the schematic. The wake, training and settle_ns figures of the `model` bench come from the real-number model on parameters measured at the corner with la_first extracted. All come from the CI run of `make test` on commit 4b8fc92, on a clean clone. lucor ended SIGNOFF OPEN with every miss in signoff/pending, and la_first ended SIGNOFF PASS. A second clean-clone run on commit 46c567b, after the saturation flag's threshold moved and the compensator fault followed the scaled capacitor, gave the same verdicts, with every figure within 0.07 mV of these (the lowest offset_mc sample) and all others within 0.01. The logic bench and flow rows come from the clean-clone run on commit 1e10b65, with the DFE mode in the model and the logic: 36 cases with no failure, setup and hold slack of 0.306 and 0.038 ns, and the dfe_select fault caught, with every other row as here. A clean-clone run on commit 6cd362e, after the testbench's trace columns and the DFE harness's eye output, ended the same way (exit 0 in 48 minutes on a shared machine). The flow rows above come from the clean-clone run on commit f0da9c2 with the prefix-composed DFE selection: setup and hold slack of 0.282 and 0.023 ns, 36 logic cases with no failure, and the same verdicts otherwise (exit 0 in 48 minutes, with four lane runs of another branch at the lowest priority beside it, against the 30-minute aim; 11579 CPU s of ngspice and lane commands). A clean-clone run on commit c0f6374, which changed documents and the pending list only, gave the same figures and verdicts (exit 0 in 42 minutes on a quiet machine, against the 30-minute aim; 10202 CPU s in the bench table that `make test` prints, the flow's 726 s included, and 1121 s of deck wall time).

| Row | Figure | Source | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| prbs_typical, prbs_long | lane_long.errors | extracted | 0 bits | 0 | 0 | 0 |
| prbs_long_bits | lane_long.bits | extracted | at least 127 | 160 | 160 | 160 |
| prbs_short | lane_short.errors | extracted | 0 bits | 0 | 0 | 0 |
| prbs_short_bits | lane_short.bits | extracted | at least 127 | 160 | 160 | 160 |
| eye_width_slow | lane_long.eye_width_ui | extracted | at least 0.45 UI | (0.838) | 0.675 | (0.881) |
| eye_height_slow | lane_long.eye_height_mv | extracted | at least 80 mV | (416) | 513 | (315) |
| eye_agreement | lane_long.eye_width_error_pct | model and extracted | at most 20 % | 1.86 | 1.90 | 1.11 |
| offset_settle | amp_settle.settle_ns | extracted | at most 60 ns | **210** | **210** | **210** |
| offset_ripple | amp_settle.ripple_mv | extracted | at most 0.5 mV | **14.98** | **13.13** | **16.28** |
| ripple_to_bound | amp_settle.ripple_to_bound | extracted | at most 1.5 | **5.09** | **4.17** | **5.01** |
| final_error | amp_settle.final_error_mv | extracted | at most 1 mV | **3.53** | **3.05** | **5.44** |
| offset_settle_model | model.settle_ns | model | at most 60 ns | **400** | **400** | **400** |
| offset_residual | offset_mc.residual_mv, 12 samples | extracted | at most 5 mV | **3.9 to 68.6** | | |
| model_ripple_agreement | model.ripple_difference_mv | model and extracted | at most 0.3 mV | **1.33** | **1.88** | **1.79** |
| correction_range | la_dc.correction_range_mv | extracted | at least 40 mV | 61.6 | 75.3 | 53.7 |
| la_first_correction_range | la_dc.correction_range_mv in signoff/la_first.toml | extracted | at least 40 mV | 61.6 | 75.3 | 53.7 |
| first_stage_linear | lane_short.first_stage_swing_pct | extracted | at most 75 % | 58.4 | 61.4 | 52.1 |
| first_stage_swing_long | lane_long.first_stage_swing_pct | extracted | at most 70 % | 44.9 | 63.0 | 29.5 |
| ctle_boost_long | ctle_ac.boost_long_db | extracted (as load) | at least 14 dB | 16.6 | 17.1 | 14.3 |
| ctle_boost_short | ctle_ac.boost_short_db | extracted (as load) | at most 3 dB | 0.87 | 1.31 | 0.40 |
| pi_monotonic | pi_sweep.min_step_deg | schematic | at least 0 deg | 4.67 | 4.29 | 4.20 |
| pi_inl | pi_sweep.inl_deg | schematic | at most 15 deg | 1.48 | 3.11 | 3.87 |
| wake_short, wake_long | model.wake_short_ns, wake_long_ns | model | at most 250 ns | 116.9, 126.9 | 116.9, 126.9 | 116.9, 126.9 |
| logic_bench, logic_cases, logic_reset | logic failures, cases, unknown outputs | model (design values) | 0, at least 6, 0 | 0, 36, 0 | | |
| edge_pairing_long, _short | edge_errors | extracted | 0 bits | 0, 0 | 0, 0 | 0, 0 |
| margin_left_long, _right_long | lane_long margins | extracted | at least 0.15 UI | 0.41, 0.43 | 0.32, 0.35 | 0.47, 0.41 |
| margin_left_short, _right_short | lane_short margins | extracted | at least 0.15 UI | 0.48, 0.45 | 0.46, 0.48 | 0.51, 0.42 |
| start_offset_long | lane_long.start_offset_mv | extracted | at most 1 mV | 0.02 | 0.41 | 0.93 |
| start_offset_short | lane_short.start_offset_mv | extracted | at most 1 mV | **3.07** | **3.29** | **3.04** |
| demux_setup, demux_hold | demux_timing slack | schematic | at least 0 ps | 183, 185 | 164, 185 | 197, 185 |
| demux_words | demux_timing.errors | schematic | 0 bits | 0 | 0 | 0 |
| demux_window | demux_timing.input_window_margin_ps | schematic | at least 0 ps | 70.7 | 9.0 | 9.9 |
| pi_runts, pi_slips | pi_step.runt_pulses, divider_slips | schematic | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| flow_violations | flow.route_violations | routed logic | 0 markers | 0 | | |
| flow_setup, flow_hold | flow.setup_slack_ns, hold_slack_ns, slow and fast Liberty with 5 % derate | routed logic | at least 0 ns | 0.282, 0.023 | | |
| loop_phase_margin | loop_ac.phase_margin_deg | extracted | at least 45 deg | 75.7 | 77.8 | 71.0 |
| bias_start | bias_dc.start_core_ua, -40 and 125 C at 1.71 and 1.89 V | schematic | at least 10 uA | 16.5 to 25.0 | 13.4 to 19.3 | 20.1 to 32.3 |
| energy (stretch) | lane_long.energy_pj_per_bit | extracted | at most 35 pJ/bit | 16.0 | (13.3) | (19.4) |
| cold_train_short, _long (stretch) | model.cold_train_*_us | model | at most 20 us | 0.793, 0.802 | 0.791, 0.801 | 0.793, 0.802 |

Figures in parentheses are printed at corners that the row does not hold. Figures in bold miss their row and stand in signoff/pending. The planted faults correction_sign (patched in the schematic and the layout script alike), cdr_vote_sign, dfe_select (the logic taking D- after a one, caught by the logic bench's dfe_tap and dfe_flip cases) and missing_contact (caught by LVS in signoff/la_first.toml) are caught. compensator_capacitor cannot be caught while offset_settle_model misses without it, and stands in signoff/pending with nine recorded attempts at a replacement. offset_settle, offset_settle_model, offset_ripple and offset_residual are out of reach by analysis and three or more recorded attempts, with their records in doc/attempts/offset_loop and doc/attempts/offset_residual.

### What moved with extraction

Against the CI run on commit abc8c53, where la_first was a schematic with estimated wire loads, the extracted block gave:

| Row | Schematic (abc8c53) | Extracted (3a5514d) |
|---|---|---|
| correction_range, tt / ss_hot / ff_cold | 68.6 / 89.8 / 54.4 mV | 67.8 / 88.6 / 54.1 mV |
| offset_ripple, tt / ss_hot / ff_cold | 16.7 / 25.4 / 12.4 mV | 13.8 / 21.6 / 12.2 mV |
| offset_residual, 12 samples at tt | 2.4 to 47.1 mV | 4.4 to 58.7 mV |
| start_offset_long, tt / ss_hot / ff_cold | 0.53 / 1.44 / 0.39 mV | 0.08 / 1.20 / 0.02 mV |
| start_offset_short, tt / ss_hot / ff_cold | 1.59 / 1.25 / 3.56 mV | 1.45 / 1.20 / 3.19 mV |
| model_ripple_agreement, tt / ss_hot / ff_cold | 0.06 / 0.58 / 0.18 mV | 0.32 / 0.12 / 0.79 mV |
| lane_long eye width, tt / ss_hot / ff_cold | 0.761 / 0.560 / 0.863 UI | 0.758 / 0.558 / 0.861 UI |
| lane_long margins at ss_hot | 0.29 / 0.27 UI | 0.28 / 0.27 UI |

The twelve offset_mc samples are new draws, because the extracted block has one transistor a finger and each sample's mismatch falls on other instances than on the schematic. By Pelgrom's law a device split into parallel units keeps its sigma, so the move of the worst sample from 47.1 to 58.7 mV is not read as a change of the design. The samples draw device mismatch only. The model's ripple fit moved with the detectors' wiring capacitance (see doc/failures.rst).

### Layout of la_first

![Layout of la_first](doc/la_first_layout.png)

`layout/la_first.tcl` draws la_first in Magic from the kit's device generators, in fifteen rows symmetric about the vertical axis: loads and resistors at the top, the input pair in common centroid inside its guard ring, the pfet correction pair in two rows of common centroid inside its n-well ring, the correction tail and its mirror in the same well, the main tails and bias mirrors, the two detectors mirrored about the axis, the hold and common-mode capacitors, the common-mode amplifier and its well, and the replica and reference resistors. `signoff run signoff/la_first.toml` on commit 5380b84 finds no DRC error in the kit's KLayout deck or Magic's full rules, an LVS match, 21 371 um2 and la_first_correction_range met at every corner on the extracted block. The plot is drawn by `doc/plot_layout.py` from the GDS that `make layout` builds. doc/datasheet.rst describes the floorplan.

Other figures of the CI run on commit 4b8fc92: the lanes ran at the codes that the logic found on the model (long channel 59, 59 and 63, short channel 9, 6 and 14 at tt, ss_hot and ff_cold). The model's eye width at the slicer inputs agrees with the transistors' within 1.11 to 1.90 % on the long channel and 0.23 to 1.21 % on the short one. After `run` rises at a wake the model's correction goes 1.87 to 4.46 mV beyond the span between its held value and zero (model.wake_swing_mv, 0.20 to 0.22 mV with the output correction pair). The slicer's sampling instant, measured at each corner, is 13.7, 21.9 and 6.9 ps after its clock's 50 % rise. The model assumes 2 ps rms of random jitter on the sampling clocks and 1 mV rms of noise at the slicer inputs. A short run proves no low error rate: each lane run compares 160 bits, and ngspice's devices add no noise in transient.

The lane draws 14.27 mA at tt (16.0 pJ/bit on the long channel), of which the two interpolators take 36 %, the CTLE stages 28 %, the limiting stages 16 % and la_first 13 %. Each block's supply runs through its own zero-volt source in `rx_front` and `rx_lane`, and the datasheet gives the whole table. pi_step steps the code 7 to 8, 15 to 16, 31 to 32 and 63 to 0 and back through both interpolators, the demultiplexer and the four slicers, with the bits skewed by 50 ps each and arriving at eight instants over a period in each direction. It counts no runt pulse and no divider slip at any corner, and one step changes a clock period by at most 28 to 32 ps. The logic goes through the kit's stock OpenROAD flow on sky130hd (`flow/`, `make flow`), and the `flow` bench times the routed block once for each Liberty corner with the flow's SDC and SPEF. Its input window on clk200 falling (0.20 to 0.38 ns) comes from demux_timing at ff_cold and ss_hot, and the demux_window row holds every corner's measured delays inside it.

The CI run on commit 46c567b took 47 minutes on 8 cores, against the 30-minute aim, with other simulations of the project sharing the machine (the run on 4b8fc92 took 39 minutes the same way, and the run on 1eaf05d 29 minutes on a quiet machine). Its CPU by bench, as `make test` prints it:

| Bench | Runs | CPU s (all runs) | Note |
|---|---|---|---|
| lane_long | 3 | 2167 | 628 to 824 a corner, model characterisation included |
| lane_short | 3 | 2048 | 603 to 760 a corner |
| offset_mc | 12 | 2799 | 213 to 254 a sample |
| amp_settle | 3 | 1963 | 644 to 671 a corner |
| pi_step | 3 | 889 | four runs a corner |
| flow | 1 | 394 | OpenROAD on one core |
| model | 3 | 768 | 241 to 272 a corner |
| logic | 1 | 11 | no corner (64 with the DFE cases, run on 1e10b65) |
| pi_sweep, demux_timing | 3 each | 421, 248 | deck wall seconds |
| la_dc, loop_ac, ctle_ac, bias_dc | 3, 3, 3, 12 | 766, 15, 6, 106 | deck wall seconds |

amp_settle's transients grew from 400 to 512 UI when its held window moved a PRBS7 period into the data, and la_dc's new sweeps cost about 0.25 CPU s a point on the extracted block, where every point starts with gmin stepping (see doc/failures.rst). The faults check took 354 s more. The same decks cost about twice as much CPU in the runs on fc23a6b (48 minutes) and 9ba4dbf (68 minutes): ngspice's CPU seconds follow the machine's load, and amp_settle at tt took 19.4 CPU s for a piece of its run alone and up to 37.2 s with eight copies on the eight cores (see doc/failures.rst). Sign-off starts the flow, a command with no corner, after the corner benches, and under sign-off it runs on one core, so it ends the spec check. The extracted la_first made the benches that hold it slower: Magic extracts each finger as its own transistor, 180 against the schematic's 45 instances, and a front-end detector run took 63 CPU s against 27 s on the schematic (56 s without the wiring capacitors). The benches are not cut.

![Eye at the slicer inputs, long channel, tt](doc/eye_long_tt.png)
![Channel loss](doc/channel_loss.png)
![Cold training on the model](doc/training_trace.png)
![Eyes at the slicer inputs at ss_hot](doc/eye_long_ss_hot.png)
![Bathtub of the model](doc/bathtub.png)

The typical eye plot comes from the lane_long run at tt of the CI run on commit 3a5514d (extracted la_first), and the ss_hot eye from `signoff sim` of lane_long at ss_hot on commit c2dede6 (extracted la_first, the same figures as the CI run, `make lanes-ss-hot`); the short channel's ss_hot eye is in the datasheet. The bathtub comes from the model on its design values (`make plots`, 8192 bits a code counted, 2 ps rms of jitter and 1 mV rms of noise assumed, every error ratio an estimate). The channel plot compares each ladder's ngspice AC response with the telegrapher S21 of its line. The training trace comes from the model on its design values (`make plots`, logic testbench cases cold_short and cold_long at +100 ppm, seed 1).

## Running it

The project needs these tools on the machine: ngspice, Verilator, Icarus Verilog, a C++ compiler, Magic and Netgen with the sky130A PDK under `$PDK_ROOT`, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME` (sky130hd platform), KLayout with its Python module (in `$PYTHON_EXE` for the layout plot), Python 3 with NumPy and pytest, GNU make, and `signoff`, the project's sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine of this kind:

```
make lane          # typical long-channel lane: errors, bits, eye width and height at the slicer inputs
make layout        # draws la_first in Magic into build/layout/la_first.gds
make signoff-layout    # DRC, LVS, extraction and the correction range of the drawn la_first alone
make model logic-bin   # Verilator builds of the model harnesses and the logic testbench
make logic         # logic bench: every case on the model's design values, and the Icarus reset test
make flow          # the logic through the kit's stock OpenROAD flow into build/flow
make pi-step       # interpolators and demux through code steps at tt (about 10 CPU minutes)
make lanes-ss-hot  # both lanes at ss_hot, for the eye plots (about 30 CPU minutes)
make crossed       # block benches at crossed corners, outside CI (about 80 CPU minutes)
make wake-sweep    # correction swing at a wake against the wait before run, outside CI (about 15 CPU minutes)
make offset-split  # residual offset after the loop split by device at tt, outside CI
make loop-settle   # amp_settle's running case with and without the step at every corner, outside CI (about 56 CPU minutes)
make offset-mc-slow  # offset_mc's twelve samples on the long channel at ss_hot, outside CI (about 40 CPU minutes)
python3 -m lucor.dfe --channel dfe --h1 6 --t 20 [--sweep]  # DFE and raw eyes of the model on the 26 dB line, design values
bash .ci/run       # installs what the tests use, runs the unit tests and signoff run on both configurations
```

Each target that runs a bench first builds what that bench needs (the la_first layout, the model harnesses and the logic testbench), so `make lane` runs on a fresh clone as it stands. `make test` is the test command that `.ci/run` calls. It byte-compiles the measurement package, runs the unit tests in `tests/`, builds the model and the logic testbench with Verilator, draws la_first, runs `signoff run signoff/lucor.toml` whole (the logic's OpenROAD flow runs there once, as the `flow` bench), prints `signoff/pending` and the CPU seconds of each bench (elapsed seconds for the decks that print no CPU time), then runs `signoff run signoff/la_first.toml`, and fails unless each sign-off ends in PASS or OPEN. `make plots` redraws the PNGs in `doc/` (it needs matplotlib, which `.ci/run` does not install).

## How the lane benches work

`lane_long` and `lane_short` run `python3 -m lucor.lane long|short` at each corner. The command writes its own decks around `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in four steps:

1. It measures every block at the corner in short ngspice runs, exactly as the `model` bench does (channel pulse responses, CTLE fits, la_first, the compensator, la_stage, the detectors under PRBS7, the interpolators' delay tables and the slicer's sampling instant), and writes the model's parameters. Each channel's pulse response at the pads is recorded over 21 ns after the bit, and the record is doubled, up to three times, until the response has stayed under 0.2 % of its peak for a round trip (twice the time from the bit to the peak) before the record ends, so a line's echo is kept (the long line needs 84 ns). The lane searches for the delay of its bits up to the pulse peak plus 2 UI, rounded up to a whole ns, and offset_mc sizes its search the same way, so a line other than the project's can sit in either slot.
2. The logic testbench, built by Verilator, trains `lucor_rx_logic` on the model from reset at 0 ppm. The code applied to the transistors is the circular mean of the CDR's last 64 updates, rounded to a step.
3. The model's front end runs on the same bits at the same parameters (harness `lucor_eye_tb`), and its slicer-input eye is measured by the same function, window and alignment as the transistors'. eye_width_error_pct is the difference of the two eye widths over the transistors' width.
4. The whole transistor lane runs at that code.

The lane starts from the operating point with `run` high and the transmitter at zero differential, so the loop settles on the idle line, standing in for a correction held from the previous burst. `run` falls at 1 ns, the transmitter sends 252 bits of PRBS7 from 2 ns, where `wake` is taken to rise, and `run` rises 50 ns (short channel) or 60 ns (long channel) after it, as the logic's reset RUN_WAIT gives. The first 60 UI at the slicer inputs are run-in, and the demux words after them give a 32-bit preamble and at least 127 counted bits. The words at the demux outputs are sampled on clk200's rising edge, the alignment is found once on the preamble and then held, and every counted bit is compared with the bit sent. Each edge bit is checked against its data neighbours. start_offset is the 8-UI average of the correction, referred to la_first's input, at the data clock edge that sampled the first counted bit, taken from the alignment shift and checked against the demultiplexer's 14.5 UI of latency. The lane prints that instant as start_read_ns beside window_start_ns, the start of the window plus the preamble, both from the transmitter's start. The eye and the margins are measured at the slicer inputs against the sampling instants that the lane's own data clocks apply, each clock edge plus the slicer's sampling instant measured at the corner. The deck uses KLU and a 25 ps step cap (see doc/failures.rst).

## Model and logic

`model/` holds one SystemVerilog module a block and one for each channel, each reading like its equation and each with assertions on its inputs and state. The analog chain steps at UI/32, each slicer reads its input at its real instant by interpolation, and the sampling edges are scheduled from edge to edge with the interpolator's measured delay table. The model assumes 2 ps rms of random jitter on the sampling clocks and 1 mV rms of input-referred noise at the slicer inputs, both from seeded generators, and a bit error rate from it is only an estimate. The `model` bench measures the blocks at its corner, runs the offset loop with every pole and zero moved 25 % either way, and runs the logic testbench's wake and cold-training cases on those parameters.

`rtl/` holds `lucor_rx_logic`: the 2:1 stage on clk200, clk100 as an output, PRBS7 generator and checker, the register block on clk100, channel-mode selection, the wake and training sequencer with its time-outs, and a second-order bang-bang CDR that keeps code and frequency through idle and sends `code` as a registered Gray code. `tb/` holds the Verilator testbench that closes the loops around the model, and the Icarus reset test. The register map is in doc/datasheet.rst.

After a wake, `run` rises RUN_WAIT + 1 to RUN_WAIT + 2 clk100 cycles after `wake`, and any gap in `wake` clears that wait at once. The checker is then seeded from a received word whose seven seed bits are not all zero (the lock-up state of PRBS7), and `locked` rises on the first matching word in which the CDR saw a transition. On a silent or stuck line `locked` stays low, and the sequencer halts on NO_TRANSITIONS or NO_SEED within 77 clk100 cycles of `wake` at the reset values (logic bench cases silent_wake_neg, silent_wake_pos and run_gap).

`sat` flags a held correction near an end of its range, at a threshold that the datasheet's offset loop section describes. After a wake it is read at the end of SETTLE. From cold the loop overshoots a large offset two to three times for up to a microsecond (0.8 of the range on the design values: back under the flag 660 ns after `run`), so the sequencer reads `sat` as frequency acquisition ends instead (logic bench cases offset_below, offset_above, offset_twice and offset_four).

## Status

What is not met or not built is listed in `signoff/pending`, which CI prints. `doc/design_review.rst` keeps the review findings and the test that covers each, and `doc/failures.rst` the design failures met so far, with the attempts on each open one.

- The offset loop does not settle under PRBS7. The peaks at la_first's output depend on the pattern, each detector follows its own side's peaks, and a loop fast enough for 60 ns passes PRBS7's 12.6 MHz line. The loop now crosses over at 10.6 to 17.7 MHz, set by the slow corner with every pole and zero moved 25 %, and a ripple capacitor at ctlp takes away the flat proportional path of its lag-lead network. Its wander reads 13.1 to 16.3 mV on the worse channel (amp_settle, la_first extracted, CI run on 4b8fc92), four to five times what ideal detectors pass through a first-order loop just fast enough for 60 ns (ripple_to_bound). Since that run the held window that the bench reads before `run` starts a whole PRBS7 period into the data, which alone moved the short channel's wander at tt from 8.7 to 13.5 mV on the same circuits. offset_settle, offset_ripple, offset_settle_model and ripple_to_bound are missed, with the attempts recorded in doc/failures.rst and doc/attempts/offset_loop.
- la_first takes its correction at the split tails' sources, through a pfet pair that moves the stage's whole transfer along its input axis, so the loop's balanced peaks stand for a centred input at any swing. `make loop-settle` leaves 0.63 mV or less of a 20 mV step apart from the pattern at every corner on both channels (commit ae26c36, la_first extracted). final_error still reads 0.40 to 2.65 mV on the short channel and 3.05 to 5.44 mV on the long one, because the 44 bits it reads hold the loop's pattern wander. A first attempt at the move was left unmerged after a bench window that read the detectors while they were still charging (doc/failures.rst).
- The long shunt has 1.09 kOhm halves in place of 298 Ohm, which takes the long setting's DC gain to -12.7 dB at tt in place of -19.5 dB while la_first stays under 70 % at ss_hot. The -7 to -9 dB of the plan is not reached, because boost_long then falls under 14 dB at ff_cold or la_first passes 70 % at ss_hot. A 12 dB line on the long setting ran with la_first at 79.9 % at ss_hot and no error (hand run, doc/datasheet.rst).
- DFE mode exists on the real-number model and in the logic. The model has la_stage's linear setting, the slicers' threshold input, th_dac (2.5 mV a code for h1 and t), the CTLE's own shunt control and an eight-input demultiplexer, and a third channel, the long stripline lengthened to 26 dB. The logic has the mode register, the D+/D- selection after the demultiplexer and the sign-sign adaptation of tA and tB with a signed h1, and the logic bench's seven DFE cases pass on design values (doc/datasheet.rst, "DFE mode"). On the 26 dB line at tt the raw eye is 0.489 UI on design values, and it closes only at the ff_cold-scaled values. None of the DFE blocks is built in transistors, and the model bench does not characterise the 26 dB line yet, because its echo at ss_hot and ff_cold needs more taps than the model holds.
- The residual offset after the loop (offset_mc) is 3.9 to 68.6 mV over twelve mismatch samples on the extracted block against 5 mV (13.8 to 137.2 mV with the 298 Ohm long shunt, which lowered the gain that refers it to the pad by 12 dB on the long channel, and 4.4 to 58.7 mV before that shunt). On the schematic a split by device (`make offset-split`, which instruments the schematic) put 12.7 of the 13.2 mV sigma at the sense node on the peak detectors, and three recorded attempts traded it for ripple or phase margin. By Pelgrom's law the followers would need about 460 um2 each, which takes la_first's bandwidth from 2.59 to 0.36 GHz.
- `run` waits RUN_WAIT cycles after `wake`, so both detectors charge before the loop runs, and the correction swing at a wake from an idle line is gone (0.63 mV at tt on the long channel with la_first extracted, against 22.98 mV with no wait, `make wake-sweep` on commit c2dede6). start_offset is read at the data clock edge that sampled the first counted bit, about 5 ns after `run` rises, where the correction is still near its held value. start_offset_long is met at every corner (0.02 to 0.93 mV) and start_offset_short missed at every corner (3.04 to 3.29 mV, 1.74 to 2.28 mV with the output correction pair), because under the short channel's data the detectors balance about 2.3 mV from where they balance on the idle line, and 5 ns after `run` the loop has taken little of it (CI run on 4b8fc92).
- The model's compensator carries the ripple capacitor, whose value the characterisation fits beside the lag-lead branch. With the output correction pair the model's ripple agreed with the block run's within 0.3 mV at tt and ss_hot. With the correction at the sources they differ by 1.33 to 1.88 mV, because the block run drives la_first to its limits, where the held peaks no longer follow the correction, and the model's tanh never limits flat (doc/failures.rst).
- The compensator_capacitor fault cannot be caught while offset_settle_model misses without it. Two circuit slips were tried in its place on patched copies: ctle_stage's long select inverted stops the model bench at tt and ff_cold, and the second CTLE stage tied to the short setting fails eye_agreement at ss_hot only (see doc/failures.rst). Seven slips in la_first followed on commit eadae65 (doc/attempts/fourth_fault). The model never sees la_first's offset, so a load resistor a tenth long only stops the bench on its detector fits. The outp hold capacitor drawn 4 um square in place of 14 um reads 0.380 mV on model_ripple_agreement at tt, but the faults check judges a row over every corner and that row misses at ff_cold without a fault. wake_short and wake_long, the model bench's only rows met at every corner, are set by the sequencer and move only where the long channel's eye is about to close.
- On a quiet machine a lane bench cost up to 669 CPU s a corner and CI 29 minutes (run on 1eaf05d), but CPU seconds double under load, as in the runs of 39 and 47 minutes on 4b8fc92 and 46c567b, which shared the machine with other simulations. pi_step costs 1138 CPU s over its three corners, more than twice what pi_sweep costs, most of it in the demultiplexer. The flow runs on one core under sign-off and starts after the corner benches (see doc/failures.rst).

## Files

| Folder | Content |
|---|---|
| `circuits/` | one leaf block a file, with `rx_front` and `rx_lane` above them |
| `benches/` | sign-off decks, the channels and the quadrature clock source |
| `model/` | the real-number SystemVerilog model, its harnesses and its design-value parameters |
| `rtl/` | `lucor_rx_logic` in SystemVerilog |
| `layout/` | the Magic Tcl script that draws la_first |
| `flow/` | the OpenROAD flow script for the logic, its configuration and its SDC |
| `tb/` | the logic testbench around the model (Verilator) and the reset test (Icarus) |
| `lucor/` | the lane, model, logic, settle and mismatch commands, the block characterisation, the measurements, the transmitter, PRBS7 and the channel reference |
| `tests/` | unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the lane's configuration, the drawn block's configuration, the locked limits copies and the pending list |
| `doc/` | design review, failure notes, plots and their scripts |

The channels are the project's own RLGC ladders with skin and dielectric loss, fitted to the telegrapher S21 of their lines. `python3 -m lucor.channel` regenerates them. No compliance with a standard is claimed.
