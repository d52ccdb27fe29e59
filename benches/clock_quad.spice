.subckt clock_quad ip in qp qn vss params: delay=0
* Ramps of 100 ps give 60 ps from 20 to 80 %. Q lags I by a quarter period.
Vip sip vss PULSE(1.0 1.6 {delay} 100p 100p 525p 1.25n)
Vin sin vss PULSE(1.6 1.0 {delay} 100p 100p 525p 1.25n)
Vqp sqp vss PULSE(1.0 1.6 {delay + 312.5p} 100p 100p 525p 1.25n)
Vqn sqn vss PULSE(1.6 1.0 {delay + 312.5p} 100p 100p 525p 1.25n)
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50
.ends clock_quad
