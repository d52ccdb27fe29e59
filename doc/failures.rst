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
   Cause: the detectors keep a pattern-dependent memory of 1 to 2 mV, and PRBS7's 12.6 MHz line sits inside the loop band. The balance is sensitive, since 6 % on the dummy size doubles the ripple. Not fixed: the ripple stays at 0.85 to 2 mV against the 0.5 mV budget, so settling to 1 mV fails at ss_hot.

First stage near full swing on the long channel (open)
   Cause not yet isolated: the lane reads 84 % of full swing at tt and 98 % at ss_hot on the long channel, against the 70 % budget that keeps the loop gain, while the short channel stays at 52 to 60 %. The CTLE's long-setting output and la_first's gain at ss_hot were not measured in the lane separately. Not fixed yet.

Correction swing when data starts (open)
   Cause: with zero differential at the operating point both detectors sit about 130 mV below their level under data, and PRBS7 from its all-ones seed starts with a run of identical bits, so one detector charges long before the other. On the block-level loop bench the correction swings by 36 to 46 mV and needs 37 to 43 ns to return within 1 mV at tt and ff_cold, and 181 ns at ss_hot. Not fixed yet.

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
   Cause: ``.tran 2p`` also caps ngspice's internal step at 2 ps, so 20 ns of the lane took four minutes. Fix: a 10 ps print and maximum step. The edges still get small steps from the truncation-error control.

Behavioural stand-ins slower than transistors
   Cause: conditional expressions in B sources switch in one step, and ngspice cuts its step to the floor at every switching instant. Fix: smooth tanh stand-ins while the lane command was brought up.

Every measure judged by sign-off
   Cause: each ngspice ``meas`` prints a ``name = value`` line, and sign-off judges every printed figure. Fix: the interpolator sweep sends its per-code measures to /dev/null and prints only its figures.

Simulator step failure at a PWL corner
   Cause: with ``.tran 1p`` the step control failed at the end of a data ramp while an edge slicer was evaluating. Fix: the lane benches use a 10 ps print and maximum step.

Lane run-in shorter than planned
   Cause: the run-in was cut to 40 UI to save CPU time, which left the offset loop less time to recover from the start of data before the first counted bit. Fix: back to the planned 60 UI.

Whole-lane runs three times the CPU budget
   Cause: the lane holds about 1,500 MOSFETs (682 in the demux, 288 in each interpolator), and each whole-lane transient costs 30 to 36 CPU minutes a corner. Running it twice (once at code 0 to find the clock) doubled that. Fix: the eye and the interpolator's delay come from two small runs (front end alone, interpolator alone), so the whole lane runs once a corner. The budget is still missed.

Stand-in slicer errors on every other bit
   Cause not isolated: with the behavioural stand-in slicer (a sampling switch driven by a pulse made from a delayed copy of its clock) the lane made 27 errors in 200 bits, all on even bits. Fix: the transistor slicer replaced the stand-in, and the lane then made no errors.

Long channel outside the search window
   Cause: the lane's delay search allowed 3 ns, but the long channel delays by 13.5 ns. Fix: the search and the record length allow 4 ns on the short channel and 16 ns on the long one.
