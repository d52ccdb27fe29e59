Long-setting boost at 14.5 dB
=============================

The CTLE's long-setting boost at 800 MHz was lowered to 14.5 dB. The long setting over-equalises, so the first bit after a transition reaches 333 to 424 mV at la_first's output while later bits stay at 217 to 246 mV, and the detectors follow those peaks. How the boost was lowered is not recorded. ctle_ac then read 16.2, 15.2 and 15.0 dB at tt, ss_hot and ff_cold (the datasheet of commit d9aba5d).

:Commit: not recorded. The attempt first appears in doc/failures.rst ("Correction wander under PRBS7 in the front end") with commit d9aba5d, which also adds amp_settle.
:Bench: amp_settle on the schematic, the whole front end from rx_term under PRBS7 with a 20 mV input-referred step as ``run`` rises.
:Result: 6.5 mV pp of wander and settle_ns of 208 ns, where the record ends about 210 ns after ``run`` rises. The corner and channel of these figures are not recorded.

The wander fell but stayed thirteen times the 0.5 mV of offset_ripple, and 208 ns is settling only at the end of the run, against 60 ns. The boost cannot go lower, because ff_cold would fall under the 14 dB of ctle_boost_long. The short channel does not use the long setting and keeps its own wander. The change was not kept.
