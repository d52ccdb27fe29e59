Design failures
===============

Each entry is a design failure met while building the lane, with its cause and the fix.

Channels and bench parts
------------------------

Ladder taken straight from the line
   Cause: with the delay taken out, the skin inductance and dielectric capacitance are large against the ladder's own L and C, so the ladder missed the telegrapher S21 by +0.5 dB at 300 MHz and -1.3 dB at 2 GHz. Fix: the ladder's branch weights, L, C and the lossless delay are fitted to the reference. Four sections agree within 0.05 dB.

Fit converged to nonsense
   Cause: the phase of the S21 ratio could not be unwrapped on a log grid with 13 ns of delay. Fix: the fit works on log S21 with its phase already unwrapped.

Reference pulse with a precursor
   Cause: constant C with G = wC tan(delta) is not causal. Fix: the reference uses the causal dielectric form.

Termination and CTLE
--------------------

Termination read 96 Ohm at DC
   Cause: the kit diodes' default series resistance (about 1e-9 Ohm) gives rounding errors of tens of uA in the pad currents. Fix: ``rs_int=0`` on the ESD diodes, as the kit's own ESD wrapper does.

CTLE output common mode outside 1.2 to 1.5 V
   Cause: poly is 48.7 Ohm/square at tt, 61.9 at ss_hot and 40.0 at ff_cold, so a fixed tail current cannot hold the output level. Fix: a replica common-mode loop trims the tail mirror's input.

Common-mode bleeders in triode
   Cause: pfet bleeders had only 0.42 V across them at ss_hot, which cost 2.6 dB of DC gain and raised the short boost to 4.5 dB. Fix: the loop trims the mirror input instead.

Common-mode OTA stuck low
   Cause: the pfet_01v8 mirror needed 1.2 V of gate-source voltage, leaving the input nfets in triode. Fix: pfet_01v8_lvt load.

Replica current 10 % above the tails
   Cause: the replica drain sat at 0.4 V against 1.4 V in the stage, giving a 60 mV common-mode error. Fix: an lvt replica device with its gate at the reference.

Boost spread of 2.5 dB over corners
   Cause: the boost shape was set by the degeneration RC against a 3 GHz output pole. Fix: a MIM brings the output pole to about 750 MHz, so the boost follows R and C ratios.

la_first compressed by the long setting
   Cause: in the CI run on f77e10c the long channel drove la_first to 83.8, 98.3 and 58.2 % of its full swing at tt, ss_hot and ff_cold, over the 70 % budget, so the offset loop balanced compressed peaks. A 9 dB line in the long slot (the long line's stripline cut to 1.1125 m and fitted by lucor/channel.py, 8.99 dB at 800 MHz) reached 104 % at tt and 107 % at ss_hot with no error in 160 bits. The long setting's zero and output pole are set by absolute R and C, which rise together by about 45 % at ss_hot. The boost at 800 MHz then holds, but the gain at 200 to 400 MHz, where these lines' PRBS7 peaks come from, rises by 2 to 3 dB. Fix: a shunt of two 298 Ohm poly halves and a pfet switch across each stage's outputs, on in the long setting only, takes the long DC gain from -7.3 to -19.5 dB at tt. The long zero capacitors shrink from 325 to 227 fF, which gives back part of the boost that the shunt's higher output pole adds and lowers the gain at 200 to 400 MHz at ss_hot. ctle_ac reads a long boost of 18.35, 19.90 and 15.25 dB at tt, ss_hot and ff_cold. With ``signoff sim`` of lane_long on commit 058e31a (la_first extracted) la_first runs at 23.9, 36.2 and 14.7 %, with no error in 160 bits, and the eye widens at ss_hot from 0.558 to 0.705 UI while its height falls from 544 to 323 mV. The 9 dB line runs at 47.2 and 62.3 % at tt and ss_hot, and an 8 dB line cut the same way (0.989 m) at 66.7 % at ss_hot, each with no error. The price is signal at la_first. On the long channel the eye height at its output falls from 381 to 88 mV at tt and from 353 to 97 mV at ss_hot (front end alone under PRBS7, loop held, hand runs), so a given offset at the sense node closes about four times as much of the eye.

Short setting loaded by the long shunt's switch
   Cause: the switch sits at the shunt's midpoint, which carries no differential signal in the long setting. In the short setting the switch is off, and its junction and overlap capacitance then hangs on each output through a shunt half. A 40 um switch cost the short setting 0.33 dB at 800 MHz at tt (schematic AC). Fix: a 20 um switch, whose 290 Ohm on-resistance at tt is counted in the shunt. The short setting loses 0.19 dB at 800 MHz, boost_short reads 1.06, 1.52 and 0.55 dB against 1.25, 1.78 and 0.68 dB, and lane_short at ss_hot (commit 058e31a, la_first extracted) reads 0.958 UI and 598 mV against 0.964 UI and 600 mV, with margins of 0.48 and 0.47 UI and la_first at 61.0 %.

Lane operating point lost with the long shunt
   Cause: with the shunt switch's gate on ``long_b`` and the setting inverter placed after it in ctle_stage, dynamic gmin, true gmin and source stepping all failed at tt on the long channel (code 56) and on a 9 dB line (code 4), and the transient operating point had not finished after 24 minutes. The same netlist with the switch's gate on ``vss``, or with a plain resistor in its place, converged. Fix: the setting inverter stands first in ctle_stage. The lane's operating point then converges by dynamic gmin stepping at codes 0 to 60 in steps of 4 on the long, short and 9 dB lines at tt, ss_hot and ff_cold, as it does with the old stage.

Pad-referred residual offset grown by the long shunt (open)
   Cause: offset_mc refers the offset left at la_first's output to the pad through the front end's DC gain, and the long shunt takes 12 dB off that gain. ``make offset-mc-slow`` (twelve samples, long channel, ss_hot, la_first extracted) read 0.66 to 84.6 mV, 41 mV rms, on the circuits of commit 2350e28 and 22.0 to 171.5 mV, 101 mV rms, on commit 20eee17. The samples are not the same draws, because the new devices in ctle_stage and offset_comp take their own mismatch. offset_residual was out of reach before. Not fixed.

First amplifier and offset loop
-------------------------------

Run switch without a model
   Cause: pfet_01v8_lvt needs L of at least 0.35 um. Fix: L = 0.35 um.

pfet loads unusable
   Cause: pfet_01v8 at L = 0.5 um needs about 1.3 V of source-gate voltage. Fix: pfet_01v8_lvt.

State-dependent 17 mV step between the detectors
   Cause: the followers' gate capacitance couples the input into the held node. Fix: cross-coupled 21 fF MIMs cancel it to 0.4 mV.

Detector droop outside transitions
   Cause: the steering current flowed while the falling side's follower was off. Fix: a dump device on the common-mode sense takes the tail near the crossings. Ripple fell by about 30 %, and the detector gain fell from 0.71 to 0.44.

Loop five times too slow
   Cause: the OTA's pfet tail was in triode and gave 15 uA instead of 40. Fix: a wider tail and input wells tied to the tail node.

Residual of 12 mV at ss_hot
   Cause: the OTA input devices went into triode with the correction at 1.2 V and the detectors at 0.72 V. Fix: a wider OTA load lowers the correction level to about 0.95 V.

Constant-gm bias latched at ss, 1.71 V and -40 C
   Found by ``make crossed``: the start-up kick ran from g2 to g1, and g2 sits below g1 at that crossing, so the kick shorted the two gates and the core stayed at 0.46 uA. Fix: the kick runs from vdd into the unit diode. The core now gives 13.4 uA there, and the currents at the locked corners are unchanged to five digits.

Correction range short at ss, 1.71 V and -40 C (open)
   Cause: la_dc reads 30.6 mV of correction range there (+30.6 and -60.9 mV, schematic, ``signoff sim`` on the configuration that ``make crossed`` writes, commit 3747084) against 40 mV, where the crossed-corner runs on the circuits of commit d9aba5d read 69.6 mV. The move of the correction to la_first's sources was judged at the locked corners only, and the crossings were not run again. Its circuit cause has not been traced. Not fixed. The row stands in signoff/pending.

Saturation flag early on the negative side (open)
   Cause: offset_comp's flag window is symmetric about ctln, but la_first's input shift against ctlp - ctln is not, so a negative correction meets its threshold well before the end of its range. At ss, 1.71 V and -40 C a negative offset inside the specification's ±40 mV can raise ``sat``, and cold training then sets ``fail``. Not fixed. A window that follows the shift on each side has not been tried.

Offset loop railed after a fast supply rise in the cold (open)
   Cause: during a rise of 1 us or less the detectors' followers charge a held node above the level that it settles to once the tails are up. The steering pair discharges a held node only while the always-on copy of its output is near it, so a node left higher falls only through the pair's tail in weak inversion, slowest in the cold, and the loop drives the correction to its rail on that one stale peak. The lanes start from an operating point, and bias_dc checks the bias core alone, so no bench of the project runs a supply rise with the lane. Fix: none in the circuit. The datasheet asks for a rise of 100 us or longer.

Limiting stages and slicers
---------------------------

la_stage common mode with a single load resistor
   Cause: with a fixed tail, the poly spread and the supply tolerance gave 1.14 V at ss_hot and 1.52 V at ff_cold. Fix: each output sits on a poly divider whose common mode follows 0.82 vdd.

NAND latch straight on the StrongARM outputs
   Cause: the NAND input load depends on the held state, which gave more than 10 mV of hysteresis. Fix: inverters in front of the latch.

NOR latch behind the inverters too slow
   Cause: the rising output waited for the falling one, 374 ps at tt with 10 mV in. Fix: direct pull-up and pull-down drivers with weak keepers.

Output pull-up gated from the latch nodes
   Cause: the held output coupled back into the regeneration and gave 2.6 mV of hysteresis. Fix: the pull-ups are driven through two inverters.

Set and reset both asserted at metastable inputs
   Cause: inverters with a high threshold let the drivers fight and the output stuck. Fix: a weak pull-up puts the threshold below the latch's metastable level.

Decision memory at ss_hot
   Cause: 1 um latch-node precharge left 36 uV of memory with the 8 um pair. Fix: 2 um precharge.

Mismatch of devices written with m
   Cause: the kit's mismatch model gave about 20 mV threshold sigma for a device written with m=2, against 12 mV for the same width as nf=2. Fix: fingers everywhere.

Mirror ratio depends on finger width
   Cause: 4 um tail fingers gave 0.38 mA and 2 um fingers 0.35 mA at the same total width. Fix: tail fingers of the diode's own width.

Phase interpolator
------------------

Output inverter chain stuck after start-up
   Cause: with static clocks at the operating point the mixing nodes are fully unbalanced, and a self-biased inverter recovers only with its R C of tens of ns. Fix: bias through 11 kOhm from a replica inverter.

First inverter too slow for 800 MHz
   Cause: at L = 0.3 um it drew only about 10 uA at its trip point. Fix: 2/6 um at L = 0.15 um.

Both output chains latched
   Cause: cross-coupling inverters as strong as the chain itself. Fix: removed.

INL of 11.7 degrees at ss_hot
   Cause: poly 29 % high drove the mixer pair into triode, so each side's waveform became asymmetric and the single-ended crossings moved with the code. Fix: 75 uA unit cells, wider pairs, and a differential limiting buffer before the inverters.

INL near the sine-wave error at ss_hot
   Cause: the mixing poles were too long at that corner. Fix: poles about 15 % shorter (4.2 degrees at ss_hot, 3.5 at ff_cold).

Phase jumps in the sweep after a code change
   Cause: the measured edge was the first after the change, which still carries the filter's transient. Fix: the sweep changes the bus 30 degrees after I and measures after three periods.

la_first swing and common mode over corners
   Cause: a resistive load on a fixed tail follows the poly spread, so the output common mode reached 1.54 to 1.59 V at ff_cold and the full swing ranged from 729 to 1233 mV. Fix: a common-mode loop sets the main tails from a replica of one load and the common drop, so the drop I R holds. Sensing the real common mode first let the correction current move the main tail, so the replica senses the main tail alone.

Detector gain low and corner-dependent
   Cause: the strong-inversion steering pair shared about half its tail with the common-mode device even at the peak, so the detector gain fell from 0.31 at tt to 0.19 at ss_hot. Fix: each held node is discharged by its own pair, which compares an always-on follower copy of the output with the held node. The gain is now 0.58 to 0.62.

Steering split off by a factor of 20
   Cause: at L = 0.15 um the drain at vdd gave one side of the pair extra drain-induced barrier lowering. Fix: L = 0.5 um.

Best cross-coupling capacitor moved with the corner
   Cause: the MIM spread of 12 % against the FET parasitics it balances. Fix: FET dummies held off, whose overlap follows the FET corners.

Loop overshoot of 20 %
   Cause: the OTA's L = 4 um pfet mirror put a pole near 50 MHz. Fix: L = 1 um.

Loop gain meaningless with no data
   Cause: with a static zero input both detectors sit at one level and do not behave as under data, so a small-signal break read 3.8 MHz. Fix: loop_ac breaks the loop with one copy of la_first held at a static one and another at a static zero.

Charge step when the loop holds
   Cause: the run switches inject charge into the compensator when ``run`` falls, 3.1 mV of correction. Fix: half-size dummy switches, which leave 2.4 mV of correction (1.25 mV input-referred).

Detector pattern ripple in the loop band (open)
   Cause: on the block-level bench the detectors kept a pattern-dependent memory of 1 to 2 mV, with PRBS7's 12.6 MHz line inside the loop band. The amp_settle bench, which runs the whole front end from rx_term under PRBS7, shows a far larger term (next note). Not fixed.

Correction wander under PRBS7 in the front end (open)
   Cause: the peaks at la_first's output depend on the pattern. On the short channel at tt a run of ones rises from 253 to 315 mV (under-equalised), and on the long channel the first bit after a transition reaches 333 to 424 mV while later bits stay at 217 to 246 mV (the long setting over-equalises). Each detector follows the peaks of its own side, so pkp minus pkn moves 14.8, 18.1 and 5.8 mV (long) and 9.8, 7.5 and 11.3 mV (short, input-referred, 8-UI average) over a PRBS7 period at tt, ss_hot and ff_cold with the loop held. A loop fast enough to settle in 60 ns passes PRBS7's 12.6 MHz line, so the correction carries that wander: amp_settle reads 6.0 to 25.4 mV of ripple and never settles. Droop per transition (0.5 to 1.2 mV), kickback on the held correction (0.7 to 1.5 mV) and la_first's common mode (0.1 to 3.4 mV) are smaller parts. Ideal peak detectors run on the same waveforms give 14 to 27 mV at 0.3 to 1 mV/ns of droop and reach 0.8 mV only at 0.01 mV/ns, which needs microseconds to follow a falling peak. Three attempts, none kept: an OTA tail of 20 uA (10.3 mV of ripple, no settling), steering tails of 3 uA (the detectors no longer see the offset step), and a long-setting boost of 14.5 dB (6.5 mV of ripple, settling 208 ns, and ff_cold would fall under the 14 dB row). Not fixed: the sense node needs peaks that hardly depend on the pattern, or a detector whose pattern memory is far below 1 mV.

First stage near full swing on the long channel (open)
   Cause: the long setting over-equalises, so the first bit after a transition overshoots (previous note). The lane reads 84 % of full swing at tt and 98 % at ss_hot. At ss_hot the sense moves only 0.70 mV per input mV against 1.11 at tt. The short channel, which stays at 52 to 60 %, misses the ripple row too, so the swing is not the binding cause. Not fixed.

Correction swing when data starts
   Cause: on an idle line both detectors fall 159 to 210 mV below their level under data (block run, tt, ss_hot and ff_cold), and PRBS7 starts with a run of identical bits, so one detector charges alone and the loop, if running, swings the correction. Fix: ``run`` waits RUN_WAIT cycles after the wake synchroniser (4 on the short setting, 5 on the long one, which also covers the long channel's 13.5 ns of flight). On the front end at tt on the long channel the swing after ``run`` rises is 23.1, 9.9, 7.5, 5.7, 3.3, 2.0, 0.67 and 0.73 mV for waits of 0, 8, 16, 24, 32, 48, 64 and 96 UI after data reaches la_first, and on the short channel 30.5, 6.3 and 0.07 mV at 8, 32 and 64 UI (``python3 -m lucor.wake``, schematic). What is left at 64 UI and beyond is the loop's overshoot as it leaves its held value. The model's detectors now relax to a measured idle level after 16 UI with no crossing, and its wake runs show 20.7 mV of swing with no wait (a hand-built copy) and 0.32 mV with it. A single wait count for both channels would raise ``run`` on the short channel after the lane's first counted bit, so each setting has its own field.

Correction moved while held
   Cause: XSK parked the OTA output on ctln, so while ``run`` was low the OTA current flowed into the reference diode, and the held correction swung about 107 mV when data started. Fix: XSK parks the output on the OTA's own mirror diode. The held correction now stays within 1.4 mV through the start of data.

Residual offset after the loop (open)
   Cause: split by device (``make offset-split``, DC sensitivity of the settled offset times the kit's mismatch sigma, tt, loop closed), the detectors give 12.7 of the 13.2 mV sigma at the sense node: followers 9.9, their always-on copies 5.5, steering pairs 5.1, tails 2.9. The OTA mirror adds 3.0 and its inputs 1.4, and every amplifier device stays under 0.45. The twelve offset_mc samples read 13.6 mV (long) and 10.2 mV (short) of sigma at the sense node, and the split, fed with the sampled device values, follows them with a correlation of 0.72. Each detector offset reaches the sense node about doubled, because with equal steering halves the discharge falls as the held node rises. Under data an amplifier offset reaches the sense node at 0.12 of its held value on the long channel, against 0.025 at DC, because the detectors hold the compressed peaks while the residual is read at the eye centre, and with no mismatch at all the sense node reads -2.9 mV (long) and -3.1 mV (short) at the pad. Three attempts (offset_mc, twelve samples at tt, against 2.41 to 47.10 mV), none kept:

   - steering pair ratioed 8 to 1 with followers of 40/0.3 um: 1.82 to 26.19 mV, but amp_settle's ripple rose to 63.6 mV from 16.7;
   - the same with the OTA mirror at 16/2 um: 1.68 to 23.81 mV, ripple 60.1 mV, and lane_long's left margin at tt fell to 0.228 UI;
   - the OTA mirror at 16/2 um alone: 3.29 to 45.79 mV, with the loop's phase margin down to 82.3 deg from 91.1.

   By Pelgrom's law the followers alone would need about 460 um2 each to reach 0.8 mV of sigma, which takes la_first's bandwidth from 2.59 to 0.36 GHz. The compression term (about 3.4 mV of sigma on the long channel) and the nominal offset each exceed the budget even with ideal detectors. Not fixed, and out of reach by analysis for this detector and sense node. Untried: a correction injected ahead of la_first's compression, and a detector with a low offset gain and no droop at each transition.

Offset left by the loop under data (open)
   Cause: the detectors hold la_first's compressed peaks, and the loop balances those rather than the crossings. amp_settle reads the offset left after its 20 mV step at la_first's output against the same bits of the held run before the step, at the eye midpoint and at the crossing level, and refers both to la_first's input through its small-signal gain. On the records of the CI run on commit f77e10c (la_first extracted) the worse reading is the crossing level on the long channel at every corner: 9.77, 17.09 and 6.71 mV at tt, ss_hot and ff_cold, against 4.56 to 6.72 mV on the short channel. Read the same way on the held run, the step itself moves the long channel's midpoint by 16.6 mV and its crossing level by 19.9 mV at tt, so the midpoint under-reads what the slicers see. With the pattern's wander taken out by a running run with no step (``make loop-settle`` on the same circuits), the offset left settles within about 60 ns at tt, through the detectors' scale, at a steady 7.8 mV (short) and 4.3 mV (long), and at 10.2 and 8.6 mV at ss_hot and 6.4 and 4.0 mV at ff_cold, so it never comes within 1 mV of zero. Not fixed.

   Three attempts since, read by amp_settle (la_first extracted). With the long-setting shunt alone (commit 525b7cc, old loop), tt reads 5.94 mV on the short channel and 3.81 mV on the long one. With the cascoded OTA and the slower lag-lead loop alone (offset_comp of commit 21b5d5e on commit af3f65c), tt reads 4.99 and 8.96 mV. With both (commit 20eee17) it reads 5.03 and 4.52 mV at tt, 4.50 and 4.34 mV at ss_hot and 3.87 and 3.76 mV at ff_cold, the crossing level the worse reading every time. The long channel now drives la_first to only 24 to 36 % of its swing, yet it still leaves about 4 mV, so compression is not the whole cause. The running run carries the loop's pattern wander, 6 to 14 mV pp in its 8-UI average, and the 44 bits read hold part of it. The short channel, at 57 to 61 % of la_first's swing, is not touched by the long-setting plan. Not fixed.

   The correction now acts at the input pair's sources, ahead of the compression (next note), and ``make loop-settle`` on commit ae26c36 leaves 0.63 mV or less of the step apart from the pattern at every corner on both channels. final_error still reads 0.40 to 2.65 mV on the short channel and 3.05 to 5.44 mV on the long one, because its 44 bits hold the loop's pattern wander of 5 to 16 mV pp. Not fixed: that wander is the out-of-reach term of offset_ripple.

Correction at the input pair's sources read as blind under data
   Cause: amp_settle's referral scale divides the held detectors' response to the correction by their response to the step, and the step's response was read between the held window before ``run`` and its repeat two PRBS7 periods later. That window began 16 UI after the data reached la_first, while the held detectors were still charging, so the held sense moved by their charging as well as by the step. On the short channel at tt (schematic, pfet pair at the sources) it sat at -14.8 mV in that window and near -0.7 mV a period later, the step read 1.86 V/V instead of 1.19, and the scale 0.24 instead of about 0.38. loop_left then read 7.36 mV (short) and 2.91 mV (long) although the loop had moved ctlp - ctln by 52.2 and 51.0 mV, 20.4 and 19.9 mV at la_first's input by la_dc's slope, and the detectors stood balanced within 0.7 mV of the run with no step. With that reading and a block run of the characterisation (one CTLE stage and la_first driven by a 0.6 V step source, ctlp - ctln forced 30 mV either side), the move was judged blind and left unmerged on commit a4fbc5c. The block-run reading was not repeated. Fix: ``run`` rises 176 UI after the data reaches la_first instead of 64, with the same 336 UI after it, so the held window starts a whole period into the data. loop_left then reads 0.12 and 0.33 mV at tt, and the scale 0.380 and 0.385 against la_dc's 0.39 (commit ae26c36, la_first extracted). The loop-settle figures for the output pair (commit 20eee17) were read on the earlier window too.

Saturation flag inside the range after the correction's move
   Cause: offset_comp's comparators trip where the held correction passes a fixed voltage above ctln, 0.175 V, which was about 90 % of the output pair's range. With the pfet pair at the sources, la_first's correction reaches 80 % of its range at 0.159, 0.173 and 0.144 V of ctlp - ctln and 90 % at 0.199, 0.213 and 0.188 V at tt, ss_hot and ff_cold (DC sweeps of the schematic), so the flag would have tripped at 0.140 V at ff_cold, inside 80 % of the range. Fix: the threshold string's resistors at 188.6 um for 0.205 V at tt. A DC sweep of offset_comp alone then trips at 0.210, 0.277 and 0.164 V, which is 91, 99 and 85 % of the range. The flag's spread over the corners comes from the string's current and poly and does not follow the pair, so at ss_hot it trips near the range's end.

Long shunt sized for a DC gain of -7 to -9 dB (open)
   Cause: a lighter long shunt lowers the CTLE stages' output pole, so boost_long falls at ff_cold, and larger long zero capacitors that restore it lift la_first's swing at ss_hot. Swept by hand on commit 4265811 with la_first extracted (ctle_ac and the front end alone under the lane's PRBS7 on the 16 dB line): shunt halves of 49.6, 4.46, 2.48 and 1.49 kOhm gave a long DC gain of -7.4, -8.9, -10.0 and -11.5 dB at tt but either la_first over 70 % at ss_hot (84.1, 78.1 and 73.1 %) or boost_long under 14 dB at ff_cold (12.2 to 13.6 dB). The lightest shunt that held both was 1.09 kOhm halves with 242 fF long zero capacitors (commit f82dad3): -12.7 dB at tt, ctle_ac 16.75, 17.25 and 14.42 dB, lane_long with la_first at 44.9, 64.2 and 29.0 %, no error, the ss_hot eye at 0.677 UI and 517 mV with margins of 0.30 and 0.37 UI. That raises the gain to the pad 2.2 times against the 298 Ohm shunt. It went in with the correction at the sources (commit f518ef2), and -7 to -9 dB stays unreached. ``make offset-mc-slow`` read 21.9 to 171.5 mV (101 mV rms) over its twelve samples on commit 4265811 and 0.44 to 95.7 mV (44 mV rms) on commit ae26c36.

Wander three to seven times the ideal-detector bound (open)
   Cause: with the loop held the transistor detectors' difference wanders more than that of ideal detectors on the same outputs, and the loop's 25 MHz crossover is faster than settling in 60 ns needs, so more of PRBS7's 12.6 MHz line reaches the correction. On the records of the CI run on commit f77e10c (la_first extracted), the worse channel's wander over the worse channel's bound reads 4.07 at tt, 7.24 at ss_hot and 3.14 at ff_cold, against 1.5 (bounds of 3.39, 2.99 and 3.90 mV). Not fixed.
Offset loop faster than its settling needs
   Cause: the OTA's 0.28 mS into 4.0 kOhm and 1.27 pF crossed over at 23.1, 16.5 and 27.8 MHz (loop_ac at tt, ss_hot and ff_cold), and above 30 MHz its proportional path passed the detectors' wander to the correction at about 0.65 of its size. Under data the detectors' tracking pole is only about 0.35 of the static one that loop_ac sees (14, 9.5 and 17 MHz, fitted to the correction's response to the step, read as the running record less a running record with no step). At ss_hot the loop rang, and the short channel's step, scaled to 20 mV, settled in 61 ns. Fix: XRZ of 15.5 kOhm, XCI of 1.34 pF and a ripple capacitor XCRP of 1.44 pF at ctlp, which integrates alone above the network's pole near 15 MHz. loop_ac now reads 14.7, 10.6 and 17.7 MHz with 79.7, 79.2 and 80.6 deg of phase margin (commit 21b5d5e). On the short channel the step settles in 30 ns at tt and 43 ns at ss_hot, or 32 and 48 ns scaled to 20 mV (amp_settle records against a run with no step, la_first extracted, same commit). To move the detector pole and the zero by 25 % at ss_hot, the detector hold capacitors and XRZ were scaled on copies. Scaled to 20 mV, the step then settles in 54.5 ns (detector fast, zero high), 52.4 ns (detector slow, zero high), 42.6 ns (detector fast, zero low) and 71.9 ns (detector slow, zero low), where the overshoot reaches 1.06 mV against the 1 mV band. The difference between the two runs carries about 0.3 mV of pattern noise.

OTA gain too low for the offset left
   Cause: with 36 dB in the OTA the loop's DC gain was 43, 38 and 41, so 0.45 to 0.65 mV of a 20 mV step stayed at the sense node. Fix: a cascode on the input pair, biased at about 1.18 V from a low-density pfet diode, and a 12/1.5 um mirror with its ctln replica to match. The loop's DC gain is now 142, 112 and 147 (loop_ac, commit 21b5d5e). The mirror pole near 100 MHz costs about 4 deg at crossover, and the OTA still swings 0.73 V, so ``sat`` is reached at 90 % of the range.

Offset loop wander over the ideal-detector bound (open)
   Cause: the row holds the worse channel's ripple within 1.5 times the worse channel's wander for ideal detectors (instant attack, 0.3 mV/ns droop) closed by a first-order loop of 20 ns. Three parts keep the loop above it. First, the zero that makes up for the detectors' lag under data also passes their wander, because the wander enters after that lag: the correction carries the closed-loop response times 1 + f/f_d, which is 1.25 to 1.65 at PRBS7's 12.6 MHz line. Second, the loop gain under data spans a factor of about 1.8 from ss_hot to ff_cold (gm 0.24 to 0.345 mS in weak inversion, and la_first's compression leaves 0.70 to 0.78 of the small-signal gain at ss_hot), so tt and ff_cold run faster than ss_hot needs. Third, on the long channel at ss_hot, where la_first runs at 98 % of full swing, the first-order loop itself would pass 4.86 mV of our detectors' wander, 1.75 times the worse channel's bound, while ideal detectors there give 1.25 mV. At tt and ff_cold the same loop on our detectors reads 1.02 and 1.04 times the bound. A linear model of the loop, fitted to these runs, gives 1.6 at best under the same settling if the detectors had no lag. Four attempts (amp_settle, la_first extracted, the rest schematic, ripple on the short/long channel, settle_ns 201.6 to 209.95 ns on every run, so the band is never met):

   - R 21 kOhm, XCI 0.75 pF and 1.9 pF at ctlp, OTA as before: loop_ac 12.1, 8.8 and 14.8 MHz with 80.5, 79.8 and 80.7 deg; short channel 7.33, 4.78 and 8.74 mV at tt, ss_hot and ff_cold;
   - cascoded OTA, 19.8 kOhm, 0.96 pF and 1.58 pF: 14.3, 10.3 and 17.4 MHz with 75.9, 75.6 and 76.3 deg; 8.45/7.91 mV at tt, 5.95/11.13 mV at ss_hot, 9.77 mV (short) at ff_cold; with the detector slow and the zero high at ss_hot the step overshoots 1.68 mV and settles in 92 ns;
   - 15.5 kOhm, 1.11 pF and 1.82 pF: 12.0, 8.6 and 14.5 MHz with 80.8, 80.5 and 80.7 deg; 4.93 mV (short) at ss_hot and 8.73 mV (short) at ff_cold; the same slow case settles in 98 ns;
   - kept, 15.5 kOhm, 1.34 pF and 1.44 pF (commit 21b5d5e): 8.27/8.17 mV at tt, 6.07/11.42 mV at ss_hot and 9.46/4.04 mV at ff_cold, against ideal-detector bounds from the same held records of 3.38/2.83, 2.77/1.25 and 3.12/3.65 mV, so ripple_to_bound reads 2.45, 4.12 and 2.59. Before the change ripple_mv read 13.8, 21.6 and 12.2 mV.

   Not fixed. The long channel's figures will move with its gain plan.

Interpolator not monotonic at ss, 1.71 V and -40 C
   Found by ``make crossed``: the smallest step was -0.34 degrees there, against 3.9 to 4.2 degrees at the other crossings. The crossing of the mixing nodes is monotonic, with steps of 4.7 to 6.2 degrees, but the delay from that crossing to ckd moved by 16 degrees with the code, so the limiter and inverter chain had a slope-dependent delay. Two attempts did not help: mixing MIMs 15 % larger (-0.27 degrees, INL 9.08 degrees) and sign switches of 8 um instead of 16 um (-0.37 degrees, INL 9.18 degrees). Fix: a second differential limiter, equal to the first, ahead of the CML-to-CMOS stage, so the edge into the inverters is steep whatever the slope at the mixing crossing. pi_sweep at ss_cold now gives a smallest step of 3.74 degrees and 3.30 degrees of INL, and at tt, ss_hot and ff_cold 4.67, 4.20 and 4.26 degrees with 1.85, 3.03 and 3.64 degrees of INL (schematic, ``signoff sim`` on the configuration that ``make crossed`` writes and on signoff/lucor.toml, with the PULSE bench clock of the time). The two limiters draw 0.8 mA from each interpolator.

Demultiplexer
-------------

Hold race in the ckd domain at ff_cold
   Cause: the second ckd inverter made one clock phase lag the other by 81 ps, so a retimed bit could change 17 ps after the clock while the next latch was closing. Fix: a stronger inverter cuts the lag to 55 ps, and the earliest change now comes 47 ps after the clock.

A 400 MHz stage races the ckd pair
   Cause: a clock divided from ckd arrives 0.3 to 0.65 ns after ckd, while the ckd pair changes 0.1 to 0.25 ns after each ckd edge. Fix: a latch open while ckd is low moves the ckd pair by half a period, and all four streams cross into the divided domain at the 1:4 capture flops, with the window and budget that the 400 MHz stage had.

Benches and simulation
----------------------

Results changed without the start-up file
   Cause: multi-finger devices simulate differently unless ngspice runs in its hsa compatibility mode. Fix: every hand-run deck uses the same start-up file that sign-off writes.

Lane transient at a 2 ps step
   Cause: ``.tran 2p`` also caps ngspice's internal step at 2 ps, so 20 ns of the lane took four minutes. Fix: a 10 ps print step with a larger maximum step (now 25 ps, see below). The edges still get small steps from the truncation-error control.

Behavioural stand-ins slower than transistors
   Cause: conditional expressions in B sources switch in one step, and ngspice cuts its step to the floor at every switching instant. Fix: smooth tanh stand-ins while the lane command was brought up.

Every measure judged by sign-off
   Cause: each ngspice ``meas`` prints a ``name = value`` line, and sign-off judges every printed figure. Fix: the interpolator sweep sends its per-code measures to /dev/null and prints only its figures.

Simulator step failure at a PWL corner
   Cause: with ``.tran 1p`` the step control failed at the end of a data ramp while an edge slicer was evaluating. Fix: the lane benches use a 10 ps print step and a maximum step of 10 ps, now 25 ps.

Lane run-in shorter than planned
   Cause: the run-in was cut to 40 UI to save CPU time, which left the offset loop less time to recover from the start of data before the first counted bit. Fix: back to the planned 60 UI.

Whole-lane runs three times the CPU budget
   Cause: the lane holds about 1,500 MOSFETs (682 in the demux, 288 in each interpolator), and each whole-lane transient costs 30 to 36 CPU minutes a corner. Running it twice (once at code 0 to find the clock) doubled that. Fix: the eye and the interpolator's delay come from two small runs (front end alone, interpolator alone), so the whole lane runs once a corner. The budget was still missed.

Lane step set by its cap
   Cause: of the lane's 21,181 time points at tt, 70 % sat at the 10 ps cap, and 89 % of the shorter steps fell within 10 ps after a corner of the bench clock's PULSE sources, where ngspice cuts the step and restarts at first order. ngspice also used its older sparse solver here, whose factor and solve took 40 % of the transient at ss_hot. Fix: KLU and a 25 ps cap. Against the 10 ps run the data clock edges move by 3.3 ps, the slicer-input difference by 1.6 mV rms and the correction by 0.07 mV, and errors, eye and margins hold at tt and ss_hot. A lane run now costs 12 to 13 CPU minutes at tt and ss_hot and 18.4 at ff_cold. Device bypass moved the correction by 3 mV and gear integration took more points, so neither is used.

Lane step set by the bench clock's corners
   Cause: at ff_cold the long lane took 12,719 points and 68,734 iterations, 832 of the bench's 1,055 CPU s, and the model characterisation took the other 222 s. Each of the eight PULSE corners a period added about 2.4 points. Fix: the bench clock has smooth legs with the same levels, edges and Q lag, and an idle source keeps a step at the end of each ramp. With smooth legs alone, a 30 ns piece of the lane took 11 % fewer iterations but left the data clock edges up to 3.8 ps off a 10 ps run, against 1.0 ps with PULSE legs, and trtol 3 won that back at 15 % more iterations. With the ramp-end steps the interpolator alone lands 0.6 to 1.5 ps off a 2.5 ps run, against 1.9 to 2.3 ps with PULSE legs. The lane takes 6 % fewer iterations at ff_cold and 9 % at tt, and its figures hold (clock edges moved by at most 0.8 ps). The transmitter keeps its PWL, because smooth edges saved 0.7 % of the iterations at a high cost a point. pi_sweep now takes the same clock.

Sampling instant sweep planned on the nominal period
   Cause: the interpolator's period was still 1261 ps at 5.6 ns, so a sweep planned on 1250 ps stopped at tt. Fix: each sweep is planned on the edges found in the run before it.

Sampling instant deck at a coarse step
   Cause: at a 20 or 50 ps cap the measured delays scattered by 2 ps and the decisions did not flip once. Fix: that deck keeps a 10 ps cap.

Small start offset judged as a missing unit prefix
   Cause: sign-off read 0.014 mV of start offset as a figure missing its prefix. Fix: the lane benches list start_offset_mv as printed as it is.

Stand-in slicer errors on every other bit
   Cause not isolated: with the behavioural stand-in slicer (a sampling switch driven by a pulse made from a delayed copy of its clock) the lane made 27 errors in 200 bits, all on even bits. Fix: the transistor slicer replaced the stand-in, and the lane then made no errors.

Long channel outside the search window
   Cause: the lane's delay search allowed 3 ns, but the long channel delays by 13.5 ns. Fix: the search and the record length allow 4 ns on the short channel and 16 ns on the long one.

Start offset read after the bit it stands for
   Cause: the lane read start_offset at the window start plus the 32-UI preamble on the slicer-input axis, but each word decoded after the window start holds bits sampled 7.5 to 14.5 UI before the word is read, so the first counted bit had crossed the slicers 6.6 ns earlier on the long channel and 4.7 ns earlier on the short one. The 8-UI average of the correction moved by 0.6 to 5.1 mV between the two instants, so the figure described another instant. Fix: the lane takes the data clock edge that sampled the first counted bit from its alignment shift, checks that the word holding it was read 14.5 UI, within half a word, after its oldest bit, and reads the correction there. It prints that instant and the old one. On the lane records of the CI run on commit 16747cd the figure moved from 0.08, 1.20 and 0.02 mV to 1.59, 0.03 and 0.57 mV on the long channel at tt, ss_hot and ff_cold, and from 1.45, 1.20 and 3.19 mV to 2.59, 4.90 and 1.94 mV on the short one.

Held correction floating in a DC analysis
   Cause: with ``run`` low the correction node holds no charge in a DC analysis, so only the leakage of the open run switches and their dummies sets it. In amp_settle's gain deck at tt on the long channel it sat 96 mV below ctln and moved 26 mV across a sweep of 14.5 mV at la_first's input, and a sweep there read la_first's gain as 0.65 against 1.67. Fix: the gain deck reads la_first's gain on a copy of it whose inputs and correction are set by ``alter`` to the front's levels with the loop closed on the idle line, where the settling runs start. The copy's output there must agree with the front's within 2 mV, and at tt it does within 0.002 mV.

amp_settle's CPU doubled between two CI runs (open)
   Cause: not in the decks. The CI runs read 503 to 553 CPU s a corner on commit fc23a6b and 1053 to 1119 s on 9ba4dbf. Profiled at tt on both commits side by side (``signoff sim`` of amp_settle, ngspice's ``rusage all``), the bench took 278 and 293 to 302 CPU s. Each of the four transients takes the same time points on both commits (26,561 to 27,768), 93 % of them at the 10 ps cap, so the cascode, the ripple capacitor and the switched shunt add no points. Their equations add 1.7 % and their iterations 0.1 to 3.8 %, and the added DC gain deck about 9 s. A 60 ns piece of the long held run took 19.4 CPU s alone and 28.9 to 37.2 s with eight copies on the eight cores, so CPU seconds follow the machine's load, and the CI figures are 1.8 to 3.8 times this machine's quiet ones. Not fixed: raising amp_settle's step cap to 20 or 25 ps took its tt cost to 189 and 163 CPU s and moved its figures by at most 0.03 mV, and is to be checked at ss_hot and ff_cold before it is made. The lanes' growth was not profiled.

la_dc over its time limit on the extracted block
   Cause: the sweeps that read the correction's shift and the gain at the channels' peaks took 2528 DC points at 1 and 2 mV steps. Under the kit's hsa behaviour, which signoff sets for sky130, every sweep point starts with gmin stepping, and the extracted la_first has one device a finger (383 against about 50 instances in the schematic), so a point cost 0.25 CPU s there on a quiet machine against 0.03 s on the schematic, and more near the limits. ``signoff run signoff/la_first.toml`` hit the 30-minute limit at tt with the machine at a load of 12 to 15. Fix: 633 points, with short sweeps for the gains and the full swing and 5 mV steps elsewhere, which the crossings and the gains at the peaks interpolate. The three corners then took 198 s together, and the figures at tt moved by under 0.01 mV.

Real-number model
-----------------

Settle harness slow to build
   Cause: Verilator copied the parameter reader into every call that looked up a parameter, and the harness took 6 minutes to build. Fix: the reader is a class, and the model builds with ``-fno-inline``.

Compensator R and C read low
   Cause: the OTA's own output capacitance loads ctlp, so a plain fit read 3.5 kOhm and 0.61 pF. Fix: the characterisation runs with ``run`` low and solves the node capacitance from 10 and 100 MHz, which gives 3.98 kOhm and 1.265 pF, the values of the lone elements.

Interpolator table too expensive
   Cause: sweeping all 64 codes of both interpolators cost 630 CPU seconds a corner. Fix: a coarse pass over every eighth code with the others interpolated, a 5-period dwell and a 20 ps step. A 3-period dwell read 34 ps wrong, because the output edge needs about four periods to settle after an 8-code jump. Against a full sweep at tt the measured codes agree within 5 ps and the interpolated ones within 10 ps.

Model codes away from the transistors' eye
   Cause: the model's transmitter left its first bit 190 ps before its first bench clock edge, while the transistor benches start the transmitter 1950 ps after one, so the code trained on the model at tt sampled the transistor lane 16 codes (about half a UI) from the code found on the transistors. Fix: the model keeps the benches' phase between the transmitter and bench clock I. The trained code at tt on the long channel is now 58, three codes from the 29 found on the transistors (modulo the half-rate period).

Model's slicer input early against the transistors'
   Cause: la_first was a tanh with no pole, so the model's slicer input arrived 49 ps early at tt and 78 ps early at ss_hot (the delay that best aligns the slicer-input difference with the bits sent, model against lane_long's transistor record). The code trained on the model then sampled the transistors 0.08 to 0.15 UI ahead of the centre between their crossings, and lane_long's left margin at ss_hot fell to 0.159 UI once the interpolator had its second limiter. Fix: la_first's output pole, measured at the corner by an AC run of the stage loaded by la_stage (2.59 GHz at tt), is in the model. The detectors still read the stage ahead of the pole, where their fit was made. At tt the model's slicer input now arrives 10 ps late, and its eye is 0.759 UI wide against the transistors' 0.760 UI.

Model ripple against the block run (open)
   Cause: the detector's attack and the held node's steps at each transition are fitted from one PRBS7 run, and the simple detector (one attack and two steps) leaves the model's ripple away from the transistors'. On the schematic three attempts were recorded at ss_hot: attack fitted to the charge from an idle line (0.52 mV), attack fitted on the last two PRBS7 periods with the rising step read 0.1 UI after the crossing (0.58 mV, kept, because it fit tt and ff_cold best), and a joint fit of attack and both steps by hand (0.37 mV, too slow for the bench's CPU budget). A fourth, with la_first extracted, fits one attack on both detectors together: 0.32, 0.12 and 0.79 mV at tt, ss_hot and ff_cold against 0.3 mV. On the extracted block the detector fits 1.0 to 1.2 mV rms against 0.6 to 0.7 mV on the schematic, because the detectors' wiring capacitance shapes the held node in a way the simple detector does not follow. Not fixed.

Model bench over its CPU aim
   Cause: the idle-line detector run that the wake fix needs adds about 25 CPU s to every characterisation, and on a loaded machine the model bench read 226, 245 and 276 CPU s at tt, ss_hot and ff_cold in the CI run on abc8c53, against 4 minutes a corner. The idle run already steps at 50 ps, which gave the same depth and time constant within 0.1 % at tt as a 20 ps step. Not fixed.

Benches slower with the extracted block
   Cause: Magic extracts each finger as its own transistor, so the extracted la_first has 180 transistors (one a finger, with the dummies) against 45 instances in the schematic, and 206 wiring capacitors. The front end's detector run at tt took 63 CPU s against 27 s on the schematic, and 56 s with the capacitors taken out, so the transistor count costs most. In the CI run on commit 3a5514d amp_settle took 662 to 697 CPU s a corner (368 to 427 on the schematic), offset_mc about 357 s a sample (240), the lanes 826 to 1208 s a corner (707 to 1035) and the model bench 289 to 321 s (226 to 276), and CI took 45 minutes on 8 cores. The benches are not cut. Not fixed.

Compensator capacitor fault cannot be caught yet
   Cause: offset_settle_model already misses without the fault, because the model's correction carries the same pattern wander as the transistors. The patch is built and listed, and the fault counts once the row is met.

Compensator branch fit refused the ripple capacitor
   Cause: the fit that separates XRZ and XCI from the node capacitance at ctlp searched shunts up to 200 fF, and the 1.44 pF ripple capacitor lies far outside, so the model bench stopped in its characterisation. Fix: the search runs to 4 pF at the same 0.1 fF step. At tt it reads 15.5 kOhm and 1.333 pF for 15.5 kOhm and 1.34 pF drawn. Not fixed: the model's compensator has no shunt, so it integrates on XCI alone and keeps a flat proportional path of gm times R (4.2) that the circuit no longer has. The model bench at tt (commit 21b5d5e, la_first extracted) reads ripple_difference_mv of 3.34 mV against 0.32 mV before, with the model's ripple at 4.26 mV against the block run's 0.92 mV, and wake_swing_mv of 4.71 mV. The wake and cold-training figures are unchanged (116.9 and 126.9 ns, 0.793 and 0.803 us).

Model compensator without the ripple capacitor
   Cause: the model's OTA drove R in series with C alone, so its loop integrated on XCI and kept a proportional path that XCRP now shorts, while the fit threw the shunt away. Fix: the fit returns the shunt, reported as compensator_shunt_c (1.468 pF at tt, XCRP with the node's own capacitance), and the model's OTA drives a node with that shunt to ground and the branch R + 1/sC, both integrated at the model step. POLE_SCALE scales the series of C and the shunt, and rout follows so that the OTA's output pole moves by the same factor. The model bench (commit 0322ece, la_first extracted, the rest schematic) reads ripple_difference_mv of 0.050 mV at tt (model 0.834 mV, block 0.883 mV) and 0.072 mV at ss_hot (1.373 and 1.445 mV), and wake_swing_mv of 0.222 and 0.221 mV. The wake and cold-training figures are unchanged. Not fixed: settle_ns reads 399.92 ns at both corners, the end of the record, with the nominal spread column the worst, because the chain's wander (chain_ripple_mv 10.69 mV at tt, 7.83 mV at ss_hot) keeps the correction out of the band, as on the transistors.

Model ripple against the block run with the correction at the sources (open)
   Cause: the characterisation's block run drives one CTLE stage with a 0.6 V ppd PRBS7 step source, which takes la_first to its limits (the output reached +0.505 and -0.512 V of a 1.0 V full swing at tt in the CI run of 4b8fc92), while the lanes run it at 45 to 63 % (long) and 52 to 61 % (short). With the correction at the sources the held peaks there hardly follow the correction, the loop runs nearly open, and the block run's ripple rose from 0.88 to 3.47 mV at tt, against the model's 2.13 mV, whose tanh never limits flat. model_ripple_agreement read 1.33, 1.88 and 1.79 mV. Two attempts at the block run's drive, model bench at tt with la_first extracted: 0.4 V ppd took la_first to 84 % and read 1.23 mV for the block against 0.50 mV for the model (0.73 mV apart), and 0.3 V ppd stopped the bench, because the detectors' attack fit then lies at the 0.2 ns edge of its search. Not fixed: the drive should match the lanes' swing, and the attack search and the model's limiting would have to follow.

Layout of la_first
------------------

Dummies redrawn in other rows
   Cause: every dummy unit had the same instance name in each row, and the kit's ``gencell`` changes an existing instance of that name instead of placing a new one, so a later row's dummies replaced the input pair's (DRC errors around the correction row and an LVS short of outp to vss). Fix: dummies are numbered across the block.

Stale GDS after a script error
   Cause: a Tcl error part-way through the script still let Magic exit with status 0, and the GDS of the previous run stayed in build/layout, so DRC read a layout the script no longer drew. Fix: the layout target removes the GDS first and fails when the script writes none.

Metal1 spacing between vias of one net
   Cause: a dummy or charge-cancelling unit has both strips on one net, 0.44 um apart, and their 0.32 um via pads left 0.12 um of metal1 between them (m1.2, 20 places). Fix: vias of one net closer than 0.7 um are joined on metal1.

Via2, metal3 area and tap contacts
   Cause: 0.32 um via2 squares gave 0.06 um of metal3 enclosure against 0.085 um (via2.5, 136 places), single via2 landings were under the 0.24 um2 metal3 area (m3.6), and 0.25 um tap contacts gave li and tap less than their one-sided enclosures (li.5, licon.7). Fix: 0.4 um via2 squares, 0.6 um metal3 landings at the caps and risers extended by 0.2 um, and tap strips 0.6 um wide with 0.34 um contacts.

Cap landings too close to the bottom plate
   Cause: the metal3 landing of each plate's via stack stood 0.8 um above the MiM, against 1.34 um from a cap to unrelated metal3 (capm.11). Fix: the caps sit 2 um below their first bar.

Resistor lengths rounded on extraction
   Cause: segments of 49.375 and 51.335 um extracted as 49 and 51 um, 0.8 % short, which LVS accepted within its 1 % but the benches would have simulated. Fix: every chain is cut into whole-micron segments (5 of 79 um for the 395 um divider resistor, 2 of 77 um for the replica).

Input risers beside bias nets
   Cause: inp and inn ran the block's full height to the sense resistors at the bottom, inn beside the tail gate nt (7.4 fF) and inp beside icm (10.4 fF), each input carrying about 40 fF. The coupling into nt made the detectors unequal: on the extracted block at tt the held node stepped -2.12 and +0.25 mV at its output's edges on the p side against -2.89 and +1.79 mV on the n side, and the model's attack fit ran off its search range. Turning each coupling in turn into ground capacitance showed the inputs and the bias nets as the cause. Fix: the sense resistors stand in the load row, so the inputs run only to the pair (6 fF each), and both sides step -2.9 and +1.0 mV.

Detector attack fit off its range on the extracted block
   Cause: with la_first extracted, one detector's fit error was flat over the attack search (1.243 mV from 0.14 to 0.22 ns at ss_hot for the p side, 1.188 mV at 0.02 ns against 1.199 mV at 0.2 ns at ff_cold), so the fit stopped the lane and model benches at ss_hot and ff_cold, although the two held nodes' mean responses to an edge agreed within 0.1 mV. The held nodes also coupled 6 fF to the steering pair's common source and 3.8 fF to the follower copy. Fix: the detector rows space their bars 1 um apart and the held nodes' risers stand clear of the fast nodes (2.8 fF to the copy), and the model's one attack is fitted on both detectors together, which gives 0.45, 0.32 and 0.40 ns at tt, ss_hot and ff_cold.

Logic
-----

Channel-mode write lost after reset
   Cause: the testbench wrote the control register while the clk100 reset synchroniser still held the register block, so the long-channel cases ran with the short CTLE setting. Fix: the testbench waits three clk100 edges, writes, and reads the register back.

Offset below the range flagged in cold training
   Cause: the loop starts from zero after reset, and a settle wait of 4 cycles read ``sat`` before the loop had come off its limit. Fix: cold training waits 64 cycles.

Time-out before the flag at four times the range
   Cause: the watch for transitions ran during the settle wait. Fix: it starts after the wait, so ``sat`` is read first.

Unknown outputs in the reset test
   Cause: ``rstb`` started low with no edge, so the asynchronous reset never fired in Icarus and 43 bits read unknown. Fix: ``rstb`` starts unknown and falls at 1 ps, as at power-up. With one reset removed on purpose the test counts 16 unknown bits.

Host writes racing clk100 under Verilator
   Cause: the testbench host changed register inputs on the clk100 edge itself. Fix: the host acts 1 ps after each rising edge.

Reset in mid-burst against the model's code check
   Cause: the model's interpolator stopped the run on any Gray change of more than one bit, and an asynchronous reset clears the code in one jump, although the demux is held in reset by the same ``rstb``. Fix: the model's check holds only while ``rstb`` is high, and the testbench asserts reset at whatever code the CDR has reached.

Lock declared on a silent line
   Cause: in silent_wake_neg and silent_wake_pos the short-channel lane is trained, the offset moves by -0.5 and +0.5 times the correction range while the line is idle, and ``wake`` rises with the transmitter silent. The loop kicks the correction about 51 mV against the offset as ``run`` rises and then swings between the ends of its range on the idle detectors, so the slicers read runs of 7 to 14 all-ones or all-zero words. SEED loaded the checker from an all-zero word, which is the lock-up state of PRBS7, the next zero word matched, and ``locked`` rose 13 and 25 clk100 cycles after ``wake``. The word-stream check of the testbench passed the zero words too. Fix: SEED refuses a word whose seven seed bits are all zero and tries the next one, the refused seeds counting toward the seed time-out, and a matching word counts as good only when the CDR saw a transition in it. The stream check counts a run of more than seven equal bits as an error. Both cases now halt 76 cycles after ``wake`` with cause 9 (``sat`` and the seed time-out) and lock on the next wake with data.

Offset loop swinging on a silent wake in the model (open)
   Cause: found by silent_wake_neg and silent_wake_pos (logic bench, model design values, seed 1). With no signal the detectors hold only their slow idle level, and when ``run`` rises the model's loop drives the correction about 51 mV past the offset and then swings it between the ends of its range, setting ``sat``. The sequencer now halts on that line with NO_SEED, so no wrong lock follows, but the loop itself has no defined behaviour on a silent line. Not fixed: the transistor loop has not been run on a silent wake, and the loop's behaviour with no data belongs with the loop's compensation work.

Short wake gap skipped the run wait
   Cause: in run_gap ``wake`` falls for 12, 15, 20 and 25 ns, starting 1 ns and 9 ns after a clk100 edge. run_waited cleared only at the clk100 edge after the synchronised ``wake`` fell, so in 7 of the 8 gaps ``run`` rose again as soon as ``wake`` returned instead of RUN_WAIT + 1 to RUN_WAIT + 2 cycles later. Only the 25 ns gap starting at 9 ns passed. Fix: a synchroniser built like the reset synchronisers clears the wait count and run_waited asynchronously as ``wake`` falls and releases them on the second clk100 edge after it returns, so the release is timed as recovery and removal. ``run`` now rises 51.1 to 59.1 ns after ``wake`` returns in every gap, with RUN_WAIT at 4.

Reset test blind to two outputs
   Cause: the reset test packed 45 output bits into 64 but counted only the lowest 43, so ``clk100`` and ``reg_rdata[15]`` were never checked. Fix: it counts all 45. With the reset of the clk100 divider removed it reports 1 unknown bit, where the old count gave none.

Wake after a transmitter restart at another phase (open)
   Cause: after a wake the sequencer seeds the checker at once from the held code, so it takes for granted that data returns on the bit grid that the CDR held through idle. A transmitter that restarts at another phase can halt the wake with NO_SEED. Fix: none in the logic. The datasheet asks for the transmitter's bit clock to keep running through idle.

Supply split
------------

Lane operating point lost with the supply sense sources
   Cause: at the lane's operating point the interpolators hold every clock at about 1.16 V, so all four slicers sit at their balanced point, and the operating point is found only by gmin stepping. With the zero-volt supply sources placed ahead of the blocks in rx_front and rx_lane, the equations were ordered differently, and gmin stepping, source stepping and the transient operating point all failed on the short channel at tt after 5 CPU minutes. Either file's sources alone converged. Fix: the sources stand after the blocks in both files, and the operating point then converges by gmin stepping as before on the short channel (code 8) and long channel (code 62) at tt and both channels (codes 0 and 6) at ss_hot. The balanced slicers remain a hazard for any edit of the lane's netlist.

Logic through the OpenROAD flow
-------------------------------

Pair paths with half a clk100 period
   Cause: the 2:1 stage loads each pair on the clk200 edge that lowers clk100, so a path from the pair to a clk100 register has 5 ns. The CDR's vote counts and the checker's error sum took about 9.5 ns at ss_100C_1v60 with the 5 % derate, and the first run of the flow ended 4.4 ns short of setup. Fix: early minus late and the mismatches are summed over groups of four bits ahead of the clk100 registers and over the groups after them, and the loop filter forms its three outcomes ahead of the votes, which select one through AND-OR terms. The outputs are unchanged cycle for cycle: the logic bench gives the same figures and case logs as before, a 40-cycle bounded check of the checker against the old RTL passes, and 100,000 random cycles of the CDR against the old RTL agree.

Kit full adders in the vote counts
   Cause: with the platform's adder map, Yosys built the counts from sky130_fd_sc_hd__fa cells of about 1 ns a stage at the slow corner, and the slowest clk100 path of the synthesised netlist was 18.96 ns against 14.59 ns without the map (ideal clocks). Fix: the flow's configuration empties ADDER_MAP_FILE.

Clock used as data in the 2:1 stage
   Cause: the byte enables and the divider's next state were taken from the divider register, which drives clk100. The tree builder took the 64 enable multiplexers and the port for sinks of clk100, gave them a tree of their own and delayed it by 1.3 ns against the registers' tree, so the host outputs missed hold by 1.5 ns at the fast corner. The first run, which had this and the half-period paths, also stopped in repair_timing on an assertion in OpenSTA's required-time search. It has not recurred since. Fix: a second register, the inverse of clk100_q, gives the enables and the divider's next state, so clk100 drives clock pins and the port alone.

Placement at 40 % utilisation
   Cause: global placement inflated the cells from 25,300 to 34,200 um2 for routability and went on iterating past 2,000 steps. Fix: 30 % core utilisation and a placement density of 0.45. The detailed router still began with about 1,500 violations and took 406 s on 8 cores to clear them, and with two sites of padding in global placement and one in detailed placement it begins with about 1,000 and takes 263 s.

Host ports in the flow's own session
   Cause: the flow times both corners in one session, where clk100 and the forwarded clk100_host take the slow corner's latency up to the divider at the fast corner too. The session reports host outputs 1.77 ns short of hold, and the repair cannot close it, while each corner timed alone meets hold by 0.10 ns or more. Fix: the bench times the routed block once for each corner with the same SDC and the flow's SPEF and judges on those runs. The session's figures are printed beside them.

Vote-sign fault left behind by the retimed votes
   Cause: the vote counts moved ahead of the clk100 registers, and the cdr_vote_sign patch still named the registered comparisons of the old RTL, so in CI on commit c3fa3df it no longer applied and the faults check failed. Fix: the patch is taken against the new votes and swaps ``vote_up`` and ``vote_down``. On a patched copy the logic bench reports 44 failed checks in 19 cases.

Flow on one core under sign-off
   Cause: signoff sets OMP_NUM_THREADS to 1, and nproc follows it, so the flow script gives OpenROAD one thread. Sign-off also starts the no-corner commands after the corner benches, so the flow began 28 minutes into the CI run on commit c3fa3df and took 1266 s there (561 s on eight cores by ``make flow``), most of it in detailed routing. The CI run took 63 minutes, against the 30-minute aim. Not fixed: the flow keeps what nproc gives, as the kit notes ask.

Gain decode on the CDR's one-cycle path
   Cause: with the wake synchroniser and the seed check added on commit 0c621f1, the flow placed the block differently, and its slowest path, from the KP_SHIFT register through the gain decode and the loop filter to the Gray code register, missed setup by 0.024 ns at the slow corner (0.473 ns of slack in the CI run of c3fa3df). Fix: the CDR decodes both gains into registers, so a written gain reaches the loop one cycle later. Every logic case gives the same log as before, and the flow on commit cab1433 meets setup by 0.454 ns at the slow corner.

Lines other than the project's own
----------------------------------

Longer line in the short slot outside the search
   Cause: the characterisation's pulse record (20 ns short, 42 ns long) and the lane's delay search (4 ns short, 16 ns long) were set by the slot's name. A ladder from lucor/channel.py with twice the short line's length (3.83 ns of lossless line, 8.0 dB at 800 MHz) in the short slot puts its best delay at the slicer inputs at 4.27 ns, so the 4 ns search stopped at its limit. Fix: the pulse record doubles from 21 ns, at most three times, until the response is under the floor at its end, and the search runs to the pulse peak at the pads plus 2 UI, rounded up to a whole ns. The lane's stop time and offset_mc follow it. With this line lane_short at tt (extracted la_first, commit 8a993d3) searched to 6 ns, found 4.27 ns and counted 160 bits with no error, an eye of 0.804 UI and 427 mV and margins of 0.420 and 0.382 UI. Its start offset of 2.67 mV misses 1 mV, as the short line's own 1.45 mV does in the CI run on 16747cd.

Long line's echo cut by its pulse record at ss_hot
   Cause: the long line's round trip between the pads and the transmitter returns an echo about 40.8 ns after the bit. At ss_hot it peaks at 0.43 % of the pulse, over the 0.2 % floor, and the 42 ns record ended at a point under the floor inside it, so the record was accepted. In the CI run on 16747cd the model's long channel at ss_hot had 1443 taps, cut at 41.5 ns. Fix: a record is accepted only when the response has stayed under the floor for a round trip before its end, and twice the time from the bit to the pulse's peak (28.3 ns on the long line) stands for the round trip. The echo's peak comes 26.7 ns after the pulse's. The taps still end where the response last leaves the floor. The long line now settles in the 84 ns record at every corner and the short line in the 21 ns one. At ss_hot the long channel has 1772 taps, to 47.9 ns, and its first 1443 are unchanged. The model bench at ss_hot (la_first extracted, commit cbbd322) moves chain_ripple_mv from 16.68 to 16.63 mV and wake_swing_mv from 1.11 to 1.18 mV, and lane_long at ss_hot (same circuits and commit) moves model_eye_width_ui from 0.5588 to 0.5577 UI, so eye_width_error_pct goes from 0.20 to 0.01 %, with the transistors' eye, margins and code unchanged. At tt and ff_cold the model parameters and every model figure are unchanged. There the echo stays under the floor (tt) or falls under it at 40.9 ns (ff_cold), inside the old record.

DFE mode
--------

26 dB ladder off its line's phase
   Cause: with the long line's four sections the 3.214 m ladder's phase strayed 5.8 degrees from the telegrapher S21 at 2 GHz, against 2 allowed, where the line is 50 dB down and the fit, which weights phase by the size of S21, hardly sees it. Fix: seven sections, none longer than the long line's. The ladder then keeps within 0.069 dB and 1.14 degrees from 50 MHz to 2 GHz.

26 dB pulse record ended before the pulse
   Cause: the characterisation's first pulse record is 21 ns, shorter than the 26 dB line's 22 ns flight, so it found no positive peak and stopped instead of doubling. Fix: records that end before the line's flight are skipped within the same 168 ns cap. The short and long lines keep their records.

26 dB pulse too long for the model at ss_hot and ff_cold (open)
   Cause: at those corners the echo off the transmitter stays above the 0.2 % floor (0.54 % of the peak at ss_hot, -0.37 % at ff_cold, 66 to 72 ns after the bit), and keeping it takes 2990 and 2814 taps against the model's 2048. At tt it is 0.03 % and is cut with the tail. Not fixed: the model bench does not characterise the 26 dB line, which needs about 3072 taps and 160 bits in flight in channel_fir.

Logic timing with the DFE logic
   Cause: the DFE registers and adaptation made the die larger, and the flow builds adders as ripple chains at about 0.7 ns a bit, so the CDR's phase adder failed setup at the slow corner by 0.581 ns. Registering the limited phase step and the sums moved the worst path along the CDR (-0.333, -1.407 and -0.058 ns in three more runs). Fix: the CDR's phase, gain and frequency sums on a prefix adder (rtl/lucor_adder.sv), cycle for cycle the same, with NRZ figures unchanged. ``make flow`` on the final logic read 0.306 ns of setup and 0.290 ns of hold slack at the slow corner, 1.650 and 0.038 ns at the fast one, and no route violation. The selection chain is not named in the flow's report, which lists the worst path of each group. A separate STA query on the routed block gave 0.450 ns from the carry register at the slow corner and 3.186 ns around its loop, after synthesis made about 12 levels of the 16 muxes.

Selection fault unseen on the 26 dB line
   Cause: on the 26 dB line at design values h1 is small against h0, so D+ and D- never disagree, and the logic bench passed with the selection inverted. Fix: the case dfe_tap, the 26 dB pulse plus 0.2 of itself one UI later with h1 and the levels preset, whose raw eye is closed. The inverted selection then fails dfe_tap and dfe_flip (11 failed checks).

Adapted h1 two codes under the widest eye (open)
   Cause: on both lines where the widest-eye code is positive, the adapted h1 settles two codes under it (4 against 6 on the 26 dB line, 8 against 10 on dfe_tap), and three under at the moment ``trained`` rises. The case reads h1 after 2048 words. On the 26 dB line the DFE eye width hardly moves from code 4 to 7 (0.602 to 0.603 UI) while its height falls from 50.4 to 42.2 mV, so the widest-eye code is a weak target there. Not fixed: the sign-sign steps balance the error bits at the level's median, which differs from the level that gives the widest eye where the level's spread is skewed.

Level held near the DAC's top without FAIL (open)
   Cause: with the 26 dB pulse scaled by 3, tA sits at 63 and tB at 52 and training completes without FAIL, because tA steps off the top now and then and so is never held there for a whole window. The scale of 5 raises LEVEL_END. Not fixed.

Mode change without acquisition
   Cause: ``trained`` was cleared only by reset, so after a mode change the link re-seeded after its wake without frequency acquisition or the adaptation step, and the levels adapted only in tracking. dfe_mode_change locked 0.15 us after each wake with h1 0 on entering dfe mode. Fix: the register block raises ``retrain`` for one cycle when the long, shunt or dfe output changes, and the sequencer then clears ``trained`` and ``locked`` and trains from cold. dfe_mode_change now counts the acquisitions and adaptations after each change (one and one into dfe, one and none back into long) and checks that adaptation starts from the presets. Without the fix it fails five checks.

Planted faults
--------------

Inverted CTLE select not caught by the model bench
   Cause: with XMLA and XMLB switched by ``long_b`` and XMSS by ``long`` in ctle_stage, each channel gets the other setting in the model bench's block runs. On a patched copy of commit 0eea34c (la_first extracted) the bench stopped at tt on the model's range check of la_first's held nodes in the short channel's wake case, and at ff_cold on the detector attack fit, which ended at the edge of its search. At ss_hot the long channel never trained, so wake_long_ns was not printed. The bench could not have printed a failing wake figure for any slip either, because the logic testbench fails a wake case above 250 ns, the row's own limit, and the bench left out the figure of a failed case. Fix (bench only): a wake case whose only failed check is that time limit now gives its wake_ns, so the row judges it. Not fixed: the slip itself stops the bench, and the compensator fault stays pending.

Second CTLE stage on the short setting, caught at ss_hot only
   Cause: with the select of ``Xctle2`` tied to ``vss`` in rx_front, which the model's block runs do not include, lane_long on a patched copy of commit 0eea34c (la_first extracted) read eye_agreement at 18.0 % at tt, 34.0 % at ss_hot and 4.2 % at ff_cold. The transistor eye widened from 0.758 to 0.923 UI at tt and from 0.558 to 0.846 UI at ss_hot, and narrowed from 0.861 to 0.835 UI at ff_cold. Model eyes with one stage fitted to the geometric mean of the long and short responses agree with these within 0.01 UI. On such model runs the ff_cold eye stays above 0.76 UI with up to 0.2 V of offset at la_first's input, and half the bandwidth of either limiting stage moves it by under 0.01 UI. On the same model runs the row fails at all three corners only when about 85 % of the long setting's boost over the short setting (in dB) is lost, a narrow window that no wiring slip gives. Not listed as a fault.

Saturation flag in the model's offset_below case
   Cause: from cold the loop overshoots a large offset by two to three times and takes up to a microsecond to come back, and the sequencer read ``sat`` at the end of the cold settle wait, 640 ns after ``run``. Under data each held node falls only by the difference of its rise and fall steps, about 0.05 mV a transition in the model, so once the correction passes the offset the detector that held the higher peak releases slowly and the loop integrates on. In the logic bench on the design values (commit c7a9d45, ``sat`` judged on the integrating node) the held correction reached 0.451 V for a settled 0.136 V at 0.8 of the range, and stayed above the flag's 0.188 V until 660 ns after ``run``. At 0.5, 0.7, 0.85 and 0.9 of the range it peaked at 0.172, 0.321, 0.538 and 0.641 V and was back under the flag 0, 420, 840 and 1140 ns after ``run``. The pattern wander at ctl, which the flag also read, added to this, and with the flag on cz alone the case still failed. A die with such an offset works once the loop has settled, so the flag was a false alarm that cost a wake. A clamp of the OTA's swing at 0.22 to 0.3 V shortened the excursion to 470 to 540 ns in the model, not enough on its own, and was not built. Fix: the comparators of offset_comp read the integrating node cz instead of ctlp (the model's flag reads its held state), and from cold the sequencer reads ``sat`` as frequency acquisition ends, at least 5.12 us after the settle wait, instead of at the end of that wait. After a wake the held correction starts near its settled value and ``sat`` is still read after SETTLE. The logic bench reads 0 failures in 22 cases, offset_above still flags, and a DC sweep of offset_comp at tt trips the flag between 0.11 and 0.19 V of held correction on either side. The large-signal overshoot itself is not fixed and is not yet measured on transistors.

Load resistor of la_first a tenth long, not caught
   Cause: XRLP drawn at L=2.02 in place of 20.2 in the schematic and the layout script, on a patched copy of commit eadae65 (model bench, la_first extracted). The model never sees la_first's offset, because characterise.la_first writes la_first_offset as zero, its deck reads its figures as differences about the operating point or as small-signal responses, and the wake cases leave offset_v at zero. A ``sat`` flag would set fail_o and fail the wake case on more than its time limit, so it could not print a failing wake figure either. At tt and ss_hot the bench stopped on the detector attack fit at the edge of its search, and at ff_cold on la_first's range check of the held nodes in the settle harness. No row was judged. Record: doc/attempts/fourth_fault/1-load-resistor.rst.

Outp hold capacitor a quarter size, not caught
   Cause: XCHP drawn 7 um square in place of 14 um in the schematic and the layout script, on a patched copy of commit eadae65 (model bench, la_first extracted). ripple_difference_mv read 0.298 at tt and 0.084 at ss_hot against 0.3, and at ff_cold the attack fit stopped the bench. The wake figures stayed at 116.9 and 126.9 ns. Record: doc/attempts/fourth_fault/2-hold-capacitor-quarter.rst.

Outp hold capacitor with a side of 1.4 um, not run
   Cause: XCHP drawn 1.4 um square on a patched copy of commit eadae65. Extraction found pkp shorted to vss on the substrate's net, so the model bench did not start at tt. Record: doc/attempts/fourth_fault/3-hold-capacitor-tenth-side.rst.

Outp hold capacitor across the held nodes, not caught
   Cause: XCHP's second terminal on pkn in place of vss on a patched copy of commit eadae65 (model bench, la_first extracted). ripple_difference_mv read 0.105 at tt, and the other corners were not run. Record: doc/attempts/fourth_fault/4-hold-capacitor-across.rst.

Outp steering tail one unit of three, not caught
   Cause: XMTDP drawn as one unit in place of three on a patched copy of commit eadae65 (model bench, la_first extracted). At tt the logic testbench stopped in wake_short_pos on la_first's range check of the held nodes, so no figure was printed. The other corners were not run. Record: doc/attempts/fourth_fault/5-steering-tail.rst.

Outn hold capacitor a quarter size, not caught
   Cause: XCHN drawn 7 um square in place of 14 um on a patched copy of commit eadae65 (model bench, la_first extracted). ripple_difference_mv read 0.029 at tt, against 0.298 for the same slip on pkp, and the other corners were not run. Record: doc/attempts/fourth_fault/6-pkn-hold-capacitor-quarter.rst.

Outp hold capacitor with a dropped digit, not counted by the faults check
   Cause: XCHP drawn 4 um square in place of 14 um in the schematic and the layout script, which still pass DRC and LVS, on a patched copy of commit eadae65 (model bench, la_first extracted). ripple_difference_mv read 0.380 at tt against 0.3 (0.048 unpatched), with the wake figures unchanged at 116.9 and 126.9 ns. At ss_hot and ff_cold the detector attack fit stopped the bench at the edge of its search. ``signoff run --only faults`` on a copy that held the model bench and this fault alone answered that spec:model_ripple_agreement fails without the fault too (0.356 mV at ff_cold), so it can catch nothing. The check judges an item over every corner, so neither this row nor offset_settle_model can carry a fault while they miss at any corner. Record: doc/attempts/fourth_fault/7-hold-capacitor-dropped-digit.rst.

Wake figures fixed by the sequencer
   Cause: wake_short and wake_long are the only rows of the model bench met at every corner. On the tt parameters of commit eadae65 the four wake cases read 116.7 to 126.9 ns under changes of 3 to 20 times in the stage poles, the detector attack and idle droop, the OTA gm, the integrating capacitance and the correction range, and a long-setting CTLE zero up to 2.62 times its value. At 2.66 times wake_long_neg reads 2037.1 ns, at 2.70 it ends with no error-free run, and from 2.77 cold training fails on the long channel. The wake time is the sequencer's, and a slip must land in that narrow window at one corner while the other corners still train. Not fixed. Record: doc/attempts/fourth_fault/8-wake-sensitivity.rst.

Setup missed at the slow corner after the retrain path
   Cause: the clean-clone run on commit eab0635 read flow_setup at -0.037 ns (slow Liberty, 5 % derate) on the path from dfe_select's last_o through its 16-mux selection chain into the CDR's vote counts, which met at 0.306 ns before the register block's retrain flop moved the placement. The chain is serial because each bit picks D+ or D- on the bit before it. Fix: each bit's choice is held as a map of the bit before it (its value after a one and after a zero), the maps compose in a prefix of four mux levels, and last_o picks from the composed pair in one more mux. A yosys SAT induction proves the new select equal to the old one at every cycle from reset. make flow on the fix reads 0.282 ns setup and 0.023 ns hold, and the logic bench 36 cases with 0 failures.
