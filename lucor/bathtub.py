import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from lucor import characterise, cpu, decks, lane, measure, model, model_eye, wake

SWEEP_BINARY = model.ROOT / "build" / "model" / "lucor_sweep_tb" / "Vlucor_sweep_tb"

WORDS = 1024  # a code, 8 data bits a word
EYE_BITS = 1200  # model bits for the estimate, run-in and tail included
GRID = 4096  # phases a UI, 0.15 ps apart
TARGET = 1e-12  # error ratio at which the estimate's width is read

# The lane benches start the transmitter 1950 ps after an edge of bench clock I, and the model
# keeps that phase, so each code's sampling instant follows from its delay alone.
LEAD = 1950e-12

SWEEP_LINE = re.compile(r"code (\d+) errors (\d+) of (\d+) early (\d+) late (\d+)")


class BathtubError(model.ModelError):
    pass


# COUNTED ERRORS AT FIXED CODES

def read_sweep(text, codes=lane.CODES):
    """Check errors and checked bits at every code, in code order, from the sweep harness's log."""
    errors, checked = {}, {}
    for line in text.splitlines():
        if not line.startswith("code"):
            continue
        found = SWEEP_LINE.fullmatch(line.strip())
        if not found:
            raise BathtubError(f"sweep line not understood: '{line}'")
        code, wrong, count = (int(found.group(index)) for index in (1, 2, 3))
        if code in errors:
            raise BathtubError(f"code {code} reported twice")
        if count <= 0 or wrong > count:
            raise BathtubError(f"code {code}: {wrong} errors of {count} bits")
        errors[code], checked[code] = wrong, count
    missing = sorted(set(range(codes)) - set(errors))
    if missing or len(errors) != codes:
        raise BathtubError(f"sweep lacks codes {missing}" if missing else "sweep reports codes out of range")
    return np.array([errors[code] for code in range(codes)]), np.array([checked[code] for code in range(codes)])


def bit_error_ratio(errors, checked):
    """Bit error ratio behind the error ratio of a PRBS7 self-synchronising check, for independent errors.

    The check compares each bit with the XOR of the bits 6 and 7 places before it, so one wrong bit
    fails up to three checks, and a check fails with (1 - (1 - 2p)^3) / 2.
    """
    errors, checked = np.asarray(errors, dtype=float), np.asarray(checked, dtype=float)
    if np.any(checked <= 0) or np.any(errors < 0) or np.any(errors > checked):
        raise ValueError("errors must lie between 0 and a positive bit count")
    ratio = np.minimum(errors / checked, 0.5)
    return (1 - np.cbrt(1 - 2 * ratio)) / 2


def code_phases(delays, aperture, delay_to_ref, ui=decks.UI):
    """Sampling phase of each code in UI after the eye's reference, from the data interpolator's delays.

    delay_to_ref is the time from a bit leaving the transmitter to the start of its UI at the slicers.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("the delay table is empty or not finite")
    return ((delays + aperture - LEAD - delay_to_ref) / ui) % 1.0


# ESTIMATE FROM THE EYE

def tail(x):
    """Probability that a unit Gaussian exceeds x."""
    return 0.5 * np.frompyfunc(math.erfc, 1, 1)(np.asarray(x, dtype=float) / math.sqrt(2)).astype(float)


def estimate(t, v, bits, t_ref, t_from, t_to, jitter, noise, ui=decks.UI, grid=GRID):
    """Phases (UI from t_ref, one UI from 0) and the bit error ratio estimated at each.

    Bit k is sampled at t_ref + (k + phase) * ui and compared with zero. Gaussian noise of noise V
    rms is added to each sample, and Gaussian jitter of jitter s rms moves each sampling instant.
    """
    t, v = measure.as_series(t, v)
    measure.check_window(t, t_from, t_to)
    bits = measure.bit_array(bits, allow_unknown=False)
    if not noise > 0 or not jitter >= 0:
        raise ValueError("noise must be positive and jitter not negative")
    span = int(np.ceil(8 * jitter / ui * grid))
    if span >= grid // 2:
        raise ValueError(f"jitter of {jitter:.3g} s is too large for a one-UI bathtub")

    # noise alone, over two UI
    phases = np.arange(-grid // 2, grid + grid // 2) / grid
    signs = 2.0 * bits - 1.0
    ratio = np.empty(phases.size)
    for start in range(0, phases.size, 256):
        block = phases[start:start + 256]
        times = t_ref + (np.arange(bits.size)[None, :] + block[:, None]) * ui
        inside = (times >= t_from) & (times <= t_to)
        if not np.all(inside.any(axis=1)):
            raise ValueError("a phase has no bit inside the window")
        wrong = tail(signs[None, :] * np.interp(times, t, v) / noise)
        ratio[start:start + 256] = np.where(inside, wrong, 0.0).sum(axis=1) / inside.sum(axis=1)

    # jitter, independent of the bit
    if span > 0:
        # each weight is the jitter's probability over its own phase step
        edges = (np.arange(-span, span + 2) - 0.5) * ui / grid
        weights = -np.diff(tail(edges / jitter))
        ratio = np.convolve(ratio, weights / weights.sum(), mode="same")
    keep = slice(grid // 2, grid // 2 + grid)
    return phases[keep], ratio[keep]


def opening(phases, ratio, target=TARGET):
    """Left and right edge in UI of the phases about the best one at which ratio is at most target."""
    phases, ratio = np.asarray(phases, dtype=float), np.asarray(ratio, dtype=float)
    if phases.size < 4 or ratio.shape != phases.shape or not np.all(np.isfinite(ratio)):
        raise ValueError("a bathtub needs at least four finite points")
    if not 0 < target < 0.5:
        raise ValueError("target must lie between 0 and 0.5")
    margin = math.log10(target) - np.log10(np.maximum(ratio, 1e-300))
    left, right = measure.open_span(margin)
    return phases[0] + left, phases[0] + right


# RUN

def channel_run(folder, channel, params, words=WORDS, eye_bits=EYE_BITS):
    """Estimate and counted points of one channel from the model at params, as two tables and a summary."""
    if not SWEEP_BINARY.is_file():
        raise BathtubError(f"no sweep harness at {SWEEP_BINARY.relative_to(model.ROOT)}; run make model")
    values = characterise.read_params(params)
    jitter, noise = values["clock_jitter_rms"][0], values["slicer_noise_rms"][0]
    env = {"SIGNOFF_DIR": str(folder)}

    time, diff, bits, t_start = model_eye.slicer_waveform(env, params, channel, eye_bits, wake.run_rise(channel))
    eye, t_ref, t_from, t_to = lane.slicer_eye(time, diff, bits, channel, t_start)
    phases, ratio = estimate(time, diff, bits, t_ref, t_from, t_to, jitter, noise)
    left, right = opening(phases, ratio)
    centre = (left + right) / 2
    counted_bits = int(round((t_to - t_from) / decks.UI))

    text = model.run_binary([str(SWEEP_BINARY), f"+params={params}", f"+seed={model.SEED}", f"+channel={channel}",
                             f"+words={words}"], folder, f"sweep_{channel}")
    errors, checked = read_sweep(text)
    if np.any(checked != 8 * words):
        raise BathtubError(f"the sweep checked {sorted(set(checked))} bits a code, not {8 * words}")
    code_phase = code_phases(values["pi_data_delay"], values["slicer_aperture"][0], t_ref - t_start)

    summary = {"channel": channel, "seed": model.SEED, "jitter_ps": 1e12 * jitter, "noise_mv": 1e3 * noise,
               "estimate_bits": counted_bits, "bits_per_code": 8 * words, "target": TARGET,
               "width_ui": right - left, "eye_width_ui": eye["width_ui"]}
    curve = np.column_stack([lane.unwrap_about(phases, centre) - centre, ratio])
    points = np.column_stack([np.arange(errors.size), lane.unwrap_about(code_phase, centre) - centre,
                              errors, checked, bit_error_ratio(errors, checked)])
    return summary, curve[np.argsort(curve[:, 0])], points


def header(summary):
    return " ".join(f"{name}={value:.6g}" if isinstance(value, float) else f"{name}={value}"
                    for name, value in summary.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub of the real-number model at its design values")
    parser.add_argument("--out", default=str(model.ROOT / "build" / "plots"))
    parser.add_argument("--params", default=str(model.DEFAULTS))
    parser.add_argument("--words", type=int, default=WORDS, help="words counted at each code, 8 bits a word")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for channel in ("short", "long"):
            summary, curve, points = channel_run(folder, channel, args.params, args.words)
            np.savetxt(folder / f"bathtub_{channel}_estimate.txt", curve, header=header(summary) +
                       "\nphase_ui ber_estimate", fmt="%.6g")
            np.savetxt(folder / f"bathtub_{channel}_codes.txt", points, header=header(summary) +
                       "\ncode phase_ui check_errors checked ber_estimate", fmt="%.6g")
            figures[f"{channel}_width_ui"] = summary["width_ui"]
            figures[f"{channel}_error_codes"] = int(np.count_nonzero(points[:, 2]))
    except (model.ModelError, ValueError, OSError) as problem:
        print(f"bathtub failed: {problem}", file=sys.stderr)
        return 1
    cpu.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
