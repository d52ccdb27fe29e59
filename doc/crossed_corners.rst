Crossed corners
===============

The locked corners pair slow devices with high passives, low supply and heat (ss_hot), and fast devices with low passives, high supply and cold (ff_cold). A block can still fail where the specification's ranges cross the other way, for example slow devices in the cold, or slow devices with low poly and MIM values. We run each block's shortest bench at these crossings, outside CI, before the locked corners count as closed.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and MIM
     - Reached by a row in signoff/lucor.toml
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
     - ss_hot with ``at`` temp -40
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
     - ff_cold with ``at`` vdd 1.71 and temp 125
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
     - no
   * - ff_rc_high
     - ff
     - 1.89
     - -40
     - high
     - no
   * - sf_hot, fs_hot
     - sf, fs
     - 1.71
     - 125
     - typical
     - no
   * - sf_cold, fs_cold
     - sf, fs
     - 1.89
     - -40
     - typical
     - no

The skewed corners matter where a block depends on nfet against pfet strength: the slicer's latch thresholds, the interpolator's CML-to-CMOS inverters and the demultiplexer's clock inverters. The kit allows resistors and MIM only both low or both high, so the typical values go with the skewed devices.

Running
-------

``make crossed`` runs ``python3 -m lucor.crossed 2``. The command writes ``build/crossed/crossed.toml`` and runs ``signoff sim`` on two cores at the eight crossings. The configuration holds the crossings and the locked corners, the project's ``[library]``, the benches below and every row whose figure they print, with each row's ``corners`` and ``at`` dropped so that it is judged at every crossing. The command prints each row at each crossing, and exits non-zero if any is missed or has no figure.

A pi_sweep run costs 5 to 7 CPU minutes a corner and a demux_timing run 2.5 to 4. Every other run takes under 20 CPU seconds, so the whole target costs about 80 CPU minutes, or some 45 minutes on two cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Blocks
     - Corners
   * - ctle_ac
     - rx_term, ctle_stage, la_first as load
     - crossings
   * - la_dc
     - la_first
     - crossings
   * - loop_ac
     - la_first, offset_comp
     - crossings
   * - pi_sweep
     - phase_interp
     - crossings
   * - demux_timing
     - demux (the slicers are stand-ins)
     - crossings
   * - bias_dc
     - bias_gen, loaded by rx_front and the interpolator bias pins
     - crossings (CI runs it at the locked corners)
   * - term_ac
     - rx_term, loaded by ctle_stage
     - crossings and locked corners

``bias_dc`` and ``term_ac`` are short decks added for this check. ``bias_dc`` ramps the supply from zero over 1 us and reads the constant-gm core current 2 us later (``start_core_ua``), along with the operating-point currents of every output. ``term_ac`` gives the differential resistance at 1 MHz, the pad capacitance and the return loss against 100 Ohm at 800 MHz, and the common-mode leakage over 1.0 to 1.4 V.

Notes on signoff
----------------

- ``signoff sim`` reads a configuration under ``build/`` with no limits file and no include, and checks no lock. It writes to ``build/signoff/NAME.sim.BENCH`` unless ``--out`` is given, so the command passes ``--out build/crossed/run/...``.
- Including ``signoff/lucor.limits.toml`` would bring its corners and every row of the lane, the model and the logic, and an included file can't be narrowed. The command copies the rows it needs instead.
- A row can move supply and temperature with ``at``, but not the device or passive corner. Only ss_cold and ff_hot_low can therefore be rows, and the other crossings live in this note and the make target.
- ``signoff sim`` writes ``values.csv`` only when every run has ended. A run that is stopped leaves its logs and no table.
- ``signoff sim`` writes every run's deck before the first run starts. The elapsed time that ``python3 -m lucor.cpu`` takes from the deck to the end of its log therefore includes the time a run waited for a core, and overstates the cost when there are more runs than cores.

Results
-------

All figures come from the schematic (every block as transistors, no layout extracted). They were made by ``signoff sim build/crossed/crossed.toml BENCH --corner CROSSING`` on the configuration that ``make crossed`` writes, which is the call the target makes, on the circuits of commit d9aba5d. The pi_sweep rows and pi_sweep's delay at code 0 were run again on commit 0338a51, which holds the interpolator's second limiter. ctle_stage, la_first, offset_comp and rx_front have changed since then (the correction at la_first's sources, the long shunt and the slower lag-lead loop), so the ctle_ac, la_dc, loop_ac, bias_dc and term_ac figures below are those of the earlier circuit. The crossings have not been run again as a whole on the present one.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf_hot
     - fs_hot
     - sf_cold
     - fs_cold
   * - ctle_boost_long (at least 14 dB)
     - 17.11
     - 14.29
     - 14.80
     - 17.11
     - 15.32
     - 15.16
     - 16.68
     - 16.49
   * - ctle_boost_short (at most 3 dB)
     - 1.71
     - 0.97
     - 1.36
     - 1.26
     - 1.33
     - 1.57
     - 1.13
     - 1.30
   * - correction_range (at least 40 mV)
     - 69.6
     - 74.4
     - 77.1
     - 64.5
     - 84.3
     - 80.7
     - 61.8
     - 60.9
   * - loop_phase_margin (at least 45 deg)
     - 94.6
     - 85.4
     - 84.7
     - 95.0
     - 89.5
     - 87.6
     - 94.6
     - 91.3
   * - pi_monotonic (at least 0 deg)
     - 3.74
     - 4.32
     - 4.46
     - 4.67
     - 4.41
     - 4.61
     - 4.38
     - 4.69
   * - pi_inl (at most 15 deg)
     - 3.30
     - 2.87
     - 1.67
     - 1.83
     - 1.64
     - 1.50
     - 1.74
     - 1.27
   * - demux_setup (at least 0 ps)
     - 164
     - 197
     - 164
     - 197
     - 183
     - 170
     - 183
     - 183
   * - demux_hold (at least 0 ps)
     - 212
     - 172
     - 185
     - 185
     - 185
     - 159
     - 205
     - 185
   * - demux_words (0 bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias_start (at least 10 uA)
     - 13.4
     - 30.8
     - 31.5
     - 13.2
     - 23.2
     - 24.9
     - 16.2
     - 17.9

On those circuits every row held at every crossing. On the present circuit correction_range fails at ss_cold: la_dc reads 30.6 mV there against 40 mV, the smaller of +30.6 and -60.9 mV (``signoff sim`` of la_dc at ss_cold on the configuration that ``make crossed`` writes, commit 3747084, schematic). The other rows have not been judged at the crossings on the present circuit.

The pi_sweep figures come from the interpolator with its second limiter (see Findings), run again at every crossing. These runs used the PULSE bench clock of the time. The smooth bench clock that replaced it moves pi_sweep at the locked corners by at most 0.09 deg of smallest step and 0.37 deg of INL. The first pass, with one limiter, gave -0.34 deg of smallest step and 9.58 deg of INL at ss_cold and 3.86 to 4.23 deg and 1.94 to 3.17 deg elsewhere. The same rows at the locked corners are in the README, from the CI run.

Figures without a row
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf_hot
     - fs_hot
     - sf_cold
     - fs_cold
   * - la_dc gain (dB)
     - 5.20
     - 2.77
     - 3.03
     - 4.95
     - 3.07
     - 3.60
     - 4.45
     - 5.06
   * - la_dc output common mode (mV)
     - 1279
     - 1288
     - 1304
     - 1412
     - 1316
     - 1259
     - 1504
     - 1400
   * - loop_ac crossover (MHz)
     - 23.4
     - 16.0
     - 15.7
     - 37.1
     - 17.7
     - 14.9
     - 36.2
     - 32.8
   * - pi_sweep delay at code 0 (ps)
     - 687
     - 494
     - 579
     - 540
     - 592
     - 589
     - 535
     - 521
   * - bias_dc fixed outputs (uA)
     - 18.8
     - 19.6
     - 19.4
     - 19.4
     - 19.5
     - 19.5
     - 19.3
     - 19.4
   * - term_ac differential resistance (Ohm)
     - 109.2
     - 95.4
     - 95.9
     - 108.6
     - 109.5
     - 109.5
     - 94.4
     - 94.4
   * - term_ac return loss at 800 MHz (dB)
     - 25.0
     - 28.6
     - 28.3
     - 25.7
     - 24.9
     - 24.8
     - 28.0
     - 27.8
   * - term_ac pad capacitance with the CTLE input (fF)
     - 259
     - 239
     - 268
     - 229
     - 251
     - 259
     - 235
     - 244

At the locked corners (tt, ss_hot, ff_cold) term_ac gives 100.0, 126.7 and 82.2 Ohm, return losses of 30.1, 18.1 and 20.0 dB and 248, 270 and 223 fF. Leakage into the pads stays below 10 nA at every corner. The termination follows the passive corner and the temperature alone, so the locked corners bound it.

Findings
--------

bias_gen latched at ss_cold (fixed)
   The constant-gm core settled at 0.46 uA instead of about 13 uA, with the start-up node at 1.58 V, both at the operating point and after the supply ramp. The kick device ran from g2 to g1, and at ss, 1.71 V and -40 C the pfet diode holds g2 below g1, so the kick shorted the two gates and held the core in a low state. The kick now runs from vdd into the unit diode. The core current after the ramp is 13.4 uA at ss_cold, the start-up node sits at 1.5 to 4 mV at every corner, and the locked corners' operating points are unchanged to five digits (20.25, 18.66 and 20.85 uA at tt, ss_hot and ff_cold). The row bias_start in signoff/lucor.toml holds the start-up at both ends of supply and temperature at each locked corner (13.4 to 32.3 uA over its 12 runs, ``signoff sim signoff/lucor.toml bias_dc``).

Interpolator not monotonic at ss_cold (fixed)
   With one limiter the phase steps shrank to 0.1 to 1.3 deg over the last two codes of every quadrant, and the step from code 63 back to 0 was -0.34 deg. A hand run of the same deck that also timed the crossing of fp against fn showed that the mixing itself is monotonic, with steps of 4.7 to 6.2 deg, while the delay from that crossing to ckd moved by 16 deg (about 56 ps) with the code. Those are the codes where most of the current moves into one pair and the slope at the crossing changes most, so the limiter and the CML-to-CMOS inverters had a delay that depended on the input slope.

   A second differential limiter, equal to the first, now drives the CML-to-CMOS stage. The smallest step at ss_cold is 3.74 deg and the INL 3.30 deg, and every other crossing keeps at least 4.32 deg of step. At the locked corners pi_sweep gives 4.67, 4.20 and 4.26 deg of smallest step at tt, ss_hot and ff_cold (3.95, 3.08 and 4.15 with one limiter).

   .. list-table::
      :header-rows: 1

      * - Attempt (pi_sweep at ss_cold)
        - Smallest step (deg)
        - INL (deg)
      * - one limiter, as first drawn
        - -0.34
        - 9.58
      * - mixing MIMs 15 % larger (both poles)
        - -0.27
        - 9.08
      * - quadrant sign switches 8 um instead of 16 um
        - -0.37
        - 9.18
      * - second limiter ahead of the inverters (kept)
        - 3.74
        - 3.30

   The row cannot stand in signoff/lucor.toml on a cheap bench, since pi_sweep costs 5 to 7 CPU minutes a corner. ``make crossed`` keeps it.

Correction range with the real bias current
   la_dc and loop_ac feed la_first and offset_comp from a 20 uA bench source, and la_dc holds ctln at 1.05 V. bias_gen gave them 13.2 uA at ff_rc_high and 13.4 uA at ss_cold (bias_dc, table above), where cold devices and high poly lower the constant-gm current, and that current sets la_first's correction tail. On the circuits of commit d9aba5d, la_dc run by hand with those currents gave 41.6 and 47.4 mV of correction range against the 40 mV limit, and loop_ac gave 87.3 and 85.3 deg of phase margin at 16.2 and 14.2 MHz of crossover. The present circuit already fails at ss_cold with the bench's 20 uA (see Results). No bench of the project reads the range with bias_gen's current and with ctln where the lane holds it. The locked corners get 18.7 to 20.9 uA, so CI does not see this.

Gain at ff_hot_low
   On the circuits of commit d9aba5d, la_first gave 2.8 dB and each la_stage 2.8 dB at ff_hot_low, against 4.4 to 5.8 dB for la_stage at the locked corners, and ctle_boost_long had its least margin there too (14.29 dB). The lane has not been run at this crossing.

Slicer and la_stage
   Neither has a short bench of its own, and demux_timing drives the demultiplexer from stand-in slicers. A hand run of the slicer (1 mV after 200 mV of the opposite sign, 640 Ohm source, 10 fF load) made no wrong decision and no stuck output at any crossing, and its clock-to-Q was at most 449 ps (ss_cold), inside the 0.6 ns that demux_timing allows. la_stage driving a second la_stage kept its output common mode between 1.25 and 1.46 V.
