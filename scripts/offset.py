#!/usr/bin/env python3
"""Offset bench: trim search with the CTLE in cal, then residual offset at the found trims."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from spice_session import BIAS_PROBES, OPERATING_POINT, Session, check_rails, front_end_includes, front_end_instance
from trim_search import code_bits, search_many

ROOT = Path(__file__).resolve().parents[1]

SLICERS = ["de", "do", "ee", "eo", "mon"]
# clock phase of each slicer in ns, as in the lane at roam 0
PHASE_NS = {"de": 0.0, "mon": 0.0, "ee": 0.25, "do": 0.5, "eo": 0.75}
PERIOD_NS = 1.0
CLOCK_DELAY_NS = 0.2
APERTURE_NS = 0.06      # source edge to the comparator's clock at 50 %
READ_NS = 0.8           # q is read this long after its edge, past clock-to-Q at ss

# search steps
# Noise is silent in the transient, but a slicer near its threshold still dithers with its
# own and its neighbours' last decisions over a pattern of a few cycles. Five decisions a
# step take the density of that pattern, where one decision left up to 9.6 mV (tt, sample 1).
# The count is odd because the search reads an even split as balance and stops.
FIRST_SETTLE_NS = 2.0
SETTLE_NS = 1.0
COUNT = 5
SEARCH_LIMIT_NS = 100.0

# line, differential ramps centred on zero
LINE_LEVEL = 1.1
ZERO_WINDOW_NS = (1.0, 3.0)
RAMP_START_NS = 4.0
RAMPS = [(72.0, 28.0), (240.0, 40.0)]     # mV across the line and ns, the second only if needed
FIT_DELAY_NS = 2.0

# A StrongARM regenerates in about 40 ps at ff, and with a 50 ps step its decisions followed
# the time points rather than the input there (two samples stopped with no threshold).
STEP_PS = 10
MAX_STEP_PS = 10
VDD = None
START = time.monotonic()


class BenchError(RuntimeError):
    pass


class OutOfRamp(BenchError):
    pass


def deck_text(header, netlist):
    lines = [
        "* offset bench",
        f".include {header}",
        f".include {netlist}",
        *front_end_includes(),
        ".option klu",
        "",
        "vdd vdd 0 {vdd}",
        "vlong long 0 {vdd}",
        "vcal cal 0 {vdd}",
    ]

    # board: 50 ohm a line and 100 nF to each pad, at the termination's common mode
    for side in ("p", "n"):
        lines += [f"vsrc{side} src{side} 0 pwl(0 {LINE_LEVEL} 1n {LINE_LEVEL})",
                  f"rs{side} src{side} line{side} 50",
                  f"cc{side} line{side} pad{side} 100n"]

    # clocks, 40 ps edges from 50 ohm, each through its own clock buffer
    for name in SLICERS:
        delay = CLOCK_DELAY_NS + PHASE_NS[name]
        lines.append(f"vck_{name} cks_{name} 0 pulse(0 {{vdd}} {delay}n 40p 40p 460p {PERIOD_NS}n)")
        lines.append(f"rck_{name} cks_{name} cka_{name} 50")
        lines.append(f"xck_{name} cka_{name} ck_{name} vdd 0 clkbuf")

    # trim and threshold bits
    for name in SLICERS:
        for bit in range(6):
            lines.append(f"vt_{name}_{bit} t_{name}_{bit} 0 dc 0")
    for bit in range(6):
        lines.append(f"vh_{bit} h_{bit} 0 dc 0")

    lines.append(front_end_instance())
    lines.append(".nodeset " + " ".join(f"v(q_{n})={{vdd}}" for n in SLICERS))
    lines.append(OPERATING_POINT)
    lines += [".end", ""]
    return "\n".join(lines)


def edge_times(name, start, stop):
    """Clock edges of one slicer from start (inclusive) to stop (exclusive), in seconds."""
    first = CLOCK_DELAY_NS + PHASE_NS[name]
    k = np.arange(np.ceil((start * 1e9 - first) / PERIOD_NS - 1e-9), (stop * 1e9 - first) / PERIOD_NS)
    return (first + k * PERIOD_NS) * 1e-9


def decisions_at(t, q, edges):
    """Decisions latched after each edge, 1 for q high; raises on a level between the rails."""
    read = edges + READ_NS * 1e-9
    if len(edges) == 0 or read[-1] > t[-1]:
        raise BenchError("decision read past the end of the run")
    level = np.interp(read, t, q)
    if np.any((level > 0.2 * VDD) & (level < 0.8 * VDD)):
        raise BenchError(f"slicer output not settled when read: {level}")
    return (level > VDD / 2).astype(int)


def count_ones(t, q, names, start, count):
    """Ones among the first count decisions of each slicer from start on."""
    ones = {}
    for i, name in enumerate(names):
        edges = edge_times(name, start, start + count * PERIOD_NS * 1e-9)
        if len(edges) != count:
            raise BenchError(f"expected {count} edges of {name}, found {len(edges)}")
        ones[name] = int(np.sum(decisions_at(t, q[:, i], edges)))
    return ones


def set_codes(codes):
    return [f"alter vt_{name}_{bit} dc = {value * VDD}"
            for name, code in codes.items() for bit, value in zip(range(5, -1, -1), code_bits(code))]


def search_trims(session, log):
    """Trim search in one transient, paused after each step to set the next codes.

    Restarting from an operating point at every step cost about as much as the step itself,
    so the transient is paused and resumed after the codes are altered.
    """
    state = {"change": 0.0, "started": False}
    probes = [f"v(q_{n})" for n in SLICERS] + list(BIAS_PROBES)

    def measure(codes):
        session.command(*set_codes(codes))
        settle = SETTLE_NS if state["started"] else FIRST_SETTLE_NS
        start = state["change"] + settle * 1e-9
        stop = start + (COUNT * PERIOD_NS + READ_NS) * 1e-9
        if stop > SEARCH_LIMIT_NS * 1e-9:
            raise BenchError("trim search ran past its transient")
        if state["started"]:
            table = session.resume(pause=stop)
        else:
            table = session.tran(STEP_PS * 1e-12, SEARCH_LIMIT_NS * 1e-9, MAX_STEP_PS * 1e-12,
                                 probes, "search.dat", pause=stop)
            check_rails(table, BIAS_PROBES, VDD)
            state["started"] = True
        t = table["time"]
        q = np.column_stack([table[probe] for probe in probes])
        state["change"] = t[-1]
        columns = [SLICERS.index(n) for n in codes]
        ones = count_ones(t, q[:, columns], list(codes), start, COUNT)
        log.write(f"step at {1e9 * start:.3f} ns codes {codes} ones {ones} "
                  f"at {time.monotonic() - START:.0f} s\n")
        return ones

    return search_many(measure, SLICERS, COUNT)


def ramp_sources(ramp_mv, ramp_ns):
    """Line sources: zero differential, then down to -ramp/2 and up to +ramp/2."""
    half = ramp_mv / 2000
    end = RAMP_START_NS + ramp_ns
    commands = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0, 0), (ZERO_WINDOW_NS[1], 0), (RAMP_START_NS, -sign * half), (end, sign * half)]
        text = " ".join(f"{t}n {LINE_LEVEL + v:.6f}" for t, v in points)
        commands.append(f"alter @vsrc{side}[pwl] = [ {text} ]")
    return commands


def resample(t, values, start, stop, step=1e-12):
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, t, values)


def threshold(levels, bits):
    """Level where the ones density crosses one half along a rising ramp of equally spaced levels.

    The zeros are counted rather than the single best split taken, because near its threshold a
    slicer can dither over several levels (its own and its neighbours' last decisions move it),
    and the count stays centred on such a band.
    """
    levels = np.asarray(levels, float)
    bits = np.asarray(bits, int)
    if len(levels) != len(bits) or len(levels) < 6:
        raise BenchError("too few ramp decisions")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0 or np.any(np.abs(np.diff(levels) - step) > 0.01 * step):
        raise BenchError("ramp levels not rising in equal steps")
    if np.any(bits[:2] != 0) or np.any(bits[-2:] != 1):
        raise OutOfRamp("the decisions do not settle at both ends of the ramp")
    errors = min(np.sum(bits[:k] == 1) + np.sum(bits[k:] == 0) for k in range(len(bits) + 1))
    if errors > len(bits) // 3:
        raise BenchError(f"{errors} of {len(bits)} decisions disagree with any one threshold")
    return levels[0] + (np.sum(bits == 0) - 0.5) * step


def residuals(t, signal_in, signal_out, q, names, ramp_ns):
    """Residual threshold of each slicer at its input, in volts, from one rising ramp.

    Returns the residuals, the CTLE gain, its output zero and the ramp's step a clock period,
    all at the slicer input.

    The threshold is read on a straight line fitted to the CTLE output over the ramp, so the
    kickback at each sampling instant counts towards the slicer's own threshold. The zero is
    the CTLE output averaged over whole clock periods with the line held at zero. It is not
    taken where the fitted input crosses zero because the CTLE's peaking leads a ramp, which
    put that zero 0.7 mV away at tt.
    """
    ramp_end = (RAMP_START_NS + ramp_ns) * 1e-9
    start = (RAMP_START_NS + FIT_DELAY_NS) * 1e-9
    if t[0] > ZERO_WINDOW_NS[0] * 1e-9 or t[-1] < ramp_end:
        raise BenchError("ramp record too short")
    grid, out = resample(t, signal_out, start, ramp_end)
    _, line = resample(t, signal_in, start, ramp_end)
    slope, intercept = np.polyfit(grid, out, 1)
    in_slope, _ = np.polyfit(grid, line, 1)
    if slope <= 0 or in_slope <= 0:
        raise BenchError(f"ramp not rising (output {slope:.3g} V/s, input {in_slope:.3g} V/s)")
    gain = slope / in_slope

    # zero at the CTLE output
    _, out_zero = resample(t, signal_out, *(np.array(ZERO_WINDOW_NS) * 1e-9))
    _, in_zero = resample(t, signal_in, *(np.array(ZERO_WINDOW_NS) * 1e-9))
    zero = np.mean(out_zero) - gain * np.mean(in_zero)

    result = {}
    missing = []
    for i, name in enumerate(names):
        edges = edge_times(name, start, ramp_end - APERTURE_NS * 1e-9)
        level = slope * (edges + APERTURE_NS * 1e-9) + intercept
        try:
            result[name] = threshold(level, decisions_at(t, q[:, i], edges)) - zero
        except OutOfRamp:
            missing.append(name)
    if missing:
        raise OutOfRamp(f"no threshold within the ramp for {', '.join(missing)}")
    return result, gain, zero, slope * PERIOD_NS * 1e-9


def ramp_run(session, codes, ramp_mv, ramp_ns):
    session.command(*set_codes(codes), "alter vcal dc = 0", *ramp_sources(ramp_mv, ramp_ns))
    stop = RAMP_START_NS + ramp_ns + READ_NS + 0.2
    probes = ["v(xfe.inp)", "v(xfe.inn)", "v(outp)", "v(outn)"] + [f"v(q_{n})" for n in SLICERS]
    table = session.tran(STEP_PS * 1e-12, stop * 1e-9, MAX_STEP_PS * 1e-12, probes + list(BIAS_PROBES), "ramp.dat")
    check_rails(table, BIAS_PROBES, VDD)
    line = table["v(xfe.inp)"] - table["v(xfe.inn)"]
    out = table["v(outp)"] - table["v(outn)"]
    q = np.column_stack([table[f"v(q_{n})"] for n in SLICERS])
    return residuals(table["time"], line, out, q, SLICERS, ramp_ns)


def main():
    global VDD
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    VDD = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "offset.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    with open(workdir / "offset.log", "w") as log, Session(deck, workdir, "offset", log) as session:
        searches = search_trims(session, log)
        codes = {name: searches[name].code for name in SLICERS}

        # residual with cal off and the trims applied; the wide ramp only when one is out of reach
        for ramp_mv, ramp_ns in RAMPS:
            try:
                offsets, gain, zero, step = ramp_run(session, codes, ramp_mv, ramp_ns)
                break
            except OutOfRamp as error:
                if (ramp_mv, ramp_ns) == RAMPS[-1]:
                    raise
                log.write(f"{error}, repeating with a wider ramp\n")
        log.write(f"ramp {ramp_mv} mV in {ramp_ns} ns, ctle dc gain {gain:.3f}, "
                  f"zero {1000 * zero:.3f} mV, {1000 * step:.3f} mV a decision\n")
        log.write(f"wall {time.monotonic() - START:.0f} s\n")

    worst = max(abs(o) for o in offsets.values())
    print(f"residual_mv = {1000 * worst:.3f}")
    for name in SLICERS:
        print(f"residual_{name}_mv = {1000 * offsets[name]:.3f}")
    for name in SLICERS:
        print(f"trim_{name} = {codes[name]}")
    print(f"trim_failures = {sum(s.failed for s in searches.values())}")
    print(f"ctle_zero_mv = {1000 * zero:.3f}")
    print(f"ramp_step_mv = {1000 * step:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
