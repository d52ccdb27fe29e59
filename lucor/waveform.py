from pathlib import Path

import numpy as np


# CHECKS

def as_series(t, *values):
    """Return t and each value as float arrays, raising unless they form one valid record."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("a waveform needs at least two time points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise ValueError(f"waveform has shape {value.shape}, time has {t.shape}")
        if not np.all(np.isfinite(value)):
            raise ValueError("waveform holds a value that is not finite")
        arrays.append(value)
    return (t, *arrays)


def check_window(t, t_from, t_to):
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s is not inside the record "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")


# NGSPICE WRDATA

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, matching names without case."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = [name.lower() for name in lines[0][1]]
    columns = {}
    for position, name in enumerate(header[1:], 1):
        columns.setdefault(name, position)
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        row = int(np.argmax(np.diff(time) <= 0)) + 1
        raise ValueError(f"{path}: time does not increase at data row {row + 1}")
    return time, {name: table[:, columns[name.lower()]] for name in names}


# SAMPLING

def resample(t, v, t_new):
    t, v = as_series(t, v)
    t_new = np.asarray(t_new, dtype=float)
    if t_new.size and (np.min(t_new) < t[0] or np.max(t_new) > t[-1]):
        raise ValueError("resampling outside the record")
    return np.interp(t_new, t, v)


def crossings(t, v, level, rising=True):
    """Interpolated times at which v crosses level, with a sample exactly at level taken as high."""
    t, v = as_series(t, v)
    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_between(t, v, t_from, t_to):
    """Time-weighted mean of v from t_from to t_to, for records with uneven steps."""
    t, v = as_series(t, v)
    check_window(t, t_from, t_to)
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (t_to - t_from)
