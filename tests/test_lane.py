import dataclasses

import numpy as np
import pytest

from lucor import aperture, channel, characterise, lane, measure, model, model_eye
from lucor.prbs import nrz_pwl, prbs7
from lucor.tx import RAMP_PER_20_80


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


def pulse_values(name, start=1.875e-9, taps=(0.1, 0.3, 0.2)):
    return {f"channel_{name}_step": [characterise.STEP], f"channel_{name}_start": [start],
            f"channel_{name}_taps": [len(taps)], f"channel_{name}_pulse": list(taps)}


def trained_model(monkeypatch, tmp_path, printed, pulses=None):
    binary = tmp_path / "Vlucor_tb"
    binary.write_text("")
    pulses = {**pulse_values("short"), **pulse_values("long", 13.3e-9)} if pulses is None else pulses
    (tmp_path / "model.params").write_text(characterise.format_params(pulses, {}))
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


def test_params_without_the_channel_pulse_stop_the_lane(monkeypatch, tmp_path):
    from lucor import model_eye

    lane_environment(monkeypatch, tmp_path)
    trained_model(monkeypatch, tmp_path, "case lane_code_short: pass\ncodes = 8 9\n", pulse_values("long", 13.3e-9))
    monkeypatch.setattr(model_eye, "slicer_waveform", lambda *arguments: pytest.fail("the lane ran on"))
    assert lane.main(["short"]) == 1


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


# DELAY SEARCH

@pytest.mark.parametrize("peak, limit", [(2.51953125e-9, 4e-9), (14.140625e-9, 16e-9), (2.76e-9, 5e-9),
                                         (4.4921875e-9, 6e-9)])
def test_delay_limit_is_the_peak_and_margin_rounded_up(peak, limit):
    assert lane.delay_limit(peak) == limit


@pytest.mark.parametrize("peak", [0.0, -2e-9, float("nan"), float("inf")])
def test_delay_limit_refuses_a_peak_that_is_no_delay(peak):
    with pytest.raises(lane.LaneError):
        lane.delay_limit(peak)


def test_slicer_eye_searches_to_the_limit_given():
    bits = prbs7(160)
    t = np.arange(0, lane.T_START + 10e-9 + len(bits) * lane.UI, 5e-12)
    points = nrz_pwl(bits, lane.UI, lane.T_START + 6e-9, 50e-12)
    diff = 0.2 * np.interp(t, *zip(*points))
    _, t_ref, _, _ = lane.slicer_eye(t, diff, bits, "short", limit=8e-9)
    assert t_ref - lane.T_START == pytest.approx(6e-9, abs=lane.UI / 32)
    with pytest.raises(ValueError):
        lane.slicer_eye(t, diff, bits, "short")
    _, t_ref, _, _ = lane.slicer_eye(t, diff, bits, "long")
    assert t_ref - lane.T_START == pytest.approx(6e-9, abs=lane.UI / 32)


# A LINE OF TWICE THE SHORT LINE'S DELAY IN THE SHORT SLOT

SHORT = channel.LINES["short"]
EDGE = characterise.TX_EDGE * RAMP_PER_20_80


@pytest.fixture(scope="module")
def double_deck(tmp_path_factory):
    line = dataclasses.replace(SHORT, length=2 * SHORT.length, loss_db=2 * SHORT.loss_db)
    path = tmp_path_factory.mktemp("double") / "channel_short.spice"
    path.write_text(channel.deck_text(line, channel.fit_ladder(line)))
    return path


def far_end(deck, folder, name, level, stop, line=SHORT):
    """Differential far-end voltage of a deck between matched terminations, driven at +-level."""
    legs = {sign: "PWL(" + " ".join(f"{t:.6g} {sign * v:.6g}" for t, v in level) + ")" for sign in (1, -1)}
    stimulus = f"Vp sp 0 {legs[1]}\nVn sn 0 {legs[-1]}"
    analysis = f"tran 5p {stop:.6g} 0 5p\nwrdata {name}.txt v(outp) v(outn)"
    channel.run_ngspice(channel.termination_bench(line, deck, stimulus, analysis), folder, name)
    table = channel.read_columns(folder / f"{name}.txt", 3)
    return table[:, 0], table[:, 1] - table[:, 2]


def ladder_pulse(deck, folder, line=SHORT):
    """Sized pulse response of a deck, the records it took and its peak."""
    start = characterise.PULSE_START
    level = [(0, 0), (start - EDGE / 2, 0), (start + EDGE / 2, 1), (start + lane.UI - EDGE / 2, 1),
             (start + lane.UI + EDGE / 2, 0)]
    records = []

    def run(record):
        records.append(record)
        return far_end(deck, folder, "pulse", level, start + record, line)
    first, taps = characterise.sized_pulse(run)
    return first, taps, records, first + characterise.STEP * int(np.argmax(taps))


def ladder_delay(deck, folder, limit=None, bits=prbs7(160)):
    stop = lane.T_START + (limit or lane.HARNESS_FLIGHT["short"]) + len(bits) * lane.UI
    t, diff = far_end(deck, folder, "prbs", nrz_pwl(bits, lane.UI, lane.T_START, EDGE), stop)
    _, t_ref, _, _ = lane.slicer_eye(t, diff, bits, "short", lane.T_START, limit)
    return t_ref - lane.T_START


def test_double_line_sets_its_own_record_and_search(double_deck, tmp_path):
    start, _, records, peak = ladder_pulse(double_deck, tmp_path)
    assert records == pytest.approx([characterise.PULSE_RECORD, 2 * characterise.PULSE_RECORD])
    limit = lane.delay_limit(peak)
    assert limit == pytest.approx(6e-9)
    delay = ladder_delay(double_deck, tmp_path, limit)
    assert start < delay < peak

    # the short line's own delay separates the two lines
    short_start, _, _, short_peak = ladder_pulse(channel.deck_path(SHORT), tmp_path)
    short_delay = ladder_delay(channel.deck_path(SHORT), tmp_path, lane.delay_limit(short_peak))
    flight = SHORT.length * np.sqrt(SHORT.l * SHORT.c)
    assert start - short_start == pytest.approx(flight, abs=0.1e-9)
    assert delay - short_delay == pytest.approx(flight, abs=0.15e-9)


def test_double_line_overruns_a_4ns_search(double_deck, tmp_path):
    with pytest.raises(ValueError, match="search limit"):
        ladder_delay(double_deck, tmp_path)


def test_long_line_takes_a_third_record(tmp_path):
    long = channel.LINES["long"]
    start, taps, records, _ = ladder_pulse(channel.deck_path(long), tmp_path, long)
    assert records == pytest.approx([characterise.PULSE_RECORD, 2 * characterise.PULSE_RECORD,
                                     4 * characterise.PULSE_RECORD])
    assert start + characterise.STEP * taps.size > characterise.PULSE_RECORD
