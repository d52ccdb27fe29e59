term_ac: rx_term differential resistance, pad capacitance and return loss at 800 MHz, pad leakage

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vlong long 0 {vdd}
Ib1 vdd ib1 20u

* TRANSMITTER
Vcm cm 0 1.2
Vtp tp cm dc 0 ac 0.5
Vtn tn cm dc 0 ac 0.5 180
Rtp tp padp 50
Rtn tn padn 50

* RECEIVER
Xterm padp padn vdd 0 rx_term
Xc1 padp padn c1p c1n long ib1 vdd 0 ctle_stage
Cw_c1p c1p 0 10f $ estimated wire load into the second stage
Cw_c1n c1n 0 10f $ estimated wire load

.control
* ngspice returns a single point for "ac lin 2", so three points are swept and the first and last are used.
ac lin 3 1meg 800meg
let idiff = (v(tp) - v(padp) - v(tn) + v(padn))/100
let zdiff = (v(padp) - v(padn))/idiff
let r_diff_ohm = real(zdiff[0])
let ydiff = 1/zdiff[2]
let c_pad_ff = 1e15*2*imag(ydiff)/(2*pi*800e6)
let gamma = (zdiff[2] - 100)/(zdiff[2] + 100)
let return_loss_db = -db(mag(gamma))
print r_diff_ohm c_pad_ff return_loss_db

* Common-mode current into both pads over the input common-mode range
dc Vcm 1.0 1.4 0.05
let leak_na = 1e9*vecmax(abs(i(vcm)))
print leak_na
.endc

.end
