.subckt la_first inp inn outp outn ctlp ctln pkp pkn ibias vdd vss

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the correction and detector tails, which follow the constant-gm ibias
XMTC sc ibias vss vss sky130_fd_pr__nfet_01v8 W=28 L=0.5 nf=14 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 14 units, 0.28 mA, about 70 mV of correction range at the input
XMBT nt nt vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units, takes the 30 to 55 uA set by the common-mode loop
XMTP sp nt vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=25 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 25 units of nt, 0.5 mA, half of the 1 mA tail
XMTN sn nt vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.5 nf=25 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ other half, split so XRS degenerates without a common tail node

* LOADS
XRCM vdd top sky130_fd_pr__res_generic_po W=4 L=7.5 $ 95 Ohm common drop, outputs at 0.76 vdd
XRLP top outp sky130_fd_pr__res_generic_po W=2 L=20.2 $ 500 Ohm, full swing 2 x 1 mA x 500 Ohm = 1.0 V
XRLN top outn sky130_fd_pr__res_generic_po W=2 L=20.2 $ matched to XRLP

* INPUT PAIR
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 5 mS at 0.5 mA
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XM1
XRS sp sn sky130_fd_pr__res_generic_po W=2 L=4 $ 100 Ohm degeneration for 4 dB

* CORRECTION PAIR
XM3 outp ctlp sc vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ctlp above ctln pulls outp down, the polarity the loop needs
XM4 outn ctln sc vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.47 mV input-referred per mV of ctlp-ctln at the centre

* COMMON-MODE LOOP
* The main tails are set so that a replica of one load and the common drop at balance takes 0.2 vdd.
* The drop I*R then holds over the poly corners, and with it the full swing and the output common mode.
XRIP inp icm sky130_fd_pr__res_generic_po W=0.5 L=100 $ input common-mode sense, 20 kOhm across the input
XRIN inn icm sky130_fd_pr__res_generic_po W=0.5 L=100 $ matched to XRIP
XRRP vdd rep sky130_fd_pr__res_generic_po W=0.5 L=154 $ 25 loads plus 50 common drops in series, for 1/25 of a half tail
XMRI rep icm rs vss sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ 1/25 of XM1, holds XMRT at the tails' drain voltage
XMRT rs nt vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of nt
XRDT vdd vref sky130_fd_pr__res_generic_po W=0.4 L=100 $ vref = 0.8 vdd at about 30 uA
XRDB vref vss sky130_fd_pr__res_generic_po W=0.4 L=395 $ with XRDT
XMOT ot ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA tail
XMO1 no1 vref ot vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA input, L = 0.5 for gain and offset
XMO2 pg rep ot vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMO1
XMO3 no1 no1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold load keeps XMO1 saturated
XMO4 pg no1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMO3
XCPG pg vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF dominant pole of the common-mode loop
XMPC nt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources the whole nt current, long L for output resistance

* PEAK DETECTORS
* Each held node is discharged by its own pair, which compares an always-on copy of the output (fp)
* with the held node itself. The discharge then stops as the output leaves its peak, together with
* the follower, so the droop at a falling edge is small and hardly depends on the edge rate.
XMBP vdd outp fp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ always-on copy of outp for the steering pair
XMBN vdd outn fn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMBP
XMTBP fp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA, fast enough for fp to lead the held node
XMTBN fn ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMTBP
XMFP vdd outp pkp vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same size as XMBP, so at the peak it carries 60 - 40 = 20 uA
XMFN vdd outn pkn vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMFP
XMSP pkp fp sdp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, L = 0.5 so the drain at vdd on XMRP does not skew the split
XMRP vdd pkp sdp vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMSP
XMSN pkn fn sdn vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMSP
XMRN vdd pkn sdn vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XMSP
XMTDP sdp ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 uA steering tail
XMTDN sdn ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to XMTDP
* The cross-coupled dummies cancel the charge that the falling output couples into the held node through
* XMFP and XMSP. They are FETs held off rather than MIMs, so that the balance follows the FET corners.
XDXP pkp outn pkp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate overlap only, its threshold stays above outn - pkp
XDXN pkn outp pkn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XDXP
XCHP pkp vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF, about 0.7 pF held with the OTA gates
XCHN pkn vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ matched to XCHP

.ends la_first
