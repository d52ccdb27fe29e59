import math
import subprocess

import numpy as np
import pytest

from lucor import channel, characterise, measure, model
from lucor.channel import LINES
from lucor.prbs import prbs7

ROOT = model.ROOT
CHECK = ROOT / "build" / "model" / "lucor_check_tb" / "Vlucor_check_tb"
FIRST_BIT = 1007.3e-12  # as in lucor_check_tb
BITS = 48


@pytest.fixture(scope="module")
def binaries():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return CHECK


def write_params(path, changes=None, drop=()):
    values = characterise.read_params(model.DEFAULTS)
    values.update(changes or {})
    for name in drop:
        del values[name]
    path.write_text(characterise.format_params(values, {}))
    return path


def run_check(binary, params, mode, out):
    return subprocess.run([str(binary), f"+params={params}", f"+mode={mode}", f"+out={out}", "+seed=3"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


# CHANNEL AGAINST NGSPICE

def pattern_run(line, folder, bits):
    """Far end of the ladder for unipolar NRZ bits from channel.PULSE_START, 2 V EMF for a one."""
    points = [(0.0, 0.0)]
    for k, bit in enumerate(bits):
        boundary = channel.PULSE_START + k * channel.UI
        level = 2.0 * bit
        if level != points[-1][1]:
            points += [(boundary, points[-1][1]), (boundary + channel.RAMP, level)]
    text = " ".join(f"{channel.spice_value(t)} {v:g}" for t, v in points)
    stop = channel.pulse_stop(line) + len(bits) * channel.UI
    stimulus = f"Vp sp 0 PWL({text})\nVn sn 0 0"
    analysis = f"tran {channel.PULSE_STEP:g} {stop:g} 0 {channel.PULSE_STEP:g}\nwrdata pattern.txt v(outp)"
    channel.run_ngspice(channel.termination_bench(line, channel.deck_path(line), stimulus, analysis), folder,
                        "pattern")
    table = channel.read_columns(folder / "pattern.txt", 2)
    return table[:, 0], table[:, 1]


def test_channel_fir_matches_the_ladder(binaries, tmp_path):
    line = LINES["short"]
    t, pulse = channel.ladder_pulse(line, tmp_path)
    start, taps = characterise.pulse_taps(t - channel.PULSE_START + characterise.PULSE_START, pulse)
    params = write_params(tmp_path / "channel.params", {
        "channel_short_start": [start], "channel_short_taps": [taps.size], "channel_short_pulse": list(taps)})
    done = run_check(binaries, params, "channel", tmp_path / "fir.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    fir = np.loadtxt(tmp_path / "fir.txt")
    t_model = fir[:, 0] * 1e-12 - FIRST_BIT

    bits = prbs7(BITS)
    t_spice, v_spice = pattern_run(line, tmp_path, bits)
    keep = (t_model > 0) & (t_model < t_spice[-1] - channel.PULSE_START)
    reference = np.interp(t_model[keep] + channel.PULSE_START, t_spice, v_spice)
    error = fir[keep, 1] - reference
    peak = np.max(np.abs(reference))
    # the skin-effect tail cut below 0.2 % of the peak builds up to about 1 % of the peak over 48 bits
    assert np.sqrt(np.mean(error ** 2)) < 0.01 * peak
    assert np.max(np.abs(error)) < 0.03 * peak


# JITTER AT THE SLICER

def fitted_sigma(path):
    """Spread of the sampling instant from the fraction of late decisions at each ramp offset."""
    table = np.loadtxt(path)
    offsets = np.unique(table[:, 0])
    late = np.array([table[table[:, 0] == offset, 1].mean() for offset in offsets])
    inside = (late > 0.02) & (late < 0.98)
    if np.count_nonzero(inside) < 3:
        return 0.0
    # P(instant after the crossing) = 1 - Phi(offset / sigma), so the probit of it is linear in offset
    probit = np.array([math.sqrt(2) * inverse_erf(1 - 2 * p) for p in late[inside]])
    slope = np.polyfit(offsets[inside], probit, 1)[0]
    return 1 / slope


def inverse_erf(y):
    low, high = -6.0, 6.0
    for _ in range(60):
        middle = (low + high) / 2
        if math.erf(middle) < y:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("jitter", [2e-12, 4e-12])
def test_slicer_applies_jitter_below_a_step(binaries, tmp_path, jitter):
    params = write_params(tmp_path / "jitter.params", {"clock_jitter_rms": [jitter], "slicer_noise_rms": [0.0]})
    done = run_check(binaries, params, "jitter", tmp_path / "decisions.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert fitted_sigma(tmp_path / "decisions.txt") == pytest.approx(jitter * 1e12, rel=0.12)


def test_slicer_without_jitter_decides_at_its_instant(binaries, tmp_path):
    params = write_params(tmp_path / "still.params", {"clock_jitter_rms": [0.0], "slicer_noise_rms": [0.0]})
    done = run_check(binaries, params, "jitter", tmp_path / "decisions.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(tmp_path / "decisions.txt")
    assert np.all(table[table[:, 0] < 0, 1] == 1)
    assert np.all(table[table[:, 0] > 0, 1] == 0)


# PARAMETER FILE READER

@pytest.mark.parametrize("edit, message", [
    ("drop", "slicer_offset missing"),
    ("count", "slicer_offset has 2 values"),
    ("garble", "not a number"),
    ("no_count", "no valid count"),
])
def test_model_refuses_a_bad_parameter_file(binaries, tmp_path, edit, message):
    path = write_params(tmp_path / "good.params")
    text = path.read_text()
    if edit == "drop":
        text = "\n".join(row for row in text.splitlines() if not row.startswith("slicer_offset "))
    elif edit == "count":
        text = text.replace("slicer_offset 1 0", "slicer_offset 2 0 0")
    elif edit == "garble":
        text = text.replace("slicer_clock_to_q 1 4e-10", "slicer_clock_to_q 1 4e-1O")
    else:
        text = text.replace("slicer_offset 1 0", "slicer_offset one 0")
    assert text != path.read_text()
    path.write_text(text)
    done = run_check(binaries, path, "jitter", tmp_path / "decisions.txt")
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


# SETTLE RECORD

def settle_record(path, columns, t_run=100e-9, stop=400e-9, block=None):
    t = np.arange(0, stop, 20e-12)
    lines = ["# time_ps block_ctl " + " ".join(columns), f"# t_run_ps {t_run * 1e12:.1f}"]
    values = {name: function(t) for name, function in columns.items()}
    block = block if block is not None else np.zeros_like(t)
    for k in range(t.size):
        lines.append(f"{t[k] * 1e12:.3f} {block[k]:.9e} " + " ".join(f"{values[name][k]:.9e}" for name in columns))
    path.write_text("\n".join(lines) + "\n")


def decay(tau, t_run=100e-9):
    return lambda t: np.where(t < t_run, 0.0, 0.02 * np.exp(-np.clip(t - t_run, 0, None) / tau))


@pytest.mark.parametrize("order", [("short:1", "long:1"), ("long:1", "short:1")])
def test_worst_settle_takes_the_slowest_column(tmp_path, order):
    taus = {"short:1": 5e-9, "long:1": 10e-9}
    settle_record(tmp_path / "s.txt", {name: decay(taus[name]) for name in order})
    t, t_run, _, columns = model.read_settle(tmp_path / "s.txt")
    worst, label = model.worst_settle(t, t_run, columns)
    assert label == "long:1"
    # 20 mV decaying to 1 mV takes tau ln 20, and the 8-UI average lags by about 4 UI
    assert worst == pytest.approx(10e-9 * math.log(20) + 4 * measure.UI, abs=0.5e-9)


@pytest.mark.parametrize("order", [("short:1", "long:1"), ("long:1", "short:1")])
def test_worst_ripple_takes_the_larger_column(tmp_path, order):
    amplitude = {"short:1": 1e-3, "long:1": 3e-3}
    columns = {name: (lambda a: lambda t: a * np.sin(2 * np.pi * t / (127 * measure.UI)))(amplitude[name])
               for name in order}
    settle_record(tmp_path / "s.txt", columns)
    t, _, _, read = model.read_settle(tmp_path / "s.txt")
    ripple, label = model.worst_ripple(t, read)
    assert label == "long:1"
    assert ripple == pytest.approx(6.0, rel=0.05)


def test_block_ripple_reads_the_block_run_only(tmp_path):
    t = np.arange(0, 400e-9, 20e-12)
    wave = 1e-3 * np.sin(2 * np.pi * t / (127 * measure.UI))  # one PRBS7 period, about 1.5 mV pp after averaging
    late = np.where(t > model.BLOCK_STOP, 0.05, 0.0)
    settle_record(tmp_path / "s.txt", {"short:1": decay(5e-9)}, block=wave + late)
    t, _, ctl, _ = model.read_settle(tmp_path / "s.txt")
    ripple = model.block_ripple(t, ctl, 0.5)
    assert ripple == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("text", ["", "# time_ps block_ctl a\n", "# time_ps block_ctl a\n# t_run_ps 1\n1 2\n"])
def test_read_settle_refuses_a_garbled_record(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(model.ModelError):
        model.read_settle(tmp_path / "bad.txt")


# TESTBENCH OUTPUT

def test_case_result_reads_its_figures():
    text = "noise\ncase wake_short_pos: pass\nwake_ns = 182.5\n"
    assert model.case_result(text, "wake_short_pos") == {"wake_ns": 182.5}


@pytest.mark.parametrize("text, error", [
    ("case wake_short_pos: fail (no lock)\n", model.CaseFailed),
    ("wake_ns = 10\n", model.ModelError),
    ("case wake_short_pos: pass\ncase wake_short_pos: pass\n", model.ModelError),
    ("case wake_short_pos: pass\nwake_ns = fast\n", model.ModelError),
])
def test_case_result_refuses_failures_and_garbled_output(text, error):
    with pytest.raises(error):
        model.case_result(text, "wake_short_pos")



LATE = ("check failed: wake took 312.5 ns\ncase wake_long_pos: fail (wake took 312.5 ns)\n"
        "wake_ns = 312.5\nfailed_checks = 1\n")


def test_a_late_wake_keeps_its_figure():
    with pytest.raises(model.CaseFailed) as failure:
        model.case_result(LATE, "wake_long_pos")
    assert failure.value.late_wake() == 312.5


@pytest.mark.parametrize("text", [
    "check failed: not locked at the end of the burst\ncheck failed: wake took 312.5 ns\n"
    "case wake_long_pos: fail (not locked at the end of the burst)\nwake_ns = 312.5\nfailed_checks = 2\n",
    "check failed: wake took 312.5 ns\ncase wake_long_pos: fail (wake took 312.5 ns)\nfailed_checks = 1\n",
    "case wake_long_pos: fail (no lock)\nfailed_checks = 1\n",
])
def test_any_other_failure_leaves_the_wake_unmeasured(text):
    with pytest.raises(model.CaseFailed) as failure:
        model.case_result(text, "wake_long_pos")
    assert failure.value.late_wake() is None


def fake_training(monkeypatch, tmp_path, outputs):
    binary = tmp_path / "Vlucor_tb"
    binary.write_text("")
    monkeypatch.setattr(model, "TB_BINARY", binary)
    monkeypatch.setattr(model, "wake_swing_mv", lambda trace: 0.5)

    def run_binary(command, folder, name):
        case = name.removeprefix("tb_")
        return outputs.get(case, f"case {case}: pass\nwake_ns = 120.0\ncold_train_us = 0.8\nfailed_checks = 0\n")
    monkeypatch.setattr(model, "run_binary", run_binary)
    return model.training({"SIGNOFF_DIR": str(tmp_path)}, tmp_path / "model.params")


def test_training_prints_a_late_wake_as_the_worse_case(monkeypatch, tmp_path):
    figures, problems = fake_training(monkeypatch, tmp_path, {"wake_long_pos": LATE})
    assert figures["wake_long_ns"] == 312.5
    assert figures["wake_short_ns"] == 120.0
    assert len(problems) == 1 and "wake took 312.5 ns" in problems[0]


def test_training_leaves_out_a_wake_that_failed_otherwise(monkeypatch, tmp_path):
    broken = LATE.replace("wake_long_pos", "wake_long_neg").replace("check failed: wake took",
                                                               "check failed: fail is set\ncheck failed: wake took")
    figures, problems = fake_training(monkeypatch, tmp_path, {"wake_long_neg": broken})
    assert "wake_long_ns" not in figures
    assert "wake_short_ns" in figures and len(problems) == 1

# WAKE TRACE

def write_wake_trace(path, swing=0.02, t_run_ps=40_000.0):
    t = np.arange(20_000.0, t_run_ps + 300_000.0, 19.53125)
    after = np.clip(t - t_run_ps, 0, None) / 10_000.0
    v = 0.004 * np.sin(2 * np.pi * t / (127 * 625.0)) + swing * after * np.exp(-after)
    path.write_text(f"# t_run_ps {t_run_ps:.0f}\n" + "".join(f"{a:.1f} {b:.6e}\n" for a, b in zip(t, v)))


def test_wake_swing_of_a_trace(tmp_path):
    trace = tmp_path / "wake.txt"
    write_wake_trace(trace, swing=-0.02)
    assert model.wake_swing_mv(trace) == pytest.approx(20 / np.e, rel=0.05)
    write_wake_trace(trace, swing=0.006)
    assert model.wake_swing_mv(trace) == pytest.approx(6 / np.e, rel=0.05)


def test_wake_trace_missing_or_garbled_fails(tmp_path):
    trace = tmp_path / "wake.txt"
    with pytest.raises(model.ModelError):
        model.read_wake_trace(trace)
    write_wake_trace(trace)
    text = trace.read_text().splitlines()
    trace.write_text("\n".join(text[1:]))
    with pytest.raises(model.ModelError, match="not a wake trace"):
        model.read_wake_trace(trace)
    text[200] = "12.0 nan"
    trace.write_text("\n".join(text))
    with pytest.raises(model.ModelError, match="finite"):
        model.read_wake_trace(trace)
    text[200] = "12.0 x"
    trace.write_text("\n".join(text))
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_wake_trace(trace)
