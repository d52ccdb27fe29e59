from pathlib import Path

import numpy as np
import pytest

from lucor.waveform import crossings, mean_between, read_wrdata, resample

CASES = Path(__file__).parent / "cases"


# WRDATA READER

def test_read_wrdata_ngspice_output():
    time, vectors = read_wrdata(CASES / "wrdata_rc.txt", ["i(v1)", "V(in)", "v(out)"])
    assert time.size == 70
    assert time[0] == 0 and time[-1] == pytest.approx(1e-9)
    assert set(vectors) == {"i(v1)", "V(in)", "v(out)"}
    assert vectors["V(in)"].max() == pytest.approx(1.8)

    # the source current follows Ohm's law across r1 only if the columns are matched right
    expected = -(vectors["V(in)"] - vectors["v(out)"]) / 1e3
    assert np.allclose(vectors["i(v1)"], expected, atol=2e-8)


@pytest.mark.parametrize("case", ["wrdata_short_row.txt", "wrdata_bad_number.txt",
                                  "wrdata_time_backwards.txt", "wrdata_one_row.txt",
                                  "wrdata_not_finite.txt"])
def test_read_wrdata_garbled(case):
    with pytest.raises(ValueError):
        read_wrdata(CASES / case, ["v(in)", "v(out)"])


def test_read_wrdata_missing():
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(CASES / "absent.txt", ["v(in)"])
    with pytest.raises(ValueError, match="v\\(clk200\\)"):
        read_wrdata(CASES / "wrdata_rc.txt", ["v(in)", "v(clk200)"])
    with pytest.raises(ValueError, match="time"):
        read_wrdata(CASES / "wrdata_rc.txt", ["time"])


# RESAMPLING AND CROSSINGS

def test_resample_linear():
    t = [0.0, 1.0, 2.0, 4.0]
    v = [0.0, 10.0, 0.0, -4.0]
    assert np.allclose(resample(t, v, [0.5, 1.25, 3.0, 4.0]), [5.0, 7.5, -2.0, -4.0])
    with pytest.raises(ValueError):
        resample(t, v, [4.5])
    with pytest.raises(ValueError):
        resample([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_crossings_rising_and_falling():
    # triangle rising over 1 ns and falling over 3 ns, from 0 to 1 V
    t = np.array([0.0, 1.0, 4.0, 5.0, 8.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25), [0.25e-9, 4.25e-9])
    assert np.allclose(crossings(t, v, 0.25, rising=False), [3.25e-9, 7.25e-9])
    assert np.allclose(crossings(t, v, 0.75, rising=False), [1.75e-9, 5.75e-9])
    assert crossings(t, v, 1.5).size == 0


def test_crossings_sample_on_level():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.5, 0.5, 0.0, 1.0]
    assert np.allclose(crossings(t, v, 0.5), [1.0, 3.5])
    assert np.allclose(crossings(t, v, 0.5, rising=False), [2.0])


def test_crossings_garbled():
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_mean_between_weights_time():
    # dense samples at 1 over the first half, one step to 3 over the second
    t = np.concatenate((np.linspace(0, 1, 101), [1.0 + 1e-9, 2.0]))
    v = np.concatenate((np.ones(101), [3.0, 3.0]))
    assert mean_between(t, v, 0.0, 2.0) == pytest.approx(2.0, abs=1e-6)
    assert mean_between(t, v, 1.5, 2.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        mean_between(t, v, 1.0, 2.5)
    with pytest.raises(ValueError):
        mean_between(t, v, 1.5, 1.0)
