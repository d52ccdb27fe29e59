from lucor.decks import ROOT, preamble, static


def netlist(env, channel, subcircuits="", drive=""):
    """Pads to slicers on one channel with the bias, the four slicer loads and no transmitter.

    Subcircuits go after the includes, and the drive (transmitter instance, run source) after the
    static inputs. The transmitter connects to txp and txn.
    """
    vdd = float(env["SIGNOFF_VDD"])
    return f"""
.include {ROOT}/circuits/rx_front.spice
.include {ROOT}/benches/channel_{channel}.spice
{subcircuits}Iref vdd iref 20u
{static("long", channel == "long", vdd)}{static("clk", 0, vdd)}
{drive}Xchannel txp txn padp padn 0 channel_{channel}
Xfront padp padn long run sat sp sn ib_ctle1 ib_ctle2 ib_la1 ib_comp ib_la2 ib_la3 vdd 0 rx_front
Xbias iref ib_ctle1 ib_ctle2 ib_la1 ib_comp ib_la2 ib_la3 ib_pid ib_pie vdd 0 bias_gen
Rpid ib_pid 0 30k
Rpie ib_pie 0 30k
Xs1 sp sn clk q1 qb1 vdd 0 slicer
Xs2 sp sn clk q2 qb2 vdd 0 slicer
Xs3 sp sn clk q3 qb3 vdd 0 slicer
Xs4 sp sn clk q4 qb4 vdd 0 slicer
Cw_sp sp 0 25f
Cw_sn sn 0 25f
"""


def first_stage_deck(env, ctl_cm):
    return preamble(env, "la_first DC transfer for the lane's referral") + f"""
Ibias vdd ibias 20u
Vin_cm cm 0 1.3
Ein_p inp cm vin 0 0.5
Ein_n inn cm vin 0 -0.5
Vin vin 0 0
Vctl_cm ccm 0 {ctl_cm}
Ectl_p ctlp ccm vctl 0 0.5
Ectl_n ctln ccm vctl 0 -0.5
Vctl vctl 0 0
Xfirst inp inn outp outn ctlp ctln pkp pkn ibias vdd 0 la_first
.control
dc vin -0.01 0.01 0.001
let gain = deriv(v(outp) - v(outn))
let gain0 = gain[10]
echo "gain0 = $&gain0"
dc vctl -0.01 0.01 0.001
let slope = deriv(v(outp) - v(outn))
let slope0 = slope[10]
echo "ctl0 = $&slope0"
dc vin -0.8 0.8 0.8
let swing = (v(outp) - v(outn))
let full = swing[2] - swing[0]
echo "full = $&full"
.endc
.end
"""
