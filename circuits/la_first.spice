.subckt la_first inp inn outp outn ctlp ctln pkp pkn ibias vdd vss

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the correction and detector tails, which follow the constant-gm ibias
XMBT nt nt vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units, takes the 40 to 60 uA set by the common-mode loop
XMTP sp nt vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 32 units of nt, 0.82 mA, of which the correction pair brings 0.32 mA at balance
XMTN sn nt vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=32 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ other half, split so XRS degenerates without a common tail node

* LOADS
XRCM vdd top sky130_fd_pr__res_generic_po W=4 L=16.4 $ 200 Ohm common drop, outputs at 0.75 vdd with XRLP
XRLP top outp sky130_fd_pr__res_generic_po W=2 L=20.2 $ 500 Ohm, full swing 2 x 1 mA x 500 Ohm = 1.0 V, 1 mA being both tails less the correction tail
XRLN top outn sky130_fd_pr__res_generic_po W=2 L=20.2 $ matched to XRLP

* INPUT PAIR
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt W=28 L=0.15 nf=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ about 6.5 mS at 0.5 mA, gm/Id 13 for 4 dB against the 198 Ohm of XRS
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt W=28 L=0.15 nf=7 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matched to XM1
XRS sp sn sky130_fd_pr__res_generic_po W=2 L=8 $ 198 Ohm with its heads, 4 dB with XM1 and +-0.32 mA x 198 Ohm of correction

* CORRECTION PAIR
* The pair steers its tail between the two source nodes, so the input pair's whole transfer,
* limits included, moves along the input axis by the half difference times XRS.
XMKS kd ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA of ibias into the pfet mirror
XMKD kd kd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 units at 10 uA, weak inversion for a low Vdsat on the tail
XMKT sk kd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=512 L=0.5 nf=128 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 $ 64 units, 0.58 mA, saturated with 0.2 V between vdd and the pair's sources
XMKP sp ctln sk vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ about 3.5 mS at balance, 0.39 V of input shift per V of ctlp-ctln
XMKN sn ctlp sk vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=0.35 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ ctlp above ctln starves XM2's source and pulls outp down, the polarity the loop needs

* COMMON-MODE LOOP
* The main tails are set so that a replica of one load and the common drop at balance takes 0.25 vdd.
* The drop I*R then holds over the poly corners, and with it the full swing and the output common mode.
* The replica takes its share of the correction tail through a copy of the pair at balance, so the
* load current it holds is the tail less the injection, whatever the pfet corner.
XRIP inp icm sky130_fd_pr__res_generic_po W=0.5 L=100 $ input common-mode sense, 20 kOhm across the input
XRIN inn icm sky130_fd_pr__res_generic_po W=0.5 L=100 $ matched to XRIP
XRRP vdd rep sky130_fd_pr__res_generic_po W=0.5 L=265.8 $ 32 loads plus 64 common drops in series, for 1/32 of a load current
XMRI rep icm rs vss sky130_fd_pr__nfet_01v8_lvt W=0.875 L=0.15 ad=0.254 as=0.254 pd=2.33 ps=2.33 $ 1/32 of XM1, holds XMRT at the tails' drain voltage
XMRT rs nt vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit of nt
XMRK rk kd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of XMKT, 1/64 of the correction tail
XMRC rs ctln rk vdd sky130_fd_pr__pfet_01v8_lvt W=7.5 L=0.35 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ both halves of the pair at balance over 64, holds XMRK at XMKT's drain voltage
XRDT vdd vref sky130_fd_pr__res_generic_po W=0.4 L=131.7 $ vref = 0.75 vdd at about 25 uA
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
