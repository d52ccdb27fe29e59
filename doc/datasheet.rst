LUCOR receive slice datasheet
=============================

LUCOR receives a 1.6 Gb/s NRZ stream through a short (4 dB at 800 MHz) or a long (16 dB) channel and delivers 8 data and 8 edge bits at 200 MHz. The lane is DC coupled, terminated in 100 Ohm and equalised by two CML CTLE stages. A three-stage limiting amplifier follows, and its first stage carries a peak-detector offset loop with lag-lead compensation. Four StrongARM slicers form a half-rate Alexander sampler, clocked by two current-steering phase interpolators from 800 MHz quadrature clocks. A 1:4 demultiplexer with its own divider hands the bits to the logic.

Pins
----

The pins are those of ``rx_lane``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Description
     - Range
   * - padp, padn
     - signal
     - in
     - line input, 100 Ohm differential termination with a decoupled centre tap
     - common mode 1.0 to 1.4 V
   * - ip, in, qp, qn
     - signal
     - in
     - 800 MHz quadrature clocks, Q lagging I by 90 degrees
     - 1.0 V low, 1.6 V high
   * - code5 .. code0
     - digital
     - in
     - interpolator code as a 6-bit Gray code, one bit changing a step
     - CMOS
   * - long
     - digital
     - in
     - high selects the long-channel CTLE setting
     - CMOS
   * - run
     - digital
     - in
     - high runs the offset loop, low holds its correction
     - CMOS
   * - rstb
     - digital
     - in
     - low resets the demultiplexer's divider
     - CMOS
   * - iref
     - bias
     - in
     - reference current into the bias generator
     - 20 uA
   * - data0 .. data7
     - digital
     - out
     - received bits, data0 the oldest, launched on clk200 falling
     - CMOS
   * - edge0 .. edge7
     - digital
     - out
     - transition samples, edge i between data i and data i+1, launched on clk200 falling
     - CMOS
   * - clk200
     - digital
     - out
     - demultiplexer clock, ckd divided by four
     - CMOS
   * - sat
     - digital
     - out
     - high when the offset correction is within 10 % of its range
     - CMOS
   * - vdd
     - power
     - in
     - supply
     - 1.71 to 1.89 V
   * - vss
     - ground
     - in
     - ground
     - 0 V

Conditions
----------

Unless stated, figures are at the typical corner (tt, 1.8 V, 27 C), with the bench transmitter (800 mVppd into 100 Ohm, 50 Ohm a side, 30 ps edges, 200 fF pads, 1.2 V common mode), the project's RLGC channels and a 10 fF load on every logic output. The slow corner is ss at 1.71 V and 125 C with high poly and MIM values, the fast one ff at 1.89 V and -40 C with low values.

Results
-------

RESULTS_TABLE

Wake timing comes from the real-number model, which is not built yet. The offset loop's settling on transistors (amp_settle) is not built yet either. Both stand in signoff/pending.
