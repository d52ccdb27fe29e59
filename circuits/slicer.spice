.subckt slicer inp inn clk q qb vdd vss

.subckt slicer_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up puts the threshold below the latch's metastable level
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down for a fast falling output
.ends slicer_inv

.subckt slicer_keep a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, overdriven by the output drivers
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, overdriven by the output drivers
.ends slicer_keep

* STRONGARM
XMCK tail clk vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as wide as one side of the pair so the tail falls within the clock edge
XMIP dp inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 8 um for about 10 mV offset sigma, clock-to-Q 0.35 ns at ss_hot
XMIN dn inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches XMIP
XMNP lp ln dp vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ its offset reaches the input at 0.4 times, and it loads the pair drains lightly
XMNN ln lp dn vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matches XMNP
XMPP lp ln vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ restores the losing side quickly after regeneration
XMPN ln lp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ matches XMPP
XMRLP lp clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um so lp is fully restored in the 625 ps low phase at ss_hot, to avoid memory
XMRLN ln clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMRLP
XMRDP dp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of the pair drains
XMRDN dn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMRDP

* SR LATCH
* The output pull-ups are driven through two inverters, not straight from lp and ln.
* A pfet gate on lp would couple the held output back into the regeneration and
* give the slicer several millivolts of hysteresis.
X1 lp set vdd vss slicer_inv
X2 ln reset vdd vss slicer_inv
X3 set setb vdd vss slicer_inv
X4 reset resetb vdd vss slicer_inv
XMUQ q setb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flop input and 10 fF of wire
XMDQ q reset vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flop input and 10 fF of wire
XMUQB qb resetb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMUQ
XMDQB qb set vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMDQ
X5 q qb vdd vss slicer_keep
X6 qb q vdd vss slicer_keep

.ends slicer
