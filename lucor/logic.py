import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lucor import cdr, characterise, cpu, dfe

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "tb" / "Vlucor_tb"
DFE_BINARY = ROOT / "build" / "tb_dfe" / "Vlucor_tb"
PARAMS = ROOT / "model" / "default.params"
SEED = 1

CASES = [
    "cold_short", "cold_long",
    "wake_short_pos", "wake_short_neg", "wake_long_pos", "wake_long_neg",
    "offset_below", "offset_above", "offset_twice", "offset_four",
    "no_transitions", "silent_wake_neg", "silent_wake_pos", "no_lock", "reset_mid_burst", "wake_toggle",
    "full_circle", "registers", "run_wake", "run_gap", "lane_code_short", "lane_code_long",
]
RANGE_CASES = {"offset_below", "offset_above", "offset_twice", "offset_four", "no_transitions",
               "silent_wake_neg", "silent_wake_pos"}

# DFE cases run on the bench built with the DFE lane, each with the logic's selection and again, under
# the name with _ref, with the bench's reference selection.
DFE_BASES = ["cold_dfe", "dfe_negative", "dfe_wake", "dfe_fail", "dfe_flip", "dfe_mode_change", "dfe_tap"]
DFE_CASES = [name for base in DFE_BASES for name in (base, base + "_ref")]
ALL_CASES = CASES + DFE_CASES

# Five times the 26 dB line's pulse response drives la_first into limiting and puts both data levels
# at the slicers above the DAC's top code of about 157 mV.
FAIL_PULSE_SCALE = 5.0
# The 26 dB line with 0.2 of its pulse response added one UI later closes the raw eye at tt and leaves
# the DFE eye open, so that dfe_tap and dfe_flip decide through the speculative pair.
TAP_ECHO = 0.2
UI_STEPS = 32  # pulse response steps of 19.53125 ps a UI
FLIP_PS = 45e6  # after cold training in DFE mode, which the sequencer bounds at 57.6 us
H1_SWEEP_T_CODE = 32

RESET_SOURCES = ["rtl/lucor_pkg.sv"]
RESET_BENCH = "tb/reset_tb.sv"

VERDICT = re.compile(r"^case (\S+): (pass|fail)(?: \((.*)\))?\s*$", re.M)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)


class LogicError(Exception):
    pass


def read_params(path):
    """Entries NAME COUNT V0 .. V(COUNT-1) of a model parameter file, '#' starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no parameter file {path}")
    tokens = []
    for line in path.read_text().splitlines():
        tokens += line.split("#", 1)[0].split()
    params, position = {}, 0
    while position < len(tokens):
        name = tokens[position]
        if name in params:
            raise LogicError(f"{path}: {name} given twice")
        try:
            count = int(tokens[position + 1])
            values = [float(token) for token in tokens[position + 2:position + 2 + count]]
        except (IndexError, ValueError) as problem:
            raise LogicError(f"{path}: entry {name} is not NAME COUNT VALUES") from problem
        if count < 1 or len(values) != count:
            raise LogicError(f"{path}: entry {name} has {len(values)} of {count} values")
        params[name] = values
        position += 2 + count
    return params


def correction_range(params):
    """Magnitude of the correction range in volts; the sign is the loop's polarity."""
    values = params.get("correction_range")
    if values is None or len(values) != 1:
        raise LogicError("the parameters give no single correction_range")
    if not 0.0 < abs(values[0]) < 1.0:
        raise LogicError(f"correction_range {values[0]} V is not usable")
    return abs(values[0])


def parse_case(name, text):
    """(failed checks, figures) of one case's output; anything missing or garbled raises."""
    verdicts = VERDICT.findall(text)
    if len(verdicts) != 1:
        raise LogicError(f"{name}: {len(verdicts)} verdict lines")
    case, verdict, _ = verdicts[0]
    if case != name:
        raise LogicError(f"{name}: verdict is for case {case}")
    figures = {}
    for figure, value in FIGURE.findall(text):
        try:
            figures[figure] = float(value)
        except ValueError as problem:
            raise LogicError(f"{name}: figure {figure} = {value} is not a number") from problem
    if "failed_checks" not in figures or figures["failed_checks"] != int(figures["failed_checks"]):
        raise LogicError(f"{name}: no count of failed checks")
    failed = int(figures.pop("failed_checks"))
    if (verdict == "pass") != (failed == 0):
        raise LogicError(f"{name}: verdict {verdict} with {failed} failed checks")
    if name.startswith("lane_code"):
        figures["mean_code"] = cdr.circular_mean(cdr.parse_codes(text))
    return failed, figures


def base_name(name):
    return name[:-4] if name.endswith("_ref") else name


def model_sweep(folder, params_file, seed):
    """Best h1 code of lucor.dfe's sweep on the DFE line of params_file, with the raw and DFE eyes there."""
    try:
        record = dfe.run(Path(folder) / "dfe_sweep", params_file, "dfe", dfe.BITS, 0, H1_SWEEP_T_CODE, 0, seed)
        figures, _, (t_ref, t_from, t_to) = dfe.figures_of(record, params_file)
        rows = dfe.h1_sweep(record["t"], record["slicer_in"], t_ref, record["bits"], t_from, t_to, record["levels"])
    except (dfe.DfeError, ValueError, OSError) as problem:
        raise LogicError(f"the model's h1 sweep failed: {problem}") from problem
    best = dfe.best_code(rows)
    widest = next(eye for code, _, eye in rows if code == best)
    return {"best_h1_code": best, "raw_eye_width_ui": figures["raw_eye_width_ui"],
            "raw_eye_height_mv": figures["raw_eye_height_mv"], "model_dfe_eye_width_ui": widest["width_ui"],
            "model_dfe_eye_height_mv": widest["height_mv"]}


def dfe_values(params_file):
    """The parameters of params_file, which must hold the 26 dB line's pulse response."""
    try:
        values = characterise.read_params(params_file)
    except (ValueError, OSError) as problem:
        raise LogicError(f"{params_file}: {problem}") from problem
    if "channel_dfe_pulse" not in values:
        raise LogicError(f"{params_file}: no channel_dfe_pulse")
    return values


def fail_params(folder, params_file):
    """Copy of the parameters with the 26 dB line's pulse response scaled by FAIL_PULSE_SCALE."""
    values = dfe_values(params_file)
    values["channel_dfe_pulse"] = [FAIL_PULSE_SCALE * value for value in values["channel_dfe_pulse"]]
    path = Path(folder) / "dfe_fail.params"
    path.write_text(f"# The 26 dB line's pulse response scaled by {FAIL_PULSE_SCALE:g}\n"
                    + characterise.format_params(values, {}))
    return path


def tap_params(folder, params_file):
    """Copy of the parameters with TAP_ECHO of the 26 dB line's pulse response added one UI later."""
    values = dfe_values(params_file)
    pulse = values["channel_dfe_pulse"]
    echoed = pulse + [0.0] * UI_STEPS
    for index, value in enumerate(pulse):
        echoed[index + UI_STEPS] += TAP_ECHO * value
    values["channel_dfe_pulse"] = echoed
    values["channel_dfe_taps"] = [len(echoed)]
    path = Path(folder) / "dfe_tap.params"
    path.write_text(f"# The 26 dB line with {TAP_ECHO:g} of its pulse response one UI later\n"
                    + characterise.format_params(values, {}))
    return path


def run_case(binary, name, folder, params_file, seed, range_v, extra=()):
    command = [str(binary), f"+case={name}", f"+params={params_file}", f"+seed={seed}"] + list(extra)
    if name in RANGE_CASES:
        command.append(f"+range={range_v:.6g}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{name}: simulation exited with {result.returncode}: {text.strip().splitlines()[-1:]}")
    return parse_case(name, text)


def reset_test(folder):
    """Unknown output bits of the Icarus reset test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    sources = RESET_SOURCES + sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv")
                                     if path.name != "lucor_pkg.sv")
    program = Path(folder) / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources + [RESET_BENCH],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"reset test does not compile: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "reset_tb.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise LogicError("reset test printed no count of unknown outputs")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking logic bench around the lane model")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--binary", default=str(BINARY))
    parser.add_argument("--dfe-binary", default=str(DFE_BINARY))
    parser.add_argument("--case", action="append", choices=ALL_CASES, help="run only these cases")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    broken = []
    try:
        range_v = correction_range(read_params(args.params))
        names = args.case or ALL_CASES
        for binary in {args.dfe_binary if name in DFE_CASES else args.binary for name in names}:
            if not Path(binary).is_file():
                raise LogicError(f"no bench binary {binary} (make logic-bin)")
    except LogicError as problem:
        print(problem, file=sys.stderr)
        return 1

    failures, cases = 0, 0
    sweeps = {}
    for name in names:
        try:
            binary, params_file, extra, known = args.binary, args.params, [], {}
            if name in DFE_CASES:
                binary = args.dfe_binary
            if base_name(name) in ("dfe_tap", "dfe_flip"):
                params_file = tap_params(folder, args.params)
            if base_name(name) in ("cold_dfe", "dfe_tap", "dfe_flip"):
                line = "dfe" if base_name(name) == "cold_dfe" else "tap"
                if line not in sweeps:
                    sweeps[line] = model_sweep(Path(folder) / f"sweep_{line}", params_file, args.seed)
                known = sweeps[line]
                extra.append(f"+h1_best={known['best_h1_code']}")
            elif base_name(name) == "dfe_fail":
                params_file = fail_params(folder, args.params)
            if base_name(name) == "dfe_flip":
                extra.append(f"+flip_ps={FLIP_PS:.0f}")
            failed, figures = run_case(binary, name, folder, params_file, args.seed, range_v, extra)
            for figure, value in known.items():
                figures.setdefault(figure, value)
        except LogicError as problem:
            print(problem, file=sys.stderr)
            broken.append(name)
            continue
        cases += 1
        failures += failed
        print(f"case {name}: {'pass' if failed == 0 else 'fail'}")
        for figure, value in figures.items():
            print(f"{name}_{figure} = {value:.6g}")

    try:
        unknown = reset_test(folder)
    except LogicError as problem:
        print(problem, file=sys.stderr)
        broken.append("reset_test")
        unknown = None

    print(f"failures = {failures + len(broken)}")
    print(f"cases = {cases}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu.used_seconds():.6g}")
    if broken:
        print("no verdict from: " + ", ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
