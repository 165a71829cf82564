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


def paired_shift(lead, lag, limit):
    """Mean, least and largest time from each lead crossing to its lag crossing, paired in order.

    The lag crossings within limit of the leading wave's span must pair one to
    one with its crossings, so a lost or extra crossing fails instead of skewing
    the mean.
    """
    lead = np.asarray(lead, dtype=float)
    lag = np.asarray(lag, dtype=float)
    if lead.ndim != 1 or lag.ndim != 1 or lead.size == 0 or lag.size == 0:
        raise ValueError("no crossings to pair")
    if not (np.isfinite(lead).all() and np.isfinite(lag).all()):
        raise ValueError("a crossing time is not finite")
    if np.any(np.diff(lead) <= 0) or np.any(np.diff(lag) <= 0):
        raise ValueError("crossings must come in time order")
    lag = lag[(lag > lead[0] - limit) & (lag < lead[-1] + limit)]
    if lag.size != lead.size:
        raise ValueError(f"{lead.size} crossings against {lag.size}")
    shifts = lag - lead
    if np.abs(shifts).max() >= limit:
        raise ValueError(f"crossings {1e12 * np.abs(shifts).max():.1f} ps apart, beyond the pairing limit")
    return float(shifts.mean()), float(shifts.min()), float(shifts.max())
