.subckt phase_interp ip in qp qn code5 code4 code3 code2 code1 code0 outp outn ibias vdd vss

.subckt phase_interp_dff d clk clkb q qb vdd vss
XM1p m1 d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master input, twice the nfet
XM2p m clk m1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the master while clk is low
XM2n m clkb m2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens the master while clk is low
XM1n m2 d vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master input, minimum logic width
XM3p s1 m vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave input, twice the nfet
XM4p s clkb s1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the slave while clk is high
XM4n s clk s2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ opens the slave while clk is high
XM3n s2 m vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave input, minimum logic width
XM5n qb s vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives up to fifteen decoder inputs
XM5p qb s vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to fifteen decoder inputs
XM6n q qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives up to fifteen decoder inputs
XM6p q qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives up to fifteen decoder inputs
.ends phase_interp_dff

.subckt phase_interp_xor a ab b bb y yb vdd vss
XM1n1 yb a x1_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM1n2 x1_1 bb vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM1n3 yb ab x1_2 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM1n4 x1_2 b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM1p5 vdd a x1_3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM1p6 vdd bb x1_3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM1p7 x1_3 ab yb vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM1p8 x1_3 b yb vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM2n y yb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM2p y yb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
.ends phase_interp_xor

.subckt phase_interp_thermo g3 g3b g2 g2b g1 g1b g0 g0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b t9 t9b t10 t10b t11 t11b t12 t12b t13 t13b t14 t14b t15 t15b vdd vss
* t1
XM1n1 t1b g3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM1n2 t1b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM1n3 t1b g1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM1n4 t1b g0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM1p5 vdd g3 x1_1 vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 in series, widened to keep the edge near an inverter's
XM1p6 x1_1 g2 x1_2 vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 in series, widened to keep the edge near an inverter's
XM1p7 x1_2 g1 x1_3 vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 in series, widened to keep the edge near an inverter's
XM1p8 x1_3 g0 t1b vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 4 in series, widened to keep the edge near an inverter's
XM1in t1 t1b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM1ip t1 t1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t2
XM2n1 t2b g3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM2n2 t2b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM2n3 t2b g1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM2p4 vdd g3 x2_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM2p5 x2_1 g2 x2_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM2p6 x2_2 g1 t2b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM2in t2 t2b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM2ip t2 t2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t3
XM3n1 t3b g3 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM3n2 t3b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM3n3 t3b g1 x3_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM3n4 x3_1 g0b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM3p5 vdd g3 x3_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM3p6 x3_2 g2 x3_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM3p7 x3_3 g1 t3b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM3p8 x3_3 g0b t3b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM3in t3 t3b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM3ip t3 t3b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t4
XM4n1 t4b g3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM4n2 t4b g2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic width
XM4p3 vdd g3 x4_1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM4p4 x4_1 g2 t4b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM4in t4 t4b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM4ip t4 t4b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t5
XM5n1 t5b g3 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM5n2 t5b g2 x5_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM5n3 x5_1 g0 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM5n4 x5_1 g1b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM5p5 vdd g3 x5_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM5p6 x5_2 g2 t5b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM5p7 x5_2 g0 x5_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM5p8 x5_3 g1b t5b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM5in t5 t5b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM5ip t5 t5b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t6
XM6n1 t6b g3 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM6n2 t6b g2 x6_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM6n3 x6_1 g1b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM6p4 vdd g3 x6_2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM6p5 x6_2 g2 t6b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM6p6 x6_2 g1b t6b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM6in t6 t6b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM6ip t6 t6b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t7
XM7n1 t7b g3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM7n2 t7b g2 x7_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM7n3 x7_1 g1b x7_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM7n4 x7_2 g0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM7p5 vdd g3 x7_3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM7p6 x7_3 g2 t7b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM7p7 x7_3 g1b t7b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM7p8 x7_3 g0b t7b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM7in t7 t7b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM7ip t7 t7b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t9
XM9n1 t9b g3 x9_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM9n2 x9_1 g2b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM9n3 x9_1 g1 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM9n4 x9_1 g0 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM9p5 vdd g3 t9b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM9p6 vdd g2b x9_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM9p7 x9_2 g1 x9_3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM9p8 x9_3 g0 t9b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 in series, widened to keep the edge near an inverter's
XM9in t9 t9b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM9ip t9 t9b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t10
XM10n1 t10b g3 x10_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM10n2 x10_1 g2b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM10n3 x10_1 g1 vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM10p4 vdd g3 t10b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM10p5 vdd g2b x10_2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM10p6 x10_2 g1 t10b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM10in t10 t10b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM10ip t10 t10b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t11
XM11n1 t11b g3 x11_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM11n2 x11_1 g2b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM11n3 x11_1 g1 x11_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM11n4 x11_2 g0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM11p5 vdd g3 t11b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM11p6 vdd g2b x11_3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM11p7 x11_3 g1 t11b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM11p8 x11_3 g0b t11b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM11in t11 t11b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM11ip t11 t11b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t12
XM12n1 t12b g3 x12_1 vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM12n2 x12_1 g2b vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 2 in series, widened to keep the edge near an inverter's
XM12p3 vdd g3 t12b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM12p4 vdd g2b t12b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM12in t12 t12b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM12ip t12 t12b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t13
XM13n1 t13b g3 x13_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM13n2 x13_1 g2b x13_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM13n3 x13_2 g1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM13n4 x13_2 g0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM13p5 vdd g3 t13b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM13p6 vdd g2b t13b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM13p7 vdd g1b x13_3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM13p8 x13_3 g0 t13b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 in series, widened to keep the edge near an inverter's
XM13in t13 t13b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM13ip t13 t13b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t14
XM14n1 t14b g3 x14_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM14n2 x14_1 g2b x14_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM14n3 x14_2 g1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 in series, widened to keep the edge near an inverter's
XM14p4 vdd g3 t14b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM14p5 vdd g2b t14b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM14p6 vdd g1b t14b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM14in t14 t14b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM14ip t14 t14b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
* t15
XM15n1 t15b g3 x15_1 vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ 4 in series, widened to keep the edge near an inverter's
XM15n2 x15_1 g2b x15_2 vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ 4 in series, widened to keep the edge near an inverter's
XM15n3 x15_2 g1b x15_3 vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ 4 in series, widened to keep the edge near an inverter's
XM15n4 x15_3 g0b vss vss sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ 4 in series, widened to keep the edge near an inverter's
XM15p5 vdd g3 t15b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM15p6 vdd g2b t15b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM15p7 vdd g1b t15b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM15p8 vdd g0b t15b vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for the weaker pfet
XM15in t15 t15b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one unit switch
XM15ip t15 t15b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one unit switch
.ends phase_interp_thermo

.subckt phase_interp_unit ta tb sel selb vbn vss
XM1 u vbn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 75 uA, 3.75 times the bias diode
XM2 ta selb u vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 70 mV drop at 75 uA
XM3 tb sel u vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 70 mV drop at 75 uA
.ends phase_interp_unit

* BIAS
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the 20 uA reference, L=1 for output resistance in the mirrors
Xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 800 fF keeps switching kickback off the mirror gates

* RETIMING
* code5..code0 carry the Gray code of the phase index n (n xor n>>1). The bits are captured on
* outp rising, so the weights move about a quarter period after the mixing node has crossed and
* well before its next crossing.
Xff5 code5 outp outn g5 g5b vdd vss phase_interp_dff
Xff4 code4 outp outn g4 g4b vdd vss phase_interp_dff
Xff3 code3 outp outn g3 g3b vdd vss phase_interp_dff
Xff2 code2 outp outn g2 g2b vdd vss phase_interp_dff
Xff1 code1 outp outn g1 g1b vdd vss phase_interp_dff
Xff0 code0 outp outn g0 g0b vdd vss phase_interp_dff

* DECODE
* The low four Gray bits decode to a step t that counts up in even quadrants and down in odd
* ones. Unit j (1 to 15) is on the B pair when t >= j and unit 0 when the quadrant is odd, so
* every code step moves exactly one unit. Each decoder gate is one stage in which every Gray bit
* appears in one polarity only, so a one-bit change of the code cannot make it glitch.
Xquad g5 g5b g4 g4b b0 b0b vdd vss phase_interp_xor
Xthermo g3 g3b g2 g2b g1 g1b g0 g0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b b6 b6b b7 b7b b9 b9b b10 b10b b11 b11b b12 b12b b13 b13b b14 b14b b15 b15b vdd vss phase_interp_thermo

* UNIT CELLS
Xunit0 ta tb b0 b0b ibias vss phase_interp_unit
Xunit1 ta tb b1 b1b ibias vss phase_interp_unit
Xunit2 ta tb b2 b2b ibias vss phase_interp_unit
Xunit3 ta tb b3 b3b ibias vss phase_interp_unit
Xunit4 ta tb b4 b4b ibias vss phase_interp_unit
Xunit5 ta tb b5 b5b ibias vss phase_interp_unit
Xunit6 ta tb b6 b6b ibias vss phase_interp_unit
Xunit7 ta tb b7 b7b ibias vss phase_interp_unit
Xunit8 ta tb g3 g3b ibias vss phase_interp_unit
Xunit9 ta tb b9 b9b ibias vss phase_interp_unit
Xunit10 ta tb b10 b10b ibias vss phase_interp_unit
Xunit11 ta tb b11 b11b ibias vss phase_interp_unit
Xunit12 ta tb b12 b12b ibias vss phase_interp_unit
Xunit13 ta tb b13 b13b ibias vss phase_interp_unit
Xunit14 ta tb b14 b14b ibias vss phase_interp_unit
Xunit15 ta tb b15 b15b ibias vss phase_interp_unit
Cw_ta ta vss 15f $ estimated wire load
Cw_tb tb vss 15f $ estimated wire load

* QUADRANT SIGNS
* The A pair is I in quadrants 0 and 3 and inverted I in 1 and 2, which is g4. The B pair is Q in
* quadrants 0 and 1 and inverted Q in 2 and 3, which is g5. Each sign changes only where its pair
* carries no unit.
XMsa ti g4b ta vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 mV drop at 1.2 mA
XMsab tib g4 ta vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 mV drop at 1.2 mA
XMsb tq g5b tb vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 mV drop at 1.2 mA
XMsbb tqb g5 tb vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 80 mV drop at 1.2 mA

* MIXING PAIRS
XMi1 mixn ip ti vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMi2 mixp in ti vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMib1 mixp ip tib vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMib2 mixn in tib vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMq1 mixn qp tq vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMq2 mixp qn tq vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMqb1 mixp qp tqb vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot
XMqb2 mixn qn tqb vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ switched fully by 0.6 V of drive, tail at 0.55 V or more at ss_hot

* MIXING RC
* Two poles near 250 ps turn the switched currents into slow edges that add linearly. Shorter
* poles leave steps in the phase at ff_cold, longer ones tend to the sine-wave error at ss_hot.
Xrlp vdd mixp sky130_fd_pr__res_generic_po W=1 L=8.75 $ 447 Ohm, 0.54 V swing at 1.2 mA
Xrln vdd mixn sky130_fd_pr__res_generic_po W=1 L=8.75 $ 447 Ohm, 0.54 V swing at 1.2 mA
Xcmp mixp vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 500 fF, first pole with the load resistor
Xcmn mixn vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 $ 500 fF, first pole with the load resistor
Cw_mixp mixp vss 10f $ estimated wire load
Cw_mixn mixn vss 10f $ estimated wire load
Xr2p mixp fp sky130_fd_pr__res_generic_po W=0.5 L=20.8 $ 2.26 kOhm, second pole
Xr2n mixn fn sky130_fd_pr__res_generic_po W=0.5 L=20.8 $ 2.26 kOhm, second pole
Xc2p fp vss sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 $ 100 fF, second pole
Xc2n fn vss sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 $ 100 fF, second pole

* BUFFER
* A differential limiter ahead of the inverters, so the crossing that sets the phase is that of
* fp against fn and not of each side against its own average.
XMbt tbuf ibias vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 400 uA, 20 times the bias diode
XMb1 bn fp tbuf vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ steers most of the tail on 0.1 V
XMb2 bp fn tbuf vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ steers most of the tail on 0.1 V
Xrbpl vdd bp sky130_fd_pr__res_generic_po W=0.5 L=13 $ 1.4 kOhm, 0.56 V swing
Xrbnl vdd bn sky130_fd_pr__res_generic_po W=0.5 L=13 $ 1.4 kOhm, 0.56 V swing
* A second limiter makes the edge into the inverters steep whatever the slope at the mixing
* crossing, which moves with the code. With one stage, ss at 1.71 V and -40 C lost a whole step.
XMbt2 tbuf2 ibias vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ same tail as the first limiter
XMb3 bn2 bp tbuf2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same pair as the first limiter
XMb4 bp2 bn tbuf2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same pair as the first limiter
Xrbpl2 vdd bp2 sky130_fd_pr__res_generic_po W=0.5 L=13 $ 1.4 kOhm, 0.56 V swing
Xrbnl2 vdd bn2 sky130_fd_pr__res_generic_po W=0.5 L=13 $ 1.4 kOhm, 0.56 V swing

* CML TO CMOS
* Each side is AC coupled into an inverter biased at the trip point of a replica, which keeps the
* duty cycle at 50 % over the corners.
XMtripn vtrip vtrip vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the first inverter
XMtripp vtrip vtrip vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of the first inverter
Xctrip vtrip vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF keeps the trip reference quiet
Xccp bp2 gp sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 $ 100 fF, large against the inverter input
Xrbp vtrip gp sky130_fd_pr__res_generic_po W=0.5 L=104 $ 11.3 kOhm, high-pass near 140 MHz with the coupling cap
XMapn hp gp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 65 uA at the trip point for 1 mS
XMapp hp gp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 65 uA at the trip point for 1 mS
XMbpn kp hp vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the first, so the trip points match
XMbpp kp hp vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the first, so the trip points match
XMcpn lp kp vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of 1.5
XMcpp lp kp vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ taper of 1.5
XMdpn outp lp vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 40 fF and six flop clocks
XMdpp outp lp vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives 40 fF and six flop clocks
Xccn bn2 gn sky130_fd_pr__cap_mim_m3_1 W=7.1 L=7.1 $ 100 fF, large against the inverter input
Xrbn vtrip gn sky130_fd_pr__res_generic_po W=0.5 L=104 $ 11.3 kOhm, high-pass near 140 MHz with the coupling cap
XMann hn gn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 65 uA at the trip point for 1 mS
XManp hn gn vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 65 uA at the trip point for 1 mS
XMbnn kn hn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the first, so the trip points match
XMbnp kn hn vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the first, so the trip points match
XMcnn ln kn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of 1.5
XMcnp ln kn vdd vdd sky130_fd_pr__pfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ taper of 1.5
XMdnn outn ln vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 40 fF and six flop clocks
XMdnp outn ln vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives 40 fF and six flop clocks

.ends phase_interp
