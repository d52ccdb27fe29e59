.subckt la_first inp inn outp outn ctlp ctln pkp pkn ibias vdd vss

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA reference diode, near the zero-TC point so mirror gates move little over corners
XMTP sp ibias vss vss sky130_fd_pr__nfet_01v8 W=52 L=0.5 nf=26 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ 26 unit fingers give 0.5 mA, half of the 1 mA tail
XMTN sn ibias vss vss sky130_fd_pr__nfet_01v8 W=52 L=0.5 nf=26 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ other half tail, split so Rs degenerates without a common tail node
XMTC sc ibias vss vss sky130_fd_pr__nfet_01v8 W=26 L=0.5 nf=13 ad=7.54 as=7.54 pd=52.6 ps=52.6 $ 0.24 mA correction tail, sets the +-60 mV input-referred range
XMTD sd ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA detector steering tail, about 150 MHz tracking on 0.9 pF

* LOADS
XRCM vdd top sky130_fd_pr__res_generic_po W=4 L=4 $ 50 Ohm common drop, output common mode 1.4 V typical
XRLP top outp sky130_fd_pr__res_generic_po W=2 L=20.2 $ 500 Ohm, full swing 2 x 1 mA x 500 Ohm = 1.0 V
XRLN top outn sky130_fd_pr__res_generic_po W=2 L=20.2 $ 500 Ohm load, matched to XRLP

* INPUT PAIR
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ about 6 mS at 0.5 mA, gain 4 dB after degeneration
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matched to XM1
XRS sp sn sky130_fd_pr__res_generic_po W=2 L=4.2 $ 104 Ohm source degeneration for 1.58 V/V

* CORRECTION PAIR
XM3 outp ctlp sc vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ctlp above ctln pulls outp down, the polarity the loop needs
XM4 outn ctln sc vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.45 mV input-referred per mV of ctlp-ctln at the centre

* PEAK DETECTORS
XMFP vdd outp pkp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ follower in weak inversion, 10 um2 gate for matching
XMFN vdd outn pkn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matched to XMFP
XMSP pkp outp sd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ steers the tail to the higher output
XMSN pkn outn sd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMSP
XMSD vdd cm sd vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x the steering width, takes the tail near the crossing
XRCP outp cm sky130_fd_pr__res_generic_po W=0.5 L=100 $ 11 kOhm common-mode sense, 4 percent load on the output
XRCN outn cm sky130_fd_pr__res_generic_po W=0.5 L=100 $ matched to XRCP
XCXP outn pkp sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 $ 21 fF cross coupling cancels the follower's gate coupling into the held node
XCXN outp pkn sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 $ matched to XCXP
XCHP pkp vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 $ 0.6 pF hold, with the OTA gates about 0.9 pF
XCHN pkn vss sky130_fd_pr__cap_mim_m3_1 W=17 L=17 $ matched to XCHP

Cw_outp outp vss 15f $ estimated wire load
Cw_outn outn vss 15f $ estimated wire load
Cw_pkp pkp vss 5f $ estimated wire load
Cw_pkn pkn vss 5f $ estimated wire load
.ends la_first
