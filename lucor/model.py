import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lucor import aperture, characterise, cpu, decks, measure, spice, wake

ROOT = Path(__file__).resolve().parent.parent
SETTLE_BINARY = ROOT / "build" / "model" / "lucor_settle_tb" / "Vlucor_settle_tb"
TB_BINARY = ROOT / "build" / "tb" / "Vlucor_tb"
DEFAULTS = ROOT / "model" / "default.params"

SEED = 1
TOLERANCE_MV = 1.0
BLOCK_STOP = characterise.BLOCK_START + characterise.BLOCK_BITS * characterise.UI
MODEL_SECONDS = 600  # each Verilator run; a hang is a failure

# Not measured by the block runs: taken from the design values as they stand in the defaults.
ASSUMED = ["slicer_clock_to_q", "slicer_offset", "slicer_noise_rms", "clock_jitter_rms",
           "demux_clock_delay", "demux_data_delay"]

WAKE_CASES = {"wake_short_ns": ["wake_short_pos", "wake_short_neg"],
              "wake_long_ns": ["wake_long_pos", "wake_long_neg"]}
COLD_CASES = {"cold_train_short_us": "cold_short", "cold_train_long_us": "cold_long"}

# The testbench fails a wake case past 250 ns, the rows' own limit. A case whose only failed check is that
# one still measured its wake, and the figure is printed so that the row, not the case, judges it.
WAKE_LIMIT_CHECK = re.compile(r"^wake took [-+0-9.eE]+ ns$")


class ModelError(spice.SpiceError):
    pass


class CaseFailed(Exception):
    """A testbench case that ran and reported a failure, with the figures and failed checks it printed."""

    def __init__(self, message, figures=None, checks=()):
        super().__init__(message)
        self.figures = figures or {}
        self.checks = list(checks)

    def late_wake(self):
        """wake_ns when the testbench's own time limit is the only check that failed, else None."""
        if self.checks and all(WAKE_LIMIT_CHECK.match(check) for check in self.checks):
            return self.figures.get("wake_ns")
        return None


# SETTLE HARNESS

def read_settle(path):
    """Time (s), run instant (s), the block's ctl and the spread columns {label: correction in V}."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# time_ps block_ctl") or not lines[1].startswith("# t_run_ps"):
        raise ModelError(f"{path}: not a settle harness record")
    labels = lines[0].split()[3:]
    try:
        t_run = float(lines[1].split()[2]) * 1e-12
        table = np.array([[float(x) for x in line.split()] for line in lines[2:]])
    except (ValueError, IndexError) as problem:
        raise ModelError(f"{path}: unreadable line ({problem})")
    if table.ndim != 2 or table.shape[1] != 2 + len(labels) or table.shape[0] < 100:
        raise ModelError(f"{path}: expected {2 + len(labels)} columns in at least 100 rows")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: value not finite")
    columns = {label: table[:, 2 + k] for k, label in enumerate(labels)}
    return table[:, 0] * 1e-12, t_run, table[:, 1], columns


def worst_settle(t, t_run, columns):
    """Largest settle time over the spread columns (corrections already input-referred), and its label."""
    if not columns:
        raise ModelError("no spread columns")
    settle = {label: measure.settle_time(t, v, t_run, measure.PRBS7_PERIOD, TOLERANCE_MV, 1e3)
              for label, v in columns.items()}
    label = max(settle, key=settle.get)
    return settle[label], label


def worst_ripple(t, columns):
    """Largest peak-to-peak of the 8-UI averaged correction over the last PRBS7 period, mV, and its label."""
    ripple = {label: measure.ripple_pp(t, v, measure.PRBS7_PERIOD, 1e3) for label, v in columns.items()}
    label = max(ripple, key=ripple.get)
    return ripple[label], label


def block_ripple(t, ctl, slope):
    """Peak-to-peak of the 8-UI average of the block's correction over its last PRBS7 period, mV."""
    keep = t <= BLOCK_STOP
    return measure.ripple_pp(t[keep], ctl[keep], measure.PRBS7_PERIOD, 1e3 * slope)


def run_binary(command, folder, name):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name} ran past {MODEL_SECONDS} s")
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "%Fatal" in done.stdout + done.stderr or "%Error" in done.stdout + done.stderr:
        raise ModelError(f"{name} failed (exit {done.returncode}), see {name}.log")
    return done.stdout


def settle(env, params, slope):
    if not SETTLE_BINARY.is_file():
        raise ModelError(f"no settle harness at {SETTLE_BINARY.relative_to(ROOT)}; run make model")
    record = Path(env["SIGNOFF_DIR"]) / "settle.txt"
    run_binary([str(SETTLE_BINARY), f"+params={params}", f"+seed={SEED}", f"+out={record}"],
               env["SIGNOFF_DIR"], "settle")
    t, t_run, ctl, columns = read_settle(record)
    worst, label = worst_settle(t, t_run, columns)
    wander, _ = worst_ripple(t, columns)
    return {"settle_ns": 1e9 * worst, "ripple_mv": block_ripple(t, ctl, slope), "chain_ripple_mv": wander}, label


# LOGIC TESTBENCH

def case_result(text, case):
    """Figures a testbench case printed, {name: value}; a failed, missing or repeated verdict raises."""
    verdicts = re.findall(rf"^case {re.escape(case)}: (.*)$", text, re.M)
    if len(verdicts) != 1:
        raise ModelError(f"case {case}: {len(verdicts)} verdict lines")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"case {case}: {name} = {value} is not a number")
    if verdicts[0].strip() != "pass":
        checks = [check.strip() for check in re.findall(r"^check failed: (.*)$", text, re.M)]
        raise CaseFailed(f"case {case}: {verdicts[0].strip()}", figures, checks)
    return figures


def testbench_case(env, params, case, figure, extra=()):
    text = run_binary([str(TB_BINARY), f"+case={case}", f"+params={params}", f"+seed={SEED}", *extra],
                      env["SIGNOFF_DIR"], f"tb_{case}")
    figures = case_result(text, case)
    if figure not in figures or not np.isfinite(figures[figure]):
        raise ModelError(f"case {case} passed but printed no {figure}")
    return figures[figure]


def read_wake_trace(path):
    """Time (s), the instant run rose (s) and the input-referred correction (V) of a wake trace."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if len(lines) < 100 or not lines[0].startswith("# t_run_ps "):
        raise ModelError(f"{path}: not a wake trace")
    try:
        t_run = float(lines[0].split()[2]) * 1e-12
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except (ValueError, IndexError) as problem:
        raise ModelError(f"{path}: unreadable line ({problem})")
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: expected two finite columns")
    return table[:, 0] * 1e-12, t_run, table[:, 1]


def wake_swing_mv(path):
    """Size of the swing of the correction's 8-UI average after run rises at a wake, input-referred, mV."""
    t, t_run, correction = read_wake_trace(path)
    _, largest = wake.wake_swing(t, correction, t_run, 1e3)
    return abs(largest)


def training(env, params):
    if not TB_BINARY.is_file():
        raise ModelError(f"no logic testbench at {TB_BINARY.relative_to(ROOT)}; run make logic-bin")
    figures, problems, swings = {}, [], []
    for name, cases in WAKE_CASES.items():
        try:
            times = []
            for case in cases:
                trace = Path(env["SIGNOFF_DIR"]) / f"wake_{case}.txt"
                try:
                    times.append(testbench_case(env, params, case, "wake_ns", [f"+wake_trace={trace}"]))
                except CaseFailed as failure:
                    late = failure.late_wake()
                    if late is None or not np.isfinite(late):
                        raise
                    problems.append(str(failure))
                    times.append(late)
                swings.append(wake_swing_mv(trace))
            figures[name] = max(times)
        except CaseFailed as problem:
            problems.append(str(problem))
    if len(swings) == sum(len(cases) for cases in WAKE_CASES.values()):
        figures["wake_swing_mv"] = max(swings)
    for name, case in COLD_CASES.items():
        try:
            figures[name] = testbench_case(env, params, case, "cold_train_us")
        except CaseFailed as problem:
            problems.append(str(problem))
    return figures, problems


# PARAMETERS

def measured(env):
    values, figures = {}, {}
    for name in ("short", "long"):
        values.update(characterise.channel(env, name))
    ctle, fits = characterise.ctle(env)
    values.update(ctle)
    figures.update({f"ctle_fit_{name}_db": error for name, error in fits.items()})
    values.update(characterise.la_first(env))
    values.update(characterise.compensator(env))
    values.update(characterise.la_stage(env))
    detectors, detector_figures = characterise.detectors(env, values["correction_slope"][0])
    values.update(detectors)
    figures.update(detector_figures)
    values.update(characterise.interpolators(env))
    values["slicer_aperture"] = [aperture.sampling_instant(env)]
    defaults = characterise.read_params(DEFAULTS)
    for name in ASSUMED:
        values[name] = defaults[name]
    return values, figures


def write_params(env, values):
    params = Path(env["SIGNOFF_DIR"]) / "model.params"
    notes = {name: "design value, not measured by the block runs" for name in ASSUMED}
    params.write_text(f"# Model parameters measured at corner {env['SIGNOFF_CORNER']}\n"
                      + characterise.format_params(values, notes))
    return params


def main(argv=None):
    try:
        env = decks.environment()
        values, figures = measured(env)
        params = write_params(env, values)
        loop, label = settle(env, params, values["correction_slope"][0])
        figures.update(loop)
        figures["ripple_difference_mv"] = abs(figures["ripple_mv"] - figures["block_ripple_mv"])
        trained, problems = training(env, params)
        figures.update(trained)
    except (spice.SpiceError, ValueError, OSError) as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        return 1

    figures["sampling_instant_ps"] = 1e12 * values["slicer_aperture"][0]
    figures["jitter_rms_ps"] = 1e12 * values["clock_jitter_rms"][0]
    figures["noise_rms_mv"] = 1e3 * values["slicer_noise_rms"][0]
    cpu.print_figures(figures)
    print(f"worst settling: {label} (channel:detector:zero:pole time constant factors)")
    for problem in problems:
        print(f"testbench: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
