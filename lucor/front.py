from lucor import lane


def netlist(env, channel, subcircuits="", drive=""):
    """Pads to slicers on one channel with the bias, the four slicer loads and no transmitter.

    Subcircuits go after the includes, and the drive (transmitter instance, run source) after the
    static inputs. The transmitter connects to txp and txn.
    """
    vdd = float(env["SIGNOFF_VDD"])
    return f"""
.include {lane.ROOT}/circuits/rx_front.spice
.include {lane.ROOT}/benches/channel_{channel}.spice
{subcircuits}Iref vdd iref 20u
{lane.static("long", channel == "long", vdd)}{lane.static("clk", 0, vdd)}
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
