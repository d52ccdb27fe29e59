Cascoded OTA for loop gain
==========================

With 36 dB in the OTA the loop's DC gain was 43, 38 and 41 at tt, ss_hot and ff_cold, so 0.45 to 0.65 mV of a 20 mV step stayed at the sense node. The OTA's input pair was cascoded, biased at about 1.18 V from a low-density pfet diode, and its mirror (XMLA, XMLB) and the ctln replica went from 8/1 to 12/1.5 um, for about 47 dB.

:Commit: 21b5d5e, together with the lag-lead network of record 07.
:Bench: loop_ac on the schematic of offset_comp, and amp_settle with la_first extracted.

==========================  =====  ======  =======
Figure                      tt     ss_hot  ff_cold
==========================  =====  ======  =======
Loop DC gain before         43     38      41
Loop DC gain after          142    112     147
==========================  =====  ======  =======

The mirror pole near 100 MHz costs about 4 deg at crossover, and the OTA still swings 0.73 V, so ``sat`` is reached at 90 % of the correction range. The cascode raised the loop gain as intended, but settling under PRBS7 is set by the wander, and settle_ns read 201.6 to 209.95 ns on every run with this OTA. With the lag-lead network and no long shunt (offset_comp of commit 21b5d5e on commit af3f65c) final_error read 4.99 mV on the short channel and 8.96 mV on the long one at tt. The cascode was kept.
