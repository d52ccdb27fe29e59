Phase of the data and edge interpolators over all 64 codes

* The bus moves about 30 degrees after bench clock I rises. A dwell of three periods plus one code
* step keeps that place relative to the outputs as they turn, 120 to 330 degrees after the data
* clock edge at every corner, so the last edge of each dwell is the second one after the capture.
* The first edge after a capture still carries a transient of up to 2.5 degrees.
.param per=1.25n
.param dwell={3*per+per/64}
.param start=12.63n
.param tstop={start+64*dwell}
.csparam per={per}
.csparam dwell={dwell}
.csparam start={start}
.csparam half={vdd/2}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias_d vdd ibias_d 20u
Ibias_e vdd ibias_e 20u

* BENCH CLOCK
.include $ROOT/benches/clock_quad.spice
Xclock ip in qp qn 0 clock_quad

* GRAY CODE BUS
* Code n is on the bus from start+n*dwell, and code 0 before start. Bit k of the Gray code is a
* square wave of 2^(k+2) codes that rises at code 2^k.
Vg5 sg5 0 pulse(0 {vdd} {start+32*dwell} 50p 50p {64*dwell-50p} {128*dwell})
Vg4 sg4 0 pulse(0 {vdd} {start+16*dwell} 50p 50p {32*dwell-50p} {64*dwell})
Vg3 sg3 0 pulse(0 {vdd} {start+8*dwell} 50p 50p {16*dwell-50p} {32*dwell})
Vg2 sg2 0 pulse(0 {vdd} {start+4*dwell} 50p 50p {8*dwell-50p} {16*dwell})
Vg1 sg1 0 pulse(0 {vdd} {start+2*dwell} 50p 50p {4*dwell-50p} {8*dwell})
Vg0 sg0 0 pulse(0 {vdd} {start+dwell} 50p 50p {2*dwell-50p} {4*dwell})
Rg5 sg5 code5 100
Rg4 sg4 code4 100
Rg3 sg3 code3 100
Rg2 sg2 code2 100
Rg1 sg1 code1 100
Rg0 sg0 code0 100

* INTERPOLATORS
* The edge interpolator mixes Q and inverted I.
Xdata ip in qp qn code5 code4 code3 code2 code1 code0 ckd ckd_b ibias_d vdd 0 phase_interp
Xedge qp qn in ip code5 code4 code3 code2 code1 code0 cke cke_b ibias_e vdd 0 phase_interp
Cckd ckd 0 40f
Cckd_b ckd_b 0 40f
Ccke cke 0 40f
Ccke_b cke_b 0 40f

.option klu
.tran 20p {tstop}

.control
run
let vclk = v(ip) - v(in)
meas tran tclk when vclk=0 rise=1 > /dev/null

* PHASE OF EACH CODE
let phase_d = vector(64)
let phase_e = vector(64)
let n = 0
while n < 64
  let tw = start + (n + 1) * dwell - per
  meas tran tdat when v(ckd)=$&half rise=1 td=$&tw > /dev/null
  meas tran tedg when v(cke)=$&half rise=1 td=$&tw > /dev/null
  let x = (tdat - tclk) / per
  let phase_d[n] = 360 * (x - floor(x))
  let x = (tedg - tclk) / per
  let phase_e[n] = 360 * (x - floor(x))
  let n = n + 1
end
let delay0_ps = phase_d[0] / 360 * per * 1e12

* UNWRAP
let n = 1
while n < 64
  if phase_d[n] < phase_d[n-1] - 180
    let phase_d[n] = phase_d[n] + 360
  end
  if phase_e[n] < phase_e[n-1] - 180
    let phase_e[n] = phase_e[n] + 360
  end
  let n = n + 1
end

* STEPS, WRAP INCLUDED
let step_d = vector(64)
let step_e = vector(64)
let n = 0
while n < 63
  let step_d[n] = phase_d[n+1] - phase_d[n]
  let step_e[n] = phase_e[n+1] - phase_e[n]
  let n = n + 1
end
let step_d[63] = phase_d[0] + 360 - phase_d[63]
let step_e[63] = phase_e[0] + 360 - phase_e[63]
let min_step_deg = vecmin(step_d)
if vecmin(step_e) < min_step_deg
  let min_step_deg = vecmin(step_e)
end

* INL
let ideal = 5.625 * vector(64)
let dev_d = phase_d - ideal
let dev_d = dev_d - mean(dev_d)
let dev_e = phase_e - ideal
let dev_e = dev_e - mean(dev_e)
let inl_deg = vecmax(abs(dev_d))
if vecmax(abs(dev_e)) > inl_deg
  let inl_deg = vecmax(abs(dev_e))
end

* DATA TO EDGE SKEW
let skew = phase_e - phase_d - 90
let skew = skew - 360 * floor((skew + 180) / 360)
let skew_deg = vecmax(abs(skew))

print min_step_deg inl_deg skew_deg delay0_ps
.endc
.end
