Lag-lead at 21 kOhm with a 1.9 pF ripple capacitor
==================================================

The compensator became a slower lag-lead network with a ripple capacitor: XRZ 21 kOhm, XCI 0.75 pF and 1.9 pF from ctlp to ground, with the OTA as before (36 dB, no cascode). The old network was 4.0 kOhm and 1.27 pF with no capacitor at ctlp, and crossed over at 23.1, 16.5 and 27.8 MHz.

:Commit: not recorded. The run is the first of four in doc/failures.rst ("Offset loop wander over the ideal-detector bound"), the last of which was kept as commit 21b5d5e.
:Bench: loop_ac on the schematic of offset_comp, and amp_settle with la_first extracted and the rest as schematics.

=================================  ======  ======  =======
Figure                             tt      ss_hot  ff_cold
=================================  ======  ======  =======
loop_ac crossover (MHz)            12.1    8.8     14.8
loop_ac phase margin (deg)         80.5    79.8    80.7
ripple_mv, short channel (mV pp)   7.33    4.78    8.74
=================================  ======  ======  =======

The long channel's ripple is not recorded. settle_ns read 201.6 to 209.95 ns on every run of the series, so the 1 mV band was never met, and the short channel alone carries 4.78 mV or more against the 0.5 mV of offset_ripple. The note gives no separate reason for leaving this network.
