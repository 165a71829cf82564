"""Step extraction over an ordered code sweep (threshold DAC, interpolator)."""

import math


def _checked(points):
    if points is None:
        raise ValueError("no points given")
    points = list(points)
    if len(points) < 2:
        raise ValueError(f"need at least two points, got {len(points)}")

    codes = []
    values = []
    for item in points:
        try:
            code, value = item
        except (TypeError, ValueError):
            raise ValueError(f"point {item!r} is not a (code, value) pair") from None
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"code {code!r} is not an integer")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"value {value!r} at code {code} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"value at code {code} is not finite")
        codes.append(code)
        values.append(value)

    for before, after in zip(codes, codes[1:]):
        if after != before + 1:
            raise ValueError(f"codes must be consecutive, found {before} then {after}")
    return codes, values


def steps(points, wrap=False, period=None):
    """Return the list of steps between consecutive codes.

    With wrap, the step from the last code back to the first one a full
    period later is appended, so a phase sweep over 360 degrees is closed.
    """
    codes, values = _checked(points)
    result = [after - before for before, after in zip(values, values[1:])]

    if wrap:
        if period is None:
            raise ValueError("wrap needs the period")
        period = float(period)
        if not math.isfinite(period) or period <= 0:
            raise ValueError(f"period {period!r} must be positive")
        result.append(values[0] + period - values[-1])
    elif period is not None:
        raise ValueError("period given without wrap")
    return result


def summary(points, wrap=False, period=None):
    """Step minimum and maximum and the values at both ends, in code order."""
    codes, values = _checked(points)
    found = steps(points, wrap=wrap, period=period)
    return {
        "step_min": min(found),
        "step_max": max(found),
        "low": values[0],
        "high": values[-1],
    }
