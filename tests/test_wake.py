import numpy as np
import pytest

from lucor import lane, wake
from lucor.measure import PRBS7_PERIOD

UI = wake.UI
T_RUN = 30e-9


def record(swing=0.02, tau=10e-9, wander=0.005, start=0.0, stop=None):
    """Correction that starts start away from a periodic wander at T_RUN, swings by swing and settles."""
    stop = stop or T_RUN + 3 * PRBS7_PERIOD + 2 * UI
    t = np.arange(0, stop, 5e-12)
    steady = wander * np.sin(2 * np.pi * t / PRBS7_PERIOD)
    after = np.clip(t - T_RUN, 0, None)
    transient = (start + swing * after / tau) * np.exp(-after / tau)
    return t, steady + transient


def test_swing_of_a_known_transient():
    t, v = record()
    at_run, largest = wake.wake_swing(t, v, T_RUN, 1e3)
    # the peak of s t/tau exp(-t/tau) is s/e, smoothed a little by the 8-UI average
    assert largest == pytest.approx(20 / np.e, rel=0.05)
    assert abs(at_run) < 0.05


def test_swing_cancels_the_pattern_wander():
    t, v = record(swing=0.0, wander=0.01)
    at_run, largest = wake.wake_swing(t, v, T_RUN, 1e3)
    assert abs(largest) < 0.05


def test_swing_keeps_sign_and_scale():
    t, v = record(swing=-0.02)
    _, largest = wake.wake_swing(t, v, T_RUN, 500.0)
    assert largest == pytest.approx(-10 / np.e, rel=0.05)



def test_a_straight_return_from_the_held_start_is_no_swing():
    t, v = record(swing=0.0, start=0.004)
    start, swing = wake.wake_swing(t, v, T_RUN, 1e3)
    assert start == pytest.approx(4.0, rel=0.05)
    assert abs(swing) < 0.01
    # from +4 mV through zero to -2.9 mV: only the part beyond zero counts
    t, v = record(swing=-0.02, start=0.004)
    start, swing = wake.wake_swing(t, v, T_RUN, 1e3)
    assert start == pytest.approx(4.0, rel=0.05)
    peak = min(0.004 * np.exp(-x) - 0.02 * x * np.exp(-x) for x in np.linspace(0, 5, 5001))
    assert swing == pytest.approx(1e3 * peak, rel=0.1)
    # beyond the start on its own side
    t, v = record(swing=0.02, start=0.004)
    _, swing = wake.wake_swing(t, v, T_RUN, 1e3)
    peak = max(0.004 * np.exp(-x) + 0.02 * x * np.exp(-x) for x in np.linspace(0, 5, 5001))
    assert swing == pytest.approx(1e3 * peak - 4.0, rel=0.1)


def test_swing_picks_the_larger_excursion_in_either_order():
    for first, second in ((0.01, -0.03), (-0.03, 0.01)):
        t, v = record(swing=0.0)
        late = t >= T_RUN + PRBS7_PERIOD / 2
        bump = np.where(t >= T_RUN, first * np.exp(-((t - T_RUN - 15e-9) / 8e-9) ** 2), 0.0)
        bump += np.where(late, second * np.exp(-((t - T_RUN - PRBS7_PERIOD / 2 - 10e-9) / 8e-9) ** 2), 0.0)
        bump *= t < T_RUN + PRBS7_PERIOD
        _, largest = wake.wake_swing(t, v + bump, T_RUN, 1e3)
        assert largest == pytest.approx(-30, rel=0.05)


def test_swing_needs_two_periods_after_run():
    t, v = record(stop=T_RUN + 1.5 * PRBS7_PERIOD)
    with pytest.raises(ValueError, match="two whole periods"):
        wake.wake_swing(t, v, T_RUN, 1e3)


def test_swing_refuses_garbled_input():
    t, v = record()
    with pytest.raises(ValueError):
        wake.wake_swing(t, v[:-1], T_RUN, 1e3)
    v[100] = np.nan
    with pytest.raises(ValueError):
        wake.wake_swing(t, v, T_RUN, 1e3)
    t, v = record()
    with pytest.raises(ValueError, match="scale"):
        wake.wake_swing(t, v, T_RUN, 0.0)
    with pytest.raises(ValueError, match="averaging window"):
        wake.wake_swing(t, v, 2e-9, 1e3)


# RUN TIMING

def test_run_wait_comes_from_the_package(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("  localparam logic [3:0]  RunWaitShortReset = 4'd3; // x\n"
                       "  localparam logic [3:0]  RunWaitLongReset  = 4'd7;\n")
    assert wake.run_wait_reset("short", package) == 3
    assert wake.run_wait_reset("long", package) == 7
    assert wake.run_wait_reset("long") >= 1


def test_run_wait_missing_or_repeated_fails(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("  localparam logic [3:0]  RunWaitShortReset = 4'd3;\n")
    with pytest.raises(wake.WakeError):
        wake.run_wait_reset("long", package)
    package.write_text("RunWaitLongReset = 4'd3;\nRunWaitLongReset = 4'd4;\n")
    with pytest.raises(wake.WakeError):
        wake.run_wait_reset("long", package)
    with pytest.raises(wake.WakeError):
        wake.run_wait_reset("long", tmp_path / "absent.sv")


def test_run_delay_adds_the_synchroniser():
    assert wake.run_delay(5) == pytest.approx(60e-9)
    assert wake.run_delay(1) == pytest.approx(20e-9)
    assert wake.run_delay(0) == pytest.approx(20e-9)
    with pytest.raises(ValueError):
        wake.run_delay(-1)


def test_lane_holds_run_until_the_logic_raises_it():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8"}
    for channel in ("short", "long"):
        deck = lane.lane_deck(env, channel, 0, [1, 0, 1, 1], 10e-9)
        rows = [row for row in deck.splitlines() if row.startswith("Vrun ")]
        assert len(rows) == 1
        values = [float(x) for x in rows[0].split("PWL(")[1].rstrip(")").split()]
        times, levels = values[0::2], values[1::2]
        assert levels == [1.8, 1.8, 0, 0, 1.8]
        assert times[1] < lane.T_START
        assert times[3] == pytest.approx(lane.T_START + wake.run_delay(wake.run_wait_reset(channel)))
        assert wake.run_rise(channel) == wake.run_delay(wake.run_wait_reset(channel))


def test_sweep_deck_holds_the_front_end_and_raises_run_after_the_wait():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8"}
    deck = wake.wake_deck(env, "long", [1, 0, 1, 1], 64)
    assert "Xfront padp padn long run sat" in deck
    assert "Xchannel txp txn padp padn 0 channel_long" in deck
    assert deck.count("Vrun ") == 1
