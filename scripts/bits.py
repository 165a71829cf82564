"""Logic levels, word unpacking and bit comparison for the lane."""

import numpy as np


def logic(volts, vdd, low=0.3, high=0.7):
    """Read sampled voltages as bits; a sample between the two levels raises."""
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0:
        raise ValueError("no samples")
    if not np.isfinite(volts).all():
        raise ValueError("samples hold NaN or infinity")
    ones = volts >= high * vdd
    zeros = volts <= low * vdd
    undecided = ~(ones | zeros)
    if undecided.any():
        where = np.argwhere(undecided)[0]
        raise ValueError(f"sample {tuple(where)} at {volts[tuple(where)]:.3f} V is neither 0 nor 1")
    return ones.astype(np.uint8)


def unpack(words, order):
    """Serialise a (words, width) array of bits.

    `order[i]` is the column of the bit that came i-th within its word, so
    the result is words[:, order[0]], words[:, order[1]], ... word by word.
    """
    words = _as_bits(words, ndim=2)
    order = list(order)
    if sorted(order) != list(range(words.shape[1])):
        raise ValueError("order must name every column of the word exactly once")
    return words[:, order].reshape(-1)


def compare(received, sent, shift):
    """Errors of every received[i] against sent[i + shift].

    The received bits must lie wholly inside the sent ones at this shift, so
    that every candidate of an alignment compares the same count.
    """
    received = _as_bits(received)
    sent = _as_bits(sent)
    if shift < 0:
        raise ValueError("shift must not be negative")
    count = received.size
    if shift + count > sent.size:
        raise ValueError("received bits run past the sent ones at this shift")
    errors = int(np.count_nonzero(received != sent[shift:shift + count]))
    return errors, count


def align(received, sent, shifts):
    """Best alignment of received bits to sent bits over the candidate shifts.

    Returns (errors, compared, shift) for the shift with the fewest errors;
    of equal counts the earlier shift is kept.
    """
    best = None
    for shift in shifts:
        try:
            errors, count = compare(received, sent, int(shift))
        except ValueError:
            continue
        if best is None or errors < best[0]:
            best = (errors, count, int(shift))
    if best is None:
        raise ValueError("no candidate shift overlaps the sent bits")
    return best


def _paired(data, monitor, lag):
    """Monitor bits beside their own data bits, monitor[k] beside data[k - lag]."""
    data = _as_bits(data)
    monitor = _as_bits(monitor)
    if lag < 0:
        raise ValueError("lag must not be negative")
    count = min(monitor.size - lag, data.size)
    if count <= 0:
        raise ValueError("monitor and data bits do not overlap at this lag")
    return data[:count], monitor[lag:lag + count]


def disagreements(data, monitor, lag):
    """Monitor bits against their own data bits, monitor[k] beside data[k - lag].

    Returns (disagreements, compared).
    """
    data, monitor = _paired(data, monitor, lag)
    return int(np.count_nonzero(monitor != data)), data.size


def monitor_ones(data, monitor, lag):
    """Monitor ones and those of them beside a data zero, monitor[k] beside data[k - lag].

    With the monitor's threshold above zero it decides one only on a strong one, so a one
    beside a data zero means the pairing is wrong. Returns (ones, ones_on_zero).
    """
    data, monitor = _paired(data, monitor, lag)
    return int(np.count_nonzero(monitor)), int(np.count_nonzero(monitor & (data == 0)))


def _as_bits(values, ndim=1):
    values = np.asarray(values)
    if values.ndim != ndim or values.size == 0:
        raise ValueError(f"expected a non-empty {ndim}-D array of bits")
    if not np.isin(values, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return values.astype(np.uint8)
