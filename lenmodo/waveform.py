# =============================================================================
# waveform.py -- ngspice wrdata reader and waveform checks
# =============================================================================

from pathlib import Path

import numpy as np

from lenmodo.prbs import INVALID

MIN_SAMPLES = 2
LOGIC_HIGH  = 0.7
LOGIC_LOW   = 0.3


# =============================================================================
# Checks shared by the measurements
# =============================================================================

def checked_waveform(t, v, min_samples=MIN_SAMPLES):
    """Time and value arrays as float, after the checks every measurement needs."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and values must be flat arrays")
    if t.size != v.size:
        raise ValueError(f"{t.size} time points but {v.size} values")
    if t.size < min_samples:
        raise ValueError(f"{t.size} samples, at least {min_samples} needed")
    if not np.isfinite(t).all() or not np.isfinite(v).all():
        raise ValueError("waveform holds a value that is not finite")

    steps = np.flatnonzero(np.diff(t) <= 0)
    if steps.size:
        k = steps[0]
        raise ValueError(f"time does not increase at sample {k + 1} ({t[k]:.6g} s to {t[k + 1]:.6g} s)")
    return t, v


def check_window(t, t_start, t_stop):
    """Raise unless t_start < t_stop and both lie inside the time axis."""
    if not np.isfinite(t_start) or not np.isfinite(t_stop) or t_start >= t_stop:
        raise ValueError(f"window {t_start:.6g} s to {t_stop:.6g} s is empty or not finite")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} s to {t_stop:.6g} s lies outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")


def checked_times(t, times):
    """Instants as a float array, checked to increase and to lie inside the time axis."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1 or times.size == 0:
        raise ValueError("no sampling instants")
    if not np.isfinite(times).all():
        raise ValueError("a sampling instant is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sampling instants do not increase")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(
            f"sampling instants {times[0]:.6g} s to {times[-1]:.6g} s lie outside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return times


# =============================================================================
# wrdata reader
# =============================================================================

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as a dict of float arrays.

    The file must be written with wr_singlescale and wr_vecnames set, so it holds one
    header line of names and then rows of the scale and the vectors. The scale is
    returned under its header name (time) and each requested vector under the name
    asked for. Names match without regard to case, as in SPICE.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    if not path.is_file():
        raise FileNotFoundError(f"{path}: waveform file not found")

    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: waveform file is empty")

    # header
    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line holds numbers, not names (set wr_vecnames)")
    keys = [name.lower() for name in header]
    if keys.count(keys[0]) > 1:
        raise ValueError(f"{path}: scale '{header[0]}' repeats in the header (set wr_singlescale)")
    if len(set(keys)) != len(keys):
        raise ValueError(f"{path}: a vector name repeats in the header")

    # rows
    rows = [line.split() for line in lines[1:]]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} values, {len(header)} expected")

    # Convert in one call and search for the culprit only when that fails, because
    # a lane run writes hundreds of thousands of rows.
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.isfinite(data).all():
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                if not _is_number(field) or not np.isfinite(float(field)):
                    raise ValueError(f"{path}, line {number}: value '{field}' is not a finite number")

    # requested columns
    missing = [name for name in names if name.lower() not in keys]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (columns are {', '.join(header)})")

    columns = {header[0]: data[:, 0]}
    for name in names:
        columns[name] = data[:, keys.index(name.lower())]
    return columns


# =============================================================================
# Logic levels
# =============================================================================

def sample_logic(t, v, sample_times, vdd):
    """Bits of a logic waveform at the given instants.

    A sample above 0.7 vdd is 1, below 0.3 vdd is 0, and anything between is
    INVALID, so a late or weak output is never read as a clean level.
    """
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply must be positive, got {vdd}")
    t, v = checked_waveform(t, v)
    times = checked_times(t, sample_times)

    level = np.interp(times, t, v)
    bits = np.full(level.size, INVALID, dtype=int)
    bits[level > LOGIC_HIGH * vdd] = 1
    bits[level < LOGIC_LOW * vdd] = 0
    return bits
