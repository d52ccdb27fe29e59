import subprocess

import pytest

from lucor import lane, model, model_eye
from lucor.prbs import prbs7

CASES = model.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def harness():
    done = subprocess.run(["make", "-s", "model"], cwd=model.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return model_eye.EYE_BINARY


def test_width_error_both_signs():
    assert model_eye.width_error_pct(0.6, 0.5) == pytest.approx(20.0)
    assert model_eye.width_error_pct(0.4, 0.5) == pytest.approx(20.0)
    assert model_eye.width_error_pct(0.5, 0.5) == 0.0


@pytest.mark.parametrize("model_ui, transistor_ui", [(0.5, 0.0), (0.5, -0.1), (float("nan"), 0.5), (0.5, float("nan"))])
def test_width_error_refuses_what_is_not_a_width(model_ui, transistor_ui):
    with pytest.raises(ValueError):
        model_eye.width_error_pct(model_ui, transistor_ui)


def test_sent_record_read():
    bits, start = model_eye.sent_bits(model_eye.read_columns(CASES / "model_sent_good.txt", 2), lane.UI)
    assert bits == [0, 1, 1]
    assert start == pytest.approx(9.766e-12)


@pytest.mark.parametrize("name", ["model_sent_uneven.txt", "model_sent_not_bit.txt"])
def test_sent_record_refused(name):
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.sent_bits(model_eye.read_columns(CASES / name, 2), lane.UI)


@pytest.mark.parametrize("name", ["model_wave_extra_column.txt", "model_wave_bad_number.txt",
                                  "model_wave_header_only.txt", "no_such_record.txt"])
def test_wave_record_refused(name):
    with pytest.raises(model_eye.ModelEyeError):
        model_eye.read_columns(CASES / name, 2)


def test_harness_sends_the_lane_bits_and_opens_an_eye(harness, tmp_path):
    count = 200
    env = {"SIGNOFF_DIR": str(tmp_path)}
    time, diff, bits, start = model_eye.slicer_waveform(env, model.DEFAULTS, "short", count, 52e-9)
    assert bits == prbs7(count)
    eye, _, _, _ = lane.slicer_eye(time, diff, bits, "short", start)
    assert 0.3 < eye["width_ui"] <= 1.0
    assert eye["height_mv"] > 50


@pytest.mark.parametrize("arguments", [["+channel=medium", "+bits=200", "+run_after_ps=0"],
                                       ["+channel=long", "+bits=20", "+run_after_ps=0"],
                                       ["+channel=long", "+bits=200", "+run_after_ps=-5"],
                                       ["+channel=long", "+bits=200"]])
def test_harness_refuses_bad_arguments(harness, tmp_path, arguments):
    done = subprocess.run([str(harness), f"+params={model.DEFAULTS}", f"+wave={tmp_path / 'w'}",
                           f"+sent={tmp_path / 's'}"] + arguments, cwd=model.ROOT, capture_output=True, text=True)
    assert done.returncode != 0
