import numpy as np
import pytest

from lucor.measure import (AVERAGE_WINDOW, PRBS7_PERIOD, UI, UNKNOWN, align_and_count, align_delay,
                           decode_words, edge_errors, energy_pj_per_bit, eye, first_counted_instant, margins,
                           moving_average, open_span, ripple_pp, settle_time, start_error, supply_split,
                           swing_pct, word_instants)
from lucor.prbs import prbs7

VDD = 1.8
MV_PER_V = 100.0  # referral scale of the correction used by the settling cases


# SIGNALS

def nrz_points(bits, t_first, amplitude, ramp, jitter=lambda k: 0.0, offset=0.0):
    """Breakpoints of an NRZ wave with bit k from t_first + k*UI, each change ramped about its boundary."""
    levels = offset + amplitude * (2 * np.asarray(bits) - 1)
    times, values = [t_first - UI], [levels[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = t_first + k * UI + jitter(k)
            times += [centre - ramp / 2, centre + ramp / 2]
            values += [levels[k - 1], levels[k]]
    times.append(t_first + (len(bits) + 1) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def sampled(times, values, step):
    """Sample a breakpoint wave on a uniform grid that also holds every breakpoint, so it stays exact."""
    t = np.union1d(np.arange(times[0], times[-1], step), times)
    return t, np.interp(t, times, values)


def nrz_step(t, bits, t_first):
    index = np.clip(np.floor((t - t_first) / UI).astype(int), 0, len(bits) - 1)
    return 2 * np.asarray(bits)[index] - 1.0


# DEMUX WORDS

WORD_PERIOD = 5e-9
DATA_WORDS = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 1, 0, 0, 1],
              [1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 1, 0, 1, 1, 1]]
EDGE_WORDS = [[0, 0, 0, 0, 0, 0, 0, 1], [1, 1, 0, 0, 1, 1, 0, 0],
              [0, 1, 0, 1, 0, 1, 0, 1], [1, 0, 0, 0, 1, 1, 1, 0]]


def demux_outputs(data_levels, edge_levels):
    """clk200 falls at each multiple of 5 ns, where every output changes, and rises 2.5 ns later."""
    t = np.arange(0, len(data_levels) * WORD_PERIOD, 10e-12)
    phase = (t % WORD_PERIOD) / WORD_PERIOD
    clk200 = VDD * np.clip((0.25 - np.abs(phase - 0.75)) / 0.02 + 0.5, 0, 1)
    word = np.minimum(t // WORD_PERIOD, len(data_levels) - 1).astype(int)
    data = [np.asarray(data_levels, float)[word, bit] for bit in range(8)]
    edge = [np.asarray(edge_levels, float)[word, bit] for bit in range(8)]
    return t, clk200, data, edge


def test_decode_words_order():
    t, clk200, data, edge = demux_outputs(VDD * np.array(DATA_WORDS), VDD * np.array(EDGE_WORDS))
    data_bits, edge_bits = decode_words(t, clk200, data, edge, VDD)
    assert data_bits.tolist() == sum(DATA_WORDS, [])
    assert edge_bits.tolist() == sum(EDGE_WORDS, [])


def test_decode_words_mid_rail():
    data_levels = VDD * np.array(DATA_WORDS, float)
    data_levels[1, 3] = VDD * 0.55      # within 10 % of vdd of mid-rail
    data_levels[2, 4] = VDD * 0.38      # 12 % below mid-rail still reads 0
    data_levels[3, 0] = VDD * 0.62      # 12 % above reads 1
    t, clk200, data, edge = demux_outputs(data_levels, VDD * np.array(EDGE_WORDS))
    data_bits, edge_bits = decode_words(t, clk200, data, edge, VDD)

    expected = sum(DATA_WORDS, [])
    expected[8:16] = [UNKNOWN] * 8
    expected[24] = 1
    assert data_bits.tolist() == expected
    assert edge_bits.tolist() == sum(EDGE_WORDS, [])


def test_decode_words_garbled():
    t, clk200, data, edge = demux_outputs(VDD * np.array(DATA_WORDS), VDD * np.array(EDGE_WORDS))
    with pytest.raises(ValueError):
        decode_words(t, clk200, data[:7], edge, VDD)
    with pytest.raises(ValueError):
        decode_words(t, np.zeros_like(t), data, edge, VDD)
    with pytest.raises(ValueError):
        decode_words(t, clk200, data[:7] + [data[7][:-1]], edge, VDD)
    with pytest.raises(ValueError):
        decode_words(t, clk200, data, edge, 0.0)


def test_word_instants_are_the_clk200_rises():
    t, clk200, _, _ = demux_outputs(VDD * np.array(DATA_WORDS), VDD * np.array(EDGE_WORDS))
    rises = word_instants(t, clk200, VDD)
    assert np.allclose(rises, 2.5e-9 + WORD_PERIOD * np.arange(4), atol=1e-12)
    with pytest.raises(ValueError):
        word_instants(t, np.zeros_like(t), VDD)
    with pytest.raises(ValueError):
        word_instants(t, clk200[:-1], VDD)


# ERROR COUNTS

def test_align_and_count_planted_error():
    sent = prbs7(400)
    for shift in (0, 5, 10):
        received = list(sent[shift:shift + 300])
        received[100] ^= 1
        assert align_and_count(sent, received, preamble=32, max_shift=10) == (1, 268, shift)


def test_align_and_count_unknown_is_error():
    sent = prbs7(400)
    received = list(sent[7:307])
    received[40] = UNKNOWN
    received[41] ^= 1
    assert align_and_count(sent, received, 32, 10).errors == 2


def test_align_and_count_stops_at_end_of_sent():
    sent = prbs7(200)
    received = list(sent[4:]) + [0, 1, 1, 0]
    assert align_and_count(sent, received, 32, 10) == (0, 164, 4)


def test_align_and_count_preamble_errors_reported():
    sent = prbs7(400)
    received = list(sent[5:305])
    received[3] ^= 1
    received[20] ^= 1
    with pytest.raises(ValueError, match="preamble has 2 mismatches at its best shift 5"):
        align_and_count(sent, received, 32, 10)


def test_align_and_count_ambiguous_or_garbled():
    sent = prbs7(400)
    with pytest.raises(ValueError, match="ambiguous"):
        align_and_count(sent, [UNKNOWN] * 300, 32, 10)
    with pytest.raises(ValueError, match="ambiguous"):
        align_and_count(sent, sent[3:303], 32, 130)     # the pattern repeats after 127 bits
    with pytest.raises(ValueError):
        align_and_count(sent, [0, 1, 2] * 100, 32, 10)
    with pytest.raises(ValueError):
        align_and_count(sent, sent[:32], 32, 10)
    with pytest.raises(ValueError):
        align_and_count(sent[:40], sent[:300], 32, 10)


def test_edge_errors_pairs():
    data = [0, 0, 1, 1, 0, 1]
    assert edge_errors(data, [0, 0, 1, 0, 0, 0]) == 0
    assert edge_errors(data, [0, 1, 1, 1, 1, 1]) == 0       # free where the data changes
    assert edge_errors(data, [1, 0, 1, 0, 0, 0]) == 1
    assert edge_errors(data, [1, 0, 0, 0, 0, 0]) == 2
    assert edge_errors([0, 0, 1], [0, 1, 1]) == 0           # edge1 lies between data1 and data2
    assert edge_errors([1, 0, 0], [0, 1, 0]) == 1


def test_edge_errors_unknown_and_garbled():
    assert edge_errors([0, UNKNOWN, 1, 1], [0, 0, 1, 0]) == 2
    assert edge_errors([0, 0, 1, 1], [UNKNOWN, 1, 1, 0]) == 1
    with pytest.raises(ValueError):
        edge_errors([1], [1])
    with pytest.raises(ValueError):
        edge_errors([0, 0, 1], [0, 0.5, 1])


# FIRST COUNTED BIT

T_REF = 14e-9
SAMPLE_UI = 0.48


def lane_clocks(shift, bits=400, held_ui=14.5, every=1.0):
    """Data clock samples 0.48 UI into each bit, and one clk200 rise a word, held_ui after its oldest bit's sample."""
    sampled = T_REF + (np.arange(0, bits, every) + SAMPLE_UI) * UI
    words = T_REF + (shift + 8 * np.arange(bits // 8) + SAMPLE_UI + held_ui) * UI
    return sampled, words


def test_first_counted_instant_known_alignment():
    sampled, words = lane_clocks(49)
    assert first_counted_instant(49, 32, T_REF, UI, sampled, words) == pytest.approx(T_REF + 81.48 * UI, abs=1e-13)
    sampled, words = lane_clocks(52)
    assert first_counted_instant(52, 36, T_REF, UI, sampled, words) == pytest.approx(T_REF + 88.48 * UI, abs=1e-13)
    assert first_counted_instant(52, 39, T_REF, UI, sampled, words) == pytest.approx(T_REF + 91.48 * UI, abs=1e-13)
    for held_ui in (14.4, 14.7):
        sampled, words = lane_clocks(49, held_ui=held_ui)
        assert first_counted_instant(49, 32, T_REF, UI, sampled, words) == pytest.approx(T_REF + 81.48 * UI, abs=1e-13)


def test_first_counted_instant_refuses_slips():
    sampled, words = lane_clocks(49)
    for shift in (41, 57, 49 + 127):     # a word either way, a pattern period
        with pytest.raises(ValueError, match="inconsistent"):
            first_counted_instant(shift, 32, T_REF, UI, sampled, words)
    with pytest.raises(ValueError, match="2 data clock samples"):
        first_counted_instant(49, 32, T_REF, UI, *lane_clocks(49, every=0.5))
    with pytest.raises(ValueError, match="0 data clock samples"):
        first_counted_instant(49, 32, T_REF, UI, *lane_clocks(49, every=2.0))


def test_first_counted_instant_missing_or_garbled():
    sampled, words = lane_clocks(49)
    for shift in (None, 49.0, -1, True):
        with pytest.raises(ValueError):
            first_counted_instant(shift, 32, T_REF, UI, sampled, words)
    with pytest.raises(ValueError):
        first_counted_instant(49, 0, T_REF, UI, sampled, words)
    with pytest.raises(ValueError, match="none holds"):
        first_counted_instant(49, 32, T_REF, UI, sampled, words[:4])
    bad = sampled.copy()
    bad[10] = np.nan
    for arguments in ((sampled, []), ([], words), (bad, words), (sampled, words[::-1]), (sampled[:, None], words)):
        with pytest.raises(ValueError):
            first_counted_instant(49, 32, T_REF, UI, *arguments)
    with pytest.raises(ValueError):
        first_counted_instant(49, 32, T_REF, 0.0, sampled, words)


# EYE

def jittered_eye(early, late, amplitude=0.1):
    """Transitions at even boundaries arrive late by `late` UI, at odd ones early by `early` UI."""
    bits = prbs7(254)
    t_ref = 1e-9
    times, values = nrz_points(bits, t_ref, amplitude, 0.05 * UI,
                               jitter=lambda k: (late if k % 2 == 0 else -early) * UI)
    t, v = sampled(times, values, UI / 200)
    return eye(t, v, UI, t_ref, bits, t_ref + 2 * UI, t_ref + 250 * UI)


def test_eye_closed_over_a_fifth_of_the_ui():
    result = jittered_eye(early=0.1, late=0.1)
    assert result["width_ui"] == pytest.approx(0.8, abs=1e-6)
    assert result["left_ui"] == pytest.approx(0.1, abs=1e-6)
    assert result["right_ui"] == pytest.approx(0.9, abs=1e-6)
    assert result["centre_ui"] == pytest.approx(0.5, abs=1e-6)
    assert result["height_mv"] == pytest.approx(200.0, abs=1e-6)
    assert result["opening_mv"].size == result["phase_ui"].size == 128


@pytest.mark.parametrize("early, late, left, right", [(0.15, 0.05, 0.05, 0.85),
                                                      (0.05, 0.15, 0.15, 0.95)])
def test_eye_edges_not_swapped(early, late, left, right):
    result = jittered_eye(early, late)
    assert result["left_ui"] == pytest.approx(left, abs=1e-6)
    assert result["right_ui"] == pytest.approx(right, abs=1e-6)
    assert result["width_ui"] == pytest.approx(0.8, abs=1e-6)


def test_eye_closed():
    result = jittered_eye(early=0.55, late=0.55)
    assert result["width_ui"] == 0
    assert result["height_mv"] < 0


def test_eye_garbled():
    bits = prbs7(40)
    times, values = nrz_points(bits, 0.0, 0.1, 0.1 * UI)
    t, v = sampled(times, values, UI / 50)
    with pytest.raises(ValueError):
        eye(t, v, UI, 0.0, bits, 2 * UI, 60 * UI)              # window beyond the record
    with pytest.raises(ValueError):
        eye(t, v, UI, 0.0, [1] * 40, 2 * UI, 30 * UI)          # no zeros sent
    with pytest.raises(ValueError):
        eye(t, v, UI, 0.0, bits[:-1] + [2], 2 * UI, 30 * UI)


def triangle(phase, centre, half_width, peak):
    distance = np.abs((phase - centre + 0.5) % 1.0 - 0.5)
    return peak * (1 - distance / half_width)


def test_open_span_wraps():
    phase = np.arange(128) / 128
    left, right = open_span(triangle(phase, 0.0, 0.1, 1.0))
    assert (left, right) == pytest.approx((-0.1, 0.1), abs=1e-9)
    assert open_span(np.ones(128))[1] - open_span(np.ones(128))[0] == pytest.approx(1.0)


def test_open_span_picks_the_higher_region_in_either_order():
    phase = np.arange(128) / 128
    low, high = triangle(phase, 0.25, 0.05, 1.0), triangle(phase, 0.75, 0.1, 2.0)
    assert open_span(np.maximum(low, high)) == pytest.approx((0.65, 0.85), abs=1e-9)
    low, high = triangle(phase, 0.75, 0.1, 1.0), triangle(phase, 0.25, 0.05, 2.0)
    assert open_span(np.maximum(low, high)) == pytest.approx((0.2, 0.3), abs=1e-9)


# ALIGNMENT AND MARGINS

def delayed_nrz(delay, t_start=0.5e-9, sign=1.0):
    bits = prbs7(200)
    times, values = nrz_points(bits, t_start + delay, sign * 0.2, 0.3 * UI, offset=0.05)
    t, v = sampled(np.concatenate(([0.0], times)), np.concatenate(([values[0]], values)), UI / 40)
    return t, v, bits, t_start


@pytest.mark.parametrize("delay", [0.3e-9, 1.2345e-9, 2.1e-9])
def test_align_delay(delay):
    t, v, bits, t_start = delayed_nrz(delay)
    found = align_delay(t, v, bits, UI, t_start, 3e-9)
    assert abs(found - delay) <= UI / 128 + 1e-15
    result = eye(t, v, UI, t_start + found, bits, t_start + found + 2 * UI, t_start + found + 150 * UI)
    assert result["centre_ui"] == pytest.approx(0.5, abs=1 / 64)


def test_align_delay_refuses():
    t, v, bits, t_start = delayed_nrz(1.2345e-9)
    with pytest.raises(ValueError, match="limit"):
        align_delay(t, v, bits, UI, t_start, 1e-9)
    t, v, bits, t_start = delayed_nrz(1.2345e-9, sign=-1.0)
    with pytest.raises(ValueError, match="poorly"):
        align_delay(t, v, bits, UI, t_start, 3e-9)
    with pytest.raises(ValueError):
        align_delay(t[:100], v[:100], bits, UI, t_start, 3e-9)


def test_margins_follow_the_sampling_phase():
    result = jittered_eye(early=0.1, late=0.1)
    assert margins(result, 0.5) == pytest.approx({"margin_left_ui": 0.4, "margin_right_ui": 0.4}, abs=1e-6)
    assert margins(result, 0.75) == pytest.approx({"margin_left_ui": 0.65, "margin_right_ui": 0.15}, abs=1e-6)
    assert margins(result, 0.25) == pytest.approx({"margin_left_ui": 0.15, "margin_right_ui": 0.65}, abs=1e-6)
    assert margins(result, 1.75) == pytest.approx(margins(result, 0.75))
    assert margins(result, -0.25) == pytest.approx(margins(result, 0.75))
    assert margins(result, 0.95)["margin_right_ui"] == pytest.approx(-0.05, abs=1e-6)


def test_margins_of_an_uneven_eye():
    result = jittered_eye(early=0.15, late=0.05)
    assert margins(result, 0.5) == pytest.approx({"margin_left_ui": 0.45, "margin_right_ui": 0.35}, abs=1e-6)
    wrapped = {"left_ui": -0.1, "right_ui": 0.1, "centre_ui": 0.0}
    assert margins(wrapped, 0.95) == pytest.approx({"margin_left_ui": 0.05, "margin_right_ui": 0.15})
    with pytest.raises(ValueError):
        margins(result, float("nan"))


# OFFSET LOOP SETTLING

TAU = 10e-9
T_RUN = 20e-9
STEP = 0.2  # correction step in volts, 20 mV at the first stage input


def correction(t, ripple_mv=0.0):
    """Exponential settling from run plus a ripple that lasts half a UI after each PRBS7 transition."""
    v = 0.01 + STEP * np.exp(-np.clip(t - T_RUN, 0, None) / TAU)
    bits = prbs7(800)
    pulse = nrz_step(t, bits, 0.0) - nrz_step(t - UI / 2, bits, 0.0)
    return v + ripple_mv / MV_PER_V * pulse / 2


def expected_settle(scale, tolerance_mv=1.0):
    lag = TAU * (np.exp(AVERAGE_WINDOW / TAU) - 1) / AVERAGE_WINDOW
    return TAU * np.log(scale * STEP * lag / tolerance_mv)


def settle_grid():
    return np.arange(0, 400e-9, 5e-12)


def test_settle_time_exponential():
    t = settle_grid()
    settle = settle_time(t, correction(t), T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V)
    assert settle == pytest.approx(expected_settle(MV_PER_V), abs=0.02e-9)
    assert settle == pytest.approx(32.56e-9, abs=0.02e-9)


def test_settle_time_with_pattern_ripple():
    t = settle_grid()
    v = correction(t, ripple_mv=2.0)
    assert np.ptp((v - correction(t)) * MV_PER_V) == pytest.approx(4.0)

    # the 8-UI average leaves at most 1/16 of the pulse height, so settling lies between these
    settle = settle_time(t, v, T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V)
    assert expected_settle(MV_PER_V, 1.125) < settle < expected_settle(MV_PER_V, 0.875)

    # read without the average, the ripple alone stays beyond 1 mV to the end of the run
    unaveraged = settle_time(t, v, T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V, window=UI / 8)
    assert unaveraged > 300e-9


def test_settle_time_scale_of_two():
    t = settle_grid()
    v = correction(t)
    single = settle_time(t, v, T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V)
    double = settle_time(t, v, T_RUN, PRBS7_PERIOD, 1.0, 2 * MV_PER_V)
    assert double == pytest.approx(expected_settle(2 * MV_PER_V), abs=0.02e-9)
    assert double - single == pytest.approx(TAU * np.log(2), abs=0.02e-9)


@pytest.mark.parametrize("first_mv, second_mv, expected", [(3.0, 1.5, 111.667e-9), (1.5, 3.0, 113.333e-9)])
def test_settle_time_takes_the_last_excursion(first_mv, second_mv, expected):
    t = settle_grid()
    v = np.full_like(t, 0.01)
    v[(t >= 50e-9) & (t < 60e-9)] += first_mv / MV_PER_V
    v[(t >= 100e-9) & (t < 110e-9)] += second_mv / MV_PER_V
    settle = settle_time(t, v, T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V)
    assert settle == pytest.approx(expected - T_RUN, abs=0.02e-9)


def test_settle_time_limits():
    t = settle_grid()
    assert settle_time(t, np.full_like(t, 0.01), T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V) == 0.0
    drifting = 0.01 + t * 1e6
    assert settle_time(t, drifting, T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V) == pytest.approx(t[-1] - T_RUN)


def test_settle_time_garbled():
    t = settle_grid()
    v = correction(t)
    with pytest.raises(ValueError):
        settle_time(t, v, 2e-9, PRBS7_PERIOD, 1.0, MV_PER_V)       # average reaches before the record
    with pytest.raises(ValueError):
        settle_time(t, v, 350e-9, PRBS7_PERIOD, 1.0, MV_PER_V)     # final window starts before run
    with pytest.raises(ValueError):
        settle_time(t, v, T_RUN, PRBS7_PERIOD, 1.0, 0.0)
    with pytest.raises(ValueError):
        settle_time(t, v[:-1], T_RUN, PRBS7_PERIOD, 1.0, MV_PER_V)


def test_moving_average_is_trailing():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where(t < 4e-9, 0.0, 1.0)
    average = moving_average(t, v, 2e-9)
    assert np.all(np.isnan(average[t < 2e-9]))
    assert np.interp(5e-9, t, average) == pytest.approx(0.5, abs=1e-3)
    assert np.interp(3.9e-9, t, average) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError):
        moving_average(t, v, 20e-9)


def railed_start():
    """A held first bit rails the correction at -60 mV, and PRBS7 from 10 ns lets it slew back over 59 ns."""
    t = np.arange(0, 250e-9, 5e-12)
    rail, final = -0.3, 0.01
    v = np.interp(t, [0, 10e-9, 69e-9, 250e-9], [rail, rail, final, final])
    return t, v


def test_start_error_static_bit_start():
    t, v = railed_start()
    scale = 200.0
    error = start_error(t, v, 10e-9 + 8 * UI, PRBS7_PERIOD, scale)
    assert error == pytest.approx((-0.3 + 0.31 * 2.5 / 59 - 0.01) * scale, abs=0.01)
    assert error <= -40
    assert start_error(t, v, 10e-9 + 8 * UI, PRBS7_PERIOD, -scale) == pytest.approx(-error)


def test_start_error_settled_start():
    t = settle_grid()
    v = 0.01 + correction(t, ripple_mv=0.5) - correction(t)
    assert abs(start_error(t, v, T_RUN + 100 * UI, PRBS7_PERIOD, MV_PER_V)) < 0.1
    with pytest.raises(ValueError):
        start_error(t, v, 1e-9, PRBS7_PERIOD, MV_PER_V)
    with pytest.raises(ValueError):
        start_error(t, v, 390e-9, PRBS7_PERIOD, MV_PER_V)


def test_ripple_pp_of_a_sinusoid():
    t = settle_grid()
    v = 0.01 + 0.005 * np.sin(2 * np.pi * t / PRBS7_PERIOD)
    x = np.pi * 8 / 127
    assert ripple_pp(t, v, PRBS7_PERIOD, MV_PER_V) == pytest.approx(np.sin(x) / x, abs=1e-3)
    assert ripple_pp(t, v, PRBS7_PERIOD, -MV_PER_V) == pytest.approx(np.sin(x) / x, abs=1e-3)


def test_ripple_pp_refuses_a_window_before_a_whole_average():
    t = np.arange(0, 80e-9, 5e-12)
    v = 0.01 + 0.005 * np.sin(2 * np.pi * t / PRBS7_PERIOD)
    with pytest.raises(ValueError):
        ripple_pp(t, v, PRBS7_PERIOD, MV_PER_V)
    with pytest.raises(ValueError):
        ripple_pp(t, np.where(t > 70e-9, np.nan, v), 40e-9, MV_PER_V)


# SWING AND ENERGY

def test_swing_pct():
    v = 0.1 + 0.3 * np.sin(np.linspace(0, 20 * np.pi, 2001))
    assert swing_pct(v, 2 * 0.5e-3 * 1e3) == pytest.approx(60.0, abs=1e-3)
    assert swing_pct(v, 0.5) == pytest.approx(120.0, abs=1e-3)
    for full in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            swing_pct(v, full)
    with pytest.raises(ValueError):
        swing_pct([], 1.0)


def test_energy_pj_per_bit():
    t = np.concatenate((np.linspace(0, 20e-9, 2001), [20e-9 + 1e-15, 25e-9, 30e-9]))
    current = np.concatenate((np.full(2001, 10e-3), [24e-3, 24e-3, 24e-3]))
    assert energy_pj_per_bit(t, current, 1.8, UI, 10e-9, 30e-9) == pytest.approx(19.125, abs=1e-3)
    assert energy_pj_per_bit(t, current, 1.8, UI, 25e-9, 30e-9) == pytest.approx(27.0, abs=1e-3)
    with pytest.raises(ValueError, match="not positive"):
        energy_pj_per_bit(t, -current, 1.8, UI, 10e-9, 30e-9)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, current, 1.8, UI, 10e-9, 40e-9)


def supply_case():
    # a stepped block, a steady one and one with whole sine periods in the window, on uneven steps
    t = np.concatenate((np.linspace(0, 20e-9, 2001), [20e-9 + 1e-15], np.linspace(21e-9, 30e-9, 37)))
    stepped = np.where(t <= 20e-9, 10e-3, 24e-3)
    steady = np.full(t.size, 2e-3)
    wavy = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * t / 1e-9)
    drawn = {"i(a)": stepped, "i(b)": steady, "i(c)": wavy}
    groups = {"ctle": ["i(a)", "i(b)"], "slicer": ["i(c)"]}
    return t, drawn, groups, stepped + steady + wavy + 0.5e-3


def test_supply_split_known_currents():
    t, drawn, groups, total = supply_case()
    split, whole = supply_split(t, drawn, groups, total, 10e-9, 30e-9, outside=0.5e-3)
    assert split["ctle"] == pytest.approx(19e-3, rel=1e-3)
    assert split["slicer"] == pytest.approx(1e-3, rel=1e-2)
    assert whole == pytest.approx(20.5e-3, rel=1e-3)
    split, whole = supply_split(t, drawn, groups, total, 25e-9, 30e-9, outside=0.5e-3)
    assert split["ctle"] == pytest.approx(26e-3, rel=1e-3)


def test_supply_split_must_add_up():
    t, drawn, groups, total = supply_case()
    for wrong in (total - 0.5e-3, 2 * total, total + 1e-3):
        with pytest.raises(ValueError, match="apart|outside"):
            supply_split(t, drawn, groups, wrong, 10e-9, 30e-9, outside=0.5e-3)
    with pytest.raises(ValueError, match="outside"):
        supply_split(t, drawn, groups, total, 10e-9, 30e-9)
    with pytest.raises(ValueError, match="not positive"):
        supply_split(t, drawn, groups, -total, 10e-9, 30e-9, outside=0.5e-3)


def test_supply_split_refuses_missing_or_stray_vectors():
    t, drawn, groups, total = supply_case()
    partial = {name: value for name, value in drawn.items() if name != "i(c)"}
    with pytest.raises(ValueError, match="no supply vector i\\(c\\)"):
        supply_split(t, partial, groups, total, 10e-9, 30e-9, outside=0.5e-3)
    with pytest.raises(ValueError, match="in no group"):
        supply_split(t, drawn, {"ctle": ["i(a)", "i(b)"]}, total, 10e-9, 30e-9, outside=0.5e-3)
    with pytest.raises(ValueError):
        supply_split(t, drawn, {"ctle": ["i(a)", "i(b)"], "slicer": ["i(c)"], "pi": []}, total, 10e-9, 30e-9)
    with pytest.raises(ValueError):
        supply_split(t, drawn, {"ctle": ["i(a)", "i(b)"], "slicer": ["i(c)", "i(a)"]}, total, 10e-9, 30e-9)
    with pytest.raises(ValueError):
        supply_split(t, dict(drawn, **{"i(c)": np.full(t.size, np.nan)}), groups, total, 10e-9, 30e-9)
