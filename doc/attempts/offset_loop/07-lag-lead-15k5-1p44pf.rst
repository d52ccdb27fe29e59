Lag-lead at 15.5 kOhm with a 1.44 pF ripple capacitor
=====================================================

The old loop's 0.28 mS into 4.0 kOhm and 1.27 pF crossed over at 23.1, 16.5 and 27.8 MHz, and above 30 MHz its proportional path passed the detectors' wander to the correction at about 0.65 of its size. The kept network is XRZ 15.5 kOhm, XCI 1.34 pF and XCRP 1.44 pF at ctlp, which integrates alone above the network's pole near 15 MHz. The OTA is cascoded (record 08). The crossover was set at ss_hot.

:Commit: 21b5d5e, before the long-setting shunt.
:Bench: loop_ac on the schematic of offset_comp, and amp_settle with la_first extracted and the rest as schematics, both channels.

========================================  ===========  ============  ===========
Figure                                    tt           ss_hot        ff_cold
========================================  ===========  ============  ===========
loop_ac crossover (MHz)                   14.7         10.6          17.7
loop_ac phase margin (deg)                79.7         79.2          80.6
ripple_mv, short / long (mV pp)           8.27 / 8.17  6.07 / 11.42  9.46 / 4.04
ripple_bound_mv, short / long (mV pp)     3.38 / 2.83  2.77 / 1.25   3.12 / 3.65
ripple_to_bound                           2.45         4.12          2.59
ripple_mv before the change (mV pp)       13.8         21.6          12.2
========================================  ===========  ============  ===========

Against a run with no step the short channel's step settles in 30 ns at tt and 43 ns at ss_hot (32 and 48 ns scaled to 20 mV). At ss_hot, with the detector pole and the zero moved 25 % on copies, it settles in 54.5, 52.4, 42.6 and 71.9 ns, and the slow detector with the low zero, the 71.9 ns case, overshoots by 1.06 mV. Under PRBS7 settle_ns still read 201.6 to 209.95 ns. The zero that makes up for the detectors' lag under data also passes their wander, by 1.25 to 1.65 times at PRBS7's 12.6 MHz line, and the loop gain under data spans about 1.8 times from ss_hot to ff_cold, so the wander stays well over the bound. The network was kept.
