Steering ratio with the OTA mirror at 16/2 um
=============================================

The detectors of record 01 (steering pair ratioed 8 to 1, followers 40/0.3 um) were run with the OTA's pfet mirror in offset_comp (XMLA, XMLB) at 16/2 um in place of 8/1 um. The split by device gives the mirror 3.0 mV of the 13.2 mV sigma at the sense node.

:Commit: not recorded. The detectors are those of commit 06901f6, and the mirror change was never committed.
:Bench: offset_mc, twelve mismatch samples at tt with la_first as a schematic, against 2.41 to 47.10 mV before. amp_settle for the ripple and lane_long for the margin.

==============================  =================
Figure                          Attempt
==============================  =================
residual_mv, 12 samples (tt)    1.68 to 23.81
amp_settle ripple (mV pp)       60.1, corner not recorded
lane_long left margin (tt)      0.228 UI
==============================  =================

The largest sample stayed almost five times over the 5 mV row, the ripple stayed near that of record 01, and lane_long's left margin at tt fell to 0.228 UI. The margin before the change is not recorded. Not kept.
