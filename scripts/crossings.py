"""Threshold crossing times of sampled waveforms."""

import numpy as np

EDGES = ("rise", "fall", "both")


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"{time.size} times against {value.size} values")
    if time.size < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, value


def crossings(time, value, level, edge="both"):
    """Times at which value passes level, linearly interpolated.

    A sample exactly on the level counts once, as the crossing of the
    segment that arrives at it.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time, value = _series(time, value)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError("level is not finite")

    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]

    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    """First crossing at or after start; raises when there is none."""
    times = np.asarray(times, dtype=float)
    later = times[times >= start]
    if later.size == 0:
        raise ValueError(f"no crossing after {start:g}")
    return float(later[0])
