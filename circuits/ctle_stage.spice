.subckt ctle_stage inp inn outp outn long ibias vdd vss

* SETTING INVERTER
* The inverter stands first. Placed after the long shunt, whose switch it drives, it left the
* lane's operating point at tt unsolved by gmin stepping, with every slicer at its balanced point.
XMIP long_b long vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, drives the gates of XMSS and XMSH only
XMIN long_b long vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* BIAS MIRROR
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 20 uA from bias_gen plus the trim from XMPC
XMTA sa ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 $ 25 units, 0.88 mA at tt, Vdsat 0.16 V so the input can sit at 1.0 V
XMTB sb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 $ as XMTA

* INPUT PAIR AND LOADS
XM1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 10.8 mS at 0.88 mA, gm*Rs/2 = 6.3 leaves room for 8 dB of boost a stage
XM2 outp inn sb vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ as XM1
XRLP vdd outp sky130_fd_pr__res_generic_po W=2 L=19.5 $ 484 Ohm, 0.43 V drop at 0.88 mA
XRLN vdd outn sky130_fd_pr__res_generic_po W=2 L=19.5 $ as XRLP
XCO outp outn sky130_fd_pr__cap_mim_m3_1 W=9 L=9 $ 167 fF across, output pole near 750 MHz so that the boost is set by ratios of kit R and C
Cw_outp outp vss 10f $ estimated wire load
Cw_outn outn vss 10f $ estimated wire load

* LONG SHUNT
* The shunt is sized for the 16 dB line: it keeps la_first under 70 % of its full swing there at
* ss_hot, and a heavier shunt would only scale the offset referred to the pad. Lighter lines may take
* la_first to 85 %. The switch sits at the midpoint, which carries no differential signal, so its
* capacitance loads the outputs only in the short setting and only through XRHA and XRHB.
* A pfet is used because the midpoint sits at the 1.3 to 1.45 V output common mode.
XRHA outp nha sky130_fd_pr__res_generic_po W=2 L=44 $ 1.09 kOhm, same width as the loads, so the shunt tracks them over the corners
XMSH nha long_b nhb vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 290 Ohm on at tt, the shunt is then 2.47 kOhm across 0.97 kOhm of loads, -2.6 dB a stage
XRHB nhb outn sky130_fd_pr__res_generic_po W=2 L=44 $ as XRHA

* DEGENERATION
XRS sa sb sky130_fd_pr__res_generic_po W=1 L=23 $ 1.17 kOhm, -3.5 dB a stage before the long shunt
XCS sa sb sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 206 fF, zero just under the output pole, about 0.7 dB a stage in the short setting
XRPA sa npa sky130_fd_pr__res_generic_po W=1 L=120 $ 6.1 kOhm, the pair in series lifts the short setting to -3 dB a stage
XMSS npa long_b npb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.2 kOhm on, small next to 12.3 kOhm
XRPB npb sb sky130_fd_pr__res_generic_po W=1 L=120 $ as XRPA
XCLA sa nla sky130_fd_pr__cap_mim_m3_1 W=10.85 L=10.85 $ 242 fF, long zero near 197 MHz with XCLB and XCS. More lifts la_first's swing at ss_hot, less takes boost_long under 14.4 dB at ff_cold
XMLA nla long sb vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 100 Ohm on at tt and 170 Ohm at ss_hot, its pole with XCLA stays above 2.5 GHz
XCLB sb nlb sky130_fd_pr__cap_mim_m3_1 W=10.85 L=10.85 $ as XCLA
XMLB nlb long sa vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ as XMLA
Cw_sa sa vss 5f $ estimated wire load
Cw_sb sb vss 5f $ estimated wire load

* COMMON-MODE LOOP
* The poly loads move from -18 % to +28 % over the corners, so a fixed tail current cannot hold the
* outputs between 1.2 and 1.5 V. An OTA compares a replica output with 0.75 vdd and adds current to
* the mirror input through XMPC, which sets the tails for a constant drop across the loads.
XRDT vdd vref sky130_fd_pr__res_generic_po W=0.4 L=80 $ 11.2 kOhm, vref = 0.75 vdd with XRDB at 40 uA
XRDB vref vss sky130_fd_pr__res_generic_po W=0.4 L=240 $ 33.6 kOhm
XRR vdd rep sky130_fd_pr__res_generic_po W=1 L=118.4 $ 6.05 kOhm, 12.5 times a load
XMRC rep vref nrc vss sky130_fd_pr__nfet_01v8_lvt W=3.2 L=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 1/12.5 of XM1, keeps XMNR near the tails' drain voltage
XMNR nrc ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 $ 2 units, 1/12.5 of a tail
XMO1 no1 vref not vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA input, L = 0.5 for gain and offset
XMO2 pg rep not vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMO1
XMO3 no1 no1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-threshold load keeps XMO1 saturated with inputs at 1.3 V
XMO4 pg no1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMO3
XMOT not ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 35 uA at tt
XCPG pg vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.81 pF, dominant pole, settles in 10 to 65 ns without overshoot
XMPC ibias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trim of 9 to 30 uA over the corners, long L for output resistance

.ends ctle_stage
