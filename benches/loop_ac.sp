loop_ac: offset loop broken at the correction, crossover and phase margin

* What the break covers. Under data each peak detector tracks while its output is high and holds
* otherwise, which no small-signal analysis can show. Here one copy of la_first is held at a static
* one and the other at a static zero (200 mV across the input, the data swing), so pkp comes from a
* detector that tracks and pkn from the other copy's detector that tracks. The loop then includes
* the stage gain compressed at the data levels, each detector's tracking pole and the compensator.
* It leaves out the halving of the tracking pole when a detector tracks only half the time, the
* droop at transitions and the pattern ripple, so the transient loop benches remain the reference.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibp vdd ibp 20u
Ibn vdd ibn 20u
Ibc vdd ibc 20u
Vrun run 0 {vdd}

* INPUTS: 1.3 V common mode, 100 Ohm a side
Vcm cm 0 1.3
Vhi hi cm 0.1
Vlo lo cm -0.1
Rpp hi inpp 100
Rpn lo innp 100
Rnp lo inpn 100
Rnn hi innn 100

* LOOP
* The inductor closes the loop at DC, so the operating point is the settled loop, and opens it at AC.
* The capacitor injects the test signal at the correction pair's gate.
Xp inpp innp outpp outnp ctla ctln pkp pkx ibp vdd 0 la_first
Xn inpn innn outpn outnn ctla ctln pky pkn ibn vdd 0 la_first
Xc pkp pkn ctlp ctln run sat ibc vdd 0 offset_comp
Lbrk ctlp ctla 1e6
Cinj inj ctla 1
Vinj inj 0 dc 0 ac 1

* LOADS: BOTH LIMITING STAGES BEHIND EACH COPY, AS IN THE LANE
Ibl2p vdd ibl2p 20u
Ibl3p vdd ibl3p 20u
Ibl2n vdd ibl2n 20u
Ibl3n vdd ibl3n 20u
X2p outpp outnp l2pp l2np ibl2p vdd 0 la_stage
X3p l2pp l2np spp snp ibl3p vdd 0 la_stage
X2n outpn outnn l2pn l2nn ibl2n vdd 0 la_stage
X3n l2pn l2nn spn snn ibl3n vdd 0 la_stage
Cw_outpp outpp 0 10f
Cw_outnp outnp 0 10f
Cw_outpn outpn 0 10f
Cw_outnn outnn 0 10f
Cw_l2pp l2pp 0 10f
Cw_l2np l2np 0 10f
Cw_l2pn l2pn 0 10f
Cw_l2nn l2nn 0 10f
Cw_spp spp 0 25f
Cw_snp snp 0 25f
Cw_spn spn 0 25f
Cw_snn snn 0 25f

.control
op
ac dec 50 1e4 1e10
let tloop = -v(ctlp)/v(ctla)
let mag = abs(tloop)
let ph = 180/pi*cph(tloop)
meas ac fc when mag=1 fall=1
meas ac phc find ph when mag=1 fall=1
meas ac dc_loop_gain find mag at=1e4
let crossover_mhz = fc/1e6
let phase_margin_deg = 180+phc
print crossover_mhz phase_margin_deg
.endc
.end
