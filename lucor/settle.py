import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

from lucor import cpu, crossed, decks, front, measure, waveform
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
# The held window before run rises starts after a whole PRBS7 period of data at la_first, so that
# the held detectors have seen the pattern's longest runs and sit at their data levels. From 64 UI
# the window began 16 UI into the data, and the held run's sense moved between it and its repeat by
# the detectors' own charging as well as by the step, which took the referral scale low.
RUN_AFTER_DATA = 176 * UI
BASELINE = 48 * UI  # held window before run rises
REPEAT_BITS = 2 * 127
REPEAT = REPEAT_BITS * UI
RECORD = 512 * UI  # from the first bit at la_first's input to the end of the run, 336 UI after run rises
MIN_BITS = 32  # fewest repeated bits that final_error reads

# Ideal-detector bound of the wander
DROOP = 0.3e6  # V/s, 0.3 mV/ns while the held value is above its own output
BOUND_TAU = 60e-9 / np.log(STEP_MV / TOLERANCE_MV)  # first-order loop that settles 20 mV to 1 mV in 60 ns
RESAMPLE = 1e-12

VECTORS = ["v(xfront.ctlp)", "v(xfront.ctln)", "v(xfront.pkp)", "v(xfront.pkn)",
           "v(xfront.c2p)", "v(xfront.c2n)", "v(xfront.l1p)", "v(xfront.l1n)", "v(sp)", "v(sn)"]


class SettleError(decks.DeckError):
    pass


def timing(channel):
    t_run = T_START + FLIGHT[channel] + RUN_AFTER_DATA
    stop = T_START + FLIGHT[channel] + RECORD
    return t_run, stop


def gain_deck(env, channel):
    """DC gains, transmitter to la_first's input with the loop held, and la_first's own at the same levels.

    A held correction node floats in a DC analysis, so la_first's gain is read on a copy of it whose
    inputs and correction sit where the front's are with the loop closed on the idle line, as at the
    start of the settling runs. first_offset and front_offset, the two outputs there, must agree.
    """
    return decks.preamble(env, f"LUCOR front-end DC gain to la_first, {channel} channel") + \
        front.netlist(env, channel) + f"""
Vrun run 0 0
Vcm cm 0 1.2
Vd vd 0 0
Ep emfp cm vd 0 1
En emfn cm vd 0 -1
Rp emfp txp 50
Rn emfn txn 50

* LA_FIRST ALONE
Ifirst vdd first_ib 20u
Vfirst_cm first_cm 0 1.3
Vfirst_d first_d 0 0
Efirst_p first_srcp first_cm first_d 0 0.5
Efirst_n first_srcn first_cm first_d 0 -0.5
Rfirst_p first_srcp first_inp 100
Rfirst_n first_srcn first_inn 100
Vfirst_ctln first_ctln 0 1.05
Vfirst_ctl first_ctlp first_ctln 0
Xfirst first_inp first_inn first_outp first_outn first_ctlp first_ctln first_pkp first_pkn first_ib vdd 0 la_first

.control
dc Vd -0.02 0.02 0.02
let front_gain = (v(xfront.c2p)[2] - v(xfront.c2n)[2] - v(xfront.c2p)[0] + v(xfront.c2n)[0]) / 0.04
echo "front_gain = $&front_gain"

alter vrun dc = {env['SIGNOFF_VDD']}
op
let level_cm = (v(xfront.c2p) + v(xfront.c2n)) / 2
let level_ctln = v(xfront.ctln)
let level_ctl = v(xfront.ctlp) - v(xfront.ctln)
let front_offset = v(xfront.l1p) - v(xfront.l1n)
echo "front_offset = $&front_offset"
alter vfirst_cm dc = $&level_cm
alter vfirst_ctln dc = $&level_ctln
alter vfirst_ctl dc = $&level_ctl
dc Vfirst_d -0.002 0.002 0.002
let first_in = v(first_inp) - v(first_inn)
let first_out = v(first_outp) - v(first_outn)
let first_gain = (first_out[2] - first_out[0]) / (first_in[2] - first_in[0])
let first_offset = first_out[1]
echo "first_gain = $&first_gain"
echo "first_offset = $&first_offset"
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


def ripple_to_bound(figures):
    """The worse channel's wander over the worse channel's ideal-detector bound, each chosen on its own."""
    bound = worse(figures, "ripple_bound_mv")[1]
    if not bound > 0:
        raise SettleError(f"ideal-detector bound {bound:.3g} mV is not positive")
    return worse(figures, "ripple_mv")[1] / bound


# FINAL ERROR

def repeated_bits(t_ref, t_run, t_arrival, t_end):
    """First bit and count of the held bits before the step whose repeat 254 UI on lies in the last PRBS7 period.

    Bit k occupies the UI from t_ref + k * UI at la_first's output. A held bit starts after
    t_run - BASELINE and ends before run rises and before the step reaches la_first's output at t_arrival.
    """
    first = max(np.ceil((t_run - BASELINE - t_ref) / UI),
                np.ceil((t_end - measure.PRBS7_PERIOD - t_ref) / UI) - REPEAT_BITS)
    last = min(np.floor((min(t_run, t_arrival) - t_ref) / UI), np.floor((t_end - t_ref) / UI) - REPEAT_BITS) - 1
    count = int(last - first + 1)
    if count < MIN_BITS:
        raise SettleError(f"only {max(count, 0)} bits of the held window repeat in the last PRBS7 period, "
                          f"at least {MIN_BITS} needed")
    return int(first), count


def crossing_level(t, v, t_ref, bits, phase_ui, first, count):
    """Level at which the ones and the zeros of v over bits first to first+count-1 are equally wide.

    Found by bisection on the time that v, linear between record points, spends above the level from
    the eye centre (phase_ui) of the first bit to that of the last. At the level returned that time is
    the ones' share of the span, with each end bit counted as half a UI. The level must be crossed
    exactly as often as the bits change, or the eye is too closed to read.
    """
    t, v = waveform.as_series(t, v)
    bits = measure.bit_array(bits, allow_unknown=False)
    if not (0 <= first and count >= 2 and first + count <= bits.size and np.isfinite(phase_ui)):
        raise ValueError(f"bits {first} to {first + count - 1} do not lie in the {bits.size} sent")
    chosen = bits[first:first + count]
    changes = int(np.count_nonzero(np.diff(chosen)))
    if changes < 2:
        raise ValueError(f"the measured bits change {changes} times, too few to place a crossing")
    start = t_ref + (first + phase_ui) * UI
    stop = t_ref + (first + count - 1 + phase_ui) * UI
    waveform.check_window(t, start, stop)

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    low = np.minimum(values[:-1], values[1:])
    high = np.maximum(values[:-1], values[1:])
    span = np.where(high > low, high - low, 1.0)
    steps = np.diff(times)
    ones = UI * (chosen[1:-1].sum() + (chosen[0] + chosen[-1]) / 2)

    def excess(level):
        above = np.where(high > low, np.clip((high - level) / span, 0.0, 1.0), (low > level).astype(float))
        return float(np.sum(above * steps)) - ones

    bottom, top = float(values.min()), float(values.max())
    for _ in range(60):
        level = (bottom + top) / 2
        if excess(level) > 0:
            bottom = level
        else:
            top = level
    level = (bottom + top) / 2

    crossings = int(np.count_nonzero(np.diff(values >= level)))
    if crossings != changes:
        raise ValueError(f"level {1e3 * level:.2f} mV is crossed {crossings} times "
                         f"where the bits change {changes} times")
    return float(level)


def final_error(running, held, bits, channel, t_run, gain):
    """Offset left at la_first's output after the loop has run, input-referred in mV, read two ways.

    The running run's bits in its last PRBS7 period that repeat bits of the held run's window before
    the step are compared with those same bits of the held run, 254 UI earlier, which carry neither the
    step nor a change of correction. Both runs are read at the eye midpoint, at the centre phase of the
    running run's eye over its last period, and at the crossing level, and each difference is divided
    by la_first's gain.
    """
    if not gain > 0:
        raise SettleError(f"la_first gain {gain:.3g} is not positive")
    t_held, held_vectors = held
    t_running, running_vectors = running
    held_out = difference(held_vectors, "l1p", "l1n")
    running_out = difference(running_vectors, "l1p", "l1n")
    delay = measure.align_delay(t_held, held_out, bits, UI, T_START, FLIGHT[channel] + 2e-9)
    t_ref = T_START + delay
    t_end = min(t_held[-1], t_running[-1])
    first, count = repeated_bits(t_ref, t_run, t_run - FLIGHT[channel] + delay, t_end)

    eye = measure.eye(t_running, running_out, UI, t_ref, bits, t_end - measure.PRBS7_PERIOD, t_end)
    if eye["width_ui"] <= 0:
        raise SettleError(f"the eye at la_first's output is closed (height {eye['height_mv']:.1f} mV)")
    phase = eye["centre_ui"] % 1.0
    later = first + REPEAT_BITS
    midpoint = measure.eye_midpoint(t_running, running_out, t_ref, bits, phase, later, count) - \
        measure.eye_midpoint(t_held, held_out, t_ref, bits, phase, first, count)
    crossing = crossing_level(t_running, running_out, t_ref, bits, phase, later, count) - \
        crossing_level(t_held, held_out, t_ref, bits, phase, first, count)
    return {"midpoint_mv": 1e3 * midpoint / gain, "crossing_mv": 1e3 * crossing / gain, "bits": count}


# IDEAL-DETECTOR BOUND

def ideal_peak(t, v, droop=DROOP):
    """Peak detector with instant attack whose held value falls at droop, in V/s, while it is above v."""
    t, v = waveform.as_series(t, v)
    elapsed = t - t[0]
    return np.maximum.accumulate(v + droop * elapsed) - droop * elapsed


def low_pass(t, v, tau):
    """First-order low-pass of v with time constant tau on a uniform grid, starting at v's first value."""
    t, v = waveform.as_series(t, v)
    step = np.diff(t)
    if not (tau > 0 and np.allclose(step, step[0], rtol=1e-6, atol=0)):
        raise ValueError("the low-pass needs a positive time constant and a uniform grid")
    keep = np.exp(-step[0] / tau)
    out = np.empty_like(v)
    out[0] = v[0]
    for k in range(1, v.size):
        out[k] = keep * out[k - 1] + (1 - keep) * v[k]
    return out


def ripple_bound(t, positive, negative, t_first, gain, step=RESAMPLE):
    """Wander in mV pp, input-referred, of a loop with ideal detectors on la_first's two outputs.

    The detectors start at t_first, the first data at la_first. The correction is the first-order
    low-pass (BOUND_TAU) of their difference, and the figure is the peak-to-peak of its 8-UI average
    over the last PRBS7 period divided by la_first's gain.
    """
    t, positive, negative = waveform.as_series(t, positive, negative)
    if not gain > 0:
        raise ValueError(f"la_first gain {gain:.3g} is not positive")
    waveform.check_window(t, t_first, t[-1])
    grid = np.linspace(t_first, t[-1], int(round((t[-1] - t_first) / step)) + 1)
    sense = ideal_peak(grid, waveform.resample(t, positive, grid)) - \
        ideal_peak(grid, waveform.resample(t, negative, grid))
    correction = low_pass(grid, sense, BOUND_TAU)
    return measure.ripple_pp(grid, correction, measure.PRBS7_PERIOD, 1e3 / gain)


# SETTLING AGAINST THE UNSTEPPED RUN

def offset_left(stepped, unstepped, t_run, scale, step=RESAMPLE):
    """Uniform grid and the offset that the loop leaves of the step on it, input-referred in mV.

    The correction's response to the step is the running run's correction less that of a running run
    with no step on the same bits, so the pattern's own wander cancels. Referred to la_first's input
    by scale, the offset left is the step less that response.
    """
    if not (np.isfinite(scale) and scale > 0):
        raise SettleError(f"referral scale {scale:.3g} is not positive")
    (t_stepped, stepped_vectors), (t_unstepped, unstepped_vectors) = stepped, unstepped
    t_stepped, with_step = waveform.as_series(t_stepped, difference(stepped_vectors, "ctlp", "ctln"))
    t_unstepped, without = waveform.as_series(t_unstepped, difference(unstepped_vectors, "ctlp", "ctln"))
    start, end = max(t_stepped[0], t_unstepped[0]), min(t_stepped[-1], t_unstepped[-1])
    if not start < t_run < end:
        raise SettleError("the two running records do not both hold run rising")
    grid = np.linspace(start, end, int(round((end - start) / step)) + 1)
    response = waveform.resample(t_stepped, with_step, grid) - waveform.resample(t_unstepped, without, grid)
    return grid, STEP_MV - 1e3 * scale * response


def loop_settle(stepped, unstepped, t_run, scale):
    """Seconds after t_run until the 8-UI average of the offset left stays within TOLERANCE_MV of zero,
    and that offset's mean over the last PRBS7 period in mV.

    The offset is read against zero, not against its own final value.
    """
    grid, left = offset_left(stepped, unstepped, t_run, scale)
    settled = measure.settle_about(grid, left, t_run, 0.0, TOLERANCE_MV, 1.0)
    return settled, waveform.mean_between(grid, left, grid[-1] - measure.PRBS7_PERIOD, grid[-1])


def run_channel(env, channel, unstepped=False):
    t_run, stop = timing(channel)
    bits = prbs7(int(np.ceil((stop - T_START) / UI)) + 1)

    log = decks.run_ngspice(gain_deck(env, channel), env["SIGNOFF_DIR"], f"gain_{channel}")
    gain = decks.echoed(log, "front_gain")
    if not gain > 0.05:
        raise SettleError(f"front-end DC gain {gain:.3g} to la_first is not usable")
    first_gain = decks.echoed(log, "first_gain")
    copy_offset, front_offset = decks.echoed(log, "first_offset"), decks.echoed(log, "front_offset")
    if not first_gain > 0.5 or abs(copy_offset - front_offset) > 2e-3:
        raise SettleError(f"la_first alone reads gain {first_gain:.3g} and offset {1e3 * copy_offset:.2f} mV "
                          f"against {1e3 * front_offset:.2f} mV in the front")
    step = STEP_MV / 1e3 / gain

    records = {}
    for held in (True, False):
        name = f"{channel}_{'held' if held else 'running'}"
        records[held] = decks.simulate(env, settle_deck(env, channel, bits, step, held, name), name, VECTORS)
    delay = check_flight(*records[True], bits, channel)
    applied = applied_step_mv(records[True], t_run)
    if abs(applied - STEP_MV) > 0.1 * STEP_MV:
        raise SettleError(f"the held run moved la_first's input by {applied:.2f} mV, not {STEP_MV:g} mV")

    figures = channel_figures(records[False], records[True], t_run)
    error = final_error(records[False], records[True], bits, channel, t_run, first_gain)
    t, vectors = records[True]
    figures.update({
        "first_gain": first_gain,
        "final_midpoint_mv": error["midpoint_mv"],
        "final_crossing_mv": error["crossing_mv"],
        "final_error_mv": max(abs(error["midpoint_mv"]), abs(error["crossing_mv"])),
        "final_error_bits": error["bits"],
        "ripple_bound_mv": ripple_bound(t, vectors["v(xfront.l1p)"], vectors["v(xfront.l1n)"], T_START + delay,
                                        first_gain),
    })
    if unstepped:
        name = f"{channel}_unstepped"
        quiet = decks.simulate(env, settle_deck(env, channel, bits, 0.0, False, name), name, VECTORS)
        settled, left = loop_settle(records[False], quiet, t_run, figures["scale"])
        figures.update(loop_settle_ns=1e9 * settled, loop_left_mv=left)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset loop settling in the front end, both channels")
    parser.add_argument("--channel", choices=CHANNELS, action="append",
                        help="one channel only, for runs by hand")
    parser.add_argument("--loop-settle", action="store_true",
                        help="also run the loop with no step on the same bits and read the settling against it")
    args = parser.parse_args(argv)
    channels = args.channel or list(CHANNELS)
    try:
        env = decks.environment()
        figures = {channel: run_channel(env, channel, args.loop_settle) for channel in channels}
        to_bound = ripple_to_bound(figures)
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

    # FINAL ERROR AND WANDER
    printed["final_error_mv"] = worse(figures, "final_error_mv")[1]
    for name in channels:
        printed[f"final_error_{name}_mv"] = figures[name]["final_error_mv"]
        printed[f"final_midpoint_{name}_mv"] = figures[name]["final_midpoint_mv"]
        printed[f"final_crossing_{name}_mv"] = figures[name]["final_crossing_mv"]
        printed[f"final_error_bits_{name}"] = figures[name]["final_error_bits"]
        printed[f"first_gain_{name}"] = figures[name]["first_gain"]
    printed["ripple_bound_mv"] = worse(figures, "ripple_bound_mv")[1]
    printed["ripple_to_bound"] = to_bound
    for name in channels:
        printed[f"ripple_{name}_mv"] = figures[name]["ripple_mv"]
        printed[f"ripple_bound_{name}_mv"] = figures[name]["ripple_bound_mv"]
    if args.loop_settle:
        printed["loop_settle_ns"] = worse(figures, "loop_settle_ns")[1]
        for name in channels:
            printed[f"loop_settle_{name}_ns"] = figures[name]["loop_settle_ns"]
            printed[f"loop_left_{name}_mv"] = figures[name]["loop_left_mv"]
    cpu.print_figures(printed)
    return 0


# CONFIGURATIONS OUTSIDE CI

def write_config(folder, name, command, like="amp_settle"):
    """A configuration under build/ that adds to the project's own a command bench on the cells of bench like."""
    settings = tomllib.loads((decks.ROOT / crossed.CONFIG).read_text())
    cells = {bench["name"]: bench for bench in settings["bench"]}[like]["cell"]
    bench = {"name": name, "command": command, "cell": cells, "minutes": 60}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.toml"
    path.write_text(f"include = {crossed.toml_value(str(crossed.CONFIG))}\n\n" + crossed.table("bench", bench))
    return path


if __name__ == "__main__":
    sys.exit(main())
