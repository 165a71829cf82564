#!/usr/bin/env python3
"""Kickback bench: threshold shift of each data and edge slicer while the monitor fires near it."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from spice_session import BIAS_PROBES, OPERATING_POINT, Session, check_rails, front_end_includes, front_end_instance

# clock phases as in the lane, monitor roam in interpolator codes
SLICERS = ["de", "do", "ee", "eo"]
PHASE_NS = {"de": 0.0, "ee": 0.25, "do": 0.5, "eo": 0.75}
PERIOD_NS = 1.0
CODE_PS = 1000.0 / 64
START_NS = 0.3
WARMUP = 0
REPEAT = 2
EDGE_PS = 40
# The threshold is read 0.8 ns after the clock, by when a slicer has resolved inputs of a few
# microvolts. The lane retimes de and do 0.5 ns after their clock, where at ss and -40 C rising
# decisions under about 1 mV are still resolving; that is a timing window of the lane, not a shift.
SAMPLE_NS = 0.8

THRESHOLD_CODES = (-32, 31)
COARSE_ROAMS = (-16, -8, -4, -2, 0, 2, 8, 16)
NEIGHBOURS = 3
ROAM_LIMIT = 16

# differential line levels, of which the slicer sees about an eighth behind the termination
# and the CTLE's DC gain, so the tolerance is about 0.4 mV at the slicer
START_LEVELS_MV = (-6.0, 6.0)
START_STEP_MV = 12.0
EXPAND_MV = 32.0
TOLERANCE_MV = 3.2
MAX_STEPS = 40
# A slicer tried within microvolts of its threshold is still regenerating when it is read. Such
# a level decides nothing, so the search tries this far either side of it instead.
NUDGE_MV = TOLERANCE_MV / 4
# A 40 ps step let the data slicer decide wrongly by over 10 mV at ff; 20 ps and 10 ps agree.
MAX_STEP_PS = 20

LINE_LEVEL = 1.1


class BenchError(RuntimeError):
    pass


def threshold_bits(code):
    """Two's complement threshold code to the DAC bits [b5, ..., b0]."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise BenchError(f"threshold code must be an integer, got {code!r}")
    if not -32 <= code <= 31:
        raise BenchError(f"threshold code {code} outside -32..31")
    return [(code & 63) >> bit & 1 for bit in range(5, -1, -1)]


def monitor_clock(schedule, vdd):
    """PWL text for the monitor clock source: one pulse per cycle with a roam, none for None."""
    points = [(0.0, 0.0)]
    for cycle, roam in enumerate(schedule):
        if roam is None:
            continue
        if abs(roam) > ROAM_LIMIT:
            raise BenchError(f"roam {roam} outside +-{ROAM_LIMIT}")
        rise = (START_NS + cycle * PERIOD_NS) * 1e3 + roam * CODE_PS
        fall = rise + 500.0
        for time, level in ((rise, 0.0), (rise + EDGE_PS, vdd), (fall, vdd), (fall + EDGE_PS, 0.0)):
            if time <= points[-1][0]:
                raise BenchError("monitor pulses overlap; schedule roams in rising order")
            points.append((time, level))
    return " ".join(f"{time:.3f}p {level:.4g}" for time, level in points)


def deck_text(header, netlist):
    lines = [
        "* kickback bench",
        f".include {header}",
        f".include {netlist}",
        *front_end_includes(),
        "",
        "vdd vdd 0 {vdd}",
        "vlong long 0 {vdd}",
        "vcal cal 0 0",
    ]

    # line levels from 50 ohm a side, DC-coupled so that each transient holds its level
    lines += [f"vsrcp srcp 0 dc {LINE_LEVEL}",
              f"vsrcn srcn 0 dc {LINE_LEVEL}",
              "rsp srcp padp 50",
              "rsn srcn padn 50"]

    # data and edge clocks from 50 ohm, each through its own buffer
    for name in SLICERS:
        delay = START_NS + PHASE_NS[name]
        lines.append(f"vck_{name} cks_{name} 0 pulse(0 {{vdd}} {delay}n {EDGE_PS}p {EDGE_PS}p "
                     f"{500 - EDGE_PS}p {PERIOD_NS}n)")
        lines.append(f"rck_{name} cks_{name} cka_{name} 50")
        lines.append(f"xck_{name} cka_{name} ck_{name} vdd 0 clkbuf")
    lines.append("vck_mon cks_mon 0 pwl(0 0 1n 0)")
    lines.append("rck_mon cks_mon cka_mon 50")
    lines.append("xck_mon cka_mon ck_mon vdd 0 clkbuf")

    # trims and threshold bits, set per target slicer
    for name in SLICERS + ["mon"]:
        for bit in range(6):
            level = trim_level(name, bit, SLICERS[0])
            lines.append(f"vt_{name}_{bit} t_{name}_{bit} 0 dc {'{vdd}' if level else 0}")
    for bit in range(6):
        lines.append(f"vh_{bit} h_{bit} 0 dc 0")

    lines.append(front_end_instance())
    lines.append(".nodeset " + " ".join(f"v(q_{n})={{vdd}}" for n in SLICERS + ["mon"]))
    lines.append(OPERATING_POINT)
    lines += [".end", ""]
    return "\n".join(lines)


def trim_level(name, bit, target):
    """Trim bit of a slicer while target is searched: 1 for a high bit.

    Near their own threshold the other slicers regenerate slowly and kick the target by an
    amount that changes with the level, which breaks the search, so they sit at +31 and decide
    firmly. The target and the monitor stay at zero.
    """
    if target not in SLICERS:
        raise BenchError(f"unknown target slicer {target!r}")
    firm = name in SLICERS and name != target
    return int(firm and bit < 5)


def expand_schedule(schedule, phase_ns=0.0):
    """Clock cycles for a schedule, and the cycles whose decisions count.

    The lane clocks the monitor at one roam for a whole scan point, and a firing one cycle
    earlier or later still moves a threshold, so every point repeats its roam for REPEAT
    cycles. A slicer in the first half of the period is read in the last of them, one in the
    second half in the first, so the firings on both sides of the decision share its roam.
    """
    cycles = [None] * WARMUP
    picks = []
    for key in schedule:
        cycles += [key] * REPEAT
        picks.append(len(cycles) - (1 if phase_ns < PERIOD_NS / 2 else REPEAT))
    return cycles, np.array(picks, int)


UNDECIDED = -1


def decisions_from_wave(t, q, cycles, vdd, phase_ns=0.0):
    """Decision of one slicer in every cycle, read SAMPLE_NS after its clock edge, and
    UNDECIDED where the output is still between 20 and 80 % of the supply there."""
    times = (START_NS + np.arange(cycles) * PERIOD_NS + phase_ns + SAMPLE_NS) * 1e-9
    if len(t) < 2 or times[-1] > t[-1]:
        raise BenchError("waveform ends before the last decision")
    level = np.interp(times, t, q)
    bits = (level > vdd / 2).astype(int)
    bits[(level > 0.2 * vdd) & (level < 0.8 * vdd)] = UNDECIDED
    return bits


def edges(levels, bits):
    """Brackets of the lowest level decided high and of the highest level decided low.

    Returns ((below, lowest_one), (highest_zero, above)); a side not yet seen is None. While the
    monitor regenerates together with the data slicer the decisions can mix over a small range
    of levels, and the two brackets then enclose that range. Without mixing they are the same.
    """
    levels = np.asarray(levels, float)
    bits = np.asarray(bits, int)
    if len(levels) != len(bits) or len(levels) == 0:
        raise BenchError("levels and decisions differ in length or are empty")
    if np.any((bits != 0) & (bits != 1)):
        raise BenchError(f"decisions must be 0 or 1: {bits}")
    ones = levels[bits == 1]
    zeros = levels[bits == 0]
    lowest_one = ones.min() if len(ones) else None
    highest_zero = zeros.max() if len(zeros) else None
    below = None if lowest_one is None else max((z for z in zeros if z < lowest_one), default=None)
    above = None if highest_zero is None else min((o for o in ones if o > highest_zero), default=None)
    return (below, lowest_one), (highest_zero, above)


def is_open(edge_pair):
    return any(value is None for pair in edge_pair for value in pair)


def expansion(edge_pair):
    """Level that closes an open side, or None when both sides are bracketed."""
    (below, lowest_one), (highest_zero, above) = edge_pair
    if lowest_one is None:
        return highest_zero + EXPAND_MV
    if highest_zero is None:
        return lowest_one - EXPAND_MV
    if below is None:
        return lowest_one - EXPAND_MV
    if above is None:
        return highest_zero + EXPAND_MV
    return None


def idle_estimate(edge_pair):
    (below, lowest_one), (highest_zero, above) = edge_pair
    return 0.25 * (below + lowest_one + highest_zero + above)


def far_edge(edge_pair, idle):
    """The bracket, of the two, that lies farther from the idle threshold."""
    low, high = edge_pair
    return low if idle - low[0] >= high[1] - idle else high


def upper_bound(edge_pair, idle):
    if is_open(edge_pair):
        return np.inf
    (below, _), (_, above) = edge_pair
    return max(idle - below, above - idle)


def lower_bound(edge_pair, idle):
    (_, lowest_one), (highest_zero, _) = edge_pair
    return max(-np.inf if lowest_one is None else idle - lowest_one,
               -np.inf if highest_zero is None else highest_zero - idle, 0.0)


def next_level(points, idle, tolerance):
    """Next line level to try, or None once the idle point and the worst shift are resolved.

    points maps each point to its edges. The idle point has the key None; pass idle as a
    number once it is known.
    """
    for key, pair in points.items():
        level = expansion(pair)
        if level is not None:
            return level
    if idle is None:
        low, high = points[None]
        wider = max(low, high, key=lambda b: b[1] - b[0])
        if wider[1] - wider[0] > tolerance:
            return 0.5 * (wider[0] + wider[1])
        idle = idle_estimate(points[None])
    bound = {key: upper_bound(pair, idle) for key, pair in points.items() if key is not None}
    if not bound:
        return None

    # only the far edge of the point that could still be the worst needs a narrow bracket
    low, high = far_edge(points[max(bound, key=bound.get)], idle)
    return 0.5 * (low + high) if high - low > tolerance else None


def contenders(points, idle, floor=0.0):
    """Points whose shift could still be the largest; the rest leave the schedule.

    floor is a shift already known elsewhere, which a contender must be able to beat.
    """
    roams = {key: pair for key, pair in points.items() if key is not None}
    floor = max([floor, *(lower_bound(pair, idle) for pair in roams.values())])
    return {key for key, pair in roams.items() if upper_bound(pair, idle) > floor}


def worst_shift(shifts):
    """Largest shift by magnitude; shifts maps (code, roam) to a signed shift."""
    if not shifts:
        raise BenchError("no shifts to compare")
    key = max(shifts, key=lambda k: (abs(shifts[k]), -abs(k[1]), k[0]))
    return key, shifts[key]


def line_gain(levels, outputs):
    """Slope of the CTLE's static differential output against the line level."""
    levels = np.asarray(levels, float)
    if len(np.unique(levels)) < 2:
        raise BenchError("need two line levels for the CTLE gain")
    slope = np.polyfit(levels, np.asarray(outputs, float), 1)[0]
    if slope <= 0:
        raise BenchError(f"CTLE gain not positive: {slope}")
    return slope


class Bench:
    def __init__(self, session, vdd, log):
        self.session = session
        self.vdd = vdd
        self.log = log
        self.target = SLICERS[0]
        self.levels = []
        self.outputs = []
        self.runs = 0
        self.undecided = []

    def set_target(self, target):
        self.session.command(*[f"alter vt_{name}_{bit} dc = {trim_level(name, bit, target) * self.vdd}"
                               for name in SLICERS for bit in range(6)])
        self.target = target

    def set_threshold(self, code):
        bits = threshold_bits(code)
        self.session.command(*[f"alter vh_{bit} dc = {value * self.vdd}"
                               for bit, value in zip(range(5, -1, -1), bits)])

    def run(self, schedule, level_mv):
        """Decisions of the target slicer for one schedule at one differential line level."""
        phase = PHASE_NS[self.target]
        full, picks = expand_schedule(schedule, phase)
        cycles = len(full)
        half = level_mv * 5e-4
        stop = START_NS + cycles * PERIOD_NS + phase + 0.1
        self.session.command(
            f"alter vsrcp dc = {LINE_LEVEL + half:.7f}",
            f"alter vsrcn dc = {LINE_LEVEL - half:.7f}",
            f"alter @vck_mon[pwl] = [ {monitor_clock(full, self.vdd).replace('p', 'e-12')} ]")
        probe = f"v(q_{self.target})"
        table = self.session.tran(10e-12, stop * 1e-9, MAX_STEP_PS * 1e-12,
                                  [probe, "v(outp)", "v(outn)", *BIAS_PROBES], "kick.dat")
        check_rails(table, BIAS_PROBES, self.vdd)
        self.runs += 1
        t = table["time"]
        settle = (START_NS - 0.05) * 1e-9
        self.levels.append(level_mv)
        self.outputs.append(1e3 * float(np.interp(settle, t, table["v(outp)"] - table["v(outn)"])))
        bits = decisions_from_wave(t, table[probe], cycles, self.vdd, phase)[picks]
        self.log.write(f"{self.target} level {level_mv:.4f} mV schedule {schedule} "
                       f"bits {[int(b) for b in bits]}\n")
        self.log.flush()
        return bits

    def search(self, roams, levels, idle=None, floor=0.0):
        """Bisect the line level for the idle point alone (no idle given) or for every roam.

        Each transient holds one line level and decides every scheduled point in turn. A roam
        leaves the schedule once it can no longer be the worst, so its brackets stay wide. A
        point left undecided at a level is tried NUDGE_MV either side of it, where it must decide.
        """
        if (idle is None) == bool(roams):
            raise BenchError("search either the idle point alone or roams against a known idle")
        keys = [None] if idle is None else sorted(roams)
        seen = {key: ([], []) for key in keys}
        active = keys
        queue = list(levels)
        nudged = set()
        for _ in range(MAX_STEPS):
            if not queue:
                points = {key: edges(*seen[key]) for key in keys}
                if idle is not None:
                    active = sorted(contenders(points, idle, floor))
                level = next_level({key: points[key] for key in active}, idle, TOLERANCE_MV)
                if level is None:
                    return points
                queue.append(level)
            level = queue.pop(0)
            bits = self.run(active, level)
            undecided = [key for key, bit in zip(active, bits) if bit == UNDECIDED]
            for key in undecided:
                if (key, level) in nudged:
                    raise BenchError(f"{self.target} at roam {key} undecided at {level:.4f} mV, "
                                     f"{NUDGE_MV} mV from a level it could not decide either")
            if undecided:
                self.undecided.append((level, undecided))
                sides = [level - NUDGE_MV, level + NUDGE_MV]
                nudged.update((key, side) for key in undecided for side in sides)
                queue[:0] = sides
            for key, bit in zip(active, bits):
                if bit != UNDECIDED:
                    seen[key][0].append(level)
                    seen[key][1].append(bit)
        raise BenchError(f"search did not converge in {MAX_STEPS} steps")


def summary(shifts, idle, gain):
    """Figures at the slicer input from line-level shifts and the CTLE's static gain."""
    (code, roam), shift = worst_shift(shifts)
    return {"shift_mv": abs(gain * shift), "roam": roam, "thr_code": code,
            "idle_threshold_mv": gain * idle}


def worst_target(results):
    """Target slicer whose summary holds the largest shift; results maps slicer to summary."""
    if not results:
        raise BenchError("no slicer results to compare")
    return max(results, key=lambda name: (results[name]["shift_mv"], -SLICERS.index(name)))


def figures(results):
    """Printed figures: the even data slicer's under their first names, then each slicer's."""
    de = results["de"]
    out = {"data_shift_mv": de["shift_mv"], "worst_roam": de["roam"], "worst_thr_code": de["thr_code"],
           "idle_threshold_mv": de["idle_threshold_mv"]}
    for name, result in results.items():
        out[f"shift_{name}_mv"] = result["shift_mv"]
        out[f"roam_{name}"] = result["roam"]
        out[f"thr_code_{name}"] = result["thr_code"]
    worst = worst_target(results)
    out["worst_any_shift_mv"] = results[worst]["shift_mv"]
    out["worst_any_roam"] = results[worst]["roam"]
    out["worst_any_thr_code"] = results[worst]["thr_code"]
    out["worst_any_slicer"] = SLICERS.index(worst)
    return out


def shifts_of(points, idle):
    """Signed shift of every roam at its far edge, and the range that edge may lie in."""
    shifts = {}
    spans = {}
    for key, pair in points.items():
        if key is None:
            continue
        low, high = far_edge(pair, idle)
        shifts[key] = 0.5 * (low + high) - idle
        spans[key] = (low - idle, high - idle)
    return shifts, spans


def neighbourhood(roam, coarse):
    """Codes between the worst coarse roam and the coarse roams on either side, at most NEIGHBOURS away."""
    if roam not in coarse:
        raise BenchError(f"roam {roam} is not a coarse point")
    ordered = sorted(coarse)
    index = ordered.index(roam)
    low = ordered[index - 1] if index > 0 else roam
    high = ordered[index + 1] if index < len(ordered) - 1 else roam
    return [m for m in range(max(low + 1, roam - NEIGHBOURS), min(high, roam + NEIGHBOURS + 1)) if m != roam]


def measure_target(bench, target):
    """Idle threshold and every roam's shift for one slicer, in line millivolts."""
    bench.set_target(target)
    shifts = {}
    spans = {}

    # idle threshold alone, then coarse roam at both extreme thresholds
    bench.set_threshold(THRESHOLD_CODES[0])
    idle = idle_estimate(bench.search([], START_LEVELS_MV)[None])
    start = (idle - START_STEP_MV, idle + START_STEP_MV)
    for code in THRESHOLD_CODES:
        bench.set_threshold(code)
        found, span = shifts_of(bench.search(COARSE_ROAMS, start, idle), idle)
        shifts.update({(code, roam): value for roam, value in found.items()})
        spans.update({(code, roam): value for roam, value in span.items()})

    # every code around the worst coarse point
    (code, roam), worst = worst_shift(shifts)
    extra = neighbourhood(roam, COARSE_ROAMS)
    if extra:
        bench.set_threshold(code)
        found, span = shifts_of(bench.search(extra, start, idle, abs(worst) - 0.5 * TOLERANCE_MV), idle)
        shifts.update({(code, r): value for r, value in found.items()})
        spans.update({(code, r): value for r, value in span.items()})
    return shifts, spans, idle


def run_target(deck, workdir, vdd, target):
    """One target slicer in its own folder and ngspice session; its shifts and line levels."""
    folder = workdir / target
    with open(folder.parent / f"kickback_{target}.log", "w") as log, \
            Session(deck, folder, "kickback", log) as session:
        bench = Bench(session, vdd, log)
        shifts, spans, idle = measure_target(bench, target)
        return shifts, spans, idle, bench.levels, bench.outputs, bench.runs, bench.undecided


def targets(arguments):
    """Target slicers from the command line: every slicer, or --slicers with a comma list that
    holds de, whose shift the project's row judges."""
    if not arguments:
        return list(SLICERS)
    if len(arguments) != 2 or arguments[0] != "--slicers":
        raise BenchError(f"usage: kickback.py [--slicers de,do,...], got {' '.join(arguments)}")
    names = arguments[1].split(",")
    if len(set(names)) != len(names) or not set(names) <= set(SLICERS) or "de" not in names:
        raise BenchError(f"--slicers takes distinct names of {', '.join(SLICERS)} with de among them")
    return [name for name in SLICERS if name in names]


def main():
    chosen = targets(sys.argv[1:])
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # The targets share nothing but the deck, so each runs in its own process and folder,
    # one ngspice thread each.
    with ProcessPoolExecutor(max_workers=len(chosen)) as pool:
        jobs = {target: pool.submit(run_target, deck, workdir, vdd, target) for target in chosen}
        done = {target: job.result() for target, job in jobs.items()}

    found = {target: result[:3] for target, result in done.items()}
    levels = [level for result in done.values() for level in result[3]]
    outputs = [output for result in done.values() for output in result[4]]
    gain = line_gain(levels, outputs)
    with open(workdir / "kickback.log", "w") as log:
        for target, (shifts, spans, idle) in found.items():
            for key in sorted(spans):
                low, high = spans[key]
                log.write(f"{target} code {key[0]} roam {key[1]} shift {gain * low:.3f} to {gain * high:.3f} mV\n")
        undecided = 0
        for target, result in done.items():
            for level, keys in result[6]:
                log.write(f"{target} undecided at {level:.4f} mV line level, roams {keys}\n")
                undecided += len(keys)
        log.write(f"ctle gain {gain:.4f}, {sum(result[5] for result in done.values())} transients\n")

    results = {target: summary(shifts, idle, gain) for target, (shifts, _, idle) in found.items()}
    printed = figures(results)
    printed["undecided_decisions"] = undecided
    for name, value in printed.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"kickback bench failed: {error}", file=sys.stderr)
        sys.exit(1)
