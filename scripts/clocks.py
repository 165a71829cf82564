"""Clock edge measurements of the lane: phase, spacing, movement and the roam walk."""

import numpy as np

from pi_code import CODES, UNITS, decode

PERIOD = 1e-9

# tanh argument whose 10-90 % edge is CLOCK_EDGE at 1 GHz
CLOCK_EDGE = 40e-12
CLOCK_SHARPNESS = 2 * np.arctanh(0.8) / (2 * np.pi / PERIOD * CLOCK_EDGE)

# (net, delay, sign) of the bench's quadrature clocks
QUADRATURE = (("ckip", 0, 1), ("ckin", 0, -1), ("ckqp", 250e-12, 1), ("ckqn", 250e-12, -1))


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"no {name} edges")
    if not np.isfinite(times).all():
        raise ValueError(f"{name} edges hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} edges must come in time order")
    return times


def wrap(value, span):
    return (np.asarray(value) + span / 2) % span - span / 2


def phase(times, period):
    """Mean position of edges within a period, taken on the circle."""
    times = _edges(times, "clock")
    angles = np.exp(2j * np.pi * times / period)
    return float(np.angle(angles.mean()) % (2 * np.pi) * period / (2 * np.pi))


def spacing(lead, lag, period):
    """Time from each lead edge to the first lag edge after it.

    Lead edges with no lag edge within one period after them are dropped.
    Returns (mean, least, largest).
    """
    lead = _edges(lead, "lead")
    lag = _edges(lag, "lag")
    following = np.searchsorted(lag, lead, side="right")
    inside = following < lag.size
    gaps = lag[following[inside]] - lead[inside]
    gaps = gaps[gaps < period]
    if gaps.size == 0:
        raise ValueError("no lag edge follows a lead edge within one period")
    return float(gaps.mean()), float(gaps.min()), float(gaps.max())


def worst_spacing(spacings, target):
    """The spacing farthest from the target, of several."""
    values = [float(value) for value in spacings]
    if not values or not np.isfinite(values).all():
        raise ValueError("spacings must be finite and at least one")
    return max(values, key=lambda value: abs(value - target))


def movement(edges, reference, period):
    """Largest distance of edges from the reference edges' mean phase."""
    edges = _edges(edges, "moved")
    centre = phase(reference, period)
    return float(np.abs(wrap(edges - centre, period)).max())


def _codes(delays, name):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError(f"{name} needs a delay for at least two codes")
    if not np.isfinite(delays).all():
        raise ValueError(f"{name} holds a delay that is not finite")
    return delays


def largest_step(delays, period):
    """Largest step from one code's delay to the next, the wrap from the last code to the first included.

    The delays run over every code in order and are unwrapped, so they must span
    more than nothing and less than one period.
    """
    delays = _codes(delays, "step")
    span = delays[-1] - delays[0]
    if not 0 < span < period:
        raise ValueError(f"delays span {span:g}, not within one period of {period:g}")
    steps = np.append(np.diff(delays), delays[0] + period - delays[-1])
    return float(steps.max())


def pair_error(lead, lag, target):
    """Largest distance of lag less lead from target, code by code."""
    lead = _codes(lead, "lead")
    lag = _codes(lag, "lag")
    if lead.size != lag.size:
        raise ValueError(f"{lead.size} lead delays against {lag.size} lag delays")
    return float(np.abs(lag - lead - target).max())


def clock_wave(time, delay, sign):
    """Open-circuit level of one bench clock, as its B source computes it."""
    return 1.2 + sign * 0.2 * np.tanh(CLOCK_SHARPNESS * np.sin(2 * np.pi / PERIOD * (time - delay - CLOCK_EDGE / 2)))


def bench_clocks():
    """1 GHz quadrature from 50 ohm, 0.8 Vppd open circuit around 1.2 V, 40 ps edges.

    A clipped sine with the same 10-90 % edge stands in for a trapezoid.
    ngspice cuts its step to a tenth at every source corner, which cost a
    quarter of the lane's time points. A smooth source has no corners. The
    lane and the interpolator characterisation share these sources, so the
    model's time origin is the same edge in both.
    """
    lines = []
    for name, delay, sign in QUADRATURE:
        lines.append(f"b{name} {name}_src 0 v = 1.2 {'+' if sign > 0 else '-'} 0.2 * tanh({CLOCK_SHARPNESS:.4f} "
                     f"* sin({2 * np.pi / PERIOD:.9g} * (time - {delay + CLOCK_EDGE / 2:g})))")
        lines.append(f"r{name} {name}_src {name} 50")
    return lines


def ckip_rises(stop):
    """Rising crossings of the ckip source (open circuit, differential) up to stop."""
    return np.arange(CLOCK_EDGE / 2, stop, PERIOD)


def walk(start, low, high):
    """Roam codes from start up to high, then down to low, one code a step."""
    if not low <= start <= high:
        raise ValueError(f"start {start} lies outside {low}..{high}")
    return list(range(start, high + 1)) + list(range(high - 1, low - 1, -1))


def weight_levels(code):
    """Levels of one interpolator's control bits: w[15] to w[0], then the two signs."""
    word = decode(code % CODES)
    levels = word.bits() + [word.si, word.sq]
    if len(levels) != UNITS + 2:
        raise ValueError(f"code {code} gives {len(levels)} control bits")
    return levels


def schedule(codes, first, step, edge, vdd):
    """PWL points of each interpolator control bit for a list of codes.

    Code j holds from first + j step. Each bit moves by a ramp of `edge`
    ending at its update time. Returns one list of (time, volts) per bit in
    weight_levels order.
    """
    if not codes:
        raise ValueError("no codes to schedule")
    if not 0 < edge < step:
        raise ValueError("edge must be positive and shorter than the step")
    levels = [weight_levels(code) for code in codes]
    points = []
    for bit in range(len(levels[0])):
        line = [(0.0, vdd * levels[0][bit])]
        for j in range(1, len(codes)):
            if levels[j][bit] != levels[j - 1][bit]:
                when = first + j * step
                line += [(when - edge, vdd * levels[j - 1][bit]), (when, vdd * levels[j][bit])]
        points.append(line)
    return points
