Ideal-detector bound
====================

The bound is the analysis of W5 in the design review ("Design review of the architecture", section "Review of the drawn block and the wake path"), computed from the amp_settle records of the CI run of commit 94bcc56. Ideal peak detectors, with instant attack and 0.3 mV/ns of droop in their own side's falls, run on la_first's outputs in amp_settle's held run under PRBS7. Their difference closes the slowest first-order loop that settles 20 mV to 1 mV in 60 ns (a 20.0 ns time constant), and the peak-to-peak of the correction's 8-UI average is read, referred to la_first's input. amp_settle prints the same figure from its own held records as ripple_bound_mv.

================================================  ===========  ===========  ===========
Ideal-detector wander (mV pp)                     tt           ss_hot       ff_cold
================================================  ===========  ===========  ===========
W5, CI run of 94bcc56, range over the cases       2.7 to 4.3   1.1 to 3.6   3.3 to 4.0
amp_settle, CI run of f77e10c, worse channel      3.39         2.99         3.90
amp_settle, commit 21b5d5e, short / long          3.38 / 2.83  2.77 / 1.25  3.12 / 3.65
make loop-settle, commit 20eee17, short / long    3.39 / 1.20  3.25 / 1.12  3.12 / 1.98
================================================  ===========  ===========  ===========

W5 gives the 1.1 mV at ss_hot on the long channel, where la_first was compressed. The best first-order shelf ahead of the detectors, chosen case by case, still leaves 2.1 to 3.2 mV on the short channel at every corner, and the earlier text of the lock adds the long channel at ff_cold.

A 1 mV band on the 8-UI average needs under 2 mV pp of wander, and offset_ripple allows 0.5 mV. Ideal detectors on the short channel already pass more than 2 mV at every corner, and the worse channel's bound is 2.77 mV or more in every run above. A slower loop cannot settle in 60 ns, and a faster one passes more of PRBS7's 12.6 MHz line. offset_settle and offset_ripple are therefore out of reach on this sense node for any peak-detector loop of this kind. The bound holds for offset_settle_model too, because the model's detectors carry the transistors' pattern memory (the design review, M2, in "Review of the model and logic section") and the model takes its loop from the transistor block runs at the corner.
