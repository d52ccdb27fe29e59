import subprocess

import numpy as np
import pytest

from lucor import characterise, dfe, model
from lucor.prbs import prbs7

UI = dfe.UI
POINTS = 64  # samples a UI of the synthetic records
H0 = 0.1


def record(bits, h1, shaped):
    """Bit k over its UI: H0 d[k] sin(pi phase), plus h1 d[k-1], shaped alike or held flat."""
    bits = np.asarray(bits)
    level = 2 * bits - 1
    previous = np.concatenate(([0], level[:-1]))
    phase = (np.arange(bits.size * POINTS) % POINTS) / POINTS
    index = np.arange(bits.size * POINTS) // POINTS
    shape = np.sin(np.pi * phase)
    post = h1 * previous[index] * (shape if shaped else 1.0)
    return np.arange(bits.size * POINTS) * UI / POINTS, H0 * level[index] * shape + post


def window(t, bits):
    return 0.0, 8 * UI, (len(bits) - 8) * UI


# EYES

def test_dfe_eye_takes_h1_off_the_centre():
    bits = prbs7(300)
    t, v = record(bits, -0.03, shaped=True)
    t_ref, t_from, t_to = window(t, bits)
    raw = dfe.dfe_eye(t, v, t_ref, bits, t_from, t_to, 0.0)
    right = dfe.dfe_eye(t, v, t_ref, bits, t_from, t_to, -0.03)
    wrong = dfe.dfe_eye(t, v, t_ref, bits, t_from, t_to, 0.03)
    assert raw["height_mv"] == pytest.approx(140.0, abs=0.5)
    assert right["height_mv"] == pytest.approx(200.0, abs=0.5)
    assert wrong["height_mv"] == pytest.approx(80.0, abs=0.5)


def test_dfe_eye_width_against_a_flat_postcursor():
    bits = prbs7(300)
    t, v = record(bits, 0.05, shaped=False)
    t_ref, t_from, t_to = window(t, bits)
    raw = dfe.dfe_eye(t, v, t_ref, bits, t_from, t_to, 0.0)
    cancelled = dfe.dfe_eye(t, v, t_ref, bits, t_from, t_to, 0.05)
    # The raw eye is open where sin(pi phase) exceeds h1 / H0 = 0.5, that is 2/3 UI.
    assert raw["width_ui"] == pytest.approx(2 / 3, abs=0.01)
    assert raw["centre_ui"] == pytest.approx(0.5, abs=0.01)
    assert cancelled["width_ui"] == pytest.approx(1.0, abs=0.02)


def test_sweep_finds_the_signed_code():
    bits = prbs7(300)
    levels = 2.5e-3 * np.arange(64)
    for h1, code in ((-0.03, -12), (0.045, 18)):
        t, v = record(bits, h1, shaped=False)
        t_ref, t_from, t_to = window(t, bits)
        rows = dfe.h1_sweep(t, v, t_ref, bits, t_from, t_to, levels)
        assert len(rows) == 127
        assert dfe.best_code(rows) == code


def test_best_code_breaks_ties_on_height_in_either_order():
    narrow = {"width_ui": 0.5, "height_mv": 90.0}
    low = {"width_ui": 0.6, "height_mv": 50.0}
    high = {"width_ui": 0.6, "height_mv": 70.0}
    rows = [(-2, -0.005, narrow), (3, 0.0075, low), (-4, -0.01, high)]
    assert dfe.best_code(rows) == -4
    assert dfe.best_code(rows[::-1]) == -4
    with pytest.raises(ValueError):
        dfe.best_code([])


def test_sweep_refuses_a_table_that_is_not_rising():
    bits = prbs7(200)
    t, v = record(bits, 0.0, shaped=True)
    levels = 2.5e-3 * np.arange(64)
    levels[10] = levels[9]
    t_ref, t_from, t_to = window(t, bits)
    with pytest.raises(ValueError):
        dfe.h1_sweep(t, v, t_ref, bits, t_from, t_to, levels)
    with pytest.raises(ValueError):
        dfe.h1_sweep(t, v, t_ref, bits, t_from, t_to, levels[:32])


def test_dfe_eye_refuses_bad_input():
    bits = prbs7(200)
    t, v = record(bits, 0.0, shaped=True)
    with pytest.raises(ValueError):
        dfe.dfe_eye(t, v, 0.0, bits, 8 * UI, 400 * UI, 0.0)
    with pytest.raises(ValueError):
        dfe.dfe_eye(t, v, 0.0, bits, 8 * UI, 100 * UI, float("nan"))
    with pytest.raises(ValueError):
        dfe.dfe_eye(t, v, 0.0, np.full(200, 2), 8 * UI, 100 * UI, 0.0)


# CODE AND LINEARITY

def test_centre_code_moves_the_instants_onto_the_centre():
    instants = (np.arange(50) + 0.3) * UI + 1e-9
    assert dfe.centre_code(instants, 1e-9, 0.5) == 6
    late = (np.arange(50) + 0.9) * UI
    assert dfe.centre_code(late, 0.0, 0.4) % 32 == 16
    with pytest.raises(ValueError):
        dfe.centre_code([], 0.0, 0.5)


def test_lin_droop_of_a_tanh():
    assert dfe.lin_droop_pct(np.array([-0.15, 0.1, 0.12]), 0.95) == pytest.approx(9.97, abs=0.01)
    assert dfe.lin_droop_pct(np.array([0.05, -0.3]), 0.95) > 39.0
    with pytest.raises(ValueError):
        dfe.lin_droop_pct(np.array([0.5]), 0.95)


def test_corner_params_scale_only_their_entries():
    values = {"la_stage_lin_gain": [0.75], "la_stage_gain": [1.78], "channel_long_pulse": [0.1, 0.2]}
    slow = dfe.corner_params(values, "ss_hot")
    assert slow["la_stage_lin_gain"] == [pytest.approx(0.75 * 0.927)]
    assert slow["la_stage_gain"] == [1.78]
    assert slow["channel_long_pulse"] == [pytest.approx(0.1118), pytest.approx(0.2236)]
    assert "channel_dfe_pulse" not in slow
    assert values["la_stage_lin_gain"] == [0.75]
    fast = dfe.corner_params(values, "ff_cold")
    assert fast["la_stage_lin_gain"] == [pytest.approx(0.75 * 1.022)]
    with pytest.raises(ValueError):
        dfe.corner_params(values, "tt")


# RECORDS

def test_record_without_its_header_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("# time_ps first_v second_v slicer_in_v\n1.0 0 0 0\n2.0 0 0 0\n3.0 0 0 0\n")
    with pytest.raises(dfe.DfeError):
        dfe.read_record(path)
    with pytest.raises(dfe.DfeError):
        dfe.read_record(tmp_path / "missing.txt")


def test_record_with_a_short_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    levels = " ".join("0.0025" for _ in range(63))
    path.write_text(f"# h1_code -3 h1_v -7.5e-3 t_code 4 t_v 1e-2 lin 1 shunt 0\n# th_dac_h1_level {levels}\n"
                    "# time_ps first_v second_v slicer_in_v\n1.0 0 0 0\n")
    with pytest.raises(dfe.DfeError):
        dfe.read_record(path)


# HARNESS

@pytest.fixture(scope="module")
def harness():
    done = subprocess.run(["make", "-s", "model"], cwd=model.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return dfe.BINARY


def test_harness_resolves_with_h1_of_either_sign(harness, tmp_path):
    # The long line slightly over-equalises on design values, so some h1 leaves the DFE eye open at
    # -h1 and closed at +h1. A swapped pair or an inverted selection then turns the first count into errors.
    found = dfe.run(tmp_path, model.DEFAULTS, "long", 800, 0, 20, 0)
    t_ref, t_from, t_to = dfe.window(found)
    rows = {code: (h1, eye) for code, h1, eye in
            dfe.h1_sweep(found["t"], found["slicer_in"], t_ref, found["bits"], t_from, t_to, found["levels"])}
    code = next(code for code in range(1, 64) if rows[-code][1]["height_mv"] > 20 and rows[code][1]["height_mv"] < -20)
    h1, eye = rows[-code]
    instant_code = dfe.centre_code(found["instants"][found["instants"] >= t_from], t_ref, eye["centre_ui"])
    right = dfe.run(tmp_path, model.DEFAULTS, "long", 800, -code, 20, instant_code)
    wrong = dfe.run(tmp_path, model.DEFAULTS, "long", 800, code, 20, instant_code)["counts"]
    assert right["settings"] == {"h1_code": -code, "h1_v": pytest.approx(h1), "t_code": 20,
                                 "t_v": pytest.approx(0.05), "lin": 1, "shunt": 0}
    assert h1 < 0
    assert right["counts"]["resolved_bits"] > 400
    assert right["counts"]["resolved_errors"] == 0
    assert wrong["resolved_errors"] > 10


def test_harness_needs_the_dfe_entries(harness, tmp_path):
    values = characterise.read_params(model.DEFAULTS)
    del values["la_stage_lin_gain"]
    params = tmp_path / "no_lin.params"
    params.write_text(characterise.format_params(values, {}))
    with pytest.raises(model.ModelError):
        dfe.run(tmp_path, params, "long", 300, 0, 0, 0)
