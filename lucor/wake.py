import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from lucor import cpu, crossed, decks, front, measure, settle
from lucor.prbs import prbs7
from lucor.tx import tx_netlist

UI = decks.UI
T_HOLD = settle.T_HOLD  # loop closed on the idle line at the operating point, held from here
T_START = settle.T_START
FLIGHT = settle.FLIGHT
PERIODS_AFTER_RUN = 3  # the first period after run is compared with the last
WAITS_UI = (0, 8, 16, 24, 32, 48, 64, 96)
CLK100 = 10e-9
PACKAGE = decks.ROOT / "rtl" / "lucor_pkg.sv"

VECTORS = ["v(xfront.ctlp)", "v(xfront.ctln)", "v(xfront.pkp)", "v(xfront.pkn)",
           "v(xfront.c2p)", "v(xfront.c2n)"]


class WakeError(decks.DeckError):
    pass


def run_wait_reset(channel, path=PACKAGE):
    """The logic's reset wait for the channel, in clk100 cycles after the wake synchroniser."""
    name = {"short": "RunWaitShortReset", "long": "RunWaitLongReset"}[channel]
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = re.findall(rf"\b{name}\s*=\s*4'd([0-9]+)\s*;", text)
    if len(found) != 1:
        raise WakeError(f"{path} gives {len(found)} values of {name}")
    return int(found[0])


def run_delay(cycles):
    """Earliest time from wake to run for a wait of cycles: the synchroniser's period and the wait."""
    if cycles < 0:
        raise ValueError("the wait must not be negative")
    return (max(cycles, 1) + 1) * CLK100


def run_rise(channel):
    """Time from wake, taken to rise as the transmitter starts, to run rising at the logic's reset wait."""
    return run_delay(run_wait_reset(channel))


def timing(channel, wait_ui):
    """run rising and the end of the record, for run held until wait_ui after data reaches la_first."""
    t_run = T_START + FLIGHT[channel] + wait_ui * UI
    return t_run, t_run + PERIODS_AFTER_RUN * measure.PRBS7_PERIOD + 2 * UI


def wake_deck(env, channel, bits, wait_ui):
    vdd = float(env["SIGNOFF_VDD"])
    t_run, stop = timing(channel, wait_ui)
    edges = [(0, vdd), (T_HOLD, vdd), (T_HOLD + 100e-12, 0), (t_run, 0), (t_run + 100e-12, vdd)]
    points = " ".join(f"{time:.6g} {level:.6g}" for time, level in edges)
    title = f"LUCOR front end from an idle line, {channel} channel, run after {wait_ui} UI of data"
    return decks.preamble(env, title) + front.netlist(env, channel) + f"""
{tx_netlist(bits, ui=UI, t_start=T_START)}
Xtx txp txn 0 tx_prbs
Vrun run_src 0 PWL({points})
Rrun run_src run 1k
""" + decks.transient(stop, f"wake_{wait_ui}.txt", VECTORS)


def wake_swing(t, v, t_run, scale, period=measure.PRBS7_PERIOD, window=measure.AVERAGE_WINDOW):
    """Start distance and swing of the averaged v over the period after t_run, times scale.

    The distance is read from the value whole periods later, at the same phase of the pattern in the
    last whole period of the record, so the pattern's own wander cancels. The swing is how far the
    distance goes outside the span between its value at t_run and zero, signed, so a correction that
    moves straight from where it was held to its steady pattern has no swing.
    """
    t, v = measure.as_series(t, v)
    if not (np.isfinite(scale) and scale != 0):
        raise ValueError("scale must be finite and not zero")
    shift = np.floor((t[-1] - t_run) / period) - 1
    if shift < 1:
        raise ValueError("the record ends before two whole periods after run")
    measure.check_window(t, t_run, t[-1])
    average = measure.moving_average(t, v, window)
    grid = t_run + np.linspace(0, period, 1024)
    early = np.interp(grid, t, average)
    late = np.interp(grid + shift * period, t, average)
    if np.any(np.isnan(early)):
        raise ValueError("the averaging window reaches back before the record")
    distance = (early - late) * scale
    start = distance[0]
    outside = distance - np.clip(distance, min(start, 0.0), max(start, 0.0))
    return float(start), float(outside[np.argmax(np.abs(outside))])


def referral(env, ctl_cm):
    """Input-referred volts per volt of ctlp - ctln at la_first, as the lane reads it."""
    log = decks.run_ngspice(front.first_stage_deck(env, ctl_cm), env["SIGNOFF_DIR"], "first_stage")
    gain = decks.echoed(log, "gain0")
    slope = decks.echoed(log, "ctl0")
    if not gain > 0:
        raise WakeError(f"la_first gain {gain:.3g} is not usable")
    return abs(slope) / gain


def run_wait(env, channel, wait_ui, scale=None):
    t_run, stop = timing(channel, wait_ui)
    bits = prbs7(int(np.ceil((stop - T_START) / UI)) + 1)
    name = f"wake_{wait_ui}"
    t, vectors = decks.simulate(env, wake_deck(env, channel, bits, wait_ui), name, VECTORS)
    settle.check_flight(t, vectors, bits, channel)
    correction = vectors["v(xfront.ctlp)"] - vectors["v(xfront.ctln)"]
    if scale is None:
        scale = referral(env, float(vectors["v(xfront.ctlp)"][0] + vectors["v(xfront.ctln)"][0]) / 2)
    start, swing = wake_swing(t, correction, t_run, 1e3 * scale)
    sense_start, sense_swing = wake_swing(t, vectors["v(xfront.pkp)"] - vectors["v(xfront.pkn)"], t_run, 1e3)
    average = measure.moving_average(t, correction, measure.AVERAGE_WINDOW)
    held = average[(t >= T_START + measure.AVERAGE_WINDOW) & (t < t_run)]
    return {"start_mv": start, "swing_mv": swing, "sense_start_mv": sense_start, "sense_swing_mv": sense_swing,
            "held_move_mv": 1e3 * scale * float(np.ptp(held)) if held.size > 1 else 0.0}, scale


def write_config(folder, channel="long"):
    """A configuration under build/ with the sweep as a command bench on amp_settle's cells, for make."""
    settings = tomllib.loads((decks.ROOT / crossed.CONFIG).read_text())
    cells = {bench["name"]: bench for bench in settings["bench"]}["amp_settle"]["cell"]
    sweep = {"name": "wake_sweep", "command": f"python3 -m lucor.wake --channel {channel}", "cell": cells,
             "minutes": 30}
    return crossed.write_config(decks.ROOT, folder, benches=[], own=[sweep])


def main(argv=None):
    parser = argparse.ArgumentParser(description="correction swing after run rises at a wake, against the wait")
    parser.add_argument("--channel", choices=settle.CHANNELS, default="long")
    parser.add_argument("--wait", type=int, action="append", help="UI after data reaches la_first")
    args = parser.parse_args(argv)
    waits = args.wait or list(WAITS_UI)
    try:
        env = decks.environment()
        scale, printed = None, {}
        for wait_ui in waits:
            figures, scale = run_wait(env, args.channel, wait_ui, scale)
            for name, value in figures.items():
                printed[f"{name.removesuffix('_mv')}_{wait_ui}ui_mv"] = value
        printed["scale"] = scale
    except (decks.DeckError, ValueError) as problem:
        print(f"wake failed: {problem}", file=sys.stderr)
        return 1
    cpu.print_figures(printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
