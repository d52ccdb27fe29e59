from typing import NamedTuple

import numpy as np

from lucor.waveform import as_series, check_window, crossings, mean_between

UI = 625e-12
AVERAGE_WINDOW = 8 * UI
PRBS7_PERIOD = 127 * UI
UNKNOWN = -1  # bit whose demux output was too near mid-rail to read
WORD = 8  # bits a clk200 word
# From the data clock edge that samples a word's oldest bit to the clk200 rise that reads the word.
# The lane runs give 14.4 to 14.7 UI at tt, ss_hot and ff_cold on both channels.
WORD_LATENCY_UI = 14.5


def bit_array(bits, allow_unknown):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a bit sequence must be one-dimensional and not empty")
    allowed = (0, 1, UNKNOWN) if allow_unknown else (0, 1)
    if not np.all(np.isin(bits, allowed)):
        raise ValueError(f"a bit sequence may only hold {allowed}")
    return bits.astype(int)


# BITS FROM THE DEMUX

def read_word_bits(samples, vdd):
    bits = (samples > vdd / 2).astype(int)
    marginal = np.abs(samples - vdd / 2) < 0.1 * vdd
    bits[:, marginal.any(axis=0)] = UNKNOWN
    return bits.T.reshape(-1)


def word_instants(t, clk200, vdd):
    """Rising clk200 crossings of vdd/2, at which decode_words reads one word each."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    t, clk200 = as_series(t, clk200)
    instants = crossings(t, clk200, vdd / 2, rising=True)
    if instants.size == 0:
        raise ValueError("clk200 never rises through vdd/2")
    return instants


def decode_words(t, clk200, data, edge, vdd):
    """Sample data0..7 and edge0..7 at every rising clk200 and return the data and edge bits in order.

    Each word is placed with data0, the oldest bit, first. A word with any bit within 10 % of vdd
    of mid-rail is returned as eight UNKNOWN bits.
    """
    if len(data) != WORD or len(edge) != WORD:
        raise ValueError(f"need 8 data and 8 edge waveforms, got {len(data)} and {len(edge)}")
    t, clk200, *signals = as_series(t, clk200, *data, *edge)

    instants = word_instants(t, clk200, vdd)
    samples = np.array([np.interp(instants, t, signal) for signal in signals])
    return read_word_bits(samples[:8], vdd), read_word_bits(samples[8:], vdd)


# ERROR COUNTS

class Count(NamedTuple):
    errors: int
    bits: int
    shift: int


def align_and_count(sent, received, preamble, max_shift):
    """Align received[k] with sent[k + shift] on the preamble, then count errors after it.

    Unknown bits count as errors. A tie between shifts or any mismatch in the preamble
    raises, because the alignment it gives can't be trusted.
    """
    sent = bit_array(sent, allow_unknown=False)
    received = bit_array(received, allow_unknown=True)
    if preamble < 1 or max_shift < 0:
        raise ValueError("preamble must be at least 1 bit and max_shift not negative")
    if received.size <= preamble:
        raise ValueError(f"{received.size} bits received, none after a {preamble}-bit preamble")
    if sent.size < preamble + max_shift:
        raise ValueError("sent sequence too short to search every shift")

    mismatches = np.array([np.count_nonzero(received[:preamble] != sent[shift:shift + preamble])
                           for shift in range(max_shift + 1)])
    shift = int(np.argmin(mismatches))
    tied = np.flatnonzero(mismatches == mismatches[shift])
    if tied.size > 1:
        raise ValueError(f"alignment is ambiguous: shifts {tied.tolist()} each give "
                         f"{mismatches[shift]} preamble mismatches")

    counted = received[preamble:sent.size - shift]
    if counted.size == 0:
        raise ValueError("no received bit after the preamble has a sent bit to compare with")
    expected = sent[shift + preamble:shift + preamble + counted.size]
    errors = int(np.count_nonzero(counted != expected))
    if mismatches[shift] > 0:
        raise ValueError(f"preamble has {mismatches[shift]} mismatches at its best shift {shift} "
                         f"(the {counted.size} bits after it hold {errors} errors)")
    return Count(errors, int(counted.size), shift)


def first_counted_instant(shift, preamble, t_ref, ui, sampled, words):
    """Instant at which the slicers sampled sent[shift + preamble], the first bit counted after the preamble.

    shift is that of align_and_count, so received[k] is sent[k + shift], words are the clk200 rises at
    which decode_words read received, and sampled holds the data clock's sampling instants. Bit n of
    sent occupies the UI from t_ref + n * ui at the slicer inputs.
    """
    for name, value in (("shift", shift), ("preamble", preamble)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} must be a whole number of bits, got {value!r}")
    if shift < 0 or preamble < 1:
        raise ValueError(f"shift {shift} and preamble {preamble} give no counted bit")
    if not (np.isfinite(t_ref) and ui > 0):
        raise ValueError("t_ref must be finite and ui positive")
    sampled = np.asarray(sampled, dtype=float)
    words = np.asarray(words, dtype=float)
    for name, values in (("sampling", sampled), ("word", words)):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} instants are missing or not finite")
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"{name} instants are not in order")

    # BIT AND ITS SAMPLE
    bit = shift + preamble
    start = t_ref + bit * ui
    inside = sampled[(sampled >= start) & (sampled < start + ui)]
    if inside.size != 1:
        raise ValueError(f"sent bit {bit} has {inside.size} data clock samples in its UI")
    instant = float(inside[0])

    # WORD THAT CARRIED IT
    # A slip of a word or of a 127-bit pattern period would still give one sample in the bit's UI.
    # The time the demux held the bit tells them apart, because it moves by the slip.
    word = preamble // WORD
    if word >= words.size:
        raise ValueError(f"{words.size} words read, none holds received bit {preamble}")
    held_ui = (words[word] - instant) / ui + preamble % WORD
    if abs(held_ui - WORD_LATENCY_UI) > WORD / 2:
        raise ValueError(f"the word holding sent bit {bit} was read {held_ui:.1f} UI after its oldest bit, "
                         f"not within half a word of {WORD_LATENCY_UI} UI, so the alignment is inconsistent")
    return instant


def edge_errors(data, edge):
    """Count edge[i] that differ from data[i] == data[i + 1], and every pair holding an unknown bit."""
    data = bit_array(data, allow_unknown=True)
    edge = bit_array(edge, allow_unknown=True)
    pairs = min(edge.size, data.size - 1)
    if pairs < 1:
        raise ValueError("no data pair to check an edge bit against")

    first, second, between = data[:pairs], data[1:pairs + 1], edge[:pairs]
    unknown = (first == UNKNOWN) | (second == UNKNOWN) | (between == UNKNOWN)
    violated = (first == second) & (between != first)
    return int(np.count_nonzero(unknown | violated))


# EYE AT THE SLICER INPUTS

def zero_fraction(opening, inside, outside):
    points = opening.size
    high, low = opening[inside % points], opening[outside % points]
    return high / (high - low)


def open_span(opening):
    """Edges in UI of the open phases about the best one, with the profile taken as circular.

    An eye open at every phase is given its edges at the phase of least opening.
    """
    opening = np.asarray(opening, dtype=float)
    points = opening.size
    best = int(np.argmax(opening))
    if opening[best] <= 0:
        left_ui = right_ui = best / points
    elif np.all(opening > 0):
        left_ui = np.argmin(opening) / points
        right_ui = left_ui + 1
    else:
        right = best
        while opening[(right + 1) % points] > 0:
            right += 1
        left = best
        while opening[(left - 1) % points] > 0:
            left -= 1
        left_ui = (left - zero_fraction(opening, left, left - 1)) / points
        right_ui = (right + zero_fraction(opening, right, right + 1)) / points

    turns = np.floor((left_ui + right_ui) / 2)
    return float(left_ui - turns), float(right_ui - turns)


def eye(t, v, ui, t_ref, bits, t_from, t_to, points=128):
    """Eye of v where bit k occupies the UI from t_ref + k*ui, with phases in UI from t_ref.

    The opening at each phase is the lowest one less the highest zero. Height is the best
    opening in mV, and the edges are where the opening falls to zero on either side of it.
    """
    t, v = as_series(t, v)
    check_window(t, t_from, t_to)
    bits = bit_array(bits, allow_unknown=False)
    if not ui > 0 or points < 4:
        raise ValueError("ui must be positive and points at least 4")

    phases = np.arange(points) / points
    times = t_ref + (np.arange(bits.size)[None, :] + phases[:, None]) * ui
    inside = (times >= t_from) & (times <= t_to)
    values = np.interp(times, t, v)
    ones = np.where(inside & (bits == 1), values, np.inf).min(axis=1)
    zeros = np.where(inside & (bits == 0), values, -np.inf).max(axis=1)
    if not (np.all(np.isfinite(ones)) and np.all(np.isfinite(zeros))):
        raise ValueError("a phase of the eye has no ones or no zeros inside the window")

    opening = ones - zeros
    left, right = open_span(opening)
    return {"height_mv": 1e3 * float(opening.max()), "width_ui": right - left,
            "left_ui": left, "right_ui": right, "centre_ui": (left + right) / 2,
            "phase_ui": phases, "opening_mv": 1e3 * opening}


def eye_midpoint(t, v, t_ref, bits, phase_ui, first, count, ui=UI):
    """Mean of the ones and the mean of the zeros of v, averaged, at one phase of bits first to first+count-1.

    Bit k is read at t_ref + (k + phase_ui) * ui. Each class is averaged on its own, so the one more
    one than zero in a PRBS7 period does not shift the result. offset_mc reads its residual this way.
    """
    t, v = as_series(t, v)
    bits = bit_array(bits, allow_unknown=False)
    if not (0 <= first and count >= 2 and first + count <= bits.size and np.isfinite(phase_ui)):
        raise ValueError(f"bits {first} to {first + count - 1} do not lie in the {bits.size} sent")
    index = np.arange(first, first + count)
    instants = t_ref + (index + phase_ui) * ui
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise ValueError("the measured bits lie outside the record")
    samples = np.interp(instants, t, v)
    chosen = bits[index]
    if np.all(chosen == chosen[0]):
        raise ValueError("the measured bits hold no ones or no zeros")
    return float((samples[chosen == 1].mean() + samples[chosen == 0].mean()) / 2)


def align_delay(t, v, bits, ui, t_start, max_delay, steps_per_ui=64):
    """Delay after t_start, where the first bit leaves the transmitter, that best matches v to the bits."""
    t, v = as_series(t, v)
    bits = bit_array(bits, allow_unknown=False)
    if not (ui > 0 and max_delay > 0 and t_start >= t[0]):
        raise ValueError("ui and max_delay must be positive and t_start inside the record")
    step = ui / steps_per_ui
    shifts = int(max_delay / step)
    count = min(bits.size, int((t[-1] - t_start - shifts * step) / ui))
    if count < 16:
        raise ValueError(f"record holds only {max(count, 0)} whole bits after the longest delay")

    grid = t_start + (np.arange(count * steps_per_ui + shifts) + 0.5) * step
    samples = np.interp(grid, t, v)
    samples -= samples.mean()
    template = np.repeat(2 * bits[:count] - 1, steps_per_ui)
    windows = np.lib.stride_tricks.sliding_window_view(samples, template.size)
    correlation = windows @ template / template.size

    best = int(np.argmax(correlation))
    # A weak best match means wrong bits or an inverted polarity, so no delay is returned.
    strength = correlation[best] / np.sqrt(np.mean(samples ** 2))
    if strength < 0.5:
        raise ValueError(f"waveform matches the sent bits poorly (correlation {strength:.2f})")
    if best == shifts:
        raise ValueError("best delay lies at the search limit, so max_delay is too short")
    return best * step


def margins(eye_result, sample_ui):
    """Distances in UI from the sampling phase, moved by whole UI next to the eye, to its edges."""
    if not np.isfinite(sample_ui):
        raise ValueError("sampling phase is not finite")
    sample = sample_ui + np.round(eye_result["centre_ui"] - sample_ui)
    return {"margin_left_ui": float(sample - eye_result["left_ui"]),
            "margin_right_ui": float(eye_result["right_ui"] - sample)}


# OFFSET LOOP SETTLING

def moving_average(t, v, window):
    """Trailing average of v over window seconds, NaN until a whole window of record lies behind."""
    t, v = as_series(t, v)
    if not 0 < window < t[-1] - t[0]:
        raise ValueError("averaging window must be positive and shorter than the record")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    start = t - window
    average = (area - np.interp(start, t, area)) / window
    average[start < t[0]] = np.nan
    return average


def final_value(t, v, t_after, final_window):
    if not 0 < final_window <= t[-1] - t_after:
        raise ValueError("the final window must lie wholly after the start of the measurement")
    return mean_between(t, v, t[-1] - final_window, t[-1])


def settle_time(t, v, t_run, final_window, tolerance, scale, window=AVERAGE_WINDOW):
    """Last time after t_run at which the average of v, times scale, lies beyond tolerance of final."""
    t, v = as_series(t, v)
    if not (tolerance > 0 and np.isfinite(scale) and scale != 0):
        raise ValueError("tolerance must be positive and scale finite and not zero")
    check_window(t, t_run, t[-1])
    final = final_value(t, v, t_run, final_window)
    deviation = np.abs((moving_average(t, v, window) - final) * scale)

    after = t >= t_run
    if np.any(np.isnan(deviation[after])):
        raise ValueError("the averaging window reaches back before the record")
    outside = np.flatnonzero(after & (deviation > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return float(t[-1] - t_run)

    fraction = (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_run)


def settle_about(t, v, t_run, level, tolerance, scale, window=AVERAGE_WINDOW):
    """Last time after t_run at which the average of v, less level and times scale, lies beyond tolerance.

    A record that never settles gives its end less t_run.
    """
    t, v = as_series(t, v)
    if not (tolerance > 0 and np.isfinite(scale) and scale != 0 and np.isfinite(level)):
        raise ValueError("tolerance must be positive, scale finite and not zero, and level finite")
    check_window(t, t_run, t[-1])
    deviation = np.abs((moving_average(t, v, window) - level) * scale)

    after = t >= t_run
    if np.any(np.isnan(deviation[after])):
        raise ValueError("the averaging window reaches back before the record")
    outside = np.flatnonzero(after & (deviation > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return float(t[-1] - t_run)

    fraction = (deviation[last] - tolerance) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_run)


def start_error(t, v, t_first, final_window, scale, window=AVERAGE_WINDOW):
    """Signed error of the averaged v at t_first from final, times scale."""
    t, v = as_series(t, v)
    check_window(t, t_first, t[-1])
    final = final_value(t, v, t_first, final_window)
    average = np.interp(t_first, t, moving_average(t, v, window))
    if np.isnan(average):
        raise ValueError("the averaging window reaches back before the record")
    return float((average - final) * scale)


def ripple_pp(t, v, final_window, scale, window=AVERAGE_WINDOW):
    """Peak-to-peak of the averaged v over the final window, times the size of scale."""
    t, v = as_series(t, v)
    average = moving_average(t, v, window)[t >= t[-1] - final_window]
    if average.size < 2 or np.any(np.isnan(average)):
        raise ValueError("final window is too short or starts before a whole average")
    return float(np.ptp(average) * abs(scale))


# SWING AND ENERGY

def swing_pct(v_diff, full_swing):
    v_diff = np.asarray(v_diff, dtype=float)
    if v_diff.ndim != 1 or v_diff.size < 2 or not np.all(np.isfinite(v_diff)):
        raise ValueError("differential waveform is empty or not finite")
    if not full_swing > 0:
        raise ValueError("full swing must be positive")
    return float(100 * np.ptp(v_diff) / full_swing)


def energy_pj_per_bit(t, i_vdd, vdd, ui, t_from, t_to):
    """Mean supply power from t_from to t_to times the UI, in pJ, with i_vdd the current drawn."""
    if not (vdd > 0 and ui > 0):
        raise ValueError("vdd and ui must be positive")
    current = mean_between(t, i_vdd, t_from, t_to)
    if current <= 0:
        raise ValueError(f"mean supply current {current:.3g} A is not positive, "
                         "so it is not the current drawn")
    return float(current * vdd * ui * 1e12)


def supply_split(t, drawn, groups, total, t_from, t_to, outside=0.0, tolerance=1e-4):
    """Mean current drawn by each group of blocks from t_from to t_to, in A.

    drawn maps each block's supply vector to the current it draws, groups maps a group to its
    vectors, and total is the current drawn from the supply. The groups and the known current
    outside the blocks (outside) must add up to the total within tolerance of it.
    """
    names = [name for members in groups.values() for name in members]
    if not groups or any(not members for members in groups.values()):
        raise ValueError("every group needs at least one supply vector")
    if len(set(names)) != len(names):
        raise ValueError("a supply vector stands in more than one group")
    missing = [name for name in names if name not in drawn]
    if missing:
        raise ValueError("no supply vector " + ", ".join(missing))
    unused = sorted(set(drawn) - set(names))
    if unused:
        raise ValueError("supply vector in no group: " + ", ".join(unused))

    mean = {name: mean_between(t, drawn[name], t_from, t_to) for name in names}
    split = {group: sum(mean[name] for name in members) for group, members in groups.items()}
    whole = mean_between(t, total, t_from, t_to)
    if whole <= 0:
        raise ValueError(f"mean supply current {whole:.3g} A is not positive, so it is not the current drawn")
    rest = whole - sum(split.values()) - outside
    if abs(rest) > tolerance * whole:
        raise ValueError(f"blocks draw {1e3 * sum(split.values()):.4g} mA and the supply "
                         f"{1e3 * whole:.4g} mA with {1e3 * outside:.4g} mA outside them")
    return split, whole
