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
* Under the kit's hsa behaviour every sweep point starts with gmin stepping, and the extracted
* block has one device a finger, so a point costs 0.25 CPU s or more there. The sweeps are kept
* short, and the crossings and the gains at the peaks interpolate on 5 mV steps.
op
let out_cm_mv = 500*(v(outp)+v(outn))
print out_cm_mv

* small-signal DC gain
dc Vdif -0.01 0.01 0.001
let vo = v(outp)-v(outn)
let g = deriv(vo)
meas dc gain_vv find g at=0
let gain_db = 20*log10(gain_vv)
print gain_db

* full swing with the input overdriven both ways
dc Vdif -1 1 0.5
let vo = v(outp)-v(outn)
let full_swing_mv = 1000*(vecmax(vo)-vecmin(vo))
print full_swing_mv
let level = full_swing_mv/2000
set short_level = "$&level"
let level = -level
set short_low = "$&level"

* correction as the shift of the transfer's crossing along the input axis, positive when it
* opposes the offset that drives ctlp above ctln
alter Vctl dc=0.3
dc Vdif -0.15 0.15 0.005
let vo = v(outp)-v(outn)
meas dc crossing_high find v(dif) when vo=0 cross=1
let correction = 1000*crossing_high
set correction_high = "$&correction"
alter Vctl dc=-0.3
dc Vdif -0.15 0.15 0.005
let vo = v(outp)-v(outn)
meas dc crossing_low find v(dif) when vo=0 cross=1
alter Vctl dc=0
let correction_high_mv = $correction_high
let correction_low_mv = -1000*crossing_low
let correction_range_mv = (correction_high_mv+correction_low_mv-abs(correction_high_mv-correction_low_mv))/2
print correction_high_mv correction_low_mv
print correction_range_mv
let shifted = -0.8*correction_range_mv/1000
set shifted_input = "$&shifted"

* slope, input-referred mV per mV of ctlp-ctln at the centre
dc Vctl -0.01 0.01 0.001
let vo = v(outp)-v(outn)
let s = -deriv(vo)
meas dc slope_out find s at=0
let correction_slope = slope_out/dc1.gain_vv
print correction_slope

* GAIN AT THE PEAKS
* Incremental gain where the output peaks at the short channel's swing fraction (60 %) and the
* long channel's (36 %), over the gain at the crossing with no correction, first with no correction
* and then with the correction at 80 % of its range. That correction is found as the ctl that gives
* the output which an input of -0.8 of the range gives with no correction, which holds only while
* the transfer moves without changing its shape, and crossing80_mv shows that it does.
dc Vdif -0.5 0.5 0.005
let vo = v(outp)-v(outn)
let g = deriv(vo)
meas dc g_centre find g when vo=0 cross=1
meas dc vin_short_high find v(dif) when vo=$short_level*0.6 cross=1
meas dc vin_short_low find v(dif) when vo=$short_low*0.6 cross=1
meas dc vin_long_high find v(dif) when vo=$short_level*0.36 cross=1
meas dc vin_long_low find v(dif) when vo=$short_low*0.36 cross=1
meas dc level80 find vo at=$shifted_input
let peak = vin_short_high
meas dc g_short_high find g at=$&peak
let peak = vin_short_low
meas dc g_short_low find g at=$&peak
let peak = vin_long_high
meas dc g_long_high find g at=$&peak
let peak = vin_long_low
meas dc g_long_low find g at=$&peak
let peak_gain_short_pct = 50*(g_short_high+g_short_low)/g_centre
let peak_gain_long_pct = 50*(g_long_high+g_long_low)/g_centre
print peak_gain_short_pct peak_gain_long_pct
set centre_gain = "$&g_centre"
set level_80 = "$&level80"

dc Vctl 0 0.3 0.005
let vo = v(outp)-v(outn)
meas dc ctl80 find v(ctlp) when vo=$level_80 cross=1
let ctl80_mv = 1000*(ctl80-v(ctln)[0])
print ctl80_mv
let ctl80_v = ctl80_mv/1000
set ctl_80 = "$&ctl80_v"
alter Vctl dc=$ctl_80
dc Vdif -0.5 0.5 0.005
alter Vctl dc=0
let vo = v(outp)-v(outn)
let g = deriv(vo)
meas dc crossing80 find v(dif) when vo=0 cross=1
meas dc gain80_vv find g when vo=0 cross=1
meas dc vin80_short_high find v(dif) when vo=$short_level*0.6 cross=1
meas dc vin80_short_low find v(dif) when vo=$short_low*0.6 cross=1
meas dc vin80_long_high find v(dif) when vo=$short_level*0.36 cross=1
meas dc vin80_long_low find v(dif) when vo=$short_low*0.36 cross=1
let peak = vin80_short_high
meas dc g80_short_high find g at=$&peak
let peak = vin80_short_low
meas dc g80_short_low find g at=$&peak
let peak = vin80_long_high
meas dc g80_long_high find g at=$&peak
let peak = vin80_long_low
meas dc g80_long_low find g at=$&peak
let crossing80_mv = 1000*crossing80
let full_swing80_mv = 1000*(vecmax(vo)-vecmin(vo))
let peak_gain_short80_pct = 50*(g80_short_high+g80_short_low)/$centre_gain
let peak_gain_long80_pct = 50*(g80_long_high+g80_long_low)/$centre_gain
print crossing80_mv gain80_vv full_swing80_mv
print peak_gain_short80_pct peak_gain_long80_pct
.endc
.end
