import argparse
import sys

import numpy as np

from lucor import cpu, decks, front, measure, waveform
from lucor.prbs import prbs7
from lucor.tx import tx_netlist

UI = decks.UI
STEP_MV = 20.0  # input-referred offset applied at la_first's input when run rises
TOLERANCE_MV = 1.0
CHANNELS = ("short", "long")

T_HOLD = 1e-9  # loop closed on the idle line at the operating point, held before data
T_START = 2e-9  # transmitter leaves zero differential
EDGE = 100e-12
FLIGHT = {"short": 2.05e-9, "long": 13.55e-9}  # transmitter to la_first's input, within 0.5 ns
FLIGHT_TOLERANCE = 0.5e-9
RUN_AFTER_DATA = 64 * UI  # detectors reach the data levels while the loop holds
BASELINE = 48 * UI  # held window before run rises
REPEAT = 2 * 127 * UI
RECORD = 400 * UI  # from the first bit at la_first's input to the end of the run

VECTORS = ["v(xfront.ctlp)", "v(xfront.ctln)", "v(xfront.pkp)", "v(xfront.pkn)",
           "v(xfront.c2p)", "v(xfront.c2n)", "v(xfront.l1p)", "v(xfront.l1n)", "v(sp)", "v(sn)"]


class SettleError(decks.DeckError):
    pass


def timing(channel):
    t_run = T_START + FLIGHT[channel] + RUN_AFTER_DATA
    stop = T_START + FLIGHT[channel] + RECORD
    return t_run, stop


def gain_deck(env, channel):
    """DC gain from the transmitter's differential at a matched load to la_first's input, loop held."""
    return decks.preamble(env, f"LUCOR front-end DC gain to la_first, {channel} channel") + \
        front.netlist(env, channel) + f"""
Vrun run 0 0
Vcm cm 0 1.2
Vd vd 0 0
Ep emfp cm vd 0 1
En emfn cm vd 0 -1
Rp emfp txp 50
Rn emfn txn 50
.control
dc Vd -0.02 0.02 0.02
let front_gain = (v(xfront.c2p)[2] - v(xfront.c2n)[2] - v(xfront.c2p)[0] + v(xfront.c2n)[0]) / 0.04
echo "front_gain = $&front_gain"
.endc
.end
"""


def settle_deck(env, channel, bits, step, held, name):
    """Front end under PRBS7, loop settled on the idle line and held, run rising as the step arrives."""
    vdd = float(env["SIGNOFF_VDD"])
    t_run, stop = timing(channel)
    t_step = t_run - FLIGHT[channel]
    edges = [(0, vdd), (T_HOLD, vdd), (T_HOLD + EDGE, 0)]
    if not held:
        edges += [(t_run, 0), (t_run + EDGE, vdd)]
    points = " ".join(f"{time:.6g} {level:.6g}" for time, level in edges)
    title = f"LUCOR offset loop settling, {channel} channel, loop {'held' if held else 'running'}"
    return decks.preamble(env, title) + front.netlist(env, channel) + f"""
{tx_netlist(bits, ui=UI, t_start=T_START, offset_step=step, offset_time=t_step)}
Xtx txp txn 0 tx_prbs
Vrun run_src 0 PWL({points})
Rrun run_src run 1k
""" + decks.transient(stop, f"{name}.txt", VECTORS)


def difference(vectors, positive, negative):
    return vectors[f"v(xfront.{positive})"] - vectors[f"v(xfront.{negative})"]


def windows(t, t_run):
    """The last PRBS7 period, the held window before run rises, and that window two periods later."""
    before = (t_run - BASELINE, t_run)
    repeat = tuple(edge + REPEAT for edge in before)
    if repeat[1] > t[-1]:
        raise SettleError("the record ends before the repeat of the held window")
    return (t[-1] - measure.PRBS7_PERIOD, t[-1]), before, repeat


def referral_scale(running, held, t_run):
    """Correction referred to la_first's input in V per V of ctlp - ctln, under data at this corner.

    The sense's response to the correction comes from the two runs over the same last period.
    Its response to the step comes from the held run, read two PRBS7 periods apart so that the
    pattern in both windows is the same.
    """
    t, vectors = held
    final, before, repeat = windows(t, t_run)
    sense = difference(vectors, "pkp", "pkn")
    held_sense = waveform.mean_between(t, sense, *final)
    held_correction = waveform.mean_between(t, difference(vectors, "ctlp", "ctln"), *final)
    to_step = waveform.mean_between(t, sense, *repeat) - waveform.mean_between(t, sense, *before)

    t, vectors = running
    running_sense = waveform.mean_between(t, difference(vectors, "pkp", "pkn"), *final)
    running_correction = waveform.mean_between(t, difference(vectors, "ctlp", "ctln"), *final)
    change = running_correction - held_correction
    return scale_from(held_sense - running_sense, change, to_step), change


def scale_from(sense_change, correction_change, to_step, step=STEP_MV / 1e3):
    """Input-referred V per V of correction, the sense's response to the correction over its response to the step."""
    if abs(to_step) < 1e-3:
        raise SettleError(f"the held run's sense moved {1e3 * to_step:.3g} mV for the step, too little to refer")
    if abs(correction_change) < 5e-3:
        raise SettleError(f"the correction moved {1e3 * correction_change:.3g} mV, so the loop did not respond")
    scale = (sense_change / correction_change) / (to_step / step)
    if scale <= 0:
        raise SettleError(f"referral scale {scale:.3g} is not positive, so the loop corrects the wrong way")
    return scale


def channel_figures(running, held, t_run):
    scale, change = referral_scale(running, held, t_run)
    t, vectors = running
    correction = difference(vectors, "ctlp", "ctln")
    mv = 1e3 * scale
    return {
        "settle_ns": 1e9 * measure.settle_time(t, correction, t_run, measure.PRBS7_PERIOD, TOLERANCE_MV, mv),
        "ripple_mv": measure.ripple_pp(t, correction, measure.PRBS7_PERIOD, mv),
        "scale": scale,
        "corrected_mv": 1e3 * scale * change,
    }


def applied_step_mv(held, t_run):
    t, vectors = held
    _, before, repeat = windows(t, t_run)
    sense_input = difference(vectors, "c2p", "c2n")
    return 1e3 * (waveform.mean_between(t, sense_input, *repeat) - waveform.mean_between(t, sense_input, *before))


def check_flight(time, vectors, bits, channel):
    first = difference(vectors, "c2p", "c2n")
    delay = measure.align_delay(time, first, bits, UI, T_START, FLIGHT[channel] + 2e-9)
    if abs(delay - FLIGHT[channel]) > FLIGHT_TOLERANCE:
        raise SettleError(f"data reaches la_first {1e9 * delay:.2f} ns after leaving the transmitter, "
                          f"against {1e9 * FLIGHT[channel]:.2f} ns assumed for the step")
    return delay


def worse(figures, name):
    """Channel with the larger figure, and that figure; a tie goes to the first channel listed."""
    channel = max(figures, key=lambda key: figures[key][name])
    return channel, figures[channel][name]


def run_channel(env, channel):
    t_run, stop = timing(channel)
    bits = prbs7(int(np.ceil((stop - T_START) / UI)) + 1)

    log = decks.run_ngspice(gain_deck(env, channel), env["SIGNOFF_DIR"], f"gain_{channel}")
    gain = decks.echoed(log, "front_gain")
    if not gain > 0.05:
        raise SettleError(f"front-end DC gain {gain:.3g} to la_first is not usable")
    step = STEP_MV / 1e3 / gain

    records = {}
    for held in (True, False):
        name = f"{channel}_{'held' if held else 'running'}"
        records[held] = decks.simulate(env, settle_deck(env, channel, bits, step, held, name), name, VECTORS)
    check_flight(*records[True], bits, channel)
    applied = applied_step_mv(records[True], t_run)
    if abs(applied - STEP_MV) > 0.1 * STEP_MV:
        raise SettleError(f"the held run moved la_first's input by {applied:.2f} mV, not {STEP_MV:g} mV")
    return channel_figures(records[False], records[True], t_run)


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset loop settling in the front end, both channels")
    parser.add_argument("--channel", choices=CHANNELS, action="append",
                        help="one channel only, for runs by hand")
    args = parser.parse_args(argv)
    channels = args.channel or list(CHANNELS)
    try:
        env = decks.environment()
        figures = {channel: run_channel(env, channel) for channel in channels}
    except (decks.DeckError, ValueError) as problem:
        print(f"amp_settle failed: {problem}", file=sys.stderr)
        return 1

    channel, settle = worse(figures, "settle_ns")
    printed = {"settle_ns": settle}
    for name in channels:
        printed[f"settle_{name}_ns"] = figures[name]["settle_ns"]
    printed["ripple_mv"] = worse(figures, "ripple_mv")[1]
    printed["scale"] = figures[channel]["scale"]
    for name in channels:
        printed[f"scale_{name}"] = figures[name]["scale"]
    for name in channels:
        printed[f"corrected_{name}_mv"] = figures[name]["corrected_mv"]
    cpu.print_figures(printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
