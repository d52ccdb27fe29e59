Outn hold capacitor a quarter size
==================================

XCHN was drawn 7 um square in place of 14 um in circuits/la_first.spice and layout/la_first.tcl, on a patched copy of commit eadae65 with la_first extracted. At tt the model bench read ripple_difference_mv = 0.029 (model 1.019 mV, block 0.990 mV) and wake figures of 116.9 and 126.9 ns, so nothing was caught there. The same slip on the pkp side reads 0.298 mV (attempt 2), so the two detectors of the drawn block do not respond alike. ss_hot and ff_cold were not run.
