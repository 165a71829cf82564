#!/usr/bin/env python3
"""Slicer noise bench: input-referred noise from a seeded-noise S-curve, and the metastability band."""

import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spice_session import (SLICERS, Session, SpiceError, figures, front_end_includes, front_end_instance, read_table,
                           run)
from trim_search import code_bits

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "spice" / "slicer.spice"]

# source: the CTLE's stage-2 output, 400 ohm a side (R2P, eight 3.2 kohm units), at the
# output common mode its servo holds, loaded by the route estimate and the other four
# comparators' input pairs (estimate, about 10 fF each)
SOURCE_OHMS = 400
COMMON = 1.30
ROUTE_F = 60e-15
OTHER_INPUTS_F = 40e-15

# loads on the slicer's outputs: the retiming flip-flop itself, and wire
Q_WIRE_F = 3e-15
QB_WIRE_F = 3e-15
RETIME_CLOCK_WIRE_F = 6e-15

# clock of the slicer (clk_d) and of its retiming flip-flop (clk_d inverted), each from 50 ohm
# through its own clkbuf. Every edge sits off the grid of the noise samples because coinciding
# breakpoints stopped the transient ("timestep too small").
PERIOD = 1e-9
CLOCK_DELAY = 0.205e-9
EDGE = 40e-12
# The input level changes once the clock has fallen and the comparator is in reset, which
# leaves eight time constants of the source to settle. q is read just before the next edge.
CHANGE_AFTER = 0.62e-9
LATCH_READ = 0.98e-9

# the retimed bit is read just before the flip-flop's next edge: its clock-to-q is near 300 ps at ss
RETIMED_AFTER = 0.9e-9
STEP = 10e-12
STOP = 400e-9

# Seeded noise: samples linear between them, only around each sampling instant. With 10 ps
# between samples the injected density fell 23 % by 20 GHz and the rms read about 15 % low.
SAMPLE = 5e-12
WINDOW = (-0.1025e-9, 0.2975e-9)
SEED = 1

# threshold search and metastability probes (noise-free)
PRECONDITION = 10e-3
SEARCH_SPAN = 5e-3
SEARCH_STEPS = 18
SMALL_STEPS = (1e-3, 3e-4, 1e-4, 3e-5, 1e-5, 3e-6, 1e-6)

# S-curve: a coarse pass, then a fine one centred on it, each split over two runs
COARSE_SPAN = 3e-3
COARSE_LEVELS = 13
COARSE_REPEATS = 3
FINE_SIGMAS = 3.0
FINE_LEVELS = 13
FINE_REPEATS = 16
RUNS = 2

NOISE_SWEEP = "dec 20 1e7 5e10"
NOISE_BAND = (1e9, 20e9)

# CTLE output noise: the line from 50 ohm a side through the board's coupling capacitors, the
# whole front end in the long setting, every slicer in reset
LINE_LEVEL = 1.1
CTLE_SWEEP = "dec 20 1e6 2e10"
START = time.monotonic()


class BenchError(RuntimeError):
    pass


def note(message):
    print(f"[{time.monotonic() - START:5.0f} s] {message}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- statistics

def normal_cdf(z):
    return 0.5 * (1.0 + np.vectorize(math.erf)(np.asarray(z, float) / math.sqrt(2.0)))


def normal_pdf(z):
    z = np.asarray(z, float)
    return np.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


def fit_scurve(levels, ones, totals):
    """Centre and sigma of a rising S-curve, P(1) = Phi((x - centre) / sigma), by maximum likelihood.

    levels are input levels, ones and totals the counts of 1 decisions and of all decisions
    at each. Raises unless the curve rises through the swept span.
    """
    x = np.asarray(levels, float)
    k = np.asarray(ones, float)
    n = np.asarray(totals, float)
    if x.ndim != 1 or x.size < 4 or k.shape != x.shape or n.shape != x.shape:
        raise BenchError("an S-curve needs at least four levels, each with its counts")
    if not (np.isfinite(x).all() and np.isfinite(k).all() and np.isfinite(n).all()):
        raise BenchError("an S-curve count or level is not a number")
    if np.any(n <= 0) or np.any(k < 0) or np.any(k > n) or np.any(k != np.round(k)):
        raise BenchError("S-curve counts must be whole, with 0 <= ones <= decisions")
    order = np.argsort(x)
    x, k, n = x[order], k[order], n[order]
    if np.any(np.diff(x) <= 0):
        raise BenchError("S-curve levels repeat")
    if k[0] / n[0] > 0.2 or k[-1] / n[-1] < 0.8:
        raise BenchError("the decisions do not go from 0 to 1 across the swept levels")
    if np.all((k == 0) | (k == n)):
        raise BenchError("no level between all 0 and all 1: the S-curve has no width to read")

    # probit by iteratively reweighted least squares on eta = a + b x
    scale = np.ptp(x)
    u = (x - x.mean()) / scale
    a, b = 0.0, 4.0
    for _ in range(100):
        eta = a + b * u
        p = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
        d = normal_pdf(eta)
        weight = n * d * d / (p * (1 - p))
        work = eta + (k / n - p) / np.maximum(d, 1e-300)
        design = np.column_stack([np.ones_like(u), u])
        normal = design.T @ (design * weight[:, None])
        a_new, b_new = np.linalg.solve(normal, design.T @ (weight * work))
        done = abs(a_new - a) < 1e-10 and abs(b_new - b) < 1e-10 * abs(b_new)
        a, b = a_new, b_new
        if done:
            break
    else:
        raise BenchError("the S-curve fit did not converge")
    if not b > 0:
        raise BenchError("the S-curve falls: decisions are 1 below the threshold")
    sigma = scale / b
    centre = x.mean() - a * scale / b
    if not x[0] < centre < x[-1]:
        raise BenchError("the S-curve's centre lies outside the swept levels")
    return centre, sigma


def coarse_estimate(levels, ones, totals):
    """Centre and a sigma to size the fine pass: the fit, or for a bare step half its level spacing."""
    x = np.asarray(levels, float)
    k = np.asarray(ones, float)
    n = np.asarray(totals, float)
    if x.size >= 2 and k.shape == x.shape and n.shape == x.shape and np.all((k == 0) | (k == n)):
        order = np.argsort(x)
        x, high = x[order], (k[order] == n[order]).astype(int)
        j = int(np.argmax(high))
        if high[0] or not high[-1] or np.any(high[j:] == 0):
            raise BenchError("the coarse decisions do not step once from 0 to 1")
        return 0.5 * (x[j - 1] + x[j]), 0.5 * (x[j] - x[j - 1])
    return fit_scurve(levels, ones, totals)


def count_decisions(levels, decisions):
    """Levels, ones and totals from one decision a cycle and its level."""
    levels = np.asarray(levels, float)
    decisions = np.asarray(decisions, int)
    if levels.shape != decisions.shape or levels.size == 0:
        raise BenchError("one level is needed for every decision")
    if np.any((decisions != 0) & (decisions != 1)):
        raise BenchError("decisions must be 0 or 1")
    unique = np.unique(levels)
    ones = np.array([decisions[levels == u].sum() for u in unique])
    totals = np.array([np.sum(levels == u) for u in unique])
    return unique, ones, totals


def read_scurve(path):
    """An S-curve table: a header naming level_mv, ones and decisions, then one row a level."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no S-curve file {path}")
    rows = [line.split() for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or rows[0] != ["level_mv", "ones", "decisions"]:
        raise BenchError(f"{path}: the header must be level_mv ones decisions")
    if len(rows) < 2 or any(len(row) != 3 for row in rows[1:]):
        raise BenchError(f"{path}: every row needs three values")
    try:
        values = np.array([[float(v) for v in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    return values[:, 0], values[:, 1], values[:, 2]


def metastable_halfwidth(amplitudes, complete):
    """Smallest probe amplitude at and above which every decision was complete at the deadline.

    amplitudes and complete hold one entry a probe, both directions mixed. When the largest
    amplitude already failed, the band is wider than the probes and this raises.
    """
    amplitudes = np.asarray(amplitudes, float)
    complete = np.asarray(complete, bool)
    if amplitudes.size == 0 or amplitudes.shape != complete.shape or np.any(amplitudes <= 0):
        raise BenchError("every probe needs a positive amplitude and a result")
    values = np.unique(amplitudes)
    good = [bool(np.all(complete[amplitudes == value])) for value in values]
    if not good[-1]:
        raise BenchError(f"even the largest probe, {1e3 * values[-1]:.4g} mV, missed the deadline")
    k = len(values) - 1
    while k > 0 and good[k - 1]:
        k -= 1
    return values[k]


def regeneration_tau(amplitudes, delays):
    """Regeneration time constant from delay = t0 - tau ln(amplitude), least squares."""
    amplitudes = np.asarray(amplitudes, float)
    delays = np.asarray(delays, float)
    if amplitudes.size < 3 or np.unique(amplitudes).size < 2:
        raise BenchError("the regeneration fit needs three probes at two amplitudes or more")
    slope, _ = np.polyfit(np.log(amplitudes), delays, 1)
    if not slope < 0:
        raise BenchError("the decision does not slow down for smaller inputs")
    return -slope


def crossing(t, v, level, after, rising):
    """First time after `after` at which v crosses level in the given direction, or None."""
    above = v > level
    change = np.flatnonzero(above[1:] != above[:-1])
    for j in change:
        if t[j + 1] <= after or bool(above[j + 1]) != rising:
            continue
        return t[j] + (level - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
    return None


def decision_at(t, q, when, vdd, unresolved=False):
    """1 for q high at the given time; between the rails None if unresolved is allowed, else raises."""
    level = float(np.interp(when, t, q))
    if 0.2 * vdd < level < 0.8 * vdd:
        if unresolved:
            return None
        raise BenchError(f"q at {level:.3f} V, between the rails, at {1e9 * when:.3f} ns")
    return int(level > vdd / 2)


# ---------------------------------------------------------------- decks

def input_stage(netlist):
    """The comparator's input stage (tail, input and trim pairs, drain resets) as a subcircuit.

    Taken line by line from the strongarm cell in the netlist, so it keeps the cell's sizes:
    every device whose nodes leave out the comparator outputs.
    """
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+strongarm\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no strongarm subcircuit in {netlist}")
    body = re.sub(r"\n\+", " ", match.group(2))
    kept = []
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or not fields[0].upper().startswith("XM"):
            continue
        nodes = [n.lower() for n in fields[1:5]]
        if {"outp", "outn"} & set(nodes):
            continue
        kept.append(line)
    names = {f.split()[0].upper() for f in kept}
    nodes = {n.lower() for f in kept for n in f.split()[1:5]}
    if len(kept) < 5 or not {"x", "y", "tail", "inp", "inn", "auxp", "auxn"} <= nodes:
        raise BenchError(f"strongarm input stage not found in {netlist} (kept {sorted(names)})")
    return [".subckt strongarm_input clk inp inn auxp auxn x y tail vdd vss", *kept, ".ends strongarm_input"]


def trim_sources(vdd):
    return [f"vt{5 - j} t{5 - j} 0 {bit * vdd:g}" for j, bit in enumerate(code_bits(0))]


def noise_deck(header, netlist, vdd, drain, output):
    """.noise of the input stage, clock high, drains held at the given level, differential input."""
    lines = ["* slicer input stage noise", f".include {header}", f".include {netlist}",
             *input_stage(netlist), "vdd vdd 0 {vdd}", "xbias vbn vref 0 vdd 0 vbnc rx_bias",
             *trim_sources(vdd), "xtrim t5 t4 t3 t2 t1 t0 auxp auxn vbn vref vdd 0 trim_dac",
             f"vcm cm 0 {COMMON}", "vin ind 0 dc 0 ac 1", "ep inp cm ind 0 0.5", "en inn cm ind 0 -0.5",
             "vclk clk 0 {vdd}", "xin clk inp inn auxp auxn x y tail vdd 0 strongarm_input",
             f"vx x 0 {drain:.6f}", f"vy y 0 {drain:.6f}",
             "hx ox 0 vx 1", "hy oy 0 vy 1", "eout out 0 ox oy 1",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             f"noise v(out) vin {NOISE_SWEEP}", "setplot noise1",
             f"wrdata {output} inoise_spectrum onoise_spectrum", "quit", ".endc", ".end"]
    return lines


def ctle_noise_deck(header, netlist):
    """.noise of the CTLE's differential output over the sweep, with its operating point echoed."""
    lines = ["* CTLE output noise", f".include {header}", f".include {netlist}", *front_end_includes(),
             "vdd vdd 0 {vdd}", "vlong long 0 {vdd}", "vcal cal 0 0",
             f"vcm cm 0 {LINE_LEVEL}", "vin ind 0 dc 0 ac 1", "ep srcp cm ind 0 0.5", "en srcn cm ind 0 -0.5"]
    for leg in ("p", "n"):
        lines += [f"rs{leg} src{leg} line{leg} 50", f"cc{leg} line{leg} pad{leg} 100n"]
    lines += [f"vck_{name} ck_{name} 0 0" for name in SLICERS]
    lines += [f"vt_{name}_{bit} t_{name}_{bit} 0 0" for name in SLICERS for bit in range(6)]
    lines += [f"vh_{bit} h_{bit} 0 0" for bit in range(6)]
    lines += [front_end_instance(),
              ".control", "op", "let common = (v(outp) + v(outn)) / 2", "let reference = v(vref)",
              "echo \"ctle_common_v = $&common\"", "echo \"vref_v = $&reference\"",
              f"noise v(outp, outn) vin {CTLE_SWEEP}", "setplot noise2",
              "let total = onoise_total", "echo \"ctle_noise_v = $&total\"", "quit", ".endc", ".end"]
    return lines


def ctle_noise(workdir, header, netlist, vdd):
    """rms noise at the CTLE's differential output over the sweep, in volts."""
    text, _ = run(ctle_noise_deck(header, netlist), workdir, "ctle_noise")
    return ctle_noise_figure(figures(text), vdd)


def ctle_noise_figure(values, vdd):
    """The CTLE noise run's rms output noise from its printed figures, checked against its operating point."""
    for name in ("ctle_common_v", "vref_v", "ctle_noise_v"):
        if name not in values:
            raise BenchError(f"the CTLE noise run printed no {name}")
    if not (0.5 < values["vref_v"] < vdd and 0.5 < values["ctle_common_v"] < vdd):
        raise BenchError(f"CTLE noise run off its operating point (vref {values['vref_v']:.3f} V, "
                         f"output {values['ctle_common_v']:.3f} V)")
    if not values["ctle_noise_v"] > 0:
        raise BenchError("CTLE output noise not positive")
    return values["ctle_noise_v"]


def pwl(name, plus, minus, points):
    text = " ".join(f"{t:.6e} {v:.9e}" for t, v in points)
    return f"{name} {plus} {minus} pwl({text})"


def bench_deck(header, netlist, line=None, noise=None):
    """The slicer on its source, clocked as clk_d, retimed on clk_d falling.

    line, when given, is the differential input as (time, volts) points, else the line sources
    are DC at zero and set by alter. noise is a pair of point lists for the two legs' series
    sources.
    """
    lines = ["* slicer noise bench", f".include {header}", f".include {netlist}",
             *(f".include {path}" for path in LEVELS), "vdd vdd 0 {vdd}",
             "xbias vbn vref 0 vdd 0 vbnc rx_bias", *trim_sources(float(os.environ["SIGNOFF_VDD"]))]

    # source and line
    for leg, sign in (("p", 1), ("n", -1)):
        if line is None:
            lines.append(f"vs{leg} src{leg} 0 dc {COMMON}")
        else:
            lines.append(pwl(f"vs{leg}", f"src{leg}", "0", [(t, COMMON + sign * v / 2) for t, v in line]))
        lines += [f"rs{leg} src{leg} line{leg} {SOURCE_OHMS}", f"cr{leg} line{leg} 0 {ROUTE_F + OTHER_INPUTS_F:.4g}"]
        if noise is None:
            lines.append(f"vn{leg} dut{leg} line{leg} dc 0")
        else:
            lines.append(pwl(f"vn{leg}", f"dut{leg}", f"line{leg}", noise[0 if leg == "p" else 1]))

    # clocks
    lines += [f"vck cks 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
              "rck cks cka 50", "xck cka ck vdd 0 clkbuf",
              f"vckb cksb 0 pulse({{vdd}} 0 {CLOCK_DELAY:.4g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
              "rckb cksb ckab 50", "xckb ckab ckb vdd 0 clkbuf", f"cckb ckb 0 {RETIME_CLOCK_WIRE_F:.3g}"]

    # slicer and retiming flip-flop
    lines += ["xdut dutp dutn ck t5 t4 t3 t2 t1 t0 q qb vbn vref vdd 0 slicer",
              f"cq q 0 {Q_WIRE_F:.3g}", f"cqb qb 0 {QB_WIRE_F:.3g}",
              "xrt q ckb qr vdd 0 dff", "cqr qr 0 5f",
              ".nodeset v(q)={vdd} v(qr)={vdd}"]
    return lines


SAVED_NETS = ["v(ck)", "v(ckb)", "v(q)", "v(qr)", "v(xdut.outp)", "v(xdut.outn)",
                "v(xdut.xsa.x)", "v(xdut.xsa.y)"]


def control(probes, output, stop):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            "save " + " ".join(probes), f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
            f"wrdata {output} " + " ".join(probes), "quit", ".endc", ".end"]


def edge(cycle):
    return CLOCK_DELAY + cycle * PERIOD


# ---------------------------------------------------------------- noise-free pass

class Probe:
    """One noise-free transient held open: each cycle's level is set while the comparator resets.

    A decision is read just before the next clock edge, when the cycle after it already has its
    level, so every call ends with that cycle part-run at the level given as `following`.
    """

    def __init__(self, session, vdd, log):
        self.session = session
        self.log = log
        self.vdd = vdd
        self.cycle = 0
        self.partial = False
        self.table = None

    def advance(self, pause):
        if self.table is None:
            self.table = self.session.tran(STEP, STOP, STEP, SAVED_NETS, "probe.dat", pause=pause)
        else:
            self.table = self.session.resume(pause=pause)

    def set_level(self, level):
        self.session.set_sources({"vsp": COMMON + level / 2, "vsn": COMMON - level / 2})

    def run(self, levels, following):
        """One level a cycle; returns their cycles and decisions (None where q is between the rails)."""
        if self.partial:
            self.advance(edge(self.cycle) + CHANGE_AFTER)
            self.cycle += 1
        cycles = []
        for level in levels:
            self.set_level(level)
            self.advance(edge(self.cycle) + CHANGE_AFTER)
            cycles.append(self.cycle)
            self.cycle += 1
        self.set_level(following)
        self.advance(edge(self.cycle - 1) + LATCH_READ + 5e-12)
        self.partial = True
        t, q = self.table["time"], self.table["v(q)"]
        return cycles, [decision_at(t, q, edge(c) + LATCH_READ, self.vdd, unresolved=True) for c in cycles]

    def threshold(self, before):
        """Level where the decision flips, each trial preceded by a cycle at `before`.

        The search stops early at a level whose decision is still unresolved when read, because
        it then lies inside the metastability band.
        """
        low, high = -SEARCH_SPAN, SEARCH_SPAN
        _, ends = self.run([before, low, before, high], before)
        if ends != [int(before > 0), 0, int(before > 0), 1]:
            raise BenchError(f"no threshold within +-{1e3 * SEARCH_SPAN:g} mV (decisions {ends})")
        for _ in range(SEARCH_STEPS):
            middle = 0.5 * (low + high)
            _, (decision,) = self.run([middle], before)
            self.log.write(f"search after {1e3 * before:+g} mV: {1e6 * middle:+.4f} uV decides {decision}\n")
            if decision is None:
                return middle
            if decision:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


def metastability(probe, vdd, log):
    """Thresholds from below and from above, then small steps to either side of each.

    Each step follows a cycle that leaves the opposite decision (from below) or the same
    one (from above) in the latch, so both a change and a kept decision are tried. A step is
    complete when the retiming flip-flop takes its decision.
    """
    rising = probe.threshold(-PRECONDITION)
    falling = probe.threshold(PRECONDITION)
    log.write(f"threshold from below {1e6 * rising:.3f} uV, from above {1e6 * falling:.3f} uV\n")

    trials = []
    levels = []
    for amplitude in SMALL_STEPS:
        for before, centre, side in ((-PRECONDITION, rising, 1), (-PRECONDITION, rising, -1),
                                     (PRECONDITION, falling, -1), (PRECONDITION, falling, 1)):
            levels += [before, centre + side * amplitude]
            trials.append((amplitude, side, int(before > 0)))
    cycles, decisions = probe.run(levels, 0.0)
    probe.run([0.0], 0.0)

    table = probe.table
    t = table["time"]
    results = []
    for (amplitude, side, previous), cycle, decision in zip(trials, cycles[1::2], decisions[1::2]):
        expected = int(side > 0)
        clock = crossing(t, table["v(ck)"], vdd / 2, edge(cycle) - 0.1e-9, True)
        retime = crossing(t, table["v(ckb)"], vdd / 2, clock, True) if clock else None
        if clock is None or retime is None:
            raise BenchError(f"no clock edge in cycle {cycle}")
        change = None
        if expected != previous:
            change = crossing(t, table["v(q)"], vdd / 2, clock, expected == 1)
            if change is not None and change > edge(cycle) + LATCH_READ:
                change = None
        captured = decision_at(t, table["v(qr)"], retime + RETIMED_AFTER, vdd, unresolved=True)
        complete = captured == expected
        delay = None if change is None else change - clock
        results.append({"amplitude": amplitude, "direction": side if expected != previous else 0,
                        "cycle": cycle, "complete": complete, "delay": delay, "deadline": retime - clock})
        log.write(f"probe {'+' if side > 0 else '-'}{1e6 * amplitude:g} uV after {previous}: decision {decision}, "
                  f"retimed {captured}, clock to q {'-' if delay is None else f'{1e12 * delay:.1f} ps'}, "
                  f"retiming edge {1e12 * (retime - clock):.1f} ps after the clock\n")
    return rising, falling, results


def drain_level(table, vdd, cycle):
    """Drain level of the input pair halfway through its fall after the clock edge, and when.

    The input pair integrates its current onto its drains while they fall from the supply,
    and it leaves saturation on the way down, so the middle of that fall stands for the phase
    in which its noise enters the decision.
    """
    t = table["time"]
    clock = crossing(t, table["v(ck)"], vdd / 2, edge(cycle) - 0.1e-9, True)
    if clock is None:
        raise BenchError(f"no clock edge in cycle {cycle}")
    drains = 0.5 * (table["v(xdut.xsa.x)"] + table["v(xdut.xsa.y)"])
    inside = (t >= clock - 50e-12) & (t <= clock + 0.3e-9)
    top, bottom = drains[inside].max(), drains[inside].min()
    if top - bottom < 0.5 * vdd:
        raise BenchError(f"the input pair's drains fell only {top - bottom:.3f} V in cycle {cycle}")
    middle = 0.5 * (top + bottom)
    when = crossing(t, drains, middle, clock - 50e-12, False)
    return middle, when - clock


# ---------------------------------------------------------------- noise and S-curve

def input_noise(workdir, header, netlist, vdd, drain):
    """Input-referred differential noise density (V^2/Hz) over the band, and its least and greatest value.

    The differential drain current noise is divided by the transconductance at the sweep's
    lowest frequency. ngspice's own input-referred figure falls at high frequency because the
    input feeds through the gate-drain capacitance into the held drains.
    """
    output = "noise.dat"
    run(noise_deck(header, netlist, vdd, drain, output), workdir, "noise")
    table = read_table(Path(workdir) / output, ["inoise_spectrum", "onoise_spectrum"])
    frequency = table[next(iter(table))]
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if band.sum() < 5 or frequency[0] >= NOISE_BAND[0]:
        raise BenchError("the noise sweep does not cover the band")
    if not (table["inoise_spectrum"][0] > 0 and np.all(table["onoise_spectrum"][band] > 0)):
        raise BenchError("noise density not positive")
    transconductance = table["onoise_spectrum"][0] / table["inoise_spectrum"][0]
    density = (table["onoise_spectrum"][band] / transconductance) ** 2
    return float(np.mean(density)), float(density.min()), float(density.max()), transconductance


def leg_sigma(density):
    """rms of each leg's samples for a one-sided differential density, split evenly over both legs.

    Independent samples SAMPLE apart with straight lines between them have a one-sided density
    of 2 sigma^2 SAMPLE at low frequency.
    """
    return math.sqrt(density / 2 / (2 * SAMPLE))


def noise_points(cycles, sigma, rng):
    """PWL points of one leg: seeded samples inside each cycle's window, zero outside."""
    points = [(0.0, 0.0)]
    count = int(round((WINDOW[1] - WINDOW[0]) / SAMPLE)) + 1
    for cycle in range(cycles):
        times = edge(cycle) + WINDOW[0] + SAMPLE * np.arange(count)
        values = sigma * rng.standard_normal(count)
        values[0] = values[-1] = 0.0
        points += list(zip(times, values))
    return points


def line_points(levels):
    """Differential input: the first level from the start, then one level a cycle."""
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:], start=1):
        at = edge(cycle - 1) + CHANGE_AFTER
        points += [(at, levels[cycle - 1]), (at + 20e-12, level)]
    return points


def scurve_run(workdir, header, netlist, vdd, name, levels, sigma, seed):
    """One noisy transient; returns each cycle's level and decision (the first cycle is settling)."""
    levels = [levels[0], *levels]
    rng = np.random.default_rng(seed)
    noise = (noise_points(len(levels), sigma, rng), noise_points(len(levels), sigma, rng))
    stop = edge(len(levels) - 1) + LATCH_READ + 10e-12
    output = f"{name}.dat"
    probes = ["v(q)"]
    deck = bench_deck(header, netlist, line=line_points(levels), noise=noise) + control(probes, output, stop)
    run(deck, workdir, name)
    table = read_table(Path(workdir) / output, probes)
    t, q = table["time"], table["v(q)"]
    decisions = [decision_at(t, q, edge(c) + LATCH_READ, vdd) for c in range(1, len(levels))]
    return np.array(levels[1:]), np.array(decisions)


def scurve_pass(workdir, header, netlist, vdd, name, grid, repeats, sigma, seed):
    """Every level of the grid `repeats` times in a seeded order, spread over RUNS runs at once."""
    rng = np.random.default_rng(seed)
    order = np.concatenate([rng.permutation(grid) for _ in range(repeats)])
    parts = np.array_split(order, RUNS)
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        futures = [pool.submit(scurve_run, workdir, header, netlist, vdd, f"{name}{j}", list(part), sigma,
                               seed * 100 + j) for j, part in enumerate(parts)]
        results = [future.result() for future in futures]
    return np.concatenate([r[0] for r in results]), np.concatenate([r[1] for r in results])


# ---------------------------------------------------------------- bench

def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    for path in LEVELS:
        if not path.exists():
            raise BenchError(f"missing {path}")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)

    # noise-free: thresholds, metastability probes, the input stage's bias
    with open(workdir / "slicer_noise.log", "w") as log:
        with Session(bench_deck(header, netlist) + [".end"], workdir, "probe", log) as session:
            probe = Probe(session, vdd, log)
            rising, falling, results = metastability(probe, vdd, log)
            table = probe.table
        note(f"noise-free pass: {probe.cycle} cycles")
        first = next(r for r in results if r["amplitude"] == max(SMALL_STEPS) and r["direction"] == 1)
        drain, parted = drain_level(table, vdd, first["cycle"])

        halfwidth = metastable_halfwidth([r["amplitude"] for r in results], [r["complete"] for r in results])
        timed = [r for r in results if r["delay"] is not None and r["complete"]]
        tau = max(regeneration_tau([r["amplitude"] for r in timed if r["direction"] == direction],
                                   [r["delay"] for r in timed if r["direction"] == direction])
                  for direction in (1, -1))
        deadline = min(r["deadline"] for r in results)
        slowest = max(r["delay"] for r in timed)

        # device noise at that bias, and the CTLE's output noise
        density, low, high, transconductance = input_noise(workdir, header, netlist, vdd, drain)
        ctle_rms = ctle_noise(workdir, header, netlist, vdd)
        log.write(f"CTLE output noise {1e3 * ctle_rms:.4f} mV rms over {CTLE_SWEEP}\n")
        sigma_leg = leg_sigma(density)
        log.write(f"input pair transconductance {1e3 * transconductance:.3f} mS; "
                  f"input stage drains at {drain:.3f} V ({1e12 * parted:.1f} ps after the clock); "
                  f"input noise {1e9 * math.sqrt(density):.3f} nV/rtHz over {NOISE_BAND[0]:.0e} to "
                  f"{NOISE_BAND[1]:.0e} Hz (from {1e9 * math.sqrt(low):.3f} to {1e9 * math.sqrt(high):.3f}); "
                  f"leg samples {1e3 * sigma_leg:.3f} mV rms\n")
        note(f"input noise {1e9 * math.sqrt(density):.2f} nV/rtHz")

        # S-curves around the middle of the two thresholds
        centre = 0.5 * (rising + falling)
        grid = centre + np.linspace(-COARSE_SPAN, COARSE_SPAN, COARSE_LEVELS)
        levels, decisions = scurve_pass(workdir, header, netlist, vdd, "coarse", grid, COARSE_REPEATS,
                                        sigma_leg, SEED)
        coarse_centre, coarse_sigma = coarse_estimate(*count_decisions(levels, decisions))
        log.write(f"coarse S-curve: centre {1e3 * coarse_centre:.4f} mV, sigma {1e3 * coarse_sigma:.4f} mV "
                  f"over {levels.size} decisions\n")
        note(f"coarse sigma {1e3 * coarse_sigma:.3f} mV")

        span = min(FINE_SIGMAS * coarse_sigma, COARSE_SPAN)
        grid = coarse_centre + np.linspace(-span, span, FINE_LEVELS)
        fine_levels, fine_decisions = scurve_pass(workdir, header, netlist, vdd, "fine", grid, FINE_REPEATS,
                                                  sigma_leg, SEED + 1)
        levels = np.concatenate([levels, fine_levels])
        decisions = np.concatenate([decisions, fine_decisions])
        counts = count_decisions(levels, decisions)
        scurve_centre, sigma = fit_scurve(*counts)
        with open(workdir / "scurve.txt", "w") as handle:
            handle.write("level_mv ones decisions\n")
            for level, ones, total in zip(*counts):
                handle.write(f"{1e3 * level:.6f} {int(ones)} {int(total)}\n")
        log.write(f"S-curve: centre {1e3 * scurve_centre:.4f} mV, sigma {1e3 * sigma:.4f} mV over "
                  f"{levels.size} decisions\n")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"noise_rms_mv = {1e3 * sigma:.4f}")
    print(f"metastable_halfwidth_mv = {1e3 * halfwidth:.6f}")
    print(f"ctle_output_noise_mv = {1e3 * ctle_rms:.4f}")
    print(f"combined_noise_rms_mv = {1e3 * math.hypot(sigma, ctle_rms):.4f}")
    print(f"scurve_decisions = {levels.size}")
    print(f"scurve_centre_mv = {1e3 * scurve_centre:.4f}")
    print(f"input_noise_density_nv = {1e9 * math.sqrt(density):.4f}")
    print(f"input_stage_drain_v = {drain:.4f}")
    print(f"threshold_from_below_uv = {1e6 * rising:.3f}")
    print(f"threshold_from_above_uv = {1e6 * falling:.3f}")
    print(f"retiming_edge_ps = {1e12 * deadline:.1f}")
    print(f"slowest_decision_ps = {1e12 * slowest:.1f}")
    print(f"regeneration_tau_ps = {1e12 * tau:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, OSError, ValueError) as error:
        print(f"slicer_noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
