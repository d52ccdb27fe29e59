.subckt demux d0 d1 e0 e1 ckd ckd_b cke cke_b rstb data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk200 vdd vss

* CELLS
.subckt demux_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, drives one flop input
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet to balance rise and fall
.ends demux_inv

.subckt demux_inv2 a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a 10 fF output pin or up to eight flop clock pins
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet to balance rise and fall
.ends demux_inv2

.subckt demux_inv4 a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ up to twenty flop clock pins (ph_a, ph_a_n, ckd_p)
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet to balance rise and fall
.ends demux_inv4

.subckt demux_nand a b y vdd vss
XMna y a mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack, same pull-down as demux_inv
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the series stack
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as demux_inv pull-up
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as demux_inv pull-up
.ends demux_nand

.subckt demux_tg a b en enb vdd vss
XMn a en b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charges one inverter gate
XMp a enb b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the clock load low
.ends demux_tg

* transparent while en is high, output inverted
.subckt demux_latch d q en enb vdd vss
Xin d x en enb vdd vss demux_tg
Xfwd x q vdd vss demux_inv
Xkeep q f vdd vss demux_inv
Xhold f x enb en vdd vss demux_tg
.ends demux_latch

* rising-edge master-slave flop, qb is the slave storage node
.subckt demux_dff d q qb ck ckb vdd vss
Xmin d xm ckb ck vdd vss demux_tg
Xmfwd xm ym vdd vss demux_inv
Xmkeep ym fm vdd vss demux_inv
Xmhold fm xm ck ckb vdd vss demux_tg
Xsin ym qb ck ckb vdd vss demux_tg
Xsfwd qb q vdd vss demux_inv
Xskeep q fs vdd vss demux_inv
Xshold fs qb ckb ck vdd vss demux_tg
.ends demux_dff

* as demux_dff, cleared while rstb is low whatever the clock
.subckt demux_dffr d q qb ck ckb rstb vdd vss
Xmin d xm ckb ck vdd vss demux_tg
Xmfwd xm rstb ym vdd vss demux_nand
Xmkeep ym fm vdd vss demux_inv
Xmhold fm xm ck ckb vdd vss demux_tg
Xsin ym qb ck ckb vdd vss demux_tg
Xsfwd qb q vdd vss demux_inv
Xskeep q rstb fs vdd vss demux_nand
Xshold fs qb ckb ck vdd vss demux_tg
.ends demux_dffr

* CLOCK BUFFERS
Xckd1 ckd ckd_n vdd vss demux_inv2
Xckd2 ckd_n ckd_p vdd vss demux_inv4
Xckb1 ckd_b ckb_n vdd vss demux_inv2
Xckb2 ckb_n ckb_p vdd vss demux_inv2

* The edge clocks drive nothing here. They get the same buffers as ckd so that both
* interpolators see the same load.
Xcke1 cke cke_n vdd vss demux_inv2
Xcke2 cke_n cke_p vdd vss demux_inv2
Xcbe1 cke_b cbe_n vdd vss demux_inv2
Xcbe2 cbe_n cbe_p vdd vss demux_inv2

* INPUT BUFFERS
Xind0 d0 d0_n vdd vss demux_inv
Xine0 e0 e0_n vdd vss demux_inv
Xind1 d1 d1_n vdd vss demux_inv
Xine1 e1 e1_n vdd vss demux_inv

* RETIMING
* Hold here rests on the slicers' clock-to-Q (0.2 ns at least) exceeding the two inverters
* of clock insertion.
Xrd0 d0_n rd0_n rd0 ckd_p ckd_n vdd vss demux_dff
Xre0 e0_n re0_n re0 ckd_p ckd_n vdd vss demux_dff
Xrd1 d1_n rd1_n rd1 ckb_p ckb_n vdd vss demux_dff
Xre1 e1_n re1_n re1 ckb_p ckb_n vdd vss demux_dff

* The ckd pair is held for half a period by a latch open while ckd is low, so that all
* four streams change near ckd falling and the divided clocks sample them mid-bit.
Xld0 rd0_n ld0 ckd_n ckd_p vdd vss demux_latch
Xle0 re0_n le0 ckd_n ckd_p vdd vss demux_latch
Xbd1 rd1_n ld1 vdd vss demux_inv
Xbe1 re1_n le1 vdd vss demux_inv

* RESET SYNCHRONISER
* rstb clears the divider at once, and its release reaches the divider two ckd edges later,
* so clk200 first rises on the third ckd edge after rstb rises.
Xsync1 vdd sync1 sync1_b ckd_p ckd_n rstb vdd vss demux_dffr
Xsync2 sync1 sync2 sync2_b ckd_p ckd_n rstb vdd vss demux_dffr

* DIVIDER
Xdiva div_b_n div_a div_a_b ckd_p ckd_n sync2 vdd vss demux_dffr
Xdivb div_a div_b div_b_b ckd_p ckd_n sync2 vdd vss demux_dffr
Xbufa0 div_a div_a_n vdd vss demux_inv2
Xbufa1 div_a_n ph_a vdd vss demux_inv4
Xbufa2 ph_a ph_a_n vdd vss demux_inv4
Xbufb0 div_b div_b_n vdd vss demux_inv
Xbufb1 div_b_n ph_b vdd vss demux_inv2
Xbufb2 ph_b ph_b_n vdd vss demux_inv2
Xbufclk div_a_n clk200 vdd vss demux_inv2

* 1:4 CAPTURE
* slot 0 on ph_b falling, oldest pair of the word
Xs0d0 ld0 s0_d0 s0_d0_b ph_b_n ph_b vdd vss demux_dff
Xs0d1 ld1 s0_d1 s0_d1_b ph_b_n ph_b vdd vss demux_dff
Xs0e0 le0 s0_e0 s0_e0_b ph_b_n ph_b vdd vss demux_dff
Xs0e1 le1 s0_e1 s0_e1_b ph_b_n ph_b vdd vss demux_dff
* slot 1 on ph_a rising
Xs1d0 ld0 s1_d0 s1_d0_b ph_a ph_a_n vdd vss demux_dff
Xs1d1 ld1 s1_d1 s1_d1_b ph_a ph_a_n vdd vss demux_dff
Xs1e0 le0 s1_e0 s1_e0_b ph_a ph_a_n vdd vss demux_dff
Xs1e1 le1 s1_e1 s1_e1_b ph_a ph_a_n vdd vss demux_dff
* slot 2 on ph_b rising
Xs2d0 ld0 s2_d0 s2_d0_b ph_b ph_b_n vdd vss demux_dff
Xs2d1 ld1 s2_d1 s2_d1_b ph_b ph_b_n vdd vss demux_dff
Xs2e0 le0 s2_e0 s2_e0_b ph_b ph_b_n vdd vss demux_dff
Xs2e1 le1 s2_e1 s2_e1_b ph_b ph_b_n vdd vss demux_dff

* OUTPUT REGISTER
* Launched on clk200 falling so that the logic, which samples on clk200 rising, sees
* half a period of setup and of hold. Slot 3 is taken straight from the streams.
Xod0 s0_d0 od0 od0_b ph_a_n ph_a vdd vss demux_dff
Xod1 s0_d1 od1 od1_b ph_a_n ph_a vdd vss demux_dff
Xod2 s1_d0 od2 od2_b ph_a_n ph_a vdd vss demux_dff
Xod3 s1_d1 od3 od3_b ph_a_n ph_a vdd vss demux_dff
Xod4 s2_d0 od4 od4_b ph_a_n ph_a vdd vss demux_dff
Xod5 s2_d1 od5 od5_b ph_a_n ph_a vdd vss demux_dff
Xod6 ld0 od6 od6_b ph_a_n ph_a vdd vss demux_dff
Xod7 ld1 od7 od7_b ph_a_n ph_a vdd vss demux_dff
Xoe0 s0_e0 oe0 oe0_b ph_a_n ph_a vdd vss demux_dff
Xoe1 s0_e1 oe1 oe1_b ph_a_n ph_a vdd vss demux_dff
Xoe2 s1_e0 oe2 oe2_b ph_a_n ph_a vdd vss demux_dff
Xoe3 s1_e1 oe3 oe3_b ph_a_n ph_a vdd vss demux_dff
Xoe4 s2_e0 oe4 oe4_b ph_a_n ph_a vdd vss demux_dff
Xoe5 s2_e1 oe5 oe5_b ph_a_n ph_a vdd vss demux_dff
Xoe6 le0 oe6 oe6_b ph_a_n ph_a vdd vss demux_dff
Xoe7 le1 oe7 oe7_b ph_a_n ph_a vdd vss demux_dff

* OUTPUT DRIVERS
Xdrd0 od0_b data0 vdd vss demux_inv2
Xdrd1 od1_b data1 vdd vss demux_inv2
Xdrd2 od2_b data2 vdd vss demux_inv2
Xdrd3 od3_b data3 vdd vss demux_inv2
Xdrd4 od4_b data4 vdd vss demux_inv2
Xdrd5 od5_b data5 vdd vss demux_inv2
Xdrd6 od6_b data6 vdd vss demux_inv2
Xdrd7 od7_b data7 vdd vss demux_inv2
Xdre0 oe0_b edge0 vdd vss demux_inv2
Xdre1 oe1_b edge1 vdd vss demux_inv2
Xdre2 oe2_b edge2 vdd vss demux_inv2
Xdre3 oe3_b edge3 vdd vss demux_inv2
Xdre4 oe4_b edge4 vdd vss demux_inv2
Xdre5 oe5_b edge5 vdd vss demux_inv2
Xdre6 oe6_b edge6 vdd vss demux_inv2
Xdre7 oe7_b edge7 vdd vss demux_inv2

* WIRE LOADS
Cw_ckd_n ckd_n vss 5f $ estimated wire load
Cw_ckd_p ckd_p vss 5f $ estimated wire load
Cw_ph_a ph_a vss 10f $ estimated wire load
Cw_ph_a_n ph_a_n vss 10f $ estimated wire load
Cw_ph_b ph_b vss 5f $ estimated wire load
Cw_ph_b_n ph_b_n vss 5f $ estimated wire load
Cw_ld0 ld0 vss 3f $ estimated wire load
Cw_ld1 ld1 vss 3f $ estimated wire load
Cw_le0 le0 vss 3f $ estimated wire load
Cw_le1 le1 vss 3f $ estimated wire load

.ends demux
