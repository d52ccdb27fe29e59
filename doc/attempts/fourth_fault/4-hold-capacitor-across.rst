Outp hold capacitor across the held nodes
=========================================

XCHP had its second terminal on pkn in place of vss, in circuits/la_first.spice and layout/la_first.tcl, on a patched copy of commit eadae65 with la_first extracted. At tt the model bench read ripple_difference_mv = 0.105 (model 0.786 mV, block 0.892 mV) and wake figures of 116.9 and 126.9 ns, so nothing was caught there. ss_hot and ff_cold were not run, because the row already fails at ff_cold unpatched and the figure at tt was far inside its limit.
