import numpy as np

from lucor.prbs import nrz_pwl

SOURCE_OHMS = 50.0
PAD_FARADS = 200e-15
RAMP_PER_20_80 = 1 / 0.6  # a straight ramp spends 60 % of its time between 20 and 80 %


def picoseconds(t):
    text = f"{t * 1e12:.3f}".rstrip("0").rstrip(".")
    return f"{text}p"


def pwl(points, per_line=6):
    pairs = [f"{picoseconds(t)} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def tx_netlist(bits, ui=625e-12, t_start=0.0, edge_20_80=30e-12, swing_diff=0.8, common_mode=1.2,
               offset_step=0.0, offset_time=None, name="tx_prbs"):
    """SPICE text of the bench transmitter subcircuit (padp padn vss).

    swing_diff is peak-to-peak differential across a matched 100 ohm load. offset_step is a differential
    offset at that load, added from offset_time on with half of it on each leg.
    """
    if not edge_20_80 > 0:
        raise ValueError("edge_20_80 must be positive")
    if not swing_diff > 0:
        raise ValueError("swing_diff must be positive")
    ramp = edge_20_80 * RAMP_PER_20_80
    data = nrz_pwl(bits, ui, t_start, ramp)
    step = [(0.0, 0.0)]
    if offset_step:
        if offset_time is None or offset_time < 0:
            raise ValueError("an offset step needs a non-negative offset_time")
        step = [(0.0, 0.0), (offset_time, 0.0), (offset_time + ramp, 1.0)]
        if offset_time == 0:
            step = step[1:]

    # both legs change only at the corners of the data and of the offset step
    times = np.unique([t for t, _ in data + step])
    level = np.interp(times, *zip(*data))
    offset = np.interp(times, *zip(*step))
    half = swing_diff / 2  # a leg's EMF swings twice its load voltage, which is a quarter of swing_diff
    legs = {sign: list(zip(times, common_mode + sign * (half * level + offset_step * offset)))
            for sign in (1, -1)}

    return "\n".join([
        f".subckt {name} padp padn vss",
        f"Vp emfp vss {pwl(legs[1])}",
        f"Vn emfn vss {pwl(legs[-1])}",
        f"Rp emfp padp {SOURCE_OHMS:g}",
        f"Rn emfn padn {SOURCE_OHMS:g}",
        f"Cp padp vss {PAD_FARADS * 1e15:g}f",
        f"Cn padn vss {PAD_FARADS * 1e15:g}f",
        f".ends {name}",
    ])
