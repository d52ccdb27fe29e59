Steering pair ratioed 8 to 1
============================

With equal steering halves the discharge of each held node falls as the node rises, so every detector offset reaches the sense node about doubled. The steering pair was ratioed 8 to 1 toward the discharging side (XMRP and XMRN from 16/0.5 to 2/0.5 um against XMSP and XMSN at 16/0.5 um), and the followers XMFP and XMFN went from 20/0.15 to 40/0.3 um.

:Commit: 06901f6, backed out by 77b7a4e.
:Bench: offset_mc, twelve mismatch samples at tt with la_first as a schematic, the offset left after the loop referred to the pad. The ripple is amp_settle's at tt.

==========================  ==================  ===============
Figure (tt)                 Before              Attempt
==========================  ==================  ===============
residual_mv, 12 samples     2.41 to 47.10       1.82 to 26.19
amp_settle ripple (mV pp)   16.7                63.6
==========================  ==================  ===============

offset_mc samples the typical corner only. The largest sample fell by nearly half but stayed over five times the 5 mV row, and no size of these detectors reaches the row (record 04). The loop's wander at tt rose almost fourfold, from 16.7 to 63.6 mV. The change was taken back.
