Detector area bound
===================

The analysis is the split by device in doc/failures.rst ("Residual offset after the loop"), taken with Pelgrom's law. ``make offset-split`` multiplies the DC sensitivity of the settled offset to each device by the kit's mismatch sigma (tt, loop closed, schematic).

===============================  ===========================
Devices                          Sigma at the sense node (mV)
===============================  ===========================
Detector followers               9.9
Their always-on copies           5.5
Steering pairs                   5.1
Detector tails                   2.9
Detectors together               12.7
OTA mirror / OTA inputs          3.0 / 1.4
Each amplifier device            under 0.45
All devices                      13.2
===============================  ===========================

The twelve offset_mc samples read 13.6 mV (long) and 10.2 mV (short) of sigma at the sense node, against a budget of 0.8 mV (the design review, D2, in "Review of the correction's move and the DFE plan"). By Pelgrom's law the followers alone would need about 460 um2 each for 0.8 mV, against 3 um2 drawn (20/0.15 um). Followers that large take la_first's bandwidth from 2.59 to 0.36 GHz.

With no mismatch at all the sense node reads -2.9 mV (long) and -3.1 mV (short) at the pad, because the detectors hold la_first's compressed peaks while the residual is read at the eye centre. This pattern term and the compression term (about 3.4 mV of sigma on the long channel) each exceed the budget even with ideal detectors, which allows 1 mV for the pattern term (D2). offset_residual is therefore out of reach for this detector and sense node. On the extracted block with the long shunt the CI run of commit 9ba4dbf reads 13.8 to 137.2 mV.
