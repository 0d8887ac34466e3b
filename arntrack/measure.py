"""Waveform to figure: crossings, splits and statistics over mismatch copies."""
import math
import pathlib

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(ValueError):
    """A waveform or a list of values that cannot give the figure asked for."""


def _trace(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasureError("time and wave must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, wave


def crossing(time, wave, level, edge, after=None):
    """First time after `after` at which wave passes level in the direction of edge."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    time, wave = _trace(time, wave)
    if after is not None:
        start = np.searchsorted(time, after, side="left")
        if start >= time.size:
            raise MeasureError(f"nothing after {after}")
        if start > 0:
            before = value_at(time, wave, after)
            time = np.concatenate(([after], time[start:]))
            wave = np.concatenate(([before], wave[start:]))

    above = wave > level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if hits.size == 0:
        raise MeasureError(f"no {edge} through {level}")
    i = hits[0]
    t0, t1, v0, v1 = time[i], time[i + 1], wave[i], wave[i + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def vector(waves, name):
    """One vector of read_raw's result, such as v(bl) or i(vdd); a missing one raises."""
    if name not in waves:
        raise MeasureError(f"{name} not in the waveforms")
    return waves[name]


def node_wave(waves, node):
    """The voltage of one node from read_raw's vectors; a missing node raises."""
    return vector(waves, f"v({node})")


def value_at(time, wave, instant):
    """Wave at one instant, linear between points; the instant must lie inside the trace."""
    time, wave = _trace(time, wave)
    if not math.isfinite(instant) or instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant} outside the trace")
    return float(np.interp(instant, time, wave))


def split(time, high, low, instant):
    """Differential voltage high minus low at one instant."""
    return value_at(time, high, instant) - value_at(time, low, instant)


def _values(values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"need at least {least} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return values


def sigma(values):
    """Sample standard deviation (n - 1), as the copies are a sample of the population."""
    return float(np.std(_values(values, 2), ddof=1))


def mean_minus_k_sigma(values, k):
    values = _values(values, 2)
    return float(np.mean(values)) - k * sigma(values)


def sigma_over_mean_pct(values):
    values = _values(values, 2)
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasureError("mean must be positive")
    return 100.0 * sigma(values) / mean


def share_pct(part, whole):
    """Mean of part over mean of whole, in percent."""
    part = _values(part, 1)
    whole = _values(whole, 1)
    if part.size != whole.size:
        raise MeasureError("part and whole differ in length")
    mean_whole = float(np.mean(whole))
    if mean_whole <= 0:
        raise MeasureError("whole must be positive")
    return 100.0 * float(np.mean(part)) / mean_whole


def read_raw(path):
    """Real vectors of a binary ngspice raw file, keyed by lower-case name."""
    data = pathlib.Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = {}
    names = []
    lines = data[:marker].decode("ascii", errors="replace").splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [fields.split()[1].lower() for fields in lines[index + 1:] if fields.strip()]
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", "").lower():
        raise MeasureError("complex raw data is not a transient")
    try:
        points = int(header["no. points"])
        count = int(header["no. variables"])
    except (KeyError, ValueError):
        raise MeasureError("raw file lacks its point or variable count") from None
    if points < 2 or count < 2 or len(names) != count:
        raise MeasureError("raw file holds no waveform")

    expected = points * count * 8
    block = data[marker + len(b"Binary:\n"):]
    if len(block) != expected:
        raise MeasureError(f"raw file holds {len(block)} of {expected} data bytes")
    table = np.frombuffer(block, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError("raw file holds a non-finite value")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def fit_inverse(counts, values):
    """Least-squares a and b of value = a + b / count."""
    counts = _values(counts, 2)
    values = _values(values, 2)
    if counts.size != values.size:
        raise MeasureError("counts and values differ in length")
    if np.any(counts <= 0):
        raise MeasureError("counts must be positive")
    inverse = 1.0 / counts
    if np.ptp(inverse) == 0:
        raise MeasureError("a fit needs two different counts")
    design = np.column_stack([np.ones_like(inverse), inverse])
    (a, b), *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(a), float(b)


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal, with the ends interpolated."""
    time, current = _trace(time, current)
    if not start < stop:
        raise MeasureError("the window must have stop after start")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([value_at(time, current, start)], current[inside],
                             [value_at(time, current, stop)]))
    return float(np.trapezoid(values, points))
