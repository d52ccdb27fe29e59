import numpy as np
import pytest

from lucor import characterise
from lucor.characterise import STEP, UI, CharacteriseError
from lucor.prbs import prbs7

CASES = characterise.ROOT / "tests" / "cases"


# PULSE RESPONSE

def triangle(t, start, width, height):
    return height * np.clip(1 - np.abs(t - start - width) / width, 0, None)


def test_pulse_taps_start_at_the_response():
    t = np.arange(0, 12e-9, 1e-12)
    response = triangle(t, characterise.PULSE_START + 2e-9, 400e-12, 0.3)
    start, taps = characterise.pulse_taps(t, response)
    assert start == pytest.approx(2e-9 - STEP, abs=STEP)
    assert taps.max() == pytest.approx(0.3, rel=0.01)
    peak = start + STEP * np.argmax(taps)
    assert peak == pytest.approx(2e-9 + 400e-12, abs=STEP)


def test_pulse_taps_refuse_a_tail_at_the_end():
    t = np.arange(0, 6e-9, 1e-12)
    response = triangle(t, characterise.PULSE_START + 2e-9, 400e-12, 0.3) + 0.01 * (t > 3e-9)
    with pytest.raises(CharacteriseError, match="above the floor"):
        characterise.pulse_taps(t, response)


def test_pulse_taps_refuse_a_negative_response():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(CharacteriseError, match="no positive peak"):
        characterise.pulse_taps(t, -triangle(t, 3e-9, 400e-12, 0.3))


def recorded(response):
    """A stand-in for the pulse run that logs each record asked for."""
    records = []

    def run(record):
        records.append(record)
        t = np.arange(0, characterise.PULSE_START + record, 5e-12)
        return t, response(t)
    return run, records


def slow_tail(t):
    # peak of 0.4 at 15 ns after the bit, then a 3 ns tail that falls under the floor at about 29.5 ns
    after = np.clip(t - characterise.PULSE_START - 15e-9, 0, None)
    return triangle(t, characterise.PULSE_START + 14.6e-9, 400e-12, 0.3) + 0.1 * (after > 0) * np.exp(-after / 3e-9)


def test_record_doubles_until_the_tail_ends():
    # the 42 ns record holds the tail but not the round trip of 30 ns after it
    run, records = recorded(slow_tail)
    start, taps = characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9, 42e-9, 84e-9])
    assert start == pytest.approx(14.6e-9 - STEP, abs=STEP)
    crossing = 15e-9 + 3e-9 * np.log(0.1 / (characterise.PULSE_FLOOR * 0.4))
    assert start + STEP * (taps.size - 3) == pytest.approx(crossing, abs=2 * STEP)


def test_record_doubles_for_a_tail_over_the_floor_at_its_end():
    # slow_tail 8 ns earlier, under the floor from 21.5 ns
    run, records = recorded(lambda t: slow_tail(t + 8e-9))
    start, taps = characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9, 42e-9])
    crossing = 7e-9 + 3e-9 * np.log(0.1 / (characterise.PULSE_FLOOR * 0.4))
    assert start + STEP * (taps.size - 3) == pytest.approx(crossing, abs=2 * STEP)


def echoed(response, delay, size):
    def with_echo(t):
        return response(t) + size * response(t - delay)
    return with_echo


def pulse_at_15ns(t):
    return triangle(t, characterise.PULSE_START + 14.6e-9, 400e-12, 0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_record_grows_for_an_echo_just_after_its_end(sign):
    # the pulse runs from 14.6 to 15.4 ns, and its echo starts at 42.4 ns with 0.5 % of the peak
    run, records = recorded(echoed(pulse_at_15ns, 27.8e-9, sign * 5e-3))
    start, taps = characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9, 42e-9, 84e-9])
    assert start == pytest.approx(14.6e-9 - STEP, abs=STEP)
    late = start + STEP * np.arange(taps.size) > 30e-9
    echo = np.argmax(sign * taps[late])
    assert sign * taps[late][echo] == pytest.approx(1.5e-3, rel=0.05)
    assert start + STEP * (np.flatnonzero(late)[0] + echo) == pytest.approx(42.8e-9, abs=STEP)
    crossing = 42.8e-9 + 400e-12 * (1 - characterise.PULSE_FLOOR * 0.3 / 1.5e-3)
    assert start + STEP * (taps.size - 3) == pytest.approx(crossing, abs=2 * STEP)


def test_record_grows_for_an_echo_across_its_end():
    # a doublet echo of slow_tail, over the floor before 42 ns and again after it, and under it at 42 ns
    def response(t):
        return slow_tail(t) + triangle(t, characterise.PULSE_START + 41e-9, 400e-12, 1.6e-3) - \
            triangle(t, characterise.PULSE_START + 42.2e-9, 400e-12, 1.6e-3)

    run, records = recorded(response)
    start, taps = characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9, 42e-9, 84e-9])
    times = start + STEP * np.arange(taps.size)
    assert times[np.argmax(np.where(times > 35e-9, taps, 0))] == pytest.approx(41.4e-9, abs=STEP)
    assert times[np.argmin(taps)] == pytest.approx(42.6e-9, abs=STEP)
    assert taps.min() == pytest.approx(-1.6e-3, rel=0.05)
    crossing = 42.6e-9 + 400e-12 * (1 - characterise.PULSE_FLOOR * 0.4 / 1.6e-3)
    assert times[-3] == pytest.approx(crossing, abs=2 * STEP)


def test_round_trip_counts_from_the_end_of_the_taps():
    # taps from 14 ns to 15.5 ns with the peak at 15 ns, so the record must run past 45.5 ns
    taps = triangle(14e-9 + STEP * np.arange(77), 14e-9, 1e-9, 0.3)
    characterise.require_round_trip(14e-9, taps, 45.6e-9)
    for end in (45.3e-9, 42e-9):
        with pytest.raises(characterise.TailError, match="within a round trip"):
            characterise.require_round_trip(14e-9, taps, end)


def test_response_ending_within_a_round_trip_of_the_last_record_raises():
    # a step of 0.01 from 20 ns leads a pulse that peaks at 58 ns, so the record must run past 174 ns
    def response(t):
        after = t - characterise.PULSE_START
        step = 0.01 * ((after > 20e-9) & (after < 58e-9))
        return step + triangle(t, characterise.PULSE_START + 57.6e-9, 400e-12, 0.3)

    run, records = recorded(response)
    with pytest.raises(CharacteriseError, match="within a round trip"):
        characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9, 42e-9, 84e-9, 168e-9])


def test_record_stays_short_for_a_short_pulse():
    run, records = recorded(lambda t: triangle(t, characterise.PULSE_START + 2e-9, 400e-12, 0.3))
    start, taps = characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9])
    assert start + STEP * np.argmax(taps) == pytest.approx(2.4e-9, abs=STEP)


def test_tail_that_never_decays_still_raises():
    run, records = recorded(lambda t: triangle(t, characterise.PULSE_START + 2e-9, 400e-12, 0.3) + 0.01 * (t > 3e-9))
    with pytest.raises(CharacteriseError, match="still above the floor at the end of the record"):
        characterise.sized_pulse(run)
    assert records == pytest.approx([21e-9, 42e-9, 84e-9, 168e-9])


def test_other_pulse_failures_are_not_retried():
    run, records = recorded(lambda t: -triangle(t, characterise.PULSE_START + 2e-9, 400e-12, 0.3))
    with pytest.raises(CharacteriseError, match="no positive peak"):
        characterise.sized_pulse(run)
    assert len(records) == 1


def test_pulse_deck_runs_for_the_record():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.8"}
    assert ".tran 5p 2.2e-08 0 5p" in characterise.pulse_deck(env, "short", 21e-9)
    deck = characterise.pulse_deck(env, "long", 84e-9)
    assert ".tran 5p 8.5e-08 0 5p" in deck and "channel_long.spice" in deck and "Vlong long 0 1.8" in deck


def pulse_values(taps, start=2e-9, name="short"):
    return {f"channel_{name}_step": [STEP], f"channel_{name}_start": [start],
            f"channel_{name}_taps": [len(taps)], f"channel_{name}_pulse": list(taps)}


def test_pulse_peak_takes_the_larger_tap_in_either_order():
    assert characterise.pulse_peak(pulse_values([0.0, 0.1, 0.3, 0.2]), "short") == pytest.approx(2e-9 + 2 * STEP)
    assert characterise.pulse_peak(pulse_values([0.3, 0.1, 0.2]), "short") == pytest.approx(2e-9)
    assert characterise.pulse_peak(pulse_values([0.2, 0.1, 0.3], 13e-9, "long"), "long") == \
        pytest.approx(13e-9 + 2 * STEP)


@pytest.mark.parametrize("values", [{}, pulse_values([0.1, 0.3], name="long"), pulse_values([0.1, float("nan")]),
                                    pulse_values([]), {**pulse_values([0.1, 0.3]), "channel_short_step": [0.0]}])
def test_pulse_peak_refuses_a_missing_or_garbled_pulse(values):
    with pytest.raises(CharacteriseError):
        characterise.pulse_peak(values, "short")


# CTLE FIT

def test_fit_stage_recovers_its_own_response():
    f = np.geomspace(1e6, 10e9, 41)
    known = (0.66, 160e6, 560e6, 1.45e9)
    cascade = np.abs(characterise.stage_response(f, *known)) ** 2
    gain, zero, pole1, pole2, error = characterise.fit_stage(f, cascade)
    assert gain == pytest.approx(known[0], rel=0.01)
    assert [zero, pole1, pole2] == pytest.approx(known[1:], rel=0.05)
    assert error < 0.05


def test_fit_stage_refuses_a_bad_sweep():
    f = np.geomspace(1e6, 10e9, 41)
    with pytest.raises(CharacteriseError, match="zero or negative"):
        characterise.fit_stage(f, np.where(f > 1e9, -1.0, 1.0))
    with pytest.raises(CharacteriseError, match="does not cover"):
        characterise.fit_stage(np.geomspace(1e3, 1e5, 20), np.ones(20))


# LAG-LEAD BRANCH

def branch_admittance(r, c, shunt, frequencies):
    return [2j * np.pi * f * shunt + 1 / (r + 1 / (2j * np.pi * f * c)) for f in frequencies]


def test_lag_lead_branch_separates_the_node_capacitance():
    frequencies = [10e6, 100e6]
    r, c, shunt = characterise.lag_lead_branch(branch_admittance(4e3, 1.27e-12, 30e-15, frequencies), frequencies)
    assert r == pytest.approx(4e3, rel=0.01)
    assert c == pytest.approx(1.27e-12, rel=0.01)
    assert shunt == pytest.approx(30e-15, rel=0.05)
    r, c, shunt = characterise.lag_lead_branch(branch_admittance(2e3, 5.1e-12, 10e-15, frequencies), frequencies)
    assert r == pytest.approx(2e3, rel=0.01)
    assert c == pytest.approx(5.1e-12, rel=0.01)
    assert shunt == pytest.approx(10e-15, rel=0.05)


def test_lag_lead_branch_separates_a_ripple_capacitor():
    frequencies = [10e6, 100e6]
    r, c, shunt = characterise.lag_lead_branch(branch_admittance(19.8e3, 0.96e-12, 1.61e-12, frequencies),
                                               frequencies)
    assert r == pytest.approx(19.8e3, rel=0.01)
    assert c == pytest.approx(0.96e-12, rel=0.01)
    assert shunt == pytest.approx(1.61e-12, rel=0.01)
    r, c, shunt = characterise.lag_lead_branch(branch_admittance(15.5e3, 1.34e-12, 1.45e-12, frequencies),
                                               frequencies)
    assert r == pytest.approx(15.5e3, rel=0.01)
    assert c == pytest.approx(1.34e-12, rel=0.01)
    assert shunt == pytest.approx(1.45e-12, rel=0.01)


def test_lag_lead_branch_with_no_shunt():
    frequencies = [10e6, 100e6]
    r, c, shunt = characterise.lag_lead_branch(branch_admittance(15.5e3, 1.34e-12, 0.0, frequencies), frequencies)
    assert r == pytest.approx(15.5e3, rel=0.01)
    assert c == pytest.approx(1.34e-12, rel=0.01)
    assert shunt == pytest.approx(0.0, abs=1e-16)


def test_lag_lead_branch_refuses_a_resistor():
    with pytest.raises(CharacteriseError, match="does not fit"):
        characterise.lag_lead_branch([1 / 4e3, 1 / 4e3], [10e6, 100e6])


# DETECTORS

def square(t, period):
    return np.where((t % period) < period / 2, 0.4, -0.4)


def test_transition_steps_keep_side_and_direction():
    t = np.arange(0, 100e-9, 1e-12)
    out = square(t, 4 * UI)
    held = np.zeros_like(t)
    level = 0.0
    last = out[0]
    for k in range(t.size):
        if out[k] > 0 >= last:
            level += 2e-3
        elif out[k] < 0 <= last:
            level -= 5e-3
        held[k] = level
        last = out[k]
    rise, fall = characterise.transition_steps(t, out, held, 1)
    assert rise == pytest.approx(2e-3, rel=0.01)
    assert fall == pytest.approx(-5e-3, rel=0.01)
    rise, fall = characterise.transition_steps(t, out, held, -1)
    assert rise == pytest.approx(-5e-3, rel=0.01)
    assert fall == pytest.approx(2e-3, rel=0.01)


def test_transition_steps_need_transitions():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(CharacteriseError, match="transitions"):
        characterise.transition_steps(t, np.full_like(t, 0.4), np.zeros_like(t), 1)


@pytest.mark.parametrize("tau", [0.7e-9, 6e-9])
def test_fit_attack_recovers_the_time_constant(tau):
    t = np.arange(0, 200e-9, STEP)
    out = np.where(np.array(prbs7(t.size // 32 + 1)).repeat(32)[:t.size] == 1, 0.4, -0.4)
    held = characterise.detector_model(out, tau, -3e-3, 2e-3, 0.2) + 0.7
    found, error = characterise.fit_attack((t, out, held, 1, -3e-3, 2e-3))
    assert found == pytest.approx(tau, rel=0.15)
    assert error < 1e-3


def test_fit_attack_takes_both_sides_together():
    t = np.arange(0, 200e-9, STEP)
    out = np.where(np.array(prbs7(t.size // 32 + 1)).repeat(32)[:t.size] == 1, 0.4, -0.4)
    held = characterise.detector_model(out, 2e-9, -3e-3, 2e-3, 0.2) + 0.7
    flat = np.full_like(t, 0.9)
    found, _ = characterise.fit_attack((t, out, held, 1, -3e-3, 2e-3), (t, -out, flat, 1, 0.0, 0.0))
    assert found == pytest.approx(2e-9, rel=0.15)


def test_fit_attack_needs_a_record_past_its_warm_up():
    t = np.arange(0, 60e-9, STEP)
    with pytest.raises(CharacteriseError, match="warm-up"):
        characterise.fit_attack((t, square(t, 4 * UI), np.zeros_like(t), 1, 0.0, 0.0))


@pytest.mark.parametrize("high, low, expected", [(0.07, 0.09, 0.07), (0.09, 0.07, 0.07), (-0.06, 0.08, -0.06),
                                                 (0.08, -0.06, -0.06)])
def test_signed_range_takes_the_smaller_side(high, low, expected):
    assert characterise.signed_range(high, low) == pytest.approx(expected)


# INTERPOLATOR TABLE

def test_code_delays_interpolate_and_wrap():
    period = characterise.PERIOD
    t = np.arange(0, characterise.PI_START + 9 * characterise.PI_DWELL, 1e-12)
    clock_i = np.sin(2 * np.pi * t / period)
    delays = {code: 500e-12 + code * period / 64 + (3e-12 if code == 24 else 0) for code in characterise.PI_CODES}

    # each output edge follows a bench clock edge by the delay of the code on the bus at that edge
    output = np.zeros_like(t)
    for k in range(int(t[-1] / period)):
        index = min(max(int((k * period - characterise.PI_START) // characterise.PI_DWELL), 0), 7)
        rise = k * period + delays[characterise.PI_CODES[index]]
        output[(t >= rise) & (t < rise + period / 2)] = 1.8

    table = characterise.code_delays(t, clock_i, output, 1.8)
    assert table[0] == pytest.approx(500e-12, abs=2e-12)
    assert table[24] == pytest.approx(500e-12 + 24 * period / 64 + 3e-12, abs=2e-12)
    assert table[28] == pytest.approx(500e-12 + 28 * period / 64 + 1.5e-12, abs=2e-12)
    assert table[63] == pytest.approx(500e-12 + 63 * period / 64, abs=2e-12)
    assert np.all(np.diff(table) > 0)


def test_code_delays_need_edges():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(CharacteriseError, match="too few"):
        characterise.code_delays(t, np.sin(2 * np.pi * t / 1.25e-9), np.zeros_like(t), 1.8)


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    values = {"a_gain": [1.5], "table": [1e-12, -2.5, 3.0]}
    path = tmp_path / "p.params"
    path.write_text(characterise.format_params(values, {"table": "three entries"}))
    assert characterise.read_params(path) == values


@pytest.mark.parametrize("text, problem", [
    ("a 2 1.0\n", "fewer values"),
    ("a x 1.0\n", "no valid count"),
    ("a 1 1.0x\n", "not a number"),
    ("a 1 1.0\na 1 2.0\n", "given twice"),
    ("a 1 nan\n", "not a number"),
])
def test_parameter_file_refuses_garbled_entries(tmp_path, text, problem):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem):
        characterise.read_params(path)


def test_printed_figures():
    log = "gain_db = 4.25\nnoise\n  slope = -4.7e-01\n"
    assert characterise.printed(log, ["gain_db", "slope"]) == {"gain_db": 4.25, "slope": -0.47}
    with pytest.raises(CharacteriseError, match="no full_swing_mv"):
        characterise.printed(log, ["full_swing_mv"])


# DETECTORS ON AN IDLE LINE

def idle_record(depth=0.13, tau=150e-9, idle=0.77, ripple=0.004):
    t = np.arange(0, 1.2e-6, 20e-12)
    t_idle = 200e-9
    data = idle + depth + ripple * np.sin(2 * np.pi * t / (7 * UI))
    fall = idle + depth * np.exp(-np.clip(t - t_idle, 0, None) / tau)
    return t, np.where(t < t_idle, data, fall), t_idle


@pytest.mark.parametrize("depth, tau", [(0.13, 150e-9), (0.06, 400e-9)])
def test_idle_droop_recovers_depth_and_time_constant(depth, tau):
    t, held, t_idle = idle_record(depth, tau)
    found_depth, found_tau = characterise.idle_droop(t, held, t_idle, 0.77)
    assert found_depth == pytest.approx(depth, abs=1e-3)
    assert found_tau == pytest.approx(tau, rel=0.02)


def test_idle_droop_refuses_a_node_that_does_not_fall():
    t, held, t_idle = idle_record()
    with pytest.raises(CharacteriseError, match="above its idle level"):
        characterise.idle_droop(t, held, t_idle, 1.0)
    flat = np.where(t < t_idle, held, held[0] * 0 + 0.9)
    with pytest.raises(CharacteriseError, match="does not fall"):
        characterise.idle_droop(t, flat, t_idle, 0.77)
    with pytest.raises(CharacteriseError, match="PRBS7 period"):
        characterise.idle_droop(t, held, 50e-9, 0.77)
