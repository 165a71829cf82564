"""PRBS sources and the bench transmitter's PWL."""

import numpy as np

# polynomial taps, x^n + x^m + 1
TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 31: (31, 28)}


def prbs(order, count, seed=1):
    """Return `count` bits of PRBS`order` as a uint8 array.

    The register is a Fibonacci LFSR whose output is the new bit, so the
    sequence obeys b[n] = b[n - m] ^ b[n - order]. The seed fills the register,
    bit 0 being the oldest, and must be non-zero.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}; known orders are {sorted(TAPS)}")
    if count < 0:
        raise ValueError("count must not be negative")
    width, tap = TAPS[order]
    seed = int(seed)
    if seed <= 0 or seed >= 1 << width:
        raise ValueError(f"PRBS{order} seed must be in 1..{(1 << width) - 1}")

    history = [(seed >> i) & 1 for i in range(width)]
    out = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = history[-tap] ^ history[-width]
        history.append(bit)
        out[n] = bit
        if len(history) > 4 * width:
            del history[:-width]
    return out


def nrz_pwl(bits, ui, edge, high, low, idle, start):
    """Time and value lists of one NRZ line.

    The line sits at `idle` until `start`, then carries one bit per `ui`.
    Each transition is a linear ramp of `edge` centred on the bit boundary.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    ramp = edge
    if not 0 < ramp < ui:
        raise ValueError("edge must be positive and shorter than the UI")

    times = [0.0]
    values = [idle]
    level = idle
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            boundary = start + k * ui
            times += [boundary - ramp / 2, boundary + ramp / 2]
            values += [level, target]
            level = target
    return times, values


def write_differential(path, bits, plus, minus, ui=500e-12, edge=40e-12, swing=0.8,
                       common=0.9, start=1e-9, name="tx"):
    """Write a transmitter's two PWL sources and 50 ohm source resistors.

    `swing` is the differential peak-to-peak voltage delivered into a matched
    100 ohm load, so each line moves by swing/2 either side of `common` open
    circuit. Both lines sit at `common` (zero differential) until the first
    bit at `start`. The resistors drive nodes `plus` and `minus`.
    """
    half = swing / 2
    times_p, values_p = nrz_pwl(bits, ui, edge, common + half, common - half, common, start)
    times_n, values_n = nrz_pwl(bits, ui, edge, common - half, common + half, common, start)
    with open(path, "w") as out:
        for line, node, times, values in (("p", plus, times_p, values_p),
                                          ("n", minus, times_n, values_n)):
            out.write(f"r{name}{line} {name}{line}_src {node} 50\n")
            out.write(f"v{name}{line} {name}{line}_src 0 pwl(\n")
            for t, v in zip(times, values):
                out.write(f"+ {t:.6e} {v:.6f}\n")
            out.write("+ )\n")
    return path
