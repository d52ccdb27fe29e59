import argparse
import sys

import numpy as np

from lucor import characterise, cpu, decks, front, lane, measure, spice, waveform
from lucor.prbs import nrz_pwl, prbs7
from lucor.tx import PAD_FARADS, RAMP_PER_20_80, SOURCE_OHMS, pwl

UI = decks.UI
PERIOD = 127  # UI of one PRBS7 period
CHANNELS = ("long", "short")

T_START = 2e-9  # transmitter leaves zero differential
RUN_IN = 96  # UI at la_first's output before the first measured period
SPARE = 32  # UI still in the channel when run falls, more than the long channel's delay
SWING = 0.8  # transmitter differential peak-to-peak at a matched load
EDGE_20_80 = 30e-12
COMMON_MODE = 1.2

# Gain steps after the data. The correction is held, and the transmitter sits at +LEVEL and then
# -LEVEL (differential at a matched load) for LEVEL_TIME each. The mean of each level is read over
# its last SETTLED seconds, after the CTLE's degeneration zero and the line's slow tail.
LEVEL = 0.04
LEVEL_TIME = 8e-9
SETTLED = 2e-9

VECTORS = ["v(padp)", "v(padn)", "v(xfront.l1p)", "v(xfront.l1n)", "v(xfront.ctlp)", "v(xfront.ctln)"]


class ResidualError(decks.DeckError):
    pass


# MEASUREMENT

def eye_midpoint(t, v, t_ref, bits, phase_ui, first, count):
    """Mean of the ones and the mean of the zeros of v, averaged, at one phase of bits first to first+count-1.

    Bit k is read at t_ref + (k + phase_ui) * UI. Each class is averaged on its own, so the one more
    one than zero in a PRBS7 period does not shift the result.
    """
    t, v = waveform.as_series(t, v)
    bits = measure.bit_array(bits, allow_unknown=False)
    if not (0 <= first and count >= 2 and first + count <= bits.size and np.isfinite(phase_ui)):
        raise ValueError(f"bits {first} to {first + count - 1} do not lie in the {bits.size} sent")
    index = np.arange(first, first + count)
    instants = t_ref + (index + phase_ui) * UI
    samples = waveform.resample(t, v, instants)
    chosen = bits[index]
    if np.all(chosen == chosen[0]):
        raise ValueError("the measured bits hold no ones or no zeros")
    return float((samples[chosen == 1].mean() + samples[chosen == 0].mean()) / 2)


def dc_gain(t, pad, out, high_window, low_window):
    """Change of out over the change of pad between two steady levels, each averaged over its window."""
    t, pad, out = waveform.as_series(t, pad, out)
    pad_step = waveform.mean_between(t, pad, *high_window) - waveform.mean_between(t, pad, *low_window)
    out_step = waveform.mean_between(t, out, *high_window) - waveform.mean_between(t, out, *low_window)
    if abs(pad_step) < 1e-3:
        raise ValueError(f"the pad moved only {1e3 * pad_step:.3g} mV between the gain levels")
    gain = out_step / pad_step
    if not gain > 0:
        raise ValueError(f"gain from the pad to la_first's output is {gain:.3g}, not positive")
    return float(gain)


def held_offset(t, pad, out, gain, high_window, low_window):
    """Offset of out at zero pad voltage, from the two held levels and the gain between them."""
    t, pad, out = waveform.as_series(t, pad, out)
    windows = (high_window, low_window)
    pad_mean = sum(waveform.mean_between(t, pad, *window) for window in windows) / 2
    out_mean = sum(waveform.mean_between(t, out, *window) for window in windows) / 2
    return float(out_mean - gain * pad_mean)


def referred_mv(sense_offset, gain):
    if not (np.isfinite(sense_offset) and gain > 0):
        raise ValueError("offset must be finite and gain positive")
    return 1e3 * sense_offset / gain


def worst(figures):
    """Name and value of the figure of largest magnitude."""
    if not figures:
        raise ValueError("no figure to choose from")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, abs(figures[name])


# DECK

def transmitter(bits, t_levels):
    """Bench transmitter subcircuit: PRBS7, then +LEVEL and -LEVEL held for LEVEL_TIME each."""
    ramp = EDGE_20_80 * RAMP_PER_20_80
    half = SWING / 2
    points = nrz_pwl(bits, UI, T_START, ramp)
    last = points[-1][1]
    for step, level in enumerate((LEVEL / half, -LEVEL / half)):
        start = t_levels + step * LEVEL_TIME
        points += [(start, last), (start + ramp, level)]
        last = level
    # a leg's EMF swings twice its load voltage, which is a quarter of the differential
    legs = {sign: [(time, COMMON_MODE + sign * half * level) for time, level in points] for sign in (1, -1)}
    return "\n".join([
        ".subckt tx_residual padp padn vss",
        f"Vp emfp vss {pwl(legs[1])}",
        f"Vn emfn vss {pwl(legs[-1])}",
        f"Rp emfp padp {SOURCE_OHMS:g}",
        f"Rn emfn padn {SOURCE_OHMS:g}",
        f"Cp padp vss {PAD_FARADS * 1e15:g}f",
        f"Cn padn vss {PAD_FARADS * 1e15:g}f",
        ".ends tx_residual",
    ])


def front_deck(env, channel, bits, t_fall, t_levels, stop):
    vdd = float(env["SIGNOFF_VDD"])
    edge = 100e-12
    drive = f"""Vrun run_src 0 PWL(0 {vdd} {t_fall:.6g} {vdd} {t_fall + edge:.6g} 0)
Rrun run_src run 1k
Xtx txp txn 0 tx_residual
"""
    title = f"LUCOR residual offset after the loop, {channel} channel"
    return decks.preamble(env, title) + front.netlist(env, channel, transmitter(bits, t_levels) + "\n", drive) + \
        decks.transient(stop, f"residual_{channel}.txt", VECTORS)


# BENCH

# residual_mv is the midpoint of the ones and the zeros at la_first's output, read at the eye centre
# over the second PRBS7 period after the run-in with the loop running, divided by the pad to la_first
# gain of the same run. It holds what the loop leaves: detector and OTA mismatch, the front end's pair
# mismatch seen through a finite loop gain, and the PRBS7 pattern term of the detectors. It holds no
# hold step, because run falls only after the measured bits, and no offset of la_stage or the slicers.
# held_mv is the static offset at zero pad voltage after run falls, with the correction that the loop
# left, so it adds the hold step and has no data on it.

def residual(env, channel):
    """Figures of one channel: sense-node offset, gain, residual at the pad and its drift, mV and V/V."""
    limit = lane.delay_limit(characterise.pulse_peak(characterise.channel(env, channel), channel))
    sent = prbs7(RUN_IN + 2 * PERIOD + SPARE)
    t_fall = T_START + len(sent) * UI
    t_levels = t_fall + 1e-9
    stop = t_levels + limit + 2 * LEVEL_TIME
    spice.run(front_deck(env, channel, sent, t_fall, t_levels, stop), env["SIGNOFF_DIR"], f"residual_{channel}",
              ResidualError)
    time, vectors = waveform.read_wrdata(f"{env['SIGNOFF_DIR']}/residual_{channel}.txt", VECTORS)
    sense = vectors["v(xfront.l1p)"] - vectors["v(xfront.l1n)"]
    pad = vectors["v(padp)"] - vectors["v(padn)"]

    delay = measure.align_delay(time, sense, sent[:RUN_IN + 2 * PERIOD], UI, T_START, limit)
    t_ref = T_START + delay
    last = t_ref + (RUN_IN + 2 * PERIOD) * UI
    if last >= t_fall:
        raise ResidualError(f"the measured bits reach la_first {1e9 * (last - t_fall):.2f} ns after run falls")
    settled = t_levels + delay
    high = (settled + LEVEL_TIME - SETTLED, settled + LEVEL_TIME)
    low = (settled + 2 * LEVEL_TIME - SETTLED, settled + 2 * LEVEL_TIME)
    if low[1] > time[-1]:
        raise ResidualError("the record ends before the second gain level has settled")

    eye = measure.eye(time, sense, UI, t_ref, sent, t_ref + RUN_IN * UI, last)
    if eye["width_ui"] <= 0:
        raise ResidualError(f"the eye at la_first's output is closed (height {eye['height_mv']:.1f} mV)")
    phase = eye["centre_ui"] % 1.0
    before = eye_midpoint(time, sense, t_ref, sent, phase, RUN_IN, PERIOD)
    after = eye_midpoint(time, sense, t_ref, sent, phase, RUN_IN + PERIOD, PERIOD)
    gain = dc_gain(time, pad, sense, high, low)
    held = held_offset(time, pad, sense, gain, high, low)
    correction = vectors["v(xfront.ctlp)"] - vectors["v(xfront.ctln)"]
    return {
        "sense_mv": 1e3 * after,
        "gain": gain,
        "residual_mv": referred_mv(after, gain),
        "drift_mv": referred_mv(after - before, gain),
        "held_mv": referred_mv(held, gain),
        "correction_mv": 1e3 * waveform.mean_between(time, correction, t_ref + (RUN_IN + PERIOD) * UI, last),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual offset after the loop, referred to the pad")
    parser.add_argument("channels", nargs="*", default=list(CHANNELS), help="long, short or both (default)")
    args = parser.parse_args(argv)
    try:
        unknown = [channel for channel in args.channels if channel not in CHANNELS]
        if unknown or not args.channels:
            raise ResidualError(f"channels must be among {', '.join(CHANNELS)}, not {' '.join(unknown)}")
        env = decks.environment()
        figures, residuals = {}, {}
        for channel in args.channels:
            for name, value in residual(env, channel).items():
                figures[f"{name.removesuffix('_mv')}_{channel}" + "_mv" * name.endswith("_mv")] = value
            residuals[channel] = figures[f"residual_{channel}_mv"]
        _, value = worst(residuals)
    except (decks.DeckError, characterise.CharacteriseError, ValueError) as problem:
        print(f"offset_mc failed: {problem}", file=sys.stderr)
        return 1
    figures["residual_mv"] = value
    cpu.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
