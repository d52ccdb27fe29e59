import tomllib

import numpy as np
import pytest

from lucor import residual, settle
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


# FINAL ERROR

GAIN = 2.0
SWING = 0.3
EDGE = 200e-12


def nrz(t, bits, t_start, rise_late=0.0, fall_early=0.0):
    """Differential NRZ of +-SWING with straight EDGE-long changes, rises moved late and falls early."""
    levels = 2 * np.asarray(bits) - 1
    v = np.full_like(t, float(levels[0]) * SWING)
    for k in np.flatnonzero(np.diff(levels)) + 1:
        centre = t_start + k * UI + (rise_late if levels[k] > 0 else -fall_early)
        ramp = np.clip((t - centre) / EDGE + 0.5, 0.0, 1.0)
        v = np.where(t >= centre - EDGE / 2, float(levels[k - 1]) * SWING + 2 * SWING * levels[k] * ramp, v)
    return np.where(t < t_start, 0.0, v)


def front_records(offset, channel="short", rise_late=0.0, fall_early=0.0):
    """Held and running records at la_first's output for a front whose loop leaves offset at its output.

    The held run carries the step from run onwards; the running run ends with offset, and with its
    rises late and falls early by the given times.
    """
    t_run, stop = settle.timing(channel)
    t = np.arange(0.0, stop, 5e-12)
    bits = prbs7(int(np.ceil((stop - settle.T_START) / UI)) + 1)
    t_start = settle.T_START + settle.FLIGHT[channel]
    after = (t >= t_run).astype(float)
    held = nrz(t, bits, t_start) + 0.05 * after
    running = np.where(t >= t_run + 20e-9, nrz(t, bits, t_start, rise_late, fall_early), held - 0.05 * after)
    running = running + offset * after

    def vectors(diff):
        return {"v(xfront.l1p)": 1.2 + diff / 2, "v(xfront.l1n)": 1.2 - diff / 2}
    return (t, vectors(running)), (t, vectors(held)), bits, t_run


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_final_error_reads_a_known_offset_both_ways(offset):
    running, held, bits, t_run = front_records(offset)
    error = settle.final_error(running, held, bits, "short", t_run, GAIN)
    # 4 mV at la_first's output through a gain of 2 is 2 mV at its input
    assert error["midpoint_mv"] == pytest.approx(1e3 * offset / GAIN, abs=0.01)
    assert error["crossing_mv"] == pytest.approx(1e3 * offset / GAIN, abs=0.01)
    assert error["bits"] >= settle.MIN_BITS


def test_only_the_crossing_level_moves_when_the_ones_narrow():
    # Rises 5 ps late and falls 5 ps early take 10 ps from every run of ones. Through straight
    # 200 ps edges over 0.6 V, the equal-width level drops by 0.6 V * 10 ps / 200 ps = 30 mV
    # at the output, 15 mV at the input, while the flat bit centres do not move.
    running, held, bits, t_run = front_records(0.0, rise_late=5e-12, fall_early=5e-12)
    error = settle.final_error(running, held, bits, "short", t_run, GAIN)
    assert error["midpoint_mv"] == pytest.approx(0.0, abs=0.01)
    assert error["crossing_mv"] == pytest.approx(-7.5, abs=0.05)


def test_midpoint_of_a_known_offset_ignores_the_extra_one():
    bits = prbs7(200)
    t = np.arange(0.0, 130e-9, 2e-12)
    for offset in (3e-3, -3e-3):
        wave = nrz(t, bits, 1e-9) + offset
        # a plain mean of the period would hold 0.3 V / 127 = 2.4 mV more
        assert settle.measure.eye_midpoint(t, wave, 1e-9, bits, 0.5, 20, 127) == pytest.approx(offset, abs=1e-9)
    # it reads as offset_mc's own copy does
    rng = np.random.default_rng(2)
    rough = nrz(t, bits, 1e-9) + rng.normal(0.0, 0.01, t.size)
    assert settle.measure.eye_midpoint(t, rough, 1e-9, bits, 0.4, 20, 127) == \
        pytest.approx(residual.eye_midpoint(t, rough, 1e-9, bits, 0.4, 20, 127), abs=1e-12)
    with pytest.raises(ValueError):
        settle.measure.eye_midpoint(t, rough, 1e-9, bits, 0.5, 150, 127)
    with pytest.raises(ValueError):
        settle.measure.eye_midpoint(t, rough, 1e-9, [1] * 200, 0.5, 20, 127)

def test_crossing_level_of_a_known_wave_and_a_closed_one():
    bits = prbs7(200)
    t = np.arange(0.0, 130e-9, 2e-12)
    wave = nrz(t, bits, 1e-9) + 0.01
    assert settle.crossing_level(t, wave, 1e-9, bits, 0.5, 20, 127) == pytest.approx(0.01, abs=1e-6)
    noisy = wave + 0.4 * np.sin(2 * np.pi * t / (0.3 * UI))
    with pytest.raises(ValueError):
        settle.crossing_level(t, noisy, 1e-9, bits, 0.5, 20, 127)
    with pytest.raises(ValueError):
        settle.crossing_level(t, wave, 1e-9, [1, 0] + [1] * 198, 0.5, 2, 100)


def test_final_error_refuses_short_or_closed_records():
    running, held, bits, t_run = front_records(4e-3)
    t, vectors = running
    keep = t < t[-1] - 70e-9
    cut = (t[keep], {name: value[keep] for name, value in vectors.items()})
    with pytest.raises(settle.SettleError):
        settle.final_error(cut, held, bits, "short", t_run, GAIN)
    flat = (t, {name: np.full_like(t, 1.2) for name in vectors})
    with pytest.raises(settle.SettleError):
        settle.final_error(flat, held, bits, "short", t_run, GAIN)
    with pytest.raises(settle.SettleError):
        settle.final_error(running, held, bits, "short", t_run, 0.0)


def test_repeated_bits_lie_before_the_step_and_in_the_last_period():
    t_run, stop = settle.timing("short")
    t_ref = settle.T_START + settle.FLIGHT["short"]
    first, count = settle.repeated_bits(t_ref, t_run, t_run, stop)
    assert t_ref + first * UI >= t_run - settle.BASELINE
    assert t_ref + (first + count) * UI <= t_run + 1e-15
    assert t_ref + (first + settle.REPEAT_BITS) * UI >= stop - PRBS7_PERIOD
    # a step that reaches la_first 10 UI early takes 10 bits off the end
    assert settle.repeated_bits(t_ref, t_run, t_run - 10 * UI, stop) == (first, count - 10)
    with pytest.raises(settle.SettleError):
        settle.repeated_bits(t_ref, t_run, t_run - 20 * UI, stop)


# IDEAL-DETECTOR BOUND

def test_ideal_detector_droops_at_its_rate_and_attacks_at_once():
    t = np.arange(0.0, 40e-9, 1e-12)
    v = np.where(t < 10e-9, 3e-3, 0.0)
    v = np.where(t >= 30e-9, 5e-3, v)
    peak = settle.ideal_peak(t, v)
    # 3 mV falls at 0.3 mV/ns, so 1.5 mV is left after 5 ns and none after 10 ns
    assert np.interp(15e-9, t, peak) == pytest.approx(1.5e-3, abs=1e-6)
    assert np.interp(25e-9, t, peak) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(30.001e-9, t, peak) == pytest.approx(5e-3)


def test_ideal_detector_matches_its_step_by_step_rule_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(1e-12, 10e-12, 2000))
    v = rng.normal(0.0, 1e-3, t.size)
    expected = [v[0]]
    for k in range(1, t.size):
        expected.append(max(v[k], expected[-1] - settle.DROOP * (t[k] - t[k - 1])))
    assert np.allclose(settle.ideal_peak(t, v), expected, atol=1e-12)


def test_bound_of_a_slow_sine_through_the_first_order_loop():
    # A 2 mV sine at the PRBS7 period is slower than the droop, so the detector follows it. The
    # loop's 20.03 ns pole keeps 0.534 of it and the 8-UI average 0.9935, so 2 x 2 mV x 0.534
    # x 0.9935 = 2.12 mV pp at the output, 1.06 mV through a gain of 2.
    assert settle.BOUND_TAU == pytest.approx(20.03e-9, rel=1e-3)
    t = np.arange(0.0, 400e-9, 5e-12)
    wander = 2e-3 * np.sin(2 * np.pi * t / PRBS7_PERIOD)
    omega = 2 * np.pi / PRBS7_PERIOD
    kept = 1 / np.sqrt(1 + (omega * settle.BOUND_TAU) ** 2) * np.sinc(8 * UI / PRBS7_PERIOD)
    expected = 1e3 * 2 * 2e-3 * kept / GAIN
    assert expected == pytest.approx(1.06, abs=0.01)
    bound = settle.ripple_bound(t, 1.2 + wander, np.full_like(t, 1.2), 2e-9, GAIN)
    assert bound == pytest.approx(expected, rel=0.01)
    # the loop's sign does not matter
    assert settle.ripple_bound(t, np.full_like(t, 1.2), 1.2 + wander, 2e-9, GAIN) == pytest.approx(bound)


def test_bound_refuses_short_uneven_or_broken_records():
    t = np.arange(0.0, 60e-9, 5e-12)
    flat = np.full_like(t, 1.2)
    with pytest.raises(ValueError):
        settle.ripple_bound(t, flat, flat, 2e-9, GAIN)      # shorter than a period and an average
    t = np.arange(0.0, 300e-9, 5e-12)
    flat = np.full_like(t, 1.2)
    broken = np.where(t > 100e-9, np.nan, flat)
    with pytest.raises(ValueError):
        settle.ripple_bound(t, broken, flat, 2e-9, GAIN)
    with pytest.raises(ValueError):
        settle.ripple_bound(t, flat, flat, 2e-9, -GAIN)
    with pytest.raises(ValueError):
        settle.low_pass(np.array([0.0, 1e-12, 3e-12]), np.zeros(3), settle.BOUND_TAU)


@pytest.mark.parametrize("short, long, expected", [
    ({"ripple_mv": 10.0, "ripple_bound_mv": 4.0}, {"ripple_mv": 6.0, "ripple_bound_mv": 2.0}, 2.5),
    ({"ripple_mv": 6.0, "ripple_bound_mv": 2.0}, {"ripple_mv": 10.0, "ripple_bound_mv": 4.0}, 2.5),
    ({"ripple_mv": 10.0, "ripple_bound_mv": 2.0}, {"ripple_mv": 6.0, "ripple_bound_mv": 4.0}, 2.5),
    ({"ripple_mv": 6.0, "ripple_bound_mv": 4.0}, {"ripple_mv": 10.0, "ripple_bound_mv": 2.0}, 2.5),
])
def test_ripple_to_bound_takes_the_worse_channel_of_each(short, long, expected):
    assert settle.ripple_to_bound({"short": short, "long": long}) == pytest.approx(expected)
    assert settle.ripple_to_bound({"long": long, "short": short}) == pytest.approx(expected)


def test_ripple_to_bound_needs_a_bound():
    with pytest.raises(settle.SettleError):
        settle.ripple_to_bound({"short": {"ripple_mv": 1.0, "ripple_bound_mv": 0.0}})


# SETTLING AGAINST THE UNSTEPPED RUN

def correction_records(scale, cancelled):
    """Running records with and without the step: the same wander, and a response that reaches cancelled of the step."""
    t = grid()
    wander = 0.01 * np.sin(2 * np.pi * t / PRBS7_PERIOD)
    response = np.where(t >= T_RUN, 1 - np.exp(-np.clip(t - T_RUN, 0, None) / TAU), 0.0)
    full = settle.STEP_MV / 1e3 / scale

    def vectors(ctlp):
        return t, {"v(xfront.ctlp)": ctlp, "v(xfront.ctln)": np.full_like(t, 1.0)}
    return vectors(1.0 + wander + cancelled * full * response), vectors(1.0 + wander)


def test_loop_settle_reads_the_offset_left_against_zero():
    for scale in (0.5, 0.25):
        stepped, unstepped = correction_records(scale, 1.0)
        # the wander cancels, and the error starts at the full 20 mV
        settled, left = settle.loop_settle(stepped, unstepped, T_RUN, scale)
        assert 1e9 * settled == pytest.approx(1e9 * expected_settle(scale, settle.STEP_MV / 1e3 / scale), abs=0.05)
        assert left == pytest.approx(0.0, abs=0.01)
    # a loop that corrects only 90 % leaves 2 mV, so it never settles, though it reaches its final value
    stepped, unstepped = correction_records(0.5, 0.9)
    settled, left = settle.loop_settle(stepped, unstepped, T_RUN, 0.5)
    assert settled == pytest.approx(stepped[0][-1] - T_RUN)
    assert left == pytest.approx(2.0, abs=0.01)
    # swapped runs see the correction move the wrong way, 38 mV off zero
    assert settle.loop_settle(unstepped, stepped, T_RUN, 0.5)[1] == pytest.approx(38.0, abs=0.01)


def test_loop_settle_refuses_a_bad_scale_or_records():
    stepped, unstepped = correction_records(0.5, 1.0)
    with pytest.raises(settle.SettleError):
        settle.loop_settle(stepped, unstepped, T_RUN, -0.5)
    t, vectors = unstepped
    with pytest.raises(ValueError):
        settle.loop_settle(stepped, (t[:-5], {name: value[:-5] for name, value in vectors.items()} | {
            "v(xfront.ctlp)": vectors["v(xfront.ctlp)"]}), T_RUN, 0.5)
    with pytest.raises(settle.SettleError):
        settle.loop_settle(stepped, unstepped, 400e-9, 0.5)


def test_gain_deck_reads_la_first_alone_at_the_front_levels(monkeypatch):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": ".",
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    deck = settle.gain_deck(env, "long")
    assert deck.count(" la_first\n") == 1
    assert "alter vrun dc = 1.8" in deck
    for name in ("front_gain", "front_offset", "first_gain", "first_offset"):
        assert f'echo "{name} = ' in deck
    assert "\ntran" not in deck.lower() and ".tran" not in deck.lower()


def test_configuration_outside_ci_adds_one_bench_to_the_project(tmp_path):
    path = settle.write_config(tmp_path / "loop", "loop_settle", "python3 -m lucor.settle --loop-settle")
    written = tomllib.loads(path.read_text())
    project = tomllib.loads((settle.decks.ROOT / "signoff/lucor.toml").read_text())
    cells = {bench["name"]: bench.get("cell") for bench in project["bench"]}
    assert written["include"] == "signoff/lucor.toml"
    assert written["bench"] == [{"name": "loop_settle", "command": "python3 -m lucor.settle --loop-settle",
                                 "cell": cells["amp_settle"], "minutes": 60}]
    other = settle.write_config(tmp_path / "mc", "offset_mc_long", "python3 -m lucor.residual long", like="offset_mc")
    assert tomllib.loads(other.read_text())["bench"][0]["cell"] == cells["offset_mc"]
    with pytest.raises(KeyError):
        settle.write_config(tmp_path / "none", "x", "true", like="no_such_bench")
