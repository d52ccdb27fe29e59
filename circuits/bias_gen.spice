.subckt bias_gen iref ib_ctle1 ib_ctle2 ib_la1 ib_comp ib_la2 ib_la3 ib_pid ib_pie vdd vss

* REFERENCE MIRROR
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA at about 0.2 V overdrive, long L for matching
XMN1 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies 20 uA into the pfet diode
XMP0 nr nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet diode, 0.25 V overdrive at 20 uA

* FIXED OUTPUTS
XMP1 ib_ctle1 nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 20 uA
XMP2 ib_ctle2 nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 20 uA
XMP3 ib_la2 nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 20 uA
XMP4 ib_la3 nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 20 uA
XMP5 ib_pid nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 20 uA
XMP6 ib_pie nr vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 20 uA

* CONSTANT-GM CORE
* gm of the small device is 1/Rs with the 4:1 ratio, so the loop's gm times its poly resistors holds over corners.
XMC1 g1 g1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device of the beta multiplier
XMC2 g2 g1 sc vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, K = 4
XRC sc vss sky130_fd_pr__res_generic_po W=1 L=122 $ sets 20 uA at tt with K = 4
XMC3 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pfet diode of the 1:1 top mirror
XMC4 g1 g2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ returns the same current to the unit device

* START-UP
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMS2 st g1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls st low once the core runs
* The kick feeds the unit diode from vdd, not from g2. At ss, 1.71 V and -40 C the pfet diode
* holds g2 below g1, so a kick from g2 shorted the two gates and latched the core at 0.5 uA.
XMS3 vdd st g1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kicks the core out of the zero-current state, off once st falls

* CONSTANT-GM OUTPUTS
XMP7 ib_la1 g2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 of the constant-gm core
XMP8 ib_comp g2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 of the constant-gm core

Cw_core g2 vss 20f $ estimated wire load
.ends bias_gen
