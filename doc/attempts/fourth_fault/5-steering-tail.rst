Outp steering tail one unit of three
====================================

XMTDP was drawn as one unit (W=2, nf=1) in place of three in circuits/la_first.spice and layout/la_first.tcl, on a patched copy of commit eadae65 with la_first extracted. At tt the characterisation ran, with pkp's fitted steps at -5.2 and +6.1 mV against -1.2 and -0.8 mV on pkn, and the logic testbench then stopped in wake_short_pos on la_first's range check of the held nodes (0.611 V and 0.155 V). The bench printed no figure, so the slip was not caught. Other corners were not run.
