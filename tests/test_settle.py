import numpy as np
import pytest

from lucor import settle
from lucor.measure import PRBS7_PERIOD
from lucor.prbs import nrz_pwl, prbs7

UI = settle.UI
T_RUN = 40e-9
TAU = 8e-9


def grid():
    return np.arange(0, 300e-9, 5e-12)


def records(scale=0.5, cancelled=0.96, ripple_mv=0.0):
    """Running and held records of a loop that cancels a 20 mV step with the given correction slope.

    The held sense moves 18 mV for the step. The running correction settles exponentially to the
    change that leaves 1 - cancelled of that at the sense, and a sine at the PRBS7 period can be
    added to it once it has settled.
    """
    t = grid()
    change = settle.STEP_MV / 1e3 * cancelled / scale
    response = np.where(t >= T_RUN, 1 - np.exp(-np.clip(t - T_RUN, 0, None) / TAU), 0.0)
    after = (t >= T_RUN).astype(float)
    late = t >= T_RUN + 100e-9
    pulse = np.where(late, np.sin(2 * np.pi * t / PRBS7_PERIOD), 0.0) * ripple_mv / 2e3 / scale
    base = {"v(xfront.ctln)": np.full_like(t, 1.0), "v(xfront.pkn)": np.full_like(t, 0.9),
            "v(xfront.c2n)": np.full_like(t, 1.3)}
    held = dict(base, **{"v(xfront.ctlp)": np.full_like(t, 1.002), "v(xfront.pkp)": 0.9 + 0.018 * after,
                         "v(xfront.c2p)": 1.3 + 0.02 * after})
    running = dict(base, **{"v(xfront.ctlp)": 1.002 + change * response + pulse,
                            "v(xfront.pkp)": 0.9 + 0.018 * after * (1 - cancelled * response),
                            "v(xfront.c2p)": held["v(xfront.c2p)"]})
    return (t, running), (t, held)


def expected_settle(scale, change_v):
    lag = TAU * (np.exp(8 * UI / TAU) - 1) / (8 * UI)
    return TAU * np.log(1e3 * scale * change_v * lag / settle.TOLERANCE_MV)


def test_scale_and_settling_known_answer():
    running, held = records(scale=0.5)
    figures = settle.channel_figures(running, held, T_RUN)
    assert figures["scale"] == pytest.approx(0.5, rel=1e-3)
    change = settle.STEP_MV / 1e3 * 0.96 / 0.5
    assert figures["settle_ns"] == pytest.approx(1e9 * expected_settle(0.5, change), abs=0.05)
    assert figures["settle_ns"] == pytest.approx(26.27, abs=0.05)
    assert figures["ripple_mv"] < 0.01
    assert figures["corrected_mv"] == pytest.approx(19.2, rel=1e-3)


def test_scale_follows_the_correction_slope():
    # the same settling read through a slope twice as steep needs half the correction
    for scale in (0.25, 1.0):
        figures = settle.channel_figures(*records(scale=scale), T_RUN)
        assert figures["scale"] == pytest.approx(scale, rel=1e-3)
        assert figures["settle_ns"] == pytest.approx(26.27, abs=0.05)


def test_ripple_is_input_referred():
    figures = settle.channel_figures(*records(scale=0.5, ripple_mv=2.0), T_RUN)
    # the 8-UI average keeps 99.8 % of a sine at the PRBS7 period
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=0.01)


def test_scale_from_uses_the_residual_at_the_sense():
    assert settle.scale_from(0.02, 0.04, 0.02) == pytest.approx(0.5)
    assert settle.scale_from(0.018, 0.04, 0.02) == pytest.approx(0.45)
    assert settle.scale_from(-0.018, 0.04, -0.02) == pytest.approx(0.45)


def test_scale_from_refuses():
    with pytest.raises(settle.SettleError):
        settle.scale_from(0.02, -0.04, 0.02)        # wrong sign
    with pytest.raises(settle.SettleError):
        settle.scale_from(0.02, 0.001, 0.02)        # loop did not move
    with pytest.raises(settle.SettleError):
        settle.scale_from(0.0002, 0.04, 0.0002)     # step not seen held


@pytest.mark.parametrize("short, long, channel, value", [(30.0, 50.0, "long", 50.0), (50.0, 30.0, "short", 50.0)])
def test_worse_picks_the_larger_in_either_order(short, long, channel, value):
    figures = {"short": {"settle_ns": short}, "long": {"settle_ns": long}}
    assert settle.worse(figures, "settle_ns") == (channel, value)


def test_applied_step_read_on_the_held_run():
    _, held = records()
    assert settle.applied_step_mv(held, T_RUN) == pytest.approx(20.0, rel=1e-3)


def nrz_record(delay, bits):
    t = grid()
    points = nrz_pwl(bits, UI, settle.T_START + delay, 60e-12)
    wave = 0.1 * np.interp(t, *zip(*points))
    return t, {"v(xfront.c2p)": 1.3 + wave, "v(xfront.c2n)": 1.3 - wave}


def test_flight_checked_against_the_step_timing():
    bits = prbs7(400)
    assert settle.check_flight(*nrz_record(settle.FLIGHT["short"], bits), bits, "short") == \
        pytest.approx(settle.FLIGHT["short"], abs=UI / 32)
    with pytest.raises(settle.SettleError):
        settle.check_flight(*nrz_record(settle.FLIGHT["short"] + 1e-9, bits), bits, "short")


def test_garbled_records_fail():
    running, held = records()
    t, vectors = running
    short = (t, {name: value[:-10] for name, value in vectors.items()})
    with pytest.raises(ValueError):
        settle.channel_figures(short, held, T_RUN)
    broken = dict(vectors, **{"v(xfront.ctlp)": np.where(t > 200e-9, np.nan, vectors["v(xfront.ctlp)"])})
    with pytest.raises(ValueError):
        settle.channel_figures((t, broken), held, T_RUN)
    with pytest.raises(KeyError):
        settle.channel_figures((t, {"v(xfront.ctlp)": vectors["v(xfront.ctlp)"]}), held, T_RUN)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert settle.main([]) == 1
    assert "amp_settle failed" in capsys.readouterr().err


def test_missing_simulation_output_fails(tmp_path):
    with pytest.raises(ValueError):
        settle.waveform.read_wrdata(tmp_path / "long_running.txt", settle.VECTORS)
