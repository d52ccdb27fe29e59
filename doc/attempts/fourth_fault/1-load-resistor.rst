Load resistor of la_first a tenth long
======================================

XRLP was drawn at L=2.02 in place of 20.2 in circuits/la_first.spice and layout/la_first.tcl, about 50 Ohm on the outp side against 500 Ohm on outn. The model bench ran on a patched copy of commit eadae65 with la_first extracted.

The model cannot see the offset that this makes. characterise.la_first writes la_first_offset as zero, and the la_first deck reads gain, full swing, correction range and slope as differences about the operating point and the pole from a small-signal sweep, so a standing offset drops out of each of them. The wake cases of the logic testbench leave offset_v at zero. The slip reaches the model only through the gain, the swing and the detector fits. A flag would not give a failing wake figure either. The sequencer sets fail_o with any cause, including ``sat`` at the end of SETTLE, and a wake case with fail set fails on more than its time limit, so lucor/model.py prints no wake figure for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Result
   * - tt
     - gain 0.99 V/V and full swing 0.58 V (1.65 and 1.02 unpatched), then the detector attack fit ended at the edge of its search (0.2 ns)
   * - ss_hot
     - gain 0.92 V/V and full swing 0.53 V, then the same stop on the attack fit
   * - ff_cold
     - gain 1.01 V/V and full swing 0.63 V, then the settle harness stopped on la_first's range check of the held nodes (0.416 V and 0.107 V)

In the block run at tt the transistor loop held ctlp - ctln at 456 mV against the offset and left 222 mV at la_first's output (ss_hot 404 mV and 201 mV, ff_cold 504 mV and 244 mV). No row was judged at any corner, so the slip was not caught.
