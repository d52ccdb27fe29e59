.subckt offset_comp pkp pkn ctlp ctln run sat ibias vdd vss

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA reference diode
XMBP pb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA into the pfet reference
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet reference, 20 uA per 8 um

* OTA
XMPT ts pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ about 70 uA tail with only 0.25 V of headroom
XMIP da pkp ts ts sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 0.33 mS, 11 MHz crossover on 1 pF, 40 um2 for matching
XMIN ota pkn ts ts sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ matched to XMIP, own well tied to ts for headroom
XMLA da da vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long mirror for output resistance
XMLB ota da vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XMLA

* REFERENCE AND PARK LEVELS
XMPR ctln pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=1 nf=4 ad=3.77 as=3.77 pd=26.6 ps=26.6 $ sized to the OTA's actual half current so ctln sits on its balance level
XMNR ctln ctln vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the OTA load
XMPK park pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13 L=1 nf=4 ad=3.77 as=3.77 pd=26.6 ps=26.6 $ same level as ctln
XMNK park park vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the OTA load
XCR ctln vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF keeps data kickback off the reference

* RUN SWITCHES
XIRN runb run vdd vss offset_comp_inv
XSN ota run ctlp vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps only at the low end of the control range
XSP ota runb ctlp vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 600 Ohm at 1.1 V, counted in the zero
XDN ctlp runb ctlp vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half-size dummy takes back XSN's channel charge
XDP ctlp run ctlp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half-size dummy takes back XSP's channel charge
XSK ota runb park vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the OTA output near centre while held

* LAG-LEAD NETWORK
XRZ ctlp cz sky130_fd_pr__res_generic_po W=1 L=28 $ 1.4 kOhm, with the switch 2 kOhm, zero near 80 MHz on the detectors' effective pole
XCI cz vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 0.98 pF integrating capacitor, also the hold capacitor

* SATURATION FLAG
XMPS vhi pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA into the threshold string
XRTH vhi ctln sky130_fd_pr__res_generic_po W=0.5 L=129 $ 14 kOhm, 0.14 V above ctln is 54 mV of correction, 90 percent of 60 mV
XRTL ctln vlo sky130_fd_pr__res_generic_po W=0.5 L=129 $ matched to XRTH
XMNS vlo ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA out of the threshold string
XCA vhi ctlp satp ibias vdd vss offset_comp_cmp
XCB ctlp vlo satn ibias vdd vss offset_comp_cmp
XNOR satb satp satn vdd vss offset_comp_nor2
XISAT sat satb vdd vss offset_comp_inv

Cw_ctlp ctlp vss 10f $ estimated wire load
Cw_ota ota vss 5f $ estimated wire load
Cw_sat sat vss 5f $ estimated wire load

.subckt offset_comp_inv y a vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic pfet
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic nfet
.ends offset_comp_inv

.subckt offset_comp_nor2 y a b vdd vss
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
XPB y b m vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series stack
XNA y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic nfet
XNB y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic nfet
.ends offset_comp_nor2

.subckt offset_comp_cmp inp inn y ibias vdd vss
XMT t ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA tail
XMA d inp t vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small pair, the flag needs no speed
XMB o inn t vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMA
XMLA d d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMLB o d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMP y o vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage gives full CMOS levels
XMN y ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA pull-down
.ends offset_comp_cmp
.ends offset_comp
