Model compensator with the ripple capacitor
===========================================

offset_settle_model reads the same loop in the real-number model, which takes its detectors and compensator from the transistor block runs at the corner. The model's OTA drove R in series with C alone, so it kept a proportional path that XCRP shorts in the circuit. The model's OTA now drives a node with the fitted shunt to ground (compensator_shunt_c, 1.468 pF at tt) and the branch R + 1/sC.

:Commit: 0322ece, model on parameters measured with la_first extracted and the rest as schematics.
:Bench: the model bench, settle_ns worst over every pole and zero moved 25 % either way.

===================================  ===============  ===============
Figure                               tt               ss_hot
===================================  ===============  ===============
ripple_difference_mv (mV)            0.050            0.072
model / block ripple (mV)            0.834 / 0.883    1.373 / 1.445
settle_ns (ns)                       399.92           399.92
chain_ripple_mv (mV)                 10.69            7.83
===================================  ===============  ===============

ff_cold is not recorded for this commit. The CI run of commit 9ba4dbf reads 400 ns at all three corners. The model now agrees with the block run within 0.1 mV, and its correction carries the chain's pattern wander as the transistors' does, so it never enters the 1 mV band. Before the change (commit 21b5d5e) ripple_difference_mv read 3.34 mV at tt.
