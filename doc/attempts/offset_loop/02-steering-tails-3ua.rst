Detector steering tails at 3 uA
===============================

The steering tails of both peak detectors (XMTDP and XMTDN in la_first) were cut from 60 to 3 uA each.

:Commit: not recorded. The attempt first appears in doc/failures.rst ("Correction wander under PRBS7 in the front end") with commit d9aba5d, which also adds amp_settle.
:Bench: amp_settle on the schematic, the whole front end from rx_term under PRBS7 with a 20 mV input-referred step as ``run`` rises.
:Result: the detectors no longer followed the 20 mV step. No wander or settling figure is recorded, and no corner is named.

Each held node is discharged through its steering pair, so at 3 uA the held nodes no longer came down to the level that the step leaves, and the loop lost its measure of the offset. The change was not kept.
