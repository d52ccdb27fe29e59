la_dc: DC transfer of la_first, gain, full swing and the signed correction range

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* INPUT: 1.3 V common mode, 100 Ohm a side
Vcm cm 0 1.3
Vdif dif 0 0
Einp inpx cm dif 0 0.5
Einn innx cm dif 0 -0.5
Rinp inpx inp 100
Rinn innx inn 100

* CORRECTION DRIVE: ctln at the offset_comp reference level, ctlp swept about it
Vctln ctln 0 1.05
Vctl ctlp ctln 0

X1 inp inn outp outn ctlp ctln pkp pkn ibias vdd 0 la_first

* LOAD: BOTH LIMITING STAGES AS IN THE LANE
* The drawn block's configuration lists la_first alone, so the deck reads la_stage itself.
* Where la_stage is a listed cell, signoff drops this copy and simulates its own.
.include $ROOT/circuits/la_stage.spice
Ibl2 vdd ibl2 20u
Ibl3 vdd ibl3 20u
X2 outp outn l2p l2n ibl2 vdd 0 la_stage
X3 l2p l2n sp sn ibl3 vdd 0 la_stage
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_l2p l2p 0 10f
Cw_l2n l2n 0 10f
Cw_sp sp 0 25f
Cw_sn sn 0 25f

.control
op
let out_cm_mv = 500*(v(outp)+v(outn))
print out_cm_mv

* small-signal DC gain
dc Vdif -0.05 0.05 0.001
let vo = v(outp)-v(outn)
let g = deriv(vo)
meas dc gain_vv find g at=0
let gain_db = 20*log10(gain_vv)
print gain_db

* full swing with the input overdriven both ways
dc Vdif -1 1 0.01
let vo = v(outp)-v(outn)
let full_swing_mv = 1000*(vecmax(vo)-vecmin(vo))
print full_swing_mv

* correction referred to the input through the gain above, positive when it opposes the
* offset that drives ctlp above ctln; the slope is input-referred mV per mV of ctlp-ctln
dc Vctl -0.3 0.3 0.005
let vo = v(outp)-v(outn)
let s = -deriv(vo)
meas dc vo_low find vo at=-0.3
meas dc vo_mid find vo at=0
meas dc vo_high find vo at=0.3
meas dc slope_out find s at=0
let correction_high_mv = -1000*(vo_high-vo_mid)/dc1.gain_vv
let correction_low_mv = 1000*(vo_low-vo_mid)/dc1.gain_vv
let correction_range_mv = (correction_high_mv+correction_low_mv-abs(correction_high_mv-correction_low_mv))/2
let correction_slope = slope_out/dc1.gain_vv
print correction_high_mv correction_low_mv
print correction_range_mv
print correction_slope
.endc
.end
