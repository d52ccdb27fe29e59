CTLE boost at 800 MHz over DC and DC gain of two ctle_stage after rx_term, loaded by la_first, long and short settings

* SUPPLY AND BIAS
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vlong long 0 {vdd}
Ib1 vdd ib1 20u
Ib2 vdd ib2 20u
Ib3 vdd ib3 20u

* LA_FIRST CORRECTION HELD AT ZERO
Vctl ctl 0 {vdd/2}

* TRANSMITTER
Vcm cm 0 1.2
Vtp tp cm dc 0 ac 0.5
Vtn tn cm dc 0 ac 0.5 180
Rtp tp padp 50
Rtn tn padn 50

* RECEIVER AND ROUTING AS IN RX_LANE
Xterm padp padn vdd vss rx_term
Xc1 padp padn c1p c1n long ib1 vdd vss ctle_stage
Xc2 c1p c1n c2p c2n long ib2 vdd vss ctle_stage
Xla c2p c2n lap lan ctl ctl pkp pkn ib3 vdd vss la_first
Cw_c1p c1p vss 10f
Cw_c1n c1n vss 10f
Cw_c2p c2p vss 10f
Cw_c2n c2n vss 10f

.control
* ngspice returns a single point for "ac lin 2", so three points are swept and the first and last are used.
ac lin 3 1meg 800meg
let gain_long = mag((v(c2p) - v(c2n))/(v(padp) - v(padn)))
let boost_long_db = db(gain_long[2]) - db(gain_long[0])
let dc_gain_long_db = db(gain_long[0])
print boost_long_db
print dc_gain_long_db

alter vlong dc=0
ac lin 3 1meg 800meg
let gain_short = mag((v(c2p) - v(c2n))/(v(padp) - v(padn)))
let boost_short_db = db(gain_short[2]) - db(gain_short[0])
let dc_gain_short_db = db(gain_short[0])
print boost_short_db
print dc_gain_short_db
.endc

.end
