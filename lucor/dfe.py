import argparse
import re
import sys
from pathlib import Path

import numpy as np

from lucor import characterise, cpu, measure, model, model_eye

BINARY = model.ROOT / "build" / "model" / "lucor_dfe_eye_tb" / "Vlucor_dfe_eye_tb"
UI = measure.UI
PS = 1e-12
CODES = 64
CODES_PER_UI = 32  # interpolator steps of 5.625 degrees at 800 MHz
BITS = 1200
RUN_IN = 128  # UI before the eye window, one PRBS7 period
TAIL = 24
FLIGHT = 24e-9  # the harness's record after the last bit, longer than either line's flight

# Ratios of the model bench's block runs at ss_hot and ff_cold to those at tt, long channel, CI run of
# 4b8fc92. They carry the design values to the corners for the level plan. The lin setting is not built,
# so it takes la_first's gain ratio, another degenerated stage, and la_stage's swing and pole ratios,
# whose loads it keeps.
CORNER_FACTORS = {
    "ss_hot": {"pulse": 1.118, "ctle_gain": 0.977, "ctle_zero": 0.675, "ctle_pole1": 0.670, "ctle_pole2": 0.650,
               "first_gain": 0.927, "first_swing": 0.919, "first_pole": 0.754,
               "stage_swing": 1.312, "stage_pole": 0.755},
    "ff_cold": {"pulse": 0.902, "ctle_gain": 1.014, "ctle_zero": 1.430, "ctle_pole1": 1.405, "ctle_pole2": 1.492,
                "first_gain": 1.022, "first_swing": 1.085, "first_pole": 1.286,
                "stage_swing": 0.788, "stage_pole": 1.284},
}
SCALED = {
    "channel_long_pulse": "pulse", "channel_dfe_pulse": "pulse",
    "ctle_long_unshunted_gain": "ctle_gain", "ctle_long_unshunted_zero_hz": "ctle_zero",
    "ctle_long_unshunted_pole1_hz": "ctle_pole1", "ctle_long_unshunted_pole2_hz": "ctle_pole2",
    "la_first_gain": "first_gain", "la_first_full_swing": "first_swing", "la_first_pole_hz": "first_pole",
    "la_stage_lin_gain": "first_gain", "la_stage_lin_full_swing": "stage_swing", "la_stage_lin_pole_hz": "stage_pole",
}
HEADER = re.compile(r"^# h1_code (-?\d+) h1_v (\S+) t_code (\d+) t_v (\S+) lin ([01]) shunt ([01])$")


class DfeError(model.ModelError):
    pass


# EYES

def eye_samples(t, v, t_ref, bits, t_from, t_to, h1, ui=UI, points=128):
    """(phases in UI, bits, values, inside) of v less h1 times the previous bit taken as +1 or -1.

    Bit k occupies the UI from t_ref + k*ui, and values and inside are indexed [phase, bit].
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    bits = measure.bit_array(bits, allow_unknown=False)
    if not np.isfinite(h1):
        raise ValueError("h1 is not finite")
    if not (ui > 0 and points >= 4):
        raise ValueError("ui must be positive and points at least 4")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (t[0] <= t_from < t_to <= t[-1]):
        raise ValueError("the eye window does not lie inside the record")

    phases = np.arange(points) / points
    index = np.arange(bits.size)
    times = t_ref + (index[None, :] + phases[:, None]) * ui
    inside = (times >= t_from) & (times <= t_to) & (index[None, :] >= 1)
    previous = np.concatenate(([0], 2 * bits[:-1] - 1))
    values = np.interp(times, t, v) - h1 * previous[None, :]
    return phases, bits, values, inside


def dfe_eye(t, v, t_ref, bits, t_from, t_to, h1, ui=UI, points=128):
    """Eye of v less h1 times the previous bit taken as +1 or -1, bit k occupying the UI from t_ref + k*ui.

    With h1 = 0 this is the raw eye. Opening, height and edges are read as measure.eye reads them.
    """
    _, bits, values, inside = eye_samples(t, v, t_ref, bits, t_from, t_to, h1, ui, points)
    ones = np.where(inside & (bits == 1), values, np.inf).min(axis=1)
    zeros = np.where(inside & (bits == 0), values, -np.inf).max(axis=1)
    if not (np.all(np.isfinite(ones)) and np.all(np.isfinite(zeros))):
        raise ValueError("a phase of the eye has no ones or no zeros inside the window")

    opening = ones - zeros
    left, right = measure.open_span(opening)
    return {"height_mv": 1e3 * float(opening.max()), "width_ui": right - left, "left_ui": left,
            "right_ui": right, "centre_ui": (left + right) / 2}


def h1_sweep(t, v, t_ref, bits, t_from, t_to, levels):
    """(signed code, h1 in V, DFE eye) at every code of the DAC, the sign bit swapping the pair.

    The thresholds never reach the analog path, so one record serves every code.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.diff(levels) > 0):
        raise ValueError("the DAC table must hold 64 rising levels")
    rows = []
    for code in range(-(CODES - 1), CODES):
        h1 = float(np.sign(code) * levels[abs(code)])
        rows.append((code, h1, dfe_eye(t, v, t_ref, bits, t_from, t_to, h1)))
    return rows


def best_code(rows):
    """Signed h1 code of the widest DFE eye, the taller one where widths tie."""
    if not rows:
        raise ValueError("no sweep rows")
    return max(rows, key=lambda row: (round(row[2]["width_ui"], 9), row[2]["height_mv"]))[0]


def centre_code(instants, t_ref, centre_ui, ui=UI):
    """Interpolator code that puts the D+ slicers' sampling instants, read at code 0, on the eye centre."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("no sampling instants")
    angles = 2 * np.pi * (instants - t_ref) / ui
    phase = float(np.angle(np.mean(np.exp(1j * angles))) / (2 * np.pi))
    return int(np.round((centre_ui - phase) * CODES_PER_UI)) % CODES


def lin_droop_pct(stage_out, full_swing):
    """Fall of a lin stage's incremental gain at its largest output against small signal, as a tanh."""
    peak = float(np.max(np.abs(stage_out)))
    if not (full_swing > 0 and peak < full_swing / 2):
        raise ValueError(f"lin stage output of {peak} V reaches its full swing of {full_swing} V")
    return 100 * (peak / (full_swing / 2)) ** 2


def corner_params(values, corner):
    """Design values carried to a corner by CORNER_FACTORS; entries that are absent stay absent."""
    if corner not in CORNER_FACTORS:
        raise ValueError(f"no corner factors for {corner}")
    factors = CORNER_FACTORS[corner]
    scaled = {name: list(entries) for name, entries in values.items()}
    for name, factor in SCALED.items():
        if name in scaled:
            scaled[name] = [value * factors[factor] for value in scaled[name]]
    return scaled


# HARNESS

def read_record(path):
    """Header settings, DAC levels and the columns time (s), la_first, first la_stage and slicer input (V)."""
    path = Path(path)
    if not path.is_file():
        raise DfeError(f"{path.name}: the harness wrote no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise DfeError(f"{path.name}: not a DFE harness record")
    found = HEADER.match(lines[0])
    if not found or not lines[1].startswith("# th_dac_h1_level ") or not lines[2].startswith("# time_ps"):
        raise DfeError(f"{path.name}: not a DFE harness record")
    try:
        settings = {"h1_code": int(found[1]), "h1_v": float(found[2]), "t_code": int(found[3]),
                    "t_v": float(found[4]), "lin": int(found[5]), "shunt": int(found[6])}
        levels = [float(value) for value in lines[1].split()[2:]]
    except ValueError:
        raise DfeError(f"{path.name}: unreadable header")
    if len(levels) != CODES:
        raise DfeError(f"{path.name}: {len(levels)} DAC levels, expected {CODES}")
    table = model_eye.read_columns(path, 4)
    return settings, levels, table[:, 0] * PS, table[:, 1], table[:, 2], table[:, 3]


def run(folder, params, channel, bits, h1_code, t_code, code, seed=model.SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not BINARY.is_file():
        raise DfeError(f"no DFE harness at {BINARY.relative_to(model.ROOT)}; run make model")
    name = f"dfe_{channel}_code{code}"
    wave, sent, instants = folder / f"{name}_wave.txt", folder / f"{name}_sent.txt", folder / f"{name}_instants.txt"
    text = model.run_binary([str(BINARY), f"+params={params}", f"+seed={seed}", f"+channel={channel}",
                             f"+bits={bits}", "+run_after_ps=0", f"+h1={h1_code}", f"+t={t_code}", f"+code={code}",
                             f"+wave={wave}", f"+sent={sent}", f"+instants={instants}"], folder, name)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}
    if not {"resolved_errors", "resolved_bits", "error_slicer_ones"} <= figures.keys():
        raise DfeError(f"{name}: the harness printed no count of resolved bits")
    settings, levels, t, first, second, slicer_in = read_record(wave)
    sent_bits, t_start = model_eye.sent_bits(model_eye.read_columns(sent, 2), UI)
    if len(sent_bits) != bits:
        raise DfeError(f"the harness sent {len(sent_bits)} bits, not {bits}")
    return {"settings": settings, "levels": levels, "t": t, "first": first, "second": second,
            "slicer_in": slicer_in, "bits": sent_bits, "t_start": t_start,
            "instants": model_eye.read_columns(instants, 1)[:, 0] * PS, "counts": figures}


def window(record):
    # The record starts at the first step, just after the first bit leaves.
    start = max(record["t_start"], record["t"][0])
    t_ref = start + measure.align_delay(record["t"], record["slicer_in"], record["bits"], UI, start, FLIGHT)
    return t_ref, t_ref + RUN_IN * UI, t_ref + (len(record["bits"]) - TAIL) * UI


def figures_of(record, params):
    values = characterise.read_params(params)
    t, bits = record["t"], record["bits"]
    t_ref, t_from, t_to = window(record)
    keep = (t >= t_from) & (t <= t_to)
    h1 = record["settings"]["h1_v"]
    dfe = dfe_eye(t, record["slicer_in"], t_ref, bits, t_from, t_to, h1)
    raw = dfe_eye(t, record["slicer_in"], t_ref, bits, t_from, t_to, 0.0)
    figures = {"h1_code": record["settings"]["h1_code"], "h1_mv": 1e3 * h1,
               "dfe_eye_width_ui": dfe["width_ui"], "dfe_eye_height_mv": dfe["height_mv"],
               "raw_eye_width_ui": raw["width_ui"], "raw_eye_height_mv": raw["height_mv"],
               "slicer_swing_mv": 1e3 * float(np.ptp(record["slicer_in"][keep])),
               "first_stage_swing_pct": measure.swing_pct(record["first"][keep], values["la_first_full_swing"][0])}
    if record["settings"]["lin"]:
        swing = values["la_stage_lin_full_swing"][0]
        figures["lin_droop_second_pct"] = lin_droop_pct(record["second"][keep], swing)
        figures["lin_droop_third_pct"] = lin_droop_pct(record["slicer_in"][keep], swing)
    return figures, dfe, (t_ref, t_from, t_to)


def write_eye_samples(path, record, params, seed, window_times, raw, dfe):
    """Raw and DFE slicer-input samples of the eye window, one row a phase of a bit, in mV."""
    t_ref, t_from, t_to = window_times
    h1 = record["settings"]["h1_v"]
    phases, bits, raw_values, inside = eye_samples(record["t"], record["slicer_in"], t_ref, record["bits"],
                                                   t_from, t_to, 0.0)
    _, _, dfe_values, _ = eye_samples(record["t"], record["slicer_in"], t_ref, record["bits"], t_from, t_to, h1)
    phase_index, bit_index = np.nonzero(inside)
    rows = np.column_stack([bit_index, phases[phase_index], bits[bit_index],
                            1e3 * raw_values[inside], 1e3 * dfe_values[inside]])
    order = np.lexsort((rows[:, 1], rows[:, 0]))
    settings = record["settings"]
    header = [f"params {Path(params).name} seed {seed} h1_code {settings['h1_code']} h1_mv {1e3 * h1:.4f} "
              f"t_code {settings['t_code']}"]
    for name, eye in (("raw", raw), ("dfe", dfe)):
        header.append(f"{name} width_ui {eye['width_ui']:.6g} height_mv {eye['height_mv']:.6g} "
                      f"left_ui {eye['left_ui']:.6g} right_ui {eye['right_ui']:.6g}")
    header.append("bit_index phase_ui bit raw_mv dfe_mv")
    np.savetxt(path, rows[order], fmt=["%d", "%.6f", "%d", "%.4f", "%.4f"], header="\n".join(header))


def main(argv=None):
    parser = argparse.ArgumentParser(description="DFE-mode eye of the lane model at fixed codes")
    parser.add_argument("--channel", choices=["long", "dfe"], required=True)
    parser.add_argument("--h1", type=int, required=True, help="signed h1 code, -63 to 63")
    parser.add_argument("--t", type=int, required=True, help="error slicer code, 0 to 63")
    parser.add_argument("--sweep", action="store_true", help="DFE eye width at every h1 code")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--params", default=str(model.DEFAULTS))
    parser.add_argument("--seed", type=int, default=model.SEED)
    parser.add_argument("--corner", choices=sorted(CORNER_FACTORS), help="design values carried to this corner")
    parser.add_argument("--out", default=str(model.ROOT / "build" / "dfe"))
    parser.add_argument("--eye", help="write the raw and DFE eye samples to this file")
    args = parser.parse_args(argv)
    if not (-CODES < args.h1 < CODES and 0 <= args.t < CODES):
        parser.error("h1 must lie in -63..63 and t in 0..63")

    try:
        if args.corner:
            scaled = corner_params(characterise.read_params(args.params), args.corner)
            Path(args.out).mkdir(parents=True, exist_ok=True)
            args.params = str(Path(args.out) / f"design_{args.corner}.params")
            Path(args.params).write_text(f"# Design values carried to {args.corner} by lucor.dfe's corner factors\n"
                                         + characterise.format_params(scaled, {}))
        record = run(args.out, args.params, args.channel, args.bits, args.h1, args.t, 0, args.seed)
        figures, dfe, (t_ref, t_from, t_to) = figures_of(record, args.params)
        if args.eye:
            raw = dfe_eye(record["t"], record["slicer_in"], t_ref, record["bits"], t_from, t_to, 0.0)
            write_eye_samples(args.eye, record, args.params, args.seed, (t_ref, t_from, t_to), raw, dfe)
        rows = []
        if args.sweep:
            rows = h1_sweep(record["t"], record["slicer_in"], t_ref, record["bits"], t_from, t_to, record["levels"])
            figures["best_h1_code"] = best_code(rows)

        # Decisions of the real slicers, demux and selection with the data clock on the DFE eye centre
        code = centre_code(record["instants"][record["instants"] >= t_from], t_ref, dfe["centre_ui"])
        counts = run(args.out, args.params, args.channel, args.bits, args.h1, args.t, code, args.seed)["counts"]
    except (model.ModelError, ValueError, OSError) as problem:
        print(f"dfe failed: {problem}", file=sys.stderr)
        return 1

    for code_row, h1, eye in rows:
        print(f"h1 code {code_row:3d} h1 {1e3 * h1:7.2f} mV dfe eye {eye['width_ui']:.4f} UI {eye['height_mv']:7.2f} mV")
    figures["interpolator_code"] = code
    figures.update(counts)
    print(f"DFE mode on the {args.channel} line, model on {Path(args.params).name}, seed {args.seed}, "
          f"{args.bits} bits, eye over bits {RUN_IN} to {args.bits - TAIL}")
    cpu.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
