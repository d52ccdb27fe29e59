Cascoded OTA with 19.8 kOhm and 1.58 pF
=======================================

The OTA's input pair was cascoded for more DC gain, and the network was set to XRZ 19.8 kOhm, XCI 0.96 pF and a 1.58 pF ripple capacitor from ctlp to ground.

:Commit: not recorded. The run is the second of four in doc/failures.rst ("Offset loop wander over the ideal-detector bound").
:Bench: loop_ac on the schematic of offset_comp, and amp_settle with la_first extracted and the rest as schematics. At ss_hot the detector hold capacitors and XRZ were scaled by 25 % on copies to move the detector pole and the zero.

===============================  ===========  ============  ===================
Figure                           tt           ss_hot        ff_cold
===============================  ===========  ============  ===================
loop_ac crossover (MHz)          14.3         10.3          17.4
loop_ac phase margin (deg)       75.9         75.6          76.3
ripple_mv, short / long (mV pp)  8.45 / 7.91  5.95 / 11.13  9.77 / not recorded
===============================  ===========  ============  ===================

With the detector slow and the zero high at ss_hot the step overshot by 1.68 mV and settled in 92 ns, against 60 ns. Under PRBS7 settle_ns read 201.6 to 209.95 ns on every run of the series, and the ripple stayed at 5.95 mV or more against 0.5 mV.
