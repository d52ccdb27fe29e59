Outp hold capacitor a quarter size
==================================

XCHP was drawn 7 um square in place of 14 um in circuits/la_first.spice and layout/la_first.tcl. The model bench ran on a patched copy of commit eadae65 with la_first extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_difference_mv
     - Other model rows
   * - tt
     - 0.298 (model 1.060, block 0.762)
     - wake 116.9 and 126.9 ns
   * - ss_hot
     - 0.084 (model 1.477, block 1.393)
     - wake 116.9 and 126.9 ns
   * - ff_cold
     - not printed, the detector attack fit ended at the edge of its search
     - none

model_ripple_agreement stayed inside 0.3 mV at tt and ss_hot, so the slip was not caught. The fitted steps of the pkp detector rose from 3.0 and 1.3 mV to 5.1 and 2.2 mV at tt, and the common attack fell from 0.56 to 0.40 ns.
