Outp hold capacitor with a dropped digit
========================================

XCHP was drawn 4 um square in place of 14 um in circuits/la_first.spice and layout/la_first.tcl, so its MIM falls from about 0.4 pF to 35 fF. The patched block passes DRC and LVS in signoff/la_first.toml (43 devices and 11 ports match). The model bench ran on a patched copy of commit eadae65 with la_first extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_difference_mv
     - Other model rows
   * - tt
     - 0.380 (model 1.161, block 0.780)
     - wake 116.9 and 126.9 ns
   * - ss_hot
     - not printed, the detector attack fit ended at the edge of its search
     - none
   * - ff_cold
     - not printed, the same stop on the attack fit
     - none

Unpatched at tt the row reads 0.048 mV (model 0.837, block 0.885), with the same wake figures. At tt the fitted steps of the pkp detector are 6.1 and 2.6 mV against 2.8 and 1.2 mV on pkn, and the common attack falls from 0.56 to 0.32 ns. The single attack that the model gives both detectors cannot follow a detector that charges faster than its partner, so the model's ripple rises by 39 % while the block's falls by 12 %.

The row's figure misses its limit at tt, but the faults check does not count it. It judges the item over every corner, and model_ripple_agreement already fails unpatched at ff_cold. The check was run with ``signoff run --only faults`` (signoff 1.6c) on a copy whose configuration held the model bench, its rows and this fault alone. Its clean run read 0.048, 0.067 and 0.356 mV at tt, ss_hot and ff_cold, the patched run read 0.380 mV at tt and no value at the other two corners, and the check answered that spec:model_ripple_agreement fails without the fault too, so it can catch nothing. The slip was not caught, and no fault entry was added for it.
