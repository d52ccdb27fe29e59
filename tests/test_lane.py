import numpy as np
import pytest

from lucor import aperture, lane, measure, model, model_eye


def test_gray_changes_one_bit_a_step():
    words = [lane.gray(code) for code in range(lane.CODES)]
    assert words[:4] == [0, 1, 3, 2]
    assert words[31] == 0b010000 and words[32] == 0b110000
    for first, second in zip(words, words[1:] + words[:1]):
        assert bin(first ^ second).count("1") == 1


def test_unwrap_keeps_phases_beside_the_centre():
    phases = np.array([0.98, 0.02, 0.05])
    assert np.allclose(lane.unwrap_about(phases, 0.0), [-0.02, 0.02, 0.05])
    assert np.allclose(lane.unwrap_about(phases, 1.0), [0.98, 1.02, 1.05])


def test_clock_phases_add_the_sampling_instant():
    time = np.linspace(0, 5e-9, 5001)
    clock = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 800e6 * (time - 0.1e-9)))
    found = lane.clock_phases(time, {"v(ckd)": clock}, ["v(ckd)"], 1.8, 0, 5e-9, 24.2e-12)
    assert np.allclose(found[:2], [0.1e-9 + 24.2e-12, 1.35e-9 + 24.2e-12], atol=2e-12)
    found = lane.clock_phases(time, {"v(ckd)": clock}, ["v(ckd)"], 1.8, 0, 5e-9, 0.0)
    assert np.allclose(found[:2], [0.1e-9, 1.35e-9], atol=2e-12)
    with pytest.raises(lane.LaneError):
        lane.clock_phases(time, {"v(ckd)": np.zeros_like(time)}, ["v(ckd)"], 1.8, 0, 5e-9, 24.2e-12)


def lane_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def trained_model(monkeypatch, tmp_path, printed):
    binary = tmp_path / "Vlucor_tb"
    binary.write_text("")
    monkeypatch.setattr(model, "TB_BINARY", binary)
    monkeypatch.setattr(model, "measured", lambda env: ({"slicer_aperture": [13.6e-12]}, {}))
    monkeypatch.setattr(model, "write_params", lambda env, values: tmp_path / "model.params")
    monkeypatch.setattr(model, "run_binary", lambda command, folder, name: printed)


def test_failed_block_run_stops_the_lane(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)

    def fail(env):
        raise aperture.ApertureError("slicer unresolved")
    monkeypatch.setattr(model, "measured", fail)
    assert lane.main(["short"]) == 1


def test_trained_code_is_the_circular_mean(monkeypatch, tmp_path):
    # a dither across the wrap: plain mean 37.4, circular mean 63
    lane_environment(monkeypatch, tmp_path)
    trained_model(monkeypatch, tmp_path, "case lane_code_long: pass\ncodes = 61 62 63 0 1\n")
    code, mean, instant, params = lane.trained_code(lane.environment(), "long")
    assert code == 63 and mean == pytest.approx(63.0) and instant == pytest.approx(13.6e-12)
    assert params == tmp_path / "model.params"


def test_missing_eye_harness_stops_the_lane(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    trained_model(monkeypatch, tmp_path, "case lane_code_long: pass\ncodes = 61 62 63 0 1\n")
    monkeypatch.setattr(model_eye, "EYE_BINARY", tmp_path / "absent")
    assert lane.main(["long"]) == 1


def test_failed_training_stops_the_lane(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    trained_model(monkeypatch, tmp_path, "case lane_code_short: fail (training failed)\n")
    with pytest.raises(lane.LaneError):
        lane.trained_code(lane.environment(), "short")
    assert lane.main(["short"]) == 1


def test_training_without_codes_fails(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    trained_model(monkeypatch, tmp_path, "case lane_code_short: pass\n")
    assert lane.main(["short"]) == 1


def test_missing_testbench_stops_the_lane(monkeypatch, tmp_path):
    lane_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(model, "TB_BINARY", tmp_path / "absent")
    with pytest.raises(lane.LaneError):
        lane.trained_code(lane.environment(), "long")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lane.LaneError):
        lane.environment()
    assert lane.main(["long"]) == 1


def test_header_that_is_not_there_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(lane.LaneError):
        lane.environment()


def test_lane_deck_carries_the_gray_code_and_channel(tmp_path):
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8"}
    deck = lane.lane_deck(env, "long", 31, [1, 0, 1, 1], 10e-9)
    # code 31 is Gray 010000: only code4 high
    assert "Vcode4 code4_src 0 1.8" in deck and "Vcode5 code5_src 0 0.0" in deck
    assert "Vcode0 code0_src 0 0.0" in deck
    assert "channel_long" in deck and "Vlong long_src 0 1.8" in deck
    assert ".include h.spice" in deck and ".include n.spice" in deck
    assert ".option klu" in deck and ".tran 10p 1e-08 0 2.5e-11" in deck


def test_other_transients_keep_the_10ps_cap():
    assert ".tran 10p 2e-08 0 1e-11" in lane.transient(20e-9, "out.txt", ["v(a)"])


def test_echoed_value_must_be_there():
    assert lane.echoed("gain0 = 1.5\nfull = 0.9", "full") == pytest.approx(0.9)
    with pytest.raises(lane.LaneError):
        lane.echoed("gain0 = 1.5", "ctl0")


def test_start_offset_is_read_at_the_first_counted_bit():
    # shift 49 puts the first counted bit at 81.48 UI, and the window start is at 92 UI
    t_ref, shift, scale = 14e-9, 49, 1e3 * 0.75 / 1.67
    sampled = t_ref + (np.arange(252) + 0.48) * lane.UI
    words = t_ref + (shift + 8 * np.arange(31) + 0.48 + 14.5) * lane.UI
    start_read = measure.first_counted_instant(shift, lane.PREAMBLE, t_ref, lane.UI, sampled, words)
    window_start = t_ref + (lane.RUN_IN + lane.PREAMBLE) * lane.UI
    step = t_ref + 82.5 * lane.UI
    assert start_read < step < window_start - measure.AVERAGE_WINDOW

    t = np.arange(0, t_ref + 252 * lane.UI, 5e-12)
    for before, after in ((3e-3, 0.0), (0.0, 3e-3)):
        correction = np.where(t < step, before, after)
        read = measure.start_error(t, correction, start_read, 127 * lane.UI, scale)
        assert read == pytest.approx((before - after) * scale, rel=1e-3)
        assert measure.start_error(t, correction, window_start, 127 * lane.UI, scale) == pytest.approx(0, abs=1e-6)
