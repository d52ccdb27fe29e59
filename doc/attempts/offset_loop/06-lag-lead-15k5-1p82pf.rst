Lag-lead at 15.5 kOhm with a 1.82 pF ripple capacitor
=====================================================

The network was set to XRZ 15.5 kOhm, XCI 1.11 pF and a 1.82 pF ripple capacitor from ctlp to ground. Whether the OTA was cascoded in this run is not stated in the note.

:Commit: not recorded. The run is the third of four in doc/failures.rst ("Offset loop wander over the ideal-detector bound").
:Bench: loop_ac on the schematic of offset_comp, and amp_settle with la_first extracted and the rest as schematics, with the spread copies at ss_hot as in the previous run.

=================================  =============  ======  =======
Figure                             tt             ss_hot  ff_cold
=================================  =============  ======  =======
loop_ac crossover (MHz)            12.0           8.6     14.5
loop_ac phase margin (deg)         80.8           80.5    80.7
ripple_mv, short channel (mV pp)   not recorded   4.93    8.73
=================================  =============  ======  =======

The slow case at ss_hot (detector slow, zero high) settled in 98 ns, against 60 ns. Under PRBS7 settle_ns read 201.6 to 209.95 ns on every run of the series, and the recorded ripple is 4.93 mV or more against 0.5 mV.
