Wake figures against the model parameters
=========================================

wake_short and wake_long are the only rows of the model bench that hold at every corner, so a fault on that bench must move them. Their figures come from the logic testbench, and this record gives how far the measured parameters can move them. The four wake cases were run directly with build/tb/Vlucor_tb on the parameter file that the model bench measured at tt on commit eadae65, with one parameter changed at a time.

.. list-table::
   :header-rows: 1

   * - Change
     - Wake cases
   * - la_first pole, la_stage pole 0.3 or 0.1 times
     - 116.7, 116.9, 126.7 and 126.9 ns
   * - la_first gain 0.51 V/V, full swing a quarter
     - unchanged
   * - detector attack 20 times, idle time constant a tenth, idle level -0.3 V, pkp rise step 3 times
     - unchanged
   * - OTA gm 10 times, integrating capacitance a tenth, correction range a tenth
     - unchanged
   * - long-setting CTLE zero up to 2.62 times
     - unchanged
   * - long-setting CTLE zero 2.66 times
     - wake_long_neg 2037.1 ns, the others unchanged
   * - long-setting CTLE zero 2.70 or 2.74 times
     - wake_long_pos near 2490 ns, wake_long_neg with no error-free run, so wake_long_ns is not printed
   * - long-setting CTLE zero 2.77 or 2.8 times
     - cold training does not end on the long channel
   * - la_stage gain 0.3 times, slicer aperture 20 times
     - the model's range checks stop the testbench

The wake time is set by the sequencer's wait, settle count and seeding and by the channel's delay. It moves only where the eye is about to close, and the window in which a wake case still ends with a printed figure over 250 ns is a few per cent wide in the long-setting zero at one corner. A slip would have to land in that window at one corner while cold training still ends at the other two, so none was tried.
