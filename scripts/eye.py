"""Eye opening of a differential NRZ waveform against the bits sent."""

import numpy as np


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of the same length, at least 2")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, value


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(int)


def fold(time, value, bits, ui, delay, phases=200):
    """Sample the waveform at `phases` points across each bit's UI.

    Bit k occupies [delay + k ui, delay + (k + 1) ui). Only bits whose whole
    UI lies inside the waveform are kept. Returns (traces, bits kept, index
    of the first bit kept).
    """
    time, value = _check_waveform(time, value)
    bits = _check_bits(bits)
    first = max(0, int(np.ceil((time[0] - delay) / ui)))
    last = min(bits.size, int(np.floor((time[-1] - delay) / ui)))
    if last - first < 2:
        raise ValueError("waveform covers fewer than two bits")
    grid = delay + (np.arange(first, last)[:, None] + np.arange(phases)[None, :] / phases) * ui
    return np.interp(grid, time, value), bits[first:last], first


def find_delay(time, value, bits, ui, earliest, latest, step=None):
    """Delay of bit 0's UI start that best matches the sent bits.

    The waveform is sampled at the middle of every UI and correlated with the
    bits as +-1, and the delay with the largest correlation is kept.
    """
    time, value = _check_waveform(time, value)
    bits = _check_bits(bits)
    if latest < earliest:
        raise ValueError("latest delay comes before the earliest")
    step = ui / 50 if step is None else step
    symbols = 2.0 * bits - 1.0
    delays, scores = [], []
    for delay in np.arange(earliest, latest + step / 2, step):
        centres = delay + (np.arange(bits.size) + 0.5) * ui
        inside = (centres >= time[0]) & (centres <= time[-1])
        if inside.sum() < 8:
            continue
        delays.append(delay)
        scores.append(np.mean(np.interp(centres[inside], time, value) * symbols[inside]))
    if not delays:
        raise ValueError("no delay in the range leaves eight bits inside the waveform")

    # a flat-topped eye scores alike over a range of delays: take its middle
    scores = np.array(scores)
    best = int(np.argmax(scores))
    tied = np.abs(scores - scores[best]) <= 1e-9 * max(abs(scores[best]), 1e-30)
    last = best
    while last + 1 < tied.size and tied[last + 1]:
        last += 1
    return float(0.5 * (delays[best] + delays[last]))


def opening(traces, bits):
    """Inner eye at each phase: lowest one less highest zero."""
    bits = _check_bits(bits)
    if traces.shape[0] != bits.size:
        raise ValueError("one trace per bit is needed")
    if bits.min() == bits.max():
        raise ValueError("the bits hold only one level, so no eye can be formed")
    return traces[bits == 1].min(axis=0) - traces[bits == 0].max(axis=0)


def _crossing(open_, i, j):
    """Fractional index between neighbours i and j where the opening is zero."""
    a, b = open_[i], open_[j]
    return i + (j - i) * a / (a - b)


def measure(open_, ui, margin=55e-12):
    """Height, width, centre and height across +-margin of one opening curve.

    Height is the largest opening. Width is the open phase interval around
    that point, found by linear interpolation of its zero crossings, and its
    middle is the centre. The margin height is the least opening across
    centre +- margin. A closed eye gives zero width and negative heights.
    """
    open_ = np.asarray(open_, dtype=float)
    phases = open_.size
    step = ui / phases
    peak = int(np.argmax(open_))
    height = float(open_[peak])

    if height <= 0:
        centre = peak * step
        width = 0.0
    else:
        left = peak
        while left > 0 and open_[left - 1] > 0:
            left -= 1
        right = peak
        while right < phases - 1 and open_[right + 1] > 0:
            right += 1
        start = _crossing(open_, left - 1, left) if left > 0 else 0.0
        stop = _crossing(open_, right, right + 1) if right < phases - 1 else phases - 1.0
        width = (stop - start) * step
        centre = 0.5 * (start + stop) * step

    lo, hi = centre - margin, centre + margin
    if height <= 0:
        lo, hi = max(lo, 0.0), min(hi, (phases - 1) * step)
    elif lo < 0 or hi > (phases - 1) * step:
        raise ValueError("the margin window runs outside the folded UI")
    axis = np.arange(phases) * step
    inside = open_[(axis > lo) & (axis < hi)]
    ends = np.interp([lo, hi], axis, open_)
    margin_height = float(min(ends.min(), inside.min() if inside.size else np.inf))
    return {"height": height, "width": width, "width_ui": width / ui, "centre": centre,
            "height_margin": margin_height}


def sampled(time, value, bits, ui, delay, instants, margin=55e-12, points=45):
    """Eye at measured sampling instants and held across +-margin of them.

    Each instant samples the bit whose UI holds it, bit k spanning
    [delay + k ui, delay + (k + 1) ui). Returns the inner edges at the
    instants (lowest one, highest zero), the height there, and the least
    height across the margin.
    """
    time, value = _check_waveform(time, value)
    bits = _check_bits(bits)
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size < 2:
        raise ValueError("at least two sampling instants are needed")
    if not np.isfinite(instants).all():
        raise ValueError("sampling instants hold NaN or infinity")
    if points < 3 or points % 2 == 0:
        raise ValueError("points must be odd and at least 3, so the instant itself is one")
    if instants.min() - margin < time[0] or instants.max() + margin > time[-1]:
        raise ValueError("the margin window runs outside the waveform")
    index = np.floor((instants - delay) / ui).astype(int)
    if index.min() < 0 or index.max() >= bits.size:
        raise ValueError("an instant falls outside the bits sent")

    offsets = np.linspace(-margin, margin, points)
    traces = np.interp(instants[:, None] + offsets[None, :], time, value)
    labels = bits[index]
    open_ = opening(traces, labels)
    middle = points // 2
    top = float(traces[labels == 1, middle].min())
    bottom = float(traces[labels == 0, middle].max())
    return {"top": top, "bottom": bottom, "height": top - bottom,
            "height_margin": float(open_.min()), "bits": int(instants.size)}


def both_clocks(time, value, bits, ui, delay, rising, falling, margin=55e-12):
    """Sampled eyes of the even (rising) and odd (falling) clock, and the worse."""
    even = sampled(time, value, bits, ui, delay, rising, margin)
    odd = sampled(time, value, bits, ui, delay, falling, margin)
    worse = even if even["height_margin"] <= odd["height_margin"] else odd
    return {"even": even, "odd": odd, "height_margin": worse["height_margin"],
            "worse": "even" if worse is even else "odd"}


def eye(time, value, bits, ui, earliest, latest, skip=0, phases=200, margin=55e-12):
    """Eye of `value` against the sent `bits`, ignoring the first `skip` bits.

    The delay of the bits is searched in [earliest, latest], then moved once
    so that the eye centre sits in the middle of the folded UI.
    """
    time, value = _check_waveform(time, value)
    bits = _check_bits(bits)
    delay = find_delay(time, value, bits, ui, earliest, latest)

    # fold, then move the fold until the eye sits in the middle of the UI
    for attempt in range(4):
        traces, kept, first = fold(time, value, bits, ui, delay, phases)
        keep = np.arange(first, first + kept.size) >= skip
        if keep.sum() < 2:
            raise ValueError("fewer than two bits remain after the settling prefix")
        open_ = opening(traces[keep], kept[keep])
        shift = measure(open_, ui, 0.0)["centre"] - ui / 2
        if abs(shift) < ui / phases or attempt == 3:
            break
        delay += shift
    result = measure(open_, ui, margin)

    result.update(delay=delay, bits=int(keep.sum()), opening=open_,
                  traces=traces[keep], levels=kept[keep])
    return result
