LUCOR receive slice datasheet
=============================

LUCOR receives a 1.6 Gb/s NRZ stream through a short (4 dB at 800 MHz) or a long (16 dB) channel and delivers 8 data and 8 edge bits at 200 MHz. The lane is DC coupled, terminated in 100 Ohm and equalised by two CML CTLE stages. A three-stage limiting amplifier follows, and its first stage carries a peak-detector offset loop with lag-lead compensation. Four StrongARM slicers form a half-rate Alexander sampler, clocked by two current-steering phase interpolators from 800 MHz quadrature clocks. A 1:4 demultiplexer with its own divider hands the bits to the logic.

Pins
----

The pins are those of ``rx_lane``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Description
     - Range
   * - padp, padn
     - signal
     - in
     - line input, 100 Ohm differential termination with a decoupled centre tap
     - common mode 1.0 to 1.4 V (at 1.0 V the long boost falls just under 14 dB at the fast corner)
   * - ip, in, qp, qn
     - signal
     - in
     - 800 MHz quadrature clocks, Q lagging I by 90 degrees
     - 1.0 V low, 1.6 V high
   * - code5 .. code0
     - digital
     - in
     - interpolator code as a 6-bit Gray code, one bit changing a step
     - CMOS
   * - long
     - digital
     - in
     - high selects the long-channel CTLE setting
     - CMOS
   * - run
     - digital
     - in
     - high runs the offset loop, low holds its correction
     - CMOS
   * - rstb
     - digital
     - in
     - low resets the demultiplexer's divider
     - CMOS
   * - iref
     - bias
     - in
     - reference current into the bias generator
     - 20 uA
   * - data0 .. data7
     - digital
     - out
     - received bits, data0 the oldest, launched on clk200 falling
     - CMOS
   * - edge0 .. edge7
     - digital
     - out
     - transition samples, edge i between data i and data i+1, launched on clk200 falling
     - CMOS
   * - clk200
     - digital
     - out
     - demultiplexer clock, ckd divided by four
     - CMOS
   * - sat
     - digital
     - out
     - high when the held offset correction nears either end of its range, on the negative side well before its end (see Offset loop)
     - CMOS
   * - vdd
     - power
     - in
     - supply
     - 1.71 to 1.89 V
   * - vss
     - ground
     - in
     - ground
     - 0 V

The logic, ``lucor_rx_logic``, sits between the lane and the host. Its lane-side pins meet the lane's pins of the same names (``edge`` carries edge0 .. edge7). Host-side pins are synchronous to the rising edge of ``clk100``, which the logic outputs.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Clock
     - Description
   * - clk200
     - in
     - 
     - demultiplexer clock from the lane
   * - rstb
     - in
     - asynchronous
     - low resets the logic, released through a synchroniser on each clock
   * - data[7:0], edge[7:0]
     - in
     - clk200 rising
     - bits from the demultiplexer, launched on clk200 falling
   * - wake
     - in
     - asynchronous
     - high requests the link, low is idle
   * - sat
     - in
     - asynchronous
     - offset loop at its range, synchronised on clk100
   * - clk100
     - out
     - 
     - clk200 divided by two, the host's word and register clock
   * - reg_addr[5:0], reg_wdata[15:0], reg_write
     - in
     - clk100 rising
     - register access, see the register map
   * - reg_rdata[15:0]
     - out
     - clk100 rising
     - register read data
   * - code[5:0]
     - out
     - clk100 rising
     - interpolator code as a Gray code, retimed inside each interpolator
   * - data_m[7:0], err[7:0]
     - in
     - clk200 rising
     - DFE mode: the D- data slicers' bits and the error slicers' bits, in the order of data[7:0]; tied low by the NRZ lane
   * - long
     - out
     - clk100 rising
     - CTLE long boost, high in the long and dfe modes
   * - shunt, lin
     - out
     - clk100 rising
     - CTLE long shunt (long mode, and dfe mode when DFE_CTRL asks for it) and the limiting stages' linear setting (dfe mode)
   * - h1_sign, h1_code[5:0], t_code[5:0]
     - out
     - clk100 rising
     - threshold DAC codes: h1 as sign and magnitude, applied as +h1 to D+ and -h1 to D-, and the error slicers' level; zero in NRZ modes
   * - run
     - out
     - from ``wake``
     - ``wake`` AND ENABLE AND the RUN_WAIT wait, so it falls with ``wake`` through one gate, and a gap in ``wake`` clears the wait at once
   * - word[15:0], word_valid
     - out
     - clk100 rising
     - received word, the oldest bit in bit 0, and its strobe
   * - locked, trained, fail
     - out
     - clk100 rising
     - checker locked after a wake, cold training done, calibration or time-out failure

Conditions
----------

Unless stated, figures are at the typical corner (tt, 1.8 V, 27 C), with the bench transmitter (800 mVppd into 100 Ohm, 50 Ohm a side, 30 ps edges, 200 fF pads, 1.2 V common mode), the project's RLGC channels and a 10 fF load on every logic output. The slow corner is ss at 1.71 V and 125 C with high poly and MIM values, the fast one ff at 1.89 V and -40 C with low values.

vdd rises from zero over 100 us or longer. A rise of 1 us or less can leave the offset loop at the end of its range at -40 C, with ``sat`` high and, at the fast corner, the eye at the slicer inputs closed, until leakage clears a peak detector (see doc/failures.rst). No bench of the project runs a supply rise with the lane.

Results
-------

All figures come from the CI run of ``make test`` on commit 4b8fc92. Every bench that holds la_first simulates its extracted layout (capacitance only) with the other blocks as schematics, and says "extracted" below. The other transistor figures are from the schematic, and the model's figures from the real-number model on parameters measured at the same corner with la_first extracted. Figures in bold miss their row and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - Source
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - PRBS7 errors, long / short channel (160 bits counted)
     - lane_long, lane_short
     - extracted
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Eye width at the slicer inputs, long / short (UI)
     - lane_long, lane_short
     - extracted
     - 0.45 at ss_hot, long
     - 0.84 / 0.94
     - 0.67 / 0.95
     - 0.88 / 0.94
   * - Eye height at the slicer inputs, long / short (mV)
     - lane_long, lane_short
     - extracted
     - 80 at ss_hot, long
     - 416 / 461
     - 513 / 596
     - 315 / 361
   * - Sampling margin left / right, long channel (UI)
     - lane_long
     - extracted
     - at least 0.15
     - 0.41 / 0.43
     - 0.32 / 0.35
     - 0.47 / 0.41
   * - Sampling margin left / right, short channel (UI)
     - lane_short
     - extracted
     - at least 0.15
     - 0.48 / 0.45
     - 0.46 / 0.48
     - 0.51 / 0.42
   * - Code applied, long / short (trained on the model)
     - lane_long, lane_short
     - model
     - 
     - 59 / 9
     - 59 / 6
     - 63 / 14
   * - CTLE boost at 800 MHz, long / short setting (dB)
     - ctle_ac
     - extracted la_first as load
     - at least 14 / at most 3
     - 16.6 / 0.87
     - 17.1 / 1.31
     - 14.3 / 0.40
   * - Offset correction range at la_first's input (mV)
     - la_dc
     - extracted
     - at least 40
     - 61.6
     - 75.3
     - 53.7
   * - First-stage swing, short / long channel (% of full swing)
     - lane_short, lane_long
     - extracted
     - at most 75 on the short channel, 70 on the long one
     - 58 / 45
     - 61 / 63
     - 52 / 30
   * - Model eye width against the transistors', long / short channel (%)
     - lane_long, lane_short
     - model and extracted
     - at most 20 on the long channel
     - 1.86 / 0.52
     - 1.90 / 0.23
     - 1.11 / 1.21
   * - Offset settling after a 20 mV step, worse channel (ns)
     - amp_settle
     - extracted
     - at most 60
     - **210**
     - **210**
     - **210**
   * - Offset correction ripple, 8-UI average, worse channel (mV)
     - amp_settle
     - extracted
     - at most 0.5
     - **15.0**
     - **13.1**
     - **16.3**
   * - Wander over the ideal-detector bound, worse channels
     - amp_settle
     - extracted
     - at most 1.5
     - **5.09**
     - **4.17**
     - **5.01**
   * - Offset left at the eye centre after a 20 mV step, worse channel (mV)
     - amp_settle
     - extracted
     - at most 1
     - **3.53**
     - **3.05**
     - **5.44**
   * - Offset settling, worst over the pole and zero spread (ns)
     - model
     - model
     - at most 60
     - **400**
     - **400**
     - **400**
   * - Model ripple against the block run (mV)
     - model
     - model and extracted
     - at most 0.3
     - **1.33**
     - **1.88**
     - **1.79**
   * - Residual offset referred to the pad, 12 samples (mV)
     - offset_mc
     - extracted
     - at most 5
     - **3.9 to 68.6**
     - 
     - 
   * - Loop correction error at the first counted bit, long / short (mV)
     - lane_long, lane_short
     - extracted
     - at most 1
     - 0.02 / **3.07**
     - 0.41 / **3.29**
     - 0.93 / **3.04**
   * - Offset loop phase margin (deg)
     - loop_ac
     - extracted
     - at least 45
     - 75.7
     - 77.8
     - 71.0
   * - Interpolator smallest step / INL (deg)
     - pi_sweep
     - schematic
     - at least 0 / at most 15
     - 4.67 / 1.48
     - 4.29 / 3.11
     - 4.20 / 3.87
   * - Demultiplexer setup / hold slack (ps)
     - demux_timing
     - schematic
     - at least 0
     - 183 / 185
     - 164 / 185
     - 197 / 185
   * - Edge bits disagreeing with both data neighbours, long / short
     - lane_long, lane_short
     - extracted
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Interpolator clock runt pulses / divider slips over code steps
     - pi_step
     - schematic
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Demultiplexer output word errors
     - demux_timing
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - Demultiplexer output delay from clk200 falling, loaded (ps)
     - demux_timing
     - schematic
     - inside 200 to 380
     - 271 to 286
     - 358 to 371
     - 210 to 235
   * - Bias core current 2 us after a supply ramp, -40 and 125 C at 1.71 and 1.89 V (uA)
     - bias_dc
     - schematic
     - at least 10
     - 16.5 to 25.0
     - 13.4 to 19.3
     - 20.1 to 32.3
   * - Logic bench failures / cases / unknown outputs after reset
     - logic
     - model (design values)
     - 0 / at least 6 / 0
     - 0 / 36 / 0
     - 
     - 
   * - Wake to first error-free word, short / long (ns)
     - model
     - model
     - at most 250
     - 116.9 / 126.9
     - 116.9 / 126.9
     - 116.9 / 126.9
   * - Cold training to first error-free word, short / long (us)
     - model
     - model
     - at most 20 (stretch)
     - 0.793 / 0.802
     - 0.791 / 0.801
     - 0.793 / 0.802
   * - Lane energy (pJ/bit)
     - lane_long
     - extracted
     - at most 35 (stretch)
     - 16.0
     - 13.3
     - 19.4

The model's eye width is measured at its slicer input on the same bits, window and alignment as the transistors'. The model assumes 2 ps rms of random jitter on the sampling clocks and 1 mV rms of input-referred noise at the slicer inputs. The lane runs count 160 bits and ngspice's devices add no noise in transient, so they show no low error rate.

The slice is not tied to the project's two lines. The characterisation sizes each pulse record and the lane sizes its delay search from the channel deck in the slot. A line of twice the short line's length and loss (3.83 ns of flight, 8.0 dB at 800 MHz) in the short slot carried PRBS7 through the transistor lane at tt with no error in 160 bits. Its eye was 0.804 UI and 427 mV, with margins of 0.420 and 0.382 UI, at a delay of 4.27 ns (lane_short at tt, la_first extracted, on a copy of commit 8a993d3 with that line as the short channel). amp_settle and the wake sweep still assume the project's line delays and refuse other lines.

Offset loop
-----------

The loop cancels the offset of the front end while ``run`` is high. Each output of la_first has a CMOS peak detector, and the OTA in offset_comp (about 0.28 mS, with a cascoded input pair for about 47 dB) compares the two peaks. It drives ctlp through a lag-lead network: 21.7 kOhm (XRZ) in series with 0.96 pF (XCI), and a 0.84 pF ripple capacitor (XCRP) from ctlp to ground. Below the zero near 7.7 MHz both capacitors integrate, and above the network's pole near 15 MHz XCRP integrates alone, so the detectors' wander has no flat path to the correction. With ``run`` low the OTA is parked and both capacitors hold the correction. The crossover was chosen at the slow corner, where the loop must still settle 20 mV to 1 mV in 60 ns with the detectors' pole and the network's zero moved 25 % the wrong way. loop_ac read 16.7, 11.7 and 23.0 MHz with 77.3, 78.3 and 73.4 deg of phase margin at tt, ss_hot and ff_cold (schematic, commit f7b8bcc).

ctlp and ctln drive a pfet pair in la_first that steers a 0.58 mA tail between the sources of the input pair's split tails. A current difference of 2a there moves the stage's whole transfer, limits included, by a times XRS (198 Ohm) along the input axis, so the correction acts as an input voltage ahead of the compression, and balanced peaks at the output stand for a centred input. The main tails carry the injected current on top of the input pair's bias, and the common-mode replica takes its share through a copy of the pair at balance. la_dc reads the shift with the correction at 80 % of its range (see the layout section for the extracted figures). The earlier correction pair added its current at la_first's outputs, after the compression, and left 26 to 51 % of a step on the short channel.

``sat`` compares the correction held on the integrating node cz, which carries none of the pattern wander at ctlp, with a window symmetric about ctln, set by offset_comp's XRTH and XRTL. la_first's input shift against ctlp - ctln is not symmetric, so the flag rises near the end of the range on the positive side and well before it on the negative side. At ss, 1.71 V and -40 C a negative offset inside the specification's ±40 mV can raise ``sat``, and cold training then sets ``fail`` with SAT, although the loop still corrects the offset and the link still locks. The model's flag sits at 90 % of the range on both sides, so the logic bench's offset cases do not show this.

The long setting switches a shunt of two 1.09 kOhm halves across each CTLE stage's outputs, with a pfet switch at the midpoint, which carries no signal. It takes the long setting's DC gain from -7.3 to -12.7 dB at tt without moving the output common mode, and 242 fF long zero capacitors keep the boost at 800 MHz at 14.3 dB or more at the bench's 1.2 V common mode (ctle_ac, 16.6, 17.1 and 14.3 dB at tt, ss_hot and ff_cold). The shunt is sized for the 16 dB line. la_first runs at 45, 63 and 30 % of its full swing on the long channel at tt, ss_hot and ff_cold (CI run of commit 4b8fc92, extracted), against 84, 98 and 58 % before any shunt. A lighter shunt either takes la_first over 70 % at ss_hot or leaves the boost under 14 dB at ff_cold (see doc/failures.rst). The short channel stays at 51 to 62 %. Lighter lines on the long setting may take la_first up to 85 % of its full swing, and lighter lines still use the short setting. The 9 dB and 8 dB lines were run on the earlier 298 Ohm shunt only, where they reached 62 and 67 % at ss_hot.

amp_settle reads the loop on transistors, both channels, under PRBS7 with the loop held and running, where a 20 mV input-referred step reaches la_first's input as ``run`` rises. Its figures are:

- ripple_mv, the peak-to-peak of the 8-UI average of the correction over the last PRBS7 period, input-referred.
- ripple_bound_mv, the same for ideal detectors (instant attack, a fixed droop of 0.3 mV/ns) run on the held run's la_first outputs and closed by a first-order loop that settles 20 mV to 1 mV in exactly 60 ns (20.0 ns), referred to la_first's input through its small-signal gain. ripple_to_bound is the worse channel's wander over the worse channel's bound.
- final_error_mv, the offset that the loop leaves at la_first's output after the step. The running run is read over the 44 bits of its last PRBS7 period that repeat bits of the held run's window before the step, and the held run over the same bits 254 UI earlier, which carry neither the step nor a change of the correction. Each is read at the eye midpoint (mean of the ones and mean of the zeros at the eye centre) and at the crossing level (the level at which ones and zeros are equally wide, by bisection). Each difference is divided by la_first's small-signal gain, which the gain deck reads on a copy of la_first at the front end's levels with the loop closed on the idle line. The worse reading and channel is kept. The running run carries the loop's pattern wander, which the slicers see as offset too.

``make loop-settle`` runs the running case again with no step on the same bits, at every corner. The difference of the two corrections, referred through the detectors' scale and taken from the step, is the offset that the loop leaves apart from the pattern. loop_settle_ns is the time from ``run`` rising until its 8-UI average stays within 1 mV of zero, and loop_left_mv its mean over the last PRBS7 period. The scale divides the held detectors' response to the correction by their response to the step, so ``run`` rises 176 UI after the data reaches la_first, and the held window before it starts only once the detectors have seen a whole PRBS7 period.

.. list-table:: Offset loop on transistors, short / long channel (``make loop-settle`` on commit ae26c36, la_first extracted; la_first's swing from lane_short and lane_long in the CI run of commit 4b8fc92)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Loop's own settling, loop_settle_ns (ns)
     - 29.1 / 31.5
     - 132.1 / 120.5
     - 35.4 / 164.0
   * - Offset left apart from the pattern, loop_left_mv (mV)
     - 0.12 / 0.33
     - 0.63 / 0.58
     - -0.03 / 0.27
   * - Detectors' scale under data (V per V of correction)
     - 0.380 / 0.385
     - 0.407 / 0.421
     - 0.365 / 0.365
   * - Wander, ripple_mv (mV pp)
     - 14.98 / 6.77
     - 13.13 / 5.26
     - 16.28 / 16.11
   * - Ideal-detector bound, ripple_bound_mv (mV pp)
     - 2.94 / 2.16
     - 3.15 / 1.65
     - 2.72 / 3.25
   * - Error left at the eye centre, final_error_mv (mV)
     - 0.96 / 3.53
     - 2.65 / 3.05
     - 0.40 / 5.44
   * - la_first's swing (% of full swing)
     - 58 / 45
     - 61 / 63
     - 52 / 30

The loop now takes the whole step on both channels. loop_left stays within 0.63 mV at every corner, and the detectors' scale under data lies within 8 % of la_dc's slope of 0.39 V/V at tt, as it must when the correction shifts the transfer along the input axis. The same circuits on the earlier window read loop_left of 7.36 mV on the short channel at tt, because the held detectors were still charging 16 UI into the data (the held sense sat at -14.8 mV against -0.7 mV a period later) and the scale read 0.24. The loop's own settling exceeds 60 ns at ss_hot and on the long channel at ff_cold, where it settles to about 1 mV only slowly.

final_error is the figure that still misses. It reads 44 bits of a running correction that wanders 5 to 16 mV pp with the pattern, so the window's place in that wander sets it: 0.40 to 2.65 mV on the short channel and 3.05 to 5.44 mV on the long one. Against the records before the move (5.03, 4.50 and 3.87 mV on the short channel) the compression term is gone, and the wander is the out-of-reach term of offset_ripple. The wander figures here are not comparable with the earlier ones, because the window moved with ``run``. With the same circuits at tt on the schematic, the short channel read 8.67 mV on the earlier window and 13.53 mV on this one. Both windows hold a whole period of a periodic wander, so the detectors' state after the longer held stretch sets the difference.

A lighter line on the long setting was run by hand, outside CI, on a copy of commit ae26c36 whose long line was cut to 1.483 m (11.997 dB at 800 MHz by the telegrapher model, 11.995 dB on the fitted ladder, 10.37 ns of flight to la_first). At ss_hot lane_long read no error in 168 bits, an eye of 0.683 UI and 527 mV with margins of 0.325 and 0.355 UI, and la_first at 79.9 % of its full swing, inside the 85 % that such lines may take. make loop-settle's long channel there read final_error 4.49 mV (crossing level), loop_left 0.35 mV, scale 0.45, ripple 5.46 mV against a bound of 1.26 mV.

``make offset-mc-slow`` runs offset_mc's twelve mismatch samples on the long channel at ss_hot with la_first extracted. On the circuits of commit 2350e28 it read 0.66 to 84.6 mV (41 mV rms). With the 298 Ohm shunt it read 22.0 to 171.5 mV (101 mV rms) on commit 20eee17 and 21.9 to 171.5 mV (101 mV rms) on commit 4265811, which was the figure before the correction's move and the lighter shunt. On commit ae26c36 it reads 0.44 to 95.7 mV (44 mV rms). The offset left at la_first's output is referred to the pad through the front end's DC gain, which the lighter shunt raises by 6.8 dB, and the samples are new draws, because the new devices take their own mismatch.

Eyes and bathtub
----------------

The eyes below are the slicer inputs of the transistor lanes at ss_hot with la_first extracted, drawn from the ``signoff sim`` runs of lane_long and lane_short at ss_hot on commit c2dede6 (``make lanes-ss-hot``, then ``make plots``). They read 0.558 UI and 544 mV on the long channel and 0.964 UI and 600 mV on the short one, the same as the CI run. The typical long-channel eye is in the README.

.. image:: eye_long_ss_hot.png
   :width: 420

.. image:: eye_short_ss_hot.png
   :width: 420

The bathtub comes from the real-number model on its design values (``model/default.params``, seed 1, ``make plots``). At each of the 64 codes the model's sweep harness counts errors over 8192 bits, and a statistical curve is computed from the model's slicer-input eye over 1116 bits. Both assume Gaussian random jitter of 2 ps rms on every sampling clock and 1 mV rms of input-referred noise at the slicers, and every error ratio from them is an estimate. The estimated opening at a ratio of 1e-12 is 0.895 UI on the short channel and 0.879 UI on the long one, against noise-free eyes of 0.936 and 0.921 UI. The counted points fall on the curve within about 20 %, except at the crossing itself, where the errors are not independent. On the parameters measured at tt the long channel's estimate narrows to 0.715 UI.

.. image:: bathtub.png
   :width: 560

Power
-----

Each block's supply runs through its own zero-volt source in ``rx_front`` and ``rx_lane``, and the lane benches print the mean current of each group over the counted window, which must add up to the total. The table is lane_long at tt with la_first extracted, from the CI run on commit 4b8fc92.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - Share
     - Energy (pJ/bit)
   * - phase_interp, two
     - 5.178
     - 36.3 %
     - 5.82
   * - ctle_stage, two
     - 3.928
     - 27.5 %
     - 4.42
   * - la_stage, two
     - 2.248
     - 15.8 %
     - 2.53
   * - la_first with its detectors
     - 1.908
     - 13.4 %
     - 2.15
   * - slicer, four
     - 0.326
     - 2.3 %
     - 0.37
   * - demux
     - 0.324
     - 2.3 %
     - 0.36
   * - bias_gen
     - 0.218
     - 1.5 %
     - 0.24
   * - offset_comp
     - 0.117
     - 0.8 %
     - 0.13
   * - iref, from the bench
     - 0.020
     - 0.1 %
     - 0.02
   * - rx_term
     - none
     - 
     - 
   * - Total
     - 14.27
     - 100 %
     - 16.0

The interpolators and the CTLE stages take nearly two thirds of the power. la_first draws 0.31 mA more than with the output correction pair, because its main tails carry the correction tail's current on top of the input pair's bias. The offset loop itself (offset_comp and la_first's detectors, which are part of la_first's figure) is a small part. At ss_hot the lane draws 12.48 mA on the long channel (13.3 pJ/bit at 1.71 V).

Logic implementation
--------------------

``lucor_rx_logic`` goes through the kit's stock OpenROAD flow on sky130hd by one script, ``flow/run.sh`` (``make flow``), with ``flow/config.mk`` and the constraints in ``flow/lucor_rx_logic.sdc``. Synthesis reads the SystemVerilog through Yosys's slang front end. The flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate in the SDC, and rebuilds timing after the clock tree. The ``flow`` bench then times the routed block once for each corner with the same SDC and the flow's SPEF, because the flow's own two-corner session gives the forwarded clk100 the slow corner's latency at the fast corner too.

The SDC describes the slice as built:

- clk200 (5 ns) comes from the demultiplexer. Data and edge bits change after clk200 falls, and their input delays on that edge span the loaded output delays that demux_timing measures, the minimum at ff_cold (209.9 ps) and the maximum at ss_hot (371.0 ps), rounded outward to 0.20 and 0.38 ns. The demux_window row holds every corner's measured delays inside that window.
- clk100 is generated by the 2:1 stage and leaves as a port. Host inputs and outputs are timed against clk100 at that port, with 4.0 ns of the 10 ns period for the host each way and 0.5 ns of hold.
- ``wake`` reaches ``run`` through one gate, within 2.0 ns, and otherwise only its synchroniser. It also clears the run-wait synchroniser asynchronously, and that clear's release into the wait registers is timed as recovery and removal on clk100. ``sat`` and ``rstb`` also enter through synchronisers.
- code, long and run must settle within 5.75 ns of clk100, which leaves 3.0 ns of routing at ss_hot and a 1.25 ns retiming period in the interpolators.
- data_m and err enter with the data bits' input delays, and shunt, lin, h1_sign, h1_code and t_code must settle within the same 5.75 ns as code, long and run.

Results of the CI run on commit 1e10b65, with the DFE logic in:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Route violations after detailed routing
     - 0
     - 0 (0 antenna nets)
   * - Worst setup slack, slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.306 (slow; 1.650 fast)
   * - Worst hold slack, slow and fast corners, 5 % derate (ns)
     - at least 0
     - 0.038 (fast; 0.290 slow)
   * - Demux output delays inside the input window, nearer edge (ps)
     - at least 0
     - 70.7 / 9.0 / 9.9 at tt / ss_hot / ff_cold (schematic)
   * - Flow wall time under sign-off, one core (s)
     - 
     - 854

The selection chain is not named in the report, which lists the worst path of each group. An STA query on the routed block of the final DFE logic (``make flow`` by hand, before CI) gave 0.450 ns of setup slack at the slow corner from the chain's carry register and 3.186 ns around its loop, after synthesis made about 12 levels of the 16 muxes. The CDR's sums sit on a prefix adder, because the ripple adders that the flow builds failed setup once the DFE logic had enlarged the die (doc/failures.rst).

The flow's own two-corner session reports 0.31 ns of setup slack and host outputs 1.96 ns short of hold. That figure comes from the mixed latency described above and judges nothing. The recovery and removal slack of the run-wait registers, timed from ``wake``'s clear, was 8.31 and 1.04 ns at the slow corner and 9.38 and 0.40 ns at the fast one in ``make flow`` on commit cab1433 (three threads, 676 s). In ``make flow`` on commit d7518f0, before the wake-path repairs (eight cores, 561 s), the routed block held 4207 cells with fill on a die 277 um square.

Layout of la_first
------------------

la_first, the first amplifier stage with its correction pair and both peak detectors, is the drawn block. ``layout/la_first.tcl`` places the kit's own device generators in Magic (nfet_01v8_lvt, nfet_01v8, pfet_01v8_lvt, res_generic_po, cap_mim_m3_1) and wires them with explicit boxes and vias. ``make layout`` runs it in batch and writes ``build/layout/la_first.gds``. The devices stand in fifteen rows, symmetric about the block's vertical axis:

- the loads side by side, with the two halves of the degeneration resistor and the two input common-mode sense resistors beside them;
- the input pair as single-finger units in common centroid inside its own substrate guard ring, seven a side about a dummy on the axis (dummy, B A A B B A A, dummy, B B A A B B A, dummy);
- the pfet correction pair as two-finger units in two rows of common centroid (dummy, A B B A A B B A A B B A, dummy over dummy, B A A B B A A B B A A B, dummy) inside an n-well ring on vdd;
- in the same well, the correction tail in four parts over two rows, its mirror diode between the first two and the replica's injection devices between the other two;
- the main tails and the bias mirrors, mirrored about the axis;
- the two detectors' followers, steering pairs and charge-cancelling devices, each side's devices interleaved and the n side mirroring the p side, then the two hold capacitors mirrored about the axis (the right one flipped) with the common-mode capacitor between them;
- the common-mode amplifier, its pfet loads and the tail source in their well, and the replica and reference resistors.

Each row takes its gates up to metal2 bars above it and its sources and drains down to metal2 bars below it. A net that leaves its row rises on metal3: over the devices for nets that stay above the capacitors, beside the rows otherwise. The correction pair drains into the split tails' source nodes on their own risers. The inputs run only from the sense resistors to the pair, and the held nodes' risers stand apart from the detectors' fast nodes. Every nfet row has a substrate tap strip and each pfet well its own tap. Long resistors are equal segments in series. Their lengths are whole microns or tenths (44.3 um for the replica load, 43.9 um for the upper reference resistor), which extraction keeps exactly, because 49.375 um was rounded to 49 um. The ports are labelled on metal3 in the top cell.

.. image:: la_first_layout.png
   :width: 300

The configuration ``signoff/la_first.toml`` signs the block off alone. Its results from ``signoff run signoff/la_first.toml`` on commit 5380b84, and its correction range from the run on commit d4c51a0, which draws the same block:

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
   * - LVS, Magic extraction against circuits/la_first.spice
     - match
   * - Area
     - 21 371 um2 (72 by 295 um)
   * - Extracted wiring capacitance, all nets
     - 1483 fF
   * - Correction range at the input, extracted, tt / ss_hot / ff_cold
     - 61.6 / 75.3 / 53.7 mV (at least 40)
   * - Missing-contact fault (one via of the correction pair's drain strap left out)
     - caught by LVS

The correction pair adds wiring at the tails' source nodes: sp and sn carry 96 and 97 fF against 28 and 29 fF before, of which 33 fF each is to the pair's common source sk between the interleaved strips.

Extraction is capacitance only. In signoff/lucor.toml la_first has its layout key, so every bench that holds it simulates the extracted block with the other blocks as schematics.

Wake and training
-----------------

The figures below come from the model with the logic, on parameters measured at each corner by the ``model`` bench. A wake follows 1 us of idle line at 100 ppm between the transmitter and the bench clocks, both signs, and counts from ``wake`` rising to the first word of an error-free run lasting to the end of a burst of at least 2 us.

- ``run`` rises RUN_WAIT cycles after the wake synchroniser and falls with ``wake``. On an idle line both detectors fall 159 to 210 mV below their level under data, and PRBS7 starts with a run of identical bits, so a loop running as data starts would let one detector charge alone and swing the correction. The wait lets both charge first. The sequencer reads ``sat`` after SETTLE's 4 cycles (40 ns), counted from ``run``.
- From cold the loop overshoots a large offset two to three times and takes up to a microsecond to come back (0.8 of the range on the design values: 0.451 V of held correction for a settled 0.136 V, back under the flag 660 ns after ``run``). The sequencer therefore reads ``sat`` from cold as frequency acquisition ends, at least 5.12 us after its settle wait, and not at the end of that wait.
- The CDR keeps its code and frequency word through idle and advances the phase at the frequency word, so it is on the eye when data returns on the bit grid that it holds. The transmitter's bit clock must keep running through idle. After a wake the sequencer seeds the checker at once from the held code, so a transmitter that restarts at another phase can fail the wake (a halt with NO_SEED), and the host then trains the link again from reset.
- Wake takes 116.9 ns on the short channel and 126.9 ns on the long one, at every corner and for both signs of the offset. The figures are set by the sequencer's waits, RUN_WAIT among them, not by the channel. The model's detectors relax to their idle level on a quiet line, and after ``run`` rises the correction goes 0.55 to 1.18 mV beyond the span between its held value and zero (wake_swing_mv, input-referred, with the pattern wander taken out by comparing points whole PRBS7 periods apart). Note that the model's offset loop does not settle under PRBS7 (see Results).
- Cold training from reset reaches its first error-free word in 0.79 to 0.80 us on parameters measured at each corner.

The CDR is a second-order bang-bang loop updated once a ``clk100`` cycle from 16 data and 16 edge bits. Its proportional step is 0.25 code and its integral step 1/1024 code an update at the reset values of CDR_GAIN. The phase accumulator keeps 16 fractional bits, the code moves at most one step an update, and the frequency word covers about ±490 ppm. The lane applies the circular mean of the last 64 codes after cold training at 0 ppm.

DFE mode
--------

A third mode carries a 26 dB line with one loop-unrolled DFE tap (Kasturia and Winters, "Techniques for high-speed implementation of nonlinear cancellation", IEEE JSAC, 1991). Each half-rate phase has two speculative data slicers at +h1 (D+) and -h1 (D-) and an error slicer at the level t, and the edge slicers keep a zero threshold. The logic picks between D+ and D- after the demultiplexer, so no decision is fed back inside a UI. In dfe mode the limiting stages switch to their linear setting (``lin``), and the CTLE runs its long boost with the shunt out unless DFE_CTRL switches it in. So far the mode exists on the real-number model's design values and in the logic. The transistor blocks (the linear la_stage, the slicers' threshold pair, th_dac and the eight-input demultiplexer) are not built yet.

The three lines are the project's RLGC ladders, each checked against the telegrapher S21 of its line and against an inverse FFT of that S21 for its pulse:

.. list-table::
   :header-rows: 1

   * - Line
     - Length
     - Loss at 800 MHz, telegrapher / ladder (dB)
     - Sections
     - Mode
   * - short, microstrip
     - 0.3235 m
     - 4.0
     - 4
     - short
   * - long, stripline
     - 1.978 m
     - 16.0
     - 4
     - long, or dfe
   * - dfe, the long stripline lengthened
     - 3.214 m
     - 26.00 / 25.99
     - 7
     - dfe

The 26 dB ladder needs seven sections, because with four its phase strays 5.8 degrees from the line's at 2 GHz. Its flight is 21.98 ns, and its pulse into rx_term and one CTLE stage in the long setting peaks at 75.0 mV, 22.85 ns after the bit (ngspice at tt, 1580 model taps).

Selection and adaptation
~~~~~~~~~~~~~~~~~~~~~~~~

For each ``clk100`` cycle the logic resolves d[i] = d[i-1] ? D+[i] : D-[i] through the 16 bits, bit 0 the earliest, with d[-1] the last bit of the cycle before. In dfe mode the D+, D-, error and edge words are registered on ``clk100`` first, so the chain has a whole cycle, and the CDR loop is one cycle longer. NRZ modes take D+ with the usual latency. The CDR votes and the checker use d.

Ones after a one sit at h0 + h1 and ones after a zero at h0 - h1. Two level codes, tA and tB, take turns at the error slicers' threshold in windows of 64 cycles. Within its window a level steps by one code every 8 cycles, by the sign of the summed error bits of the samples that qualify for it, and the first 8 cycles of a window are skipped, because their error bits were taken at the other level. h1 = (tA - tB) / 2 goes to the speculative slicers as sign and magnitude. Adaptation has converged when each level has reversed direction at least twice in its last four windows, and a level held at either end of its range for 16 of its windows raises FAIL with LEVEL_END. Cold training in dfe mode runs the settle wait, frequency acquisition with h1 at H1_PRESET, adaptation until it has converged, and checker seeding. The codes are kept through idle, and adaptation runs on in tracking after a wake. Since h1 is half the difference of two 6-bit codes, it can't exceed 31 codes (78 mV).

.. image:: dfe_adaptation.png

The trace comes from the logic bench's cold_dfe case on the model's design values (seed 1, +100 ppm, ``make plots``). Both levels hold their presets through acquisition and adapt in about 1.5 us once it ends.

Levels
~~~~~~

The levels are budgeted from the linear stages back. The slicers must see 150 mV pp or more at ss_hot and 250 mV pp or less at the highest-gain corner. The model's design values give la_stage's linear setting a gain of 0.75 (-2.5 dB), a tanh of 0.95 V full swing whose incremental gain falls 10 % at 300 mV pp, and a 4.5 GHz pole. th_dac is one table of 64 levels for both codes, 2.5 mV a code at the slicer inputs, 0 to 157.5 mV. The ss_hot and ff_cold rows below carry the design values to those corners by the ratio of each block's figure there to its tt figure in the model bench's block runs (CI run of commit 4b8fc92). The linear stage, which has no block run yet, borrows la_first's gain ratio and la_stage's swing and pole.

.. list-table:: DFE harness on the model's design values (``python3 -m lucor.dfe``, seed 1, 1200 bits, eye over bits 128 to 1176), h1 at the code that gives the widest DFE eye
   :header-rows: 1

   * - Line, corner
     - Best h1 (codes)
     - DFE eye (UI / mV)
     - Raw eye (UI / mV)
     - Slicer swing (mV pp)
     - la_first (% of full swing)
   * - 26 dB, tt
     - +6
     - 0.603 / 42.2
     - 0.489 / 35.2
     - 199
     - 37
   * - 26 dB, ss_hot
     - -1
     - 0.769 / 90.3
     - 0.769 / 95.3
     - 189
     - 44
   * - 26 dB, ff_cold
     - +7
     - 0.247 / 5.6
     - closed
     - 194
     - 33
   * - 16 dB in dfe mode, tt
     - -1
     - 0.909 / 158.8
     - 0.908 / 154.4
     - 286
     - 57
   * - 16 dB in dfe mode, ss_hot
     - -10
     - 0.869 / 207.9
     - 0.858 / 157.9
     - 311
     - 76
   * - 16 dB in dfe mode, ff_cold
     - +4
     - 0.862 / 107.1
     - 0.824 / 114.1
     - 227
     - 39

.. image:: dfe_eyes.png

The eyes come from the DFE harness on the 26 dB line at tt design values, h1 code 6 (``python3 -m lucor.dfe --channel dfe --h1 6 --t 20 --eye``, seed 1, ``make plots``).

On the 26 dB line the slicers see 189 to 199 mV pp, inside the window, and the raw eye closes at the ff_cold values, so the line needs the tap there. At tt its raw eye is 0.489 UI, which does not miss 0.45 UI. The long setting over-equalises the 16 dB line at tt and ss_hot, where h1 comes out negative. These are design values carried by ratios, so the DFE eye rows wait for the transistor lane.

Logic bench in dfe mode
~~~~~~~~~~~~~~~~~~~~~~~

The logic bench closes the logic around the DFE model on its design values (``make logic``). Each DFE case also runs with a reference selector in the testbench, which resolves d on the model side and feeds it to both data inputs, and both runs gave the same figures.

.. list-table:: Logic bench, dfe mode, design values, seed 1
   :header-rows: 1

   * - Case
     - What it runs
     - Result
   * - cold_dfe
     - cold training on the 26 dB line from reset, then 2048 words
     - trained at 10.38 us, no error; h1 4 codes against the widest-eye code 6 (within two steps); tA 27, tB 19, converged
   * - dfe_negative
     - the 16 dB line in dfe mode
     - trained at 11.66 us, no error in 2048 words, h1 -6
   * - dfe_wake
     - wake after 1 us idle at 100 ppm
     - first error-free word 126.7 ns after ``wake``, h1 kept at 3
   * - dfe_fail
     - the 26 dB pulse scaled by 5, so both levels lie above the DAC's range
     - FAIL with LEVEL_END at 33.3 us, tA = tB = 63
   * - dfe_flip
     - one bit inverted at both D0 slicers for one ckd period
     - one bit error in one word, no retraining, still locked
   * - dfe_mode_change
     - long, then dfe, then long on the 16 dB line, each mode written on an idle line and then woken
     - each change cleared TRAINED and ran frequency acquisition once, and adaptation once from the presets in dfe mode only; locked in TRACK 11.74 us after the wake into dfe and 6.56 us after the wake back into long; h1 -6 at lock and -7 after 2048 words; no threshold code left in the long setting
   * - dfe_tap
     - the 26 dB pulse plus 0.2 of itself one UI later, h1 and levels preset
     - trained at 11.02 us, no error in 2048 words, h1 8 against 10; its raw eye is closed and its DFE eye 0.483 UI

On the 26 dB line at design values D+ and D- never disagree, so the selection is visible only on dfe_tap and dfe_flip, and the planted selection fault (D- after a one) is caught there (11 failed checks). The adapted h1 settles two codes under the widest-eye code on both lines where that code is positive.

Register map
------------

The host reaches the logic's registers on ``clk100``, the clock that ``lucor_rx_logic`` outputs. A register is written when ``reg_write`` is high at a rising edge of ``clk100``. After each rising edge, ``reg_rdata`` holds the register that ``reg_addr`` selected at that edge. Because reset is released through a synchroniser on ``clk100``, writes are taken from the third rising edge of ``clk100`` after ``rstb`` rises. Unused addresses read zero and ignore writes. Bits not listed read zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - CTRL
     - 0 ENABLE, 2:1 MODE
     - 0x0001
     - read/write
     - ENABLE is ANDed with ``wake`` and the RUN_WAIT wait to give ``run``. MODE is 0 short, 1 long, 2 dfe; a write of 3 is taken as long and reads back as 1, so a host that sets only the old LONG bit (bit 1) still gets the long setting. The mode outputs follow a write one cycle later. A write that changes the mode clears TRAINED and LOCKED, and training starts again from cold: the settle wait, frequency acquisition from zero, level adaptation from the presets in dfe mode, and checker seeding. If ``wake`` is high the sequencer goes straight to its settle wait.
   * - 0x01
     - CDR_GAIN
     - 3:0 KP_SHIFT, 7:4 KI_SHIFT
     - 0x006E
     - read/write
     - Proportional step of 2^KP_SHIFT and integral step of 2^KI_SHIFT, in units of 1/65536 code an update. The reset values give 0.25 code and 1/1024 code. The gains are decoded into registers, so a write reaches the loop one cycle later.
   * - 0x02
     - SETTLE
     - 7:0
     - 0x0004
     - read/write
     - Offset loop settle wait after a wake, in ``clk100`` cycles counted from ``run`` rising. After a wake ``sat`` is read at its end.
   * - 0x03
     - STATUS
     - 0 TRAINED, 1 LOCKED, 2 FAIL, 6:4 STATE
     - 0x0000
     - read only
     - Sequencer state: 0 idle, 1 settle, 2 frequency acquisition, 3 checker seeding, 4 tracking, 5 halted after a time-out, 6 level adaptation (dfe mode).
   * - 0x04
     - CAUSE
     - 0 SAT, 1 NO_TRANSITIONS, 2 NO_LOCK, 3 NO_SEED, 4 LEVEL_END, 5 NO_CONVERGE
     - 0x0000
     - read only
     - Why FAIL is set. Cleared when ``wake`` rises again.
   * - 0x05
     - CODE
     - 5:0
     - 0x0000
     - read only
     - Interpolator code in binary. The ``code`` port carries it as a Gray code.
   * - 0x06
     - FREQ
     - 15:0
     - 0x0000
     - read only
     - CDR frequency word, two's complement, in units of 1/65536 code an update. A transmitter 100 ppm fast reads about -3355. The word saturates at ±16384, about ±490 ppm.
   * - 0x07
     - ERRORS
     - 15:0
     - 0x0000
     - read only
     - Bit errors counted by the PRBS7 checker since it was last seeded, saturating.
   * - 0x08
     - RUN_WAIT
     - 3:0 SHORT, 7:4 LONG (long and dfe modes)
     - 0x0054
     - read/write
     - ``clk100`` cycles from the wake synchroniser to ``run`` rising, for the setting that LONG selects. ``run`` rises WAIT+1 to WAIT+2 cycles after ``wake`` (0 acts as 1) and falls with ``wake`` at once. The reset values give at least 74 UI (long) and 77 UI (short) of data at la_first, with ``wake`` rising as the transmitter starts.
   * - 0x09
     - DFE_CTRL
     - 0 SHUNT
     - 0x0000
     - read/write
     - SHUNT switches the CTLE's long shunt in during dfe mode. Changing it in dfe mode retrains from cold, as a mode change does.
   * - 0x0A
     - H1_PRESET
     - 5:0 MAGNITUDE, 6 SIGN
     - 0x0000
     - read/write
     - h1 applied during frequency acquisition in dfe mode, before the levels have adapted.
   * - 0x0B
     - LEVEL_PRESET
     - 5:0 TA, 13:8 TB
     - 0x2020
     - read/write
     - Starting codes of the two level codes (32 is 80 mV at the slicer inputs).
   * - 0x0C
     - LEVELS
     - 5:0 TA, 13:8 TB
     - 0x0000
     - read only
     - Adapted level codes: tA for ones after a one, tB for ones after a zero.
   * - 0x0D
     - H1
     - 5:0 MAGNITUDE, 6 SIGN, 8 CONVERGED
     - 0x0000
     - read only
     - h1 = (tA - tB) / 2 as applied, and whether each level has reversed direction at least twice in its last four windows.

Cold training after reset waits 64 cycles for the offset loop, because the loop starts from zero rather than from its held state. Frequency acquisition then lasts at least 512 cycles and ends on the first window of 64 updates that holds at least 16 votes, with early and late votes differing by at most 8. The checker is seeded from a received word whose seven seed bits are not all zero, because all zeros is the lock-up state of PRBS7. A word that would seed it is refused, and the next one is tried. ``locked`` rises after 8 matching words in a row in cold training, or 1 after a wake, and a word counts only if the CDR saw a transition in it. Each wait ends in a bounded number of cycles:

.. list-table::
   :header-rows: 1

   * - Wait
     - Limit (``clk100`` cycles)
     - Cause bit
   * - no data transition during acquisition or seeding
     - 64
     - NO_TRANSITIONS
   * - frequency acquisition without a balanced window
     - 1536
     - NO_LOCK
   * - checker seeding
     - 64
     - NO_SEED
   * - level adaptation (dfe mode)
     - 4096
     - NO_CONVERGE
   * - a level code held at 0 or 63 for 16 of its windows in a row (dfe mode)
     - 16 windows of 64
     - LEVEL_END

A time-out halts the sequencer until ``wake`` falls. SAT does not halt it, so training can end with FAIL and TRAINED both set.

On a silent or stuck line after a wake, ``locked`` stays low and the sequencer halts on NO_TRANSITIONS or NO_SEED within RUN_WAIT + SETTLE + 69 ``clk100`` cycles of ``wake`` (77 cycles, 770 ns, at the reset values). The logic bench's silent_wake_neg and silent_wake_pos cases (the offset moved by -0.5 and +0.5 times the range while idle, then a wake with no transmitter) halt after 76 cycles and lock on the next wake with data. A gap in ``wake`` of any length clears the run wait at once, so ``run`` rises again RUN_WAIT + 1 to RUN_WAIT + 2 cycles after ``wake`` returns (run_gap case: 51.1 to 59.1 ns over gaps of 12 to 25 ns).
