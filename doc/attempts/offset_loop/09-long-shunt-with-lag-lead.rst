Long-setting shunt with the lag-lead loop
=========================================

The kept loop of records 07 and 08 was merged with the long-setting shunt (commit 058e31a), two 298 Ohm poly halves and a pfet switch across each CTLE stage's outputs in the long setting. The shunt takes la_first on the long channel from 84, 98 and 58 % of its full swing to 24, 36 and 15 % at tt, ss_hot and ff_cold.

:Commit: 20eee17. The CI run of commit 9ba4dbf runs the same circuits.
:Bench: amp_settle in the CI run of 9ba4dbf, la_first extracted, and ``make loop-settle`` on 20eee17 for each channel (doc/datasheet.rst, Offset loop).

=====================================  ===========  ============  ============
Figure                                 tt           ss_hot        ff_cold
=====================================  ===========  ============  ============
settle_ns, worse channel (ns)          209.95       209.95        209.95
ripple_mv, short / long (mV pp)        8.59 / 8.96  6.42 / 4.62   9.64 / 13.83
ripple_bound_mv, short / long (mV pp)  3.39 / 1.20  3.25 / 1.12   3.12 / 1.98
ripple_to_bound                        2.64         1.98          4.43
loop_settle_ns, short / long (ns)      none / none  none / none   none / 75.7
loop_left_mv, short / long (mV)        7.79 / 1.17  10.18 / 2.61  6.44 / 0.53
=====================================  ===========  ============  ============

"none" means the 8-UI average was still over 1 mV from zero when the record ended, 210 ns after ``run`` rose. On the long channel the ideal-detector bound fell to 1.1 to 2.0 mV, but the drawn detectors' own wander did not, and the short channel, at 51 to 62 % of la_first's swing, is not touched by the shunt. The wander stays two to four times the bound, so offset_settle and offset_ripple are missed at every corner.
