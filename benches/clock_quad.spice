.subckt clock_quad ip in qp qn vss params: delay=0
* Each leg swings 1.0 to 1.6 V behind 50 Ohm, 60 ps from 20 to 80 %, and Q lags I by a quarter
* period. A ramp is a straight 99.69 ps ramp with its corners rounded over about 5 ps, which keeps
* the 20 to 80 % time and the mid slope of a 100 ps PULSE ramp.
.param period=1.25n
.param ramp=99.688p
.param rounding=5p
.func softplus(z) {uramp(z) + ln(1 + exp(-abs(z)))}
.func rounded_ramp(y) {rounding/ramp*(softplus((y + ramp/2)/rounding) - softplus((y - ramp/2)/rounding))}
.func wrapped(x) {x - period*floor(x/period)}
.func wave(x) {rounded_ramp(wrapped(x) - period/4) - rounded_ramp(wrapped(x) - 3*period/4)}

* LEGS
Bip sip vss V={1.0 + 0.6*wave(time - delay - 50p + period/4)}
Bin sin vss V={1.6 - 0.6*wave(time - delay - 50p + period/4)}
Bqp sqp vss V={1.0 + 0.6*wave(time - delay - 50p)}
Bqn sqn vss V={1.6 - 0.6*wave(time - delay - 50p)}
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* STEP AT EACH RAMP END
* ngspice cuts its step to a tenth at every corner of a source, and PULSE legs have eight corners
* a period. The smooth legs have none, and this idle source keeps a step at the end of each ramp.
* At a 25 ps cap the interpolator alone at ff_cold put its edges 1.9 to 2.3 ps off a 2.5 ps run
* with PULSE legs, up to 4.7 ps with smooth legs alone and 0.6 to 1.5 ps with these steps.
Vstep step vss PWL(0 0 {delay + 100p} 0 {delay + 412.5p} 0 {delay + 725p} 0 {delay + 1037.5p} 0
+ {delay + 1350p} 0) r={delay + 100p}
Rstep step vss 1k
.ends clock_quad
