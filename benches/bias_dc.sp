bias_dc: bias_gen output currents into the front end and start-up from a supply ramp

* SUPPLY AND REFERENCE
* The supply ramps over 1 us from zero for the start-up check. The operating point uses its
* final value.
Vdd vdd 0 dc {vdd} pwl(0 0 100n 0 1.1u {vdd})
Iref vdd iref 20u

* TRANSMITTER AT REST: 1.2 V common mode, 50 Ohm a side
Vtp tp 0 1.2
Vtn tn 0 1.2
Rtp tp padp 50
Rtn tn padn 50
Vlong long 0 {vdd}
Vrun run 0 {vdd}

* BIAS GENERATOR
Xbias iref b_ctle1 b_ctle2 b_la1 b_comp b_la2 b_la3 b_pid b_pie vdd 0 bias_gen

* CURRENT SENSE
Vs_ctle1 b_ctle1 ib_ctle1 0
Vs_ctle2 b_ctle2 ib_ctle2 0
Vs_la1 b_la1 ib_la1 0
Vs_comp b_comp ib_comp 0
Vs_la2 b_la2 ib_la2 0
Vs_la3 b_la3 ib_la3 0
Vs_pid b_pid ib_pid 0
Vs_pie b_pie ib_pie 0

* LOADS
.include $ROOT/circuits/rx_front.spice
* The front end takes six outputs. Each interpolator's bias pin is its diode and filter MIM alone,
* so a copy of those stands in for the two interpolators.
Xfront padp padn long run sat sp sn ib_ctle1 ib_ctle2 ib_la1 ib_comp ib_la2 ib_la3 vdd 0 rx_front
XMpid ib_pid ib_pid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase_interp XMbias
XCpid ib_pid 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ as phase_interp Xcbias
XMpie ib_pie ib_pie 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as phase_interp XMbias
XCpie ib_pie 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ as phase_interp Xcbias
Cw_pid ib_pid 0 20f $ estimated wire load to the data interpolator
Cw_pie ib_pie 0 20f $ estimated wire load to the edge interpolator

.control
op
let fixed = vector(6)
let fixed[0] = i(vs_ctle1)
let fixed[1] = i(vs_ctle2)
let fixed[2] = i(vs_la2)
let fixed[3] = i(vs_la3)
let fixed[4] = i(vs_pid)
let fixed[5] = i(vs_pie)
let fixed = 1e6*fixed
let fixed_min_ua = vecmin(fixed)
let fixed_max_ua = vecmax(fixed)
let gm_la1_ua = 1e6*i(vs_la1)
let gm_comp_ua = 1e6*i(vs_comp)
let kick_mv = 1000*v(xbias.st)
print fixed_min_ua fixed_max_ua gm_la1_ua gm_comp_ua kick_mv

* START-UP
* The core must leave its zero-current state on its own, so the ramp starts from a cold circuit.
* The figure comes from the ramp because an operating point can land in either state of the core.
tran 2n 3u uic
meas tran start_la1 find i(vs_la1) at=3u > /dev/null
meas tran start_comp find i(vs_comp) at=3u > /dev/null
let start_core_ua = 1e6*(start_la1 + start_comp - abs(start_la1 - start_comp))/2
print start_core_ua
.endc

.end
