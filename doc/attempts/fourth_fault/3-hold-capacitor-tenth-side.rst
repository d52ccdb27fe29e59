Outp hold capacitor with a side of 1.4 um
=========================================

XCHP was drawn 1.4 um square in place of 14 um in circuits/la_first.spice and layout/la_first.tcl, on a patched copy of commit eadae65. The layout script ran, but signoff could not extract la_first because the ports pkp and vss were shorted on the substrate's net, so the model bench did not start at tt. The slip gives no figure and was not caught. Other corners were not run.
