OTA mirror at 16/2 um
=====================

The OTA's pfet mirror in offset_comp (XMLA, XMLB) went from 8/1 to 16/2 um with the detectors unchanged, four times the gate area on the device that carries 3.0 mV of the 13.2 mV sigma at the sense node.

:Commit: not recorded. The mirror change was never committed.
:Bench: offset_mc, twelve mismatch samples at tt with la_first as a schematic, and loop_ac for the phase margin.

==============================  ===============  ===============
Figure                          Before           Attempt
==============================  ===============  ===============
residual_mv, 12 samples (tt)    2.41 to 47.10    3.29 to 45.79
loop phase margin (deg)         91.1             82.3
==============================  ===============  ===============

The corner of the phase margin is not stated. 91.1 deg is loop_ac's tt figure in the CI run of commit abc8c53. The residual hardly moved, because the detectors give 12.7 of the 13.2 mV sigma, and the longer mirror cost phase margin. Not kept.
