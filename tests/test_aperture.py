import re
from pathlib import Path

import numpy as np
import pytest

from lucor import aperture

VDD = 1.8
FIRST_EDGE = 0.6e-9
LAG = 40e-12  # pins behind the source


def env_for(folder):
    return {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(VDD)}


def source_diff(deck):
    """The differential ramp placed in a deck, as time and value arrays."""
    def points(name):
        text = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", deck, re.M)[1].split()
        return np.array(text[0::2], dtype=float), np.array(text[1::2], dtype=float)
    time, plus = points("Vrp")
    _, minus = points("Vrn")
    return time, plus - minus


class FakeSlicer:
    """Writes the record that ngspice would, for a slicer that samples at a known instant."""

    def __init__(self, instant, offset=0.0, inverted=False, drift=0.0):
        self.instant = instant
        self.offset = offset
        self.inverted = inverted
        self.drift = drift

    def __call__(self, deck, folder, name, error):
        stop = float(re.search(r"^\.tran 1p (\S+)", deck, re.M)[1])
        time = np.arange(0, stop, 2e-12)
        ramp_time, ramp_value = source_diff(deck)
        diff = np.interp(time - LAG, ramp_time, ramp_value)

        count = int(stop / aperture.PERIOD) + 1
        edges = FIRST_EDGE + aperture.PERIOD * np.arange(count) + self.drift * (1 - np.exp(-np.arange(count) / 3))
        corners = []
        for edge in edges:
            corners += [(edge - 30e-12, 0), (edge + 30e-12, VDD), (edge + 595e-12, VDD), (edge + 655e-12, 0)]
        clock = np.interp(time, *zip(*corners))

        lp = np.full_like(time, VDD)
        ln = np.full_like(time, VDD)
        q = np.zeros_like(time)
        for index, edge in enumerate(edges):
            high = np.interp(edge + self.instant - LAG, ramp_time, ramp_value) > self.offset
            high ^= self.inverted
            decided = (time >= edge + 100e-12) & (time < edge + 625e-12)
            (lp if high else ln)[decided] = 0.0
            following = edges[index + 1] if index + 1 < count else stop
            q[(time >= edge + 200e-12) & (time < following + 200e-12)] = VDD * high
            # kickback from the clock edge on, which the fit must not see
            diff[(time >= edge - 20e-12) & (time < edge + 200e-12)] += 5e-3
        common = aperture.INPUT_CM * VDD
        table = np.column_stack([time, clock, common + diff / 2, common - diff / 2, lp, ln, q])
        header = "time " + " ".join(aperture.VECTORS)
        np.savetxt(Path(folder) / f"{name}.txt", table, header=header, comments="")
        return ""


@pytest.mark.parametrize("instant", [17e-12, 31.4e-12, 4e-12])
def test_finds_the_sampling_instant(monkeypatch, tmp_path, instant):
    monkeypatch.setattr(aperture.spice, "run", FakeSlicer(instant))
    assert aperture.sampling_instant(env_for(tmp_path)) == pytest.approx(instant, abs=1e-12)


def test_offset_cancels_between_directions(monkeypatch, tmp_path):
    # 0.6 mV of offset is 3 ps of ramp, seen early on one direction and late on the other
    monkeypatch.setattr(aperture.spice, "run", FakeSlicer(20e-12, offset=0.6e-3))
    assert aperture.sampling_instant(env_for(tmp_path)) == pytest.approx(20e-12, abs=1e-12)


def test_interpolator_drift_is_followed(monkeypatch, tmp_path):
    monkeypatch.setattr(aperture.spice, "run", FakeSlicer(20e-12, drift=8e-12))
    assert aperture.sampling_instant(env_for(tmp_path)) == pytest.approx(20e-12, abs=1e-12)


def test_swapped_slicer_polarity_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(aperture.spice, "run", FakeSlicer(20e-12, inverted=True))
    with pytest.raises(aperture.ApertureError):
        aperture.sampling_instant(env_for(tmp_path))


def test_instant_outside_the_sweep_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(aperture.spice, "run", FakeSlicer(300e-12))
    with pytest.raises(aperture.ApertureError):
        aperture.sampling_instant(env_for(tmp_path))


def test_run_that_writes_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(aperture.spice, "run", lambda deck, folder, name, error: "")
    with pytest.raises(ValueError):
        aperture.sampling_instant(env_for(tmp_path))


def test_missing_models_fail_in_ngspice(tmp_path):
    env = env_for(tmp_path)
    env["SIGNOFF_HEADER"] = str(tmp_path / "nokit.spice")
    with pytest.raises(aperture.ApertureError):
        aperture.sampling_instant(env)


def test_ramp_crosses_zero_where_placed_and_alternates():
    points = aperture.ramp([2e-9, 3.2e-9, 4.5e-9], 0.2e9, 6e-9)
    time, value = np.array(points).T
    assert np.interp([2e-9, 3.2e-9, 4.5e-9], time, value) == pytest.approx([0, 0, 0], abs=1e-9)
    assert np.interp(2.1e-9, time, value) == pytest.approx(0.02)
    assert np.interp(3.3e-9, time, value) == pytest.approx(-0.02)
    assert np.interp(4.6e-9, time, value) == pytest.approx(0.02)
    with pytest.raises(aperture.ApertureError):
        aperture.ramp([3e-9, 2e-9], 0.2e9, 6e-9)
    with pytest.raises(aperture.ApertureError):
        aperture.ramp([0.5e-9], 0.2e9, 6e-9)


def test_fit_ignores_the_kick_after_the_edge():
    time = np.arange(0, 2e-9, 2e-12)
    diff = -0.2e9 * (time - 1.03e-9)
    diff[time > 0.98e-9] += 0.01
    crossing, rising = aperture.fitted_crossing(time, diff, 1e-9)
    assert crossing == pytest.approx(1.03e-9, abs=1e-14)
    assert not rising
    with pytest.raises(aperture.ApertureError):
        aperture.fitted_crossing(time, np.zeros_like(time), 1e-9)


def test_flip_bracket_in_any_order():
    samples = [(1e-12, True), (3e-12, True), (5e-12, False), (7e-12, False)]
    assert aperture.flip(samples) == (3e-12, 5e-12)
    assert aperture.flip(samples[::-1]) == (3e-12, 5e-12)
    with pytest.raises(aperture.ApertureError):
        aperture.flip([(1e-12, True), (3e-12, False), (5e-12, True), (7e-12, False)])
    with pytest.raises(aperture.ApertureError):
        aperture.flip([(1e-12, False), (3e-12, False)])


def test_predict_extends_by_whole_periods():
    assert aperture.predict(np.array([1e-9, 2.26e-9]), 4) == pytest.approx([1e-9, 2.26e-9, 3.51e-9, 4.76e-9])
    assert aperture.predict(np.array([1e-9, 2.26e-9, 3.5e-9]), 2) == pytest.approx([1e-9, 2.26e-9])
