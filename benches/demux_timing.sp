demux_timing: demux retiming slack, word check and output delay (slicer stimulus written by python3 -m lucor.demux_stimulus)
.param tck=1.25n t0=1.25n tre=50p tsl=40p
.param skew=0 fon=1 son=0 sig=1
.param lo_d0=0 dl_d0=0 lo_d1=0 dl_d1=0 lo_e0=0 dl_e0=0 lo_e1=0 dl_e1=0
.func tx(m, off, lo, dl) {t0 + m*tck + off + lo + (m-1+sig)*dl}
.func ramp_d0(m) {tx(m, 0, lo_d0, dl_d0)}
.func ramp_d1(m) {tx(m, tck/2, lo_d1, dl_d1)}
.func ramp_e0(m) {tx(m, tck/4+skew, lo_e0, dl_e0)}
.func ramp_e1(m) {tx(m, 3*tck/4+skew, lo_e1, dl_e1)}

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCKS
Vckd ckd_s 0 PULSE(0 {vdd} {t0-tre/2} {tre} {tre} {tck/2-tre} {tck})
Rckd ckd_s ckd 100
Vckdb ckdb_s 0 PULSE({vdd} 0 {t0-tre/2} {tre} {tre} {tck/2-tre} {tck})
Rckdb ckdb_s ckd_b 100
Vcke cke_s 0 PULSE(0 {vdd} {t0+tck/4+skew-tre/2} {tre} {tre} {tck/2-tre} {tck})
Rcke cke_s cke 100
Vckeb ckeb_s 0 PULSE({vdd} 0 {t0+tck/4+skew-tre/2} {tre} {tre} {tck/2-tre} {tck})
Rckeb ckeb_s cke_b 100

* RESET
Vrst rstb_s 0 PWL(0 0 {t0+3.5*tck-tre/2} 0 {t0+3.5*tck+tre/2} {vdd*fon})
Rrst rstb_s rstb 100

* STAND-IN SLICERS
* PRBS7 from seed 1111111, even bits on d0 and odd bits on d1. An edge sample equals its
* neighbours where they agree and is a fixed random choice where they differ. Each bit
* leaves 0.2 or 0.6 ns after its clock, and each edge bit also moves by -104 or +104 ps.
Vd0w d0_w 0 PWL(
+ 0 {vdd*fon} 6.8300n {vdd*fon} 6.8700n 0 14.3300n 0 14.3700n {vdd*fon} 15.5800n {vdd*fon} 15.6200n 0
+ 21.8300n 0 21.8700n {vdd*fon} 24.3300n {vdd*fon} 24.3700n 0 28.9300n 0 28.9700n {vdd*fon} 30.1800n {vdd*fon} 30.2200n 0
+ 31.4300n 0 31.4700n {vdd*fon} 33.0800n {vdd*fon} 33.1200n 0 36.8300n 0 36.8700n {vdd*fon} 41.8300n {vdd*fon} 41.8700n 0
+ 44.3300n 0 44.3700n {vdd*fon} 45.1800n {vdd*fon} 45.2200n 0 48.9300n 0 48.9700n {vdd*fon} 50.5800n {vdd*fon} 50.6200n 0
+ 51.4300n 0 51.4700n {vdd*fon} 54.3300n {vdd*fon} 54.3700n 0)
Vd1w d1_w 0 PWL(
+ 0 {vdd*fon} 6.2050n {vdd*fon} 6.2450n 0 9.9550n 0 9.9950n {vdd*fon} 11.2050n {vdd*fon} 11.2450n 0
+ 13.3050n 0 13.3450n {vdd*fon} 14.5550n {vdd*fon} 14.5950n 0 17.0550n 0 17.0950n {vdd*fon} 19.9550n {vdd*fon} 19.9950n 0
+ 20.8050n 0 20.8450n {vdd*fon} 23.7050n {vdd*fon} 23.7450n 0 24.9550n 0 24.9950n {vdd*fon} 25.8050n {vdd*fon} 25.8450n 0
+ 27.0550n 0 27.0950n {vdd*fon} 29.5550n {vdd*fon} 29.5950n 0 31.2050n 0 31.2450n {vdd*fon} 36.2050n {vdd*fon} 36.2450n 0
+ 37.0550n 0 37.0950n {vdd*fon} 39.5550n {vdd*fon} 39.5950n 0 43.7050n 0 43.7450n {vdd*fon} 45.8050n {vdd*fon} 45.8450n 0
+ 47.4550n 0 47.4950n {vdd*fon} 48.7050n {vdd*fon} 48.7450n 0 50.8050n 0 50.8450n {vdd*fon} 52.4550n {vdd*fon} 52.4950n 0
+ 53.7050n 0 53.7450n {vdd*fon})
Ve0w e0_w 0 PWL(
+ 0 {vdd*fon} 6.6385n {vdd*fon} 6.6785n 0 14.5385n 0 14.5785n {vdd*fon} 15.5965n {vdd*fon} 15.6365n 0
+ 17.2465n 0 17.2865n {vdd*fon} 18.0965n {vdd*fon} 18.1365n 0 22.2465n 0 22.2865n {vdd*fon} 22.8885n {vdd*fon} 22.9285n 0
+ 24.1385n 0 24.1785n {vdd*fon} 25.7885n {vdd*fon} 25.8285n 0 32.2465n 0 32.2865n {vdd*fon} 33.4965n {vdd*fon} 33.5365n 0
+ 37.2465n 0 37.2865n {vdd*fon} 39.3465n {vdd*fon} 39.3865n 0 44.3465n 0 44.3865n {vdd*fon} 45.3885n {vdd*fon} 45.4285n 0
+ 49.5385n 0 49.5785n {vdd*fon} 50.3885n {vdd*fon} 50.4285n 0 53.2885n 0 53.3285n {vdd*fon} 54.3465n {vdd*fon} 54.3865n 0
+ 55.5965n 0 55.6365n {vdd*fon})
Ve1w e1_w 0 PWL(
+ 0 {vdd*fon} 6.2215n {vdd*fon} 6.2615n 0 10.3715n 0 10.4115n {vdd*fon} 11.4135n {vdd*fon} 11.4535n 0
+ 13.9135n 0 13.9535n {vdd*fon} 15.1635n {vdd*fon} 15.2035n 0 18.5135n 0 18.5535n {vdd*fon} 19.9715n {vdd*fon} 20.0115n 0
+ 21.2215n 0 21.2615n {vdd*fon} 24.1215n {vdd*fon} 24.1615n 0 27.4715n 0 27.5115n {vdd*fon} 29.9715n {vdd*fon} 30.0115n 0
+ 31.4135n 0 31.4535n {vdd*fon} 36.2215n {vdd*fon} 36.2615n 0 37.4715n 0 37.5115n {vdd*fon} 41.2215n {vdd*fon} 41.2615n 0
+ 43.7215n 0 43.7615n {vdd*fon} 46.0135n {vdd*fon} 46.0535n 0 48.7215n 0 48.7615n {vdd*fon} 49.9715n {vdd*fon} 50.0115n 0
+ 51.0135n 0 51.0535n {vdd*fon})

* Ramp for the slack searches: the input toggles every cycle and each bit leaves later
* (setup, sig=1) or earlier (hold, sig=0) than the one before by dl.
Vd0r d0_r d0_w PWL(
+ 0 0 {ramp_d0(1)-tsl/2} 0 {ramp_d0(1)+tsl/2} {vdd*son} {ramp_d0(2)-tsl/2} {vdd*son} {ramp_d0(2)+tsl/2} 0 {ramp_d0(3)-tsl/2} 0
+ {ramp_d0(3)+tsl/2} {vdd*son} {ramp_d0(4)-tsl/2} {vdd*son} {ramp_d0(4)+tsl/2} 0 {ramp_d0(5)-tsl/2} 0 {ramp_d0(5)+tsl/2} {vdd*son} {ramp_d0(6)-tsl/2} {vdd*son}
+ {ramp_d0(6)+tsl/2} 0 {ramp_d0(7)-tsl/2} 0 {ramp_d0(7)+tsl/2} {vdd*son} {ramp_d0(8)-tsl/2} {vdd*son} {ramp_d0(8)+tsl/2} 0 {ramp_d0(9)-tsl/2} 0
+ {ramp_d0(9)+tsl/2} {vdd*son} {ramp_d0(10)-tsl/2} {vdd*son} {ramp_d0(10)+tsl/2} 0 {ramp_d0(11)-tsl/2} 0 {ramp_d0(11)+tsl/2} {vdd*son})
Rd0 d0_r d0 100
Vd1r d1_r d1_w PWL(
+ 0 0 {ramp_d1(1)-tsl/2} 0 {ramp_d1(1)+tsl/2} {vdd*son} {ramp_d1(2)-tsl/2} {vdd*son} {ramp_d1(2)+tsl/2} 0 {ramp_d1(3)-tsl/2} 0
+ {ramp_d1(3)+tsl/2} {vdd*son} {ramp_d1(4)-tsl/2} {vdd*son} {ramp_d1(4)+tsl/2} 0 {ramp_d1(5)-tsl/2} 0 {ramp_d1(5)+tsl/2} {vdd*son} {ramp_d1(6)-tsl/2} {vdd*son}
+ {ramp_d1(6)+tsl/2} 0 {ramp_d1(7)-tsl/2} 0 {ramp_d1(7)+tsl/2} {vdd*son} {ramp_d1(8)-tsl/2} {vdd*son} {ramp_d1(8)+tsl/2} 0 {ramp_d1(9)-tsl/2} 0
+ {ramp_d1(9)+tsl/2} {vdd*son} {ramp_d1(10)-tsl/2} {vdd*son} {ramp_d1(10)+tsl/2} 0 {ramp_d1(11)-tsl/2} 0 {ramp_d1(11)+tsl/2} {vdd*son})
Rd1 d1_r d1 100
Ve0r e0_r e0_w PWL(
+ 0 0 {ramp_e0(1)-tsl/2} 0 {ramp_e0(1)+tsl/2} {vdd*son} {ramp_e0(2)-tsl/2} {vdd*son} {ramp_e0(2)+tsl/2} 0 {ramp_e0(3)-tsl/2} 0
+ {ramp_e0(3)+tsl/2} {vdd*son} {ramp_e0(4)-tsl/2} {vdd*son} {ramp_e0(4)+tsl/2} 0 {ramp_e0(5)-tsl/2} 0 {ramp_e0(5)+tsl/2} {vdd*son} {ramp_e0(6)-tsl/2} {vdd*son}
+ {ramp_e0(6)+tsl/2} 0 {ramp_e0(7)-tsl/2} 0 {ramp_e0(7)+tsl/2} {vdd*son} {ramp_e0(8)-tsl/2} {vdd*son} {ramp_e0(8)+tsl/2} 0 {ramp_e0(9)-tsl/2} 0
+ {ramp_e0(9)+tsl/2} {vdd*son} {ramp_e0(10)-tsl/2} {vdd*son} {ramp_e0(10)+tsl/2} 0 {ramp_e0(11)-tsl/2} 0 {ramp_e0(11)+tsl/2} {vdd*son})
Re0 e0_r e0 100
Ve1r e1_r e1_w PWL(
+ 0 0 {ramp_e1(1)-tsl/2} 0 {ramp_e1(1)+tsl/2} {vdd*son} {ramp_e1(2)-tsl/2} {vdd*son} {ramp_e1(2)+tsl/2} 0 {ramp_e1(3)-tsl/2} 0
+ {ramp_e1(3)+tsl/2} {vdd*son} {ramp_e1(4)-tsl/2} {vdd*son} {ramp_e1(4)+tsl/2} 0 {ramp_e1(5)-tsl/2} 0 {ramp_e1(5)+tsl/2} {vdd*son} {ramp_e1(6)-tsl/2} {vdd*son}
+ {ramp_e1(6)+tsl/2} 0 {ramp_e1(7)-tsl/2} 0 {ramp_e1(7)+tsl/2} {vdd*son} {ramp_e1(8)-tsl/2} {vdd*son} {ramp_e1(8)+tsl/2} 0 {ramp_e1(9)-tsl/2} 0
+ {ramp_e1(9)+tsl/2} {vdd*son} {ramp_e1(10)-tsl/2} {vdd*son} {ramp_e1(10)+tsl/2} 0 {ramp_e1(11)-tsl/2} 0 {ramp_e1(11)+tsl/2} {vdd*son})
Re1 e1_r e1 100

* DEVICE UNDER TEST
Xdut d0 d1 e0 e1 ckd ckd_b cke cke_b rstb data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 clk200 vdd 0 demux

* LOADS
Cdata0 data0 0 10f $ estimated logic pin and wire load
Cdata1 data1 0 10f $ estimated logic pin and wire load
Cdata2 data2 0 10f $ estimated logic pin and wire load
Cdata3 data3 0 10f $ estimated logic pin and wire load
Cdata4 data4 0 10f $ estimated logic pin and wire load
Cdata5 data5 0 10f $ estimated logic pin and wire load
Cdata6 data6 0 10f $ estimated logic pin and wire load
Cdata7 data7 0 10f $ estimated logic pin and wire load
Cedge0 edge0 0 10f $ estimated logic pin and wire load
Cedge1 edge1 0 10f $ estimated logic pin and wire load
Cedge2 edge2 0 10f $ estimated logic pin and wire load
Cedge3 edge3 0 10f $ estimated logic pin and wire load
Cedge4 edge4 0 10f $ estimated logic pin and wire load
Cedge5 edge5 0 10f $ estimated logic pin and wire load
Cedge6 edge6 0 10f $ estimated logic pin and wire load
Cedge7 edge7 0 10f $ estimated logic pin and wire load
Cclk200 clk200 0 10f $ estimated logic pin and wire load

.control
* same values as the .param line
let tck = 1.25e-9
let t0 = 1.25e-9
let dt = 5e-12
let kpts = 10

* RESULTS
* Vectors made here belong to the constants plot, which outlives every run. The figures
* are errors, supply current, output delay min and max, capture setup and hold.
let fig = 0*vector(6)
let fig[2] = 1
let fig[4] = 1
let fig[5] = 1
let capture = 0*vector(4)
let capture[1] = tck/2
let capture[3] = tck/2
let lo = 0*vector(4)
let hi = 0*vector(4)
let dl = 0*vector(4)
let slack = 0*vector(8)

* EXPECTED WORDS
compose expd values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0
compose expe values 0 0 0 0 0 1 1 0 0 0 1 0 0 1 0 0 0 1 1 1 0 0 1 0 0 0 0 1 0 1 0 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 0 1 0 0 0 0 0 1 1 1 0 0 0 0 0 1 1 0

* WORD CHECK
save v(vdd) v(clk200) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(edge5) v(edge6) v(edge7) vdd#branch
save v(xdut.ld0) v(xdut.ld1) v(xdut.le0) v(xdut.le1)
save v(xdut.ph_a) v(xdut.ph_a_n) v(xdut.ph_b) v(xdut.ph_b_n)
tran 5p 55.00n 0 50p
linearize
let vh = v(vdd)[0]/2
let np = length(time)
let ta = time[0,np-2]
let ia = -i(vdd)[0,np-2]
let ca = v(clk200)[0,np-2]
let cb = v(clk200)[1,np-1]
let rise = (ca lt vh) * (cb ge vh)
let fall = (ca ge vh) * (cb lt vh)
let tcross = ta + dt*(vh - ca)/(cb - ca + 1 - rise - fall)
let late = ta gt (t0 + 13*tck)
let tr1 = vecmin(tcross*rise*late + (1 - rise*late))
let late = ta gt (t0 + 11*tck)
let tf1 = vecmin(tcross*fall*late + (1 - fall*late))
if tr1 gt time[np-1]
  let fig[0] = 128
else
  let steady = (ta ge tf1) * (ta lt tf1 + 7*4*tck)
  let fig[1] = 1e6*mean(ia*steady)/mean(steady)
  let k = 0
  while k lt 8
    let ix = floor((tr1 + k*4*tck)/dt + 0.5)
    let j = 0
    foreach o data0 data1 data2 data3 data4 data5 data6 data7
      let fig[0] = fig[0] + abs((v($o)[ix] gt vh) - expd[8*k + j])
      let j = j + 1
    end
    let j = 0
    foreach o edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
      let fig[0] = fig[0] + abs((v($o)[ix] gt vh) - expe[8*k + j])
      let j = j + 1
    end
    let k = k + 1
  end
end

* OUTPUT DELAY
foreach o data0 data1 data2 data3 data4 data5 data6 data7 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
  let oa = v($o)[0,np-2]
  let ob = v($o)[1,np-1]
  let hit = ((oa - vh)*(ob - vh)) lt 0
  let tc = ta + dt*(vh - oa)/(ob - oa + 1 - hit)
  let hit = hit * (tc gt tf1)
  let since = tc - tf1 - 4*tck*floor((tc - tf1)/(4*tck))
  let m = vecmin(since*hit + (1 - hit))
  if m lt fig[2]
    let fig[2] = m
  end
  let m = vecmax(since*hit)
  if m gt fig[3]
    let fig[3] = m
  end
end

* 1:4 CAPTURE WINDOW
* time from each stream transition to the next capture edge (setup) and from the last one (hold)
foreach p ph_a ph_b ph_b_n ph_a_n
  let pa = v(xdut.$p)[0,np-2]
  let pb = v(xdut.$p)[1,np-1]
  let up = (pa lt vh) * (pb ge vh) * (ta gt t0 + 12*tck)
  let tp = vecmin((ta + dt*(vh - pa)/(pb - pa + 1 - up))*up + (1 - up))
  foreach x ld0 ld1 le0 le1
    let xa = v(xdut.$x)[0,np-2]
    let xb = v(xdut.$x)[1,np-1]
    let hit = (((xa - vh)*(xb - vh)) lt 0) * (ta gt tp)
    let tc = ta + dt*(vh - xa)/(xb - xa + 1 - hit)
    let since = tc - tp - 4*tck*floor((tc - tp)/(4*tck))
    let m = vecmin(since*hit + (1 - hit))
    if m lt fig[5]
      let fig[5] = m
    end
    let m = vecmin((4*tck - since)*hit + (1 - hit))
    if m lt fig[4]
      let fig[4] = m
    end
  end
end
destroy all

* RETIMING SLACK
* Each run tests kpts points per input between lo (passes) and hi (fails), and the next
* run narrows to the interval of the first failure. The order is d0 d1 e0 e1.
alterparam fon = 0
alterparam son = 1
let pass = 0
while pass lt 2
  if pass eq 0
    let lo[0] = 0.4e-9
    let lo[1] = 0.4e-9
    let lo[2] = 0.4e-9
    let lo[3] = 0.4e-9
    let hi[0] = 1.4e-9
    let hi[1] = 1.4e-9
    let hi[2] = 1.2e-9
    let hi[3] = 1.2e-9
    alterparam sig = 1
    alterparam skew = 104e-12
  else
    let lo[0] = 0.2e-9
    let lo[1] = 0.2e-9
    let lo[2] = 0.2e-9
    let lo[3] = 0.2e-9
    let hi[0] = -0.6e-9
    let hi[1] = -0.6e-9
    let hi[2] = -0.6e-9
    let hi[3] = -0.6e-9
    alterparam sig = 0
    alterparam skew = -104e-12
  end
  let step = 0
  while step lt 2
    let dl[0] = (hi[0] - lo[0])/(kpts + 1)
    let dl[1] = (hi[1] - lo[1])/(kpts + 1)
    let dl[2] = (hi[2] - lo[2])/(kpts + 1)
    let dl[3] = (hi[3] - lo[3])/(kpts + 1)
    let q = lo[0]
    alterparam lo_d0 = $&q
    let q = dl[0]
    alterparam dl_d0 = $&q
    let q = lo[1]
    alterparam lo_d1 = $&q
    let q = dl[1]
    alterparam dl_d1 = $&q
    let q = lo[2]
    alterparam lo_e0 = $&q
    let q = dl[2]
    alterparam dl_e0 = $&q
    let q = lo[3]
    alterparam lo_e1 = $&q
    let q = dl[3]
    alterparam dl_e1 = $&q
    reset
    save v(vdd) v(xdut.rd0_n) v(xdut.rd1_n) v(xdut.re0_n) v(xdut.re1_n)
    tran 5p 16.5625n 0 50p
    linearize
    let vh = v(vdd)[0]/2
    let i = 0
    foreach node rd0_n rd1_n re0_n re1_n
      let fail = kpts + 1
      let n = kpts
      while n gt 0
        let ix = floor((t0 + (n + 1)*tck + capture[i] + tck/2)/dt + 0.5)
        let high = v(xdut.$node)[ix] gt vh
        let even = (n/2 - floor(n/2)) lt 0.25
        if high ne even
          let fail = n
        end
        let n = n - 1
      end
      if fail le kpts
        let hi[i] = lo[i] + fail*dl[i]
      end
      let lo[i] = lo[i] + (fail - 1)*dl[i]
      let i = i + 1
    end
    destroy all
    let step = step + 1
  end
  if pass eq 0
    let slack[0] = lo[0] - 0.6e-9
    let slack[1] = lo[1] - 0.6e-9
    let slack[2] = lo[2] - 0.6e-9
    let slack[3] = lo[3] - 0.6e-9
  else
    let slack[4] = 0.2e-9 - lo[0]
    let slack[5] = 0.2e-9 - lo[1]
    let slack[6] = 0.2e-9 - lo[2]
    let slack[7] = 0.2e-9 - lo[3]
  end
  let pass = pass + 1
end

* FIGURES
let setup_all = 1e12*vecmin(slack[0,3])
let hold_all = 1e12*vecmin(slack[4,7])
let setup_d = 1e12*vecmin(slack[0,1])
let setup_e = 1e12*vecmin(slack[2,3])
let hold_d = 1e12*vecmin(slack[4,5])
let hold_e = 1e12*vecmin(slack[6,7])
let errors = fig[0]
let idd_ua = fig[1]
let out_min = 1e12*fig[2]
let out_max = 1e12*fig[3]
let cross_su = 1e12*fig[4]
let cross_ho = 1e12*fig[5]
echo "setup_slack_ps = $&setup_all"
echo "hold_slack_ps = $&hold_all"
echo "setup_slack_d_ps = $&setup_d"
echo "setup_slack_e_ps = $&setup_e"
echo "hold_slack_d_ps = $&hold_d"
echo "hold_slack_e_ps = $&hold_e"
echo "errors = $&errors"
echo "out_delay_min_ps = $&out_min"
echo "out_delay_max_ps = $&out_max"
echo "cross_setup_ps = $&cross_su"
echo "cross_hold_ps = $&cross_ho"
echo "idd_ua = $&idd_ua"
.endc

.end
