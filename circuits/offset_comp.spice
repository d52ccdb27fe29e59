.subckt offset_comp pkp pkn ctlp ctln run sat ibias vdd vss

* BIAS
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA constant-gm reference, wide for a low Vdsat under the OTA
XMT ts ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA tail, saturated with the detectors at 0.75 V

* OTA
XMIP sa pkp ts vss sky130_fd_pr__nfet_01v8_lvt W=24 L=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ weak inversion, 0.28 mS at 20 uA, 48 um2 for matching
XMIN sb pkn ts vss sky130_fd_pr__nfet_01v8_lvt W=24 L=2 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XMIP
XMCA da vc sa vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ cascode, holds sa near 0.56 V
XMCB ota vc sb vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XMCA
XMLA da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror pole near 100 MHz
XMLB ota da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XMLA, sets rout near 0.8 MOhm, DC gain about 47 dB

* CASCODE BIAS
XMCS vc ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMCD vc vc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ a quarter of XMLA's current density, vc about 1.18 V

* REFERENCE
XMRT nr ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, one half of the OTA tail
XMRC ctln ctln nr vss sky130_fd_pr__nfet_01v8_lvt W=12 L=2 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half an input device, holds XMRT near the tail's drain voltage
XMRL ctln ctln vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ replica of XMLA, so ctln sits on the OTA's balanced output
XCR ctln vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF keeps data kickback off the reference

* RUN SWITCHES
XIRN runb run vdd vss offset_comp_inv
XSN ota run ctlp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its junction is the main leak of the hold
XSP ota runb ctlp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ completes the gate around 1.05 V
XDN ctlp runb ctlp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy takes back XSN's channel charge
XDP ctlp run ctlp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummy takes back XSP's channel charge
XSK ota runb da vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the OTA output on its mirror diode while held, which keeps its current off the ctln reference

* LAG-LEAD NETWORK
* Under data the detectors' tracking pole falls to 10 to 17 MHz, near the loop's crossover.
* XCRP integrates with XCI below the zero and alone above the pole, so the detectors' wander
* sees no flat proportional path.
XRZ ctlp cz sky130_fd_pr__res_generic_po W=1 L=426 $ 21.7 kOhm, zero near 7.7 MHz
XCI cz vss sky130_fd_pr__cap_mim_m3_1 W=21.7 L=21.7 $ 0.96 pF integrating capacitor
XCRP ctlp vss sky130_fd_pr__cap_mim_m3_1 W=20.3 L=20.3 $ 0.84 pF ripple capacitor, with la_first's 0.19 pF of pair gate a pole near 15 MHz with XRZ

* SATURATION FLAG
XMPB pb ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA into the pfet reference
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet reference
XMPS vhi pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the threshold string
XRTH vhi ctln sky130_fd_pr__res_generic_po W=0.5 L=188.6 $ 20.5 kOhm, 0.205 V above ctln at tt, where la_first's correction reaches 90 % of its range
XRTL ctln vlo sky130_fd_pr__res_generic_po W=0.5 L=188.6 $ matched to XRTH
XMNS vlo ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA out of the threshold string
* The comparators read the integrating node, which carries the held correction without the
* pattern wander at ctlp, so a correction inside its range never trips them at the wander's peaks.
XCA vhi cz satp ibias vdd vss offset_comp_cmp
XCB cz vlo satn ibias vdd vss offset_comp_cmp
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
XMT t ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XMA d inp t vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small pair, the flag needs no speed
XMB o inn t vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMA
XMLA d d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMLB o d vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMP y o vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second stage gives full CMOS levels
XMN y ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA pull-down
.ends offset_comp_cmp
.ends offset_comp
