OTA tail at 20 uA
=================

The OTA's tail current (XMT in offset_comp) was halved from 40 to 20 uA, which lowers the OTA's gm and with it the loop's crossover.

:Commit: not recorded. The attempt first appears in doc/failures.rst ("Correction wander under PRBS7 in the front end") with commit d9aba5d, which also adds amp_settle.
:Bench: amp_settle on the schematic, the whole front end from rx_term under PRBS7 with a 20 mV input-referred step as ``run`` rises.
:Result: 10.3 mV pp of wander on the 8-UI average of the correction, and no settling. The corner and channel of the 10.3 mV are not recorded. Before the change amp_settle read 6.0 to 25.4 mV over the corners and 209.95 ns, the whole run, at every corner.

The wander stayed about twenty times the 0.5 mV of offset_ripple, and the correction never entered the 1 mV band. The wander comes from pattern-dependent peaks at la_first's output, which the OTA's current does not touch. The change was not kept.
