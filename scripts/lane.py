#!/usr/bin/env python3
"""Transistor lane: PRBS7 through the board channel and the whole receive path."""

import argparse
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

import bits
import clocks
import eye
import prbs
from clocks import bench_clocks, ckip_rises, phase, wrap
from crossings import crossings, first_after
from pi_code import CODES, UNITS
from spice_session import Session, SpiceError, front_end_includes, front_end_instance
from spice_session import run as run_batch
from trim_search import code_bits, search_many

ROOT = Path(__file__).resolve().parents[1]

UI = 500e-12
PERIOD = 1e-9
CODE_STEP = PERIOD / CODES
RATE = 2e9

LEVELS = ("spice/slicer.spice", "spice/monitor.spice", "spice/pi_cdr.spice",
          "spice/pi_mon.spice", "spice/deser.spice", "spice/rx_lane.spice",
          "board/channel.spice")

SLICERS = ("de", "do", "ee", "eo", "mon")
TRIM_BUS = {"de": "tde", "do": "tdo", "ee": "tee", "eo": "teo", "mon": "tm"}
SLICER_CLOCK = {"de": "clk_d", "do": "clk_db", "ee": "clk_e", "eo": "clk_eb", "mon": "clk_m"}

# Monitor operating point during the compared bits: the code at which the
# monitor moves a data slicer's threshold most. In the kickback bench's sweep
# (signoff run of the schematic, every corner) the worst shift on de came at
# roam 0 and threshold code +31 at tt, ss and ff; the monitor then fires on
# the same clock edge as de with its threshold pair fully unbalanced. At tt
# the edge slicer eo was moved slightly more, at roam -16, but eo serves
# only the CDR. Benches share no results, so the code is written here.
ROAM = 0
THRESHOLD_CODE = 31
ROAM_LOW, ROAM_HIGH = -16, 16

# transmitters: (pattern order, seed)
VICTIM = (7, 0x5A)
AGGRESSORS = ((9, 0x0A7), (11, 0x3C5))

# The board's coupling capacitors hold the step from here to the
# termination's 1.1 V, which costs no Newton iterations.
TX_COMMON = 0.9
TX_SWING = 0.8
TX_EDGE = 40e-12
TX_START = 1e-9

# The first word compared must hold only bits that left the transmitter:
# data reaches the CTLE output about 4 ns after TX_START and a decision
# takes up to 5.5 ns to reach a loaded word.
RUN_BITS = 306
RUN_END = TX_START + RUN_BITS * UI
SETTLE = 17e-9
FRONT_BITS = 110
FRONT_SETTLE = 10e-9

# roam walk after the compared bits, one code a clk_d period
WALK_STEP = 1e-9
WALK_EDGE = 50e-12
WORD_TAIL = 8e-9

CAL_SETTLE = 1.5e-9
CAL_READ = 0.8e-9
PHASE_SETTLE = 3.5e-9
CAL_STOP = 4.6e-9
MAX_STEP = 10e-12
CTLE_P, CTLE_N = "xlane.ctlep", "xlane.ctlen"

# The horizontal budget adds CDR dither of one code, interpolator error with the monitor's
# pull on clk_d, duty-cycle error and random jitter to 7 sigma. The eye window is never
# narrower than 55 ps.
RJ_SIGMAS = 7
WINDOW_FLOOR = 55e-12

# rx_lane's supply ammeters, one a block group
SUPPLY = "i(vdd_slice)"
BLOCK_SUPPLIES = {"front": "i(v.xlane.vfront)", "slicers": "i(v.xlane.vslicers)",
                  "clock": "i(v.xlane.vclock)", "deser": "i(v.xlane.vdeser)"}
BLOCK_SUM_TOLERANCE = 0.005

# At ff, dynamic gmin stepping can overflow the squared body term of
# rx_bias's xhigh-poly resistor. ngspice prints this message, drops that
# method and goes on to the next, so the message alone voids nothing. An
# operating point that no method finds still fails the run.
TOLERATE = ("out of range for ^",)

# KLU factors the lane three times faster than the default solver, and a
# 20 ns run at tt gave the same decisions and clock edges with both. KLU has
# no absolute pivot tolerance, so with its default relative one the lane's
# operating point failed at ff and its first step at ss once the supply
# ammeters were in; a relative tolerance of 1e-2 solves both.
OPTIONS = ".options klu pivrel=1e-2"

# Deserialiser word layout. Columns are numbered from the word's top bit
# (d[7] is column 0). d[0] holds the oldest bit and even and odd alternate,
# so arrival order runs from d[0] to d[7] with the even bits in d[0], d[2],
# d[4] and d[6]. m[0] is the oldest monitor bit, and each monitor bit lags
# its own even bit by one clk_d cycle, so it pairs with the even bit one
# place earlier in the even stream.
DATA_ORDER = (7, 6, 5, 4, 3, 2, 1, 0)
EVEN = (7, 5, 3, 1)
MONITOR_ORDER = (3, 2, 1, 0)
MONITOR_LAG = 1


class SimulationError(RuntimeError):
    pass


def log(message):
    print(message, file=LOG, flush=True)


# ---------------------------------------------------------------- deck parts

def library():
    """Include lines: models, leaf cells, the levels above them and the board."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    paths = [Path(header), Path(netlist)] + [ROOT / level for level in LEVELS]
    for path in paths:
        if not path.exists():
            raise SimulationError(f"missing {path}")
    return [f".include {path}" for path in paths]


def bus(name, width):
    return " ".join(f"{name}{j}" for j in reversed(range(width)))


def threshold_word(code):
    """Two's complement threshold bits, b[5] first."""
    if not -32 <= code <= 31:
        raise ValueError(f"threshold {code} out of range")
    return [((code & 0x3F) >> j) & 1 for j in reversed(range(6))]


def monitor_nets():
    return bus("wm", UNITS).split() + ["sim", "sqm"]


def code_levels(codes):
    """Level of every control net of the lane for a set of codes."""
    levels = {"long": codes["long"], "cal": codes["cal"]}
    for name in SLICERS:
        levels.update(zip(bus(TRIM_BUS[name], 6).split(), code_bits(codes["trim"][name])))
    levels.update(zip(bus("h", 6).split(), threshold_word(codes["threshold"])))
    levels.update(zip(bus("wc", UNITS).split() + ["sic", "sqc"], clocks.weight_levels(codes["cdr"])))
    levels.update(zip(monitor_nets(), clocks.weight_levels(codes["monitor"])))
    return levels


def control_nets():
    nets = ["long", "cal"]
    for name in SLICERS:
        nets += bus(TRIM_BUS[name], 6).split()
    nets += bus("h", 6).split() + bus("wc", UNITS).split() + ["sic", "sqc"]
    return nets + monitor_nets()


def control_sources():
    """DC sources for the static codes, PWL for the monitor's so that it can roam."""
    roaming = set(monitor_nets())
    return [f"vc_{net} {net} 0 pwl(0 0 1 0)" if net in roaming else f"vc_{net} {net} 0 0"
            for net in control_nets()]


def lane_instance():
    nets = ["vrxp", "vrxn", "ckip", "ckin", "ckqp", "ckqn", *control_nets(),
            bus("d", 8), bus("m", 4), "clk250", "vdd", "0"]
    return "xlane " + " ".join(nets) + " rx_lane"


def transmitter(path, pattern, plus, minus, name):
    """One transmitter's two lines from 50 ohm, as PWL functions without breakpoints."""
    half = TX_SWING / 2
    with open(path, "w") as out:
        for leg, node, high, low in (("p", plus, TX_COMMON + half, TX_COMMON - half),
                                     ("n", minus, TX_COMMON - half, TX_COMMON + half)):
            times, values = prbs.nrz_pwl(pattern, UI, TX_EDGE, high, low, TX_COMMON, TX_START)
            points = [f"{t:.6e}, {v:.6f}" for t, v in zip(times + [1.0], values + [values[-1]])]
            out.write(f"r{name}{leg} {name}{leg}_src {node} 50\n")
            out.write(f"b{name}{leg} {name}{leg}_src 0 v = pwl(time,\n")
            out.write(",\n".join(f"+ {point}" for point in points) + ")\n")
    return path


def transmitter_phase():
    """Start of the transmitters' first bit after the ckip source's last rising crossing, in ps.

    The model's time origin is that crossing (its interpolator delays are
    measured from it), so the model's transmitters start this much later.
    """
    rises = ckip_rises(TX_START)
    if rises.size == 0:
        raise SimulationError("no ckip crossing before the first bit")
    return 1e12 * (TX_START - rises[-1])


def transmitters(workdir, count):
    """Victim and aggressor sources; returns include lines and the victim's bits."""
    lines = []
    victim = None
    for name, (order, seed), nodes in (("tx", VICTIM, ("vtxp", "vtxn")),
                                       ("ta", AGGRESSORS[0], ("a1txp", "a1txn")),
                                       ("tb", AGGRESSORS[1], ("a2txp", "a2txn"))):
        pattern = prbs.prbs(order, count, seed=seed)
        path = transmitter(workdir / f"{name}.sp", pattern, *nodes, name)
        lines.append(f".include {path}")
        if victim is None:
            victim = pattern
    return lines, victim


def board(channel):
    return [f"xch vtxp vtxn a1txp a1txn a2txp a2txn vrxp vrxn a1rxp a1rxn a2rxp a2rxn channel_{channel}",
            "ra1p a1rxp 0 50", "ra1n a1rxn 0 50", "ra2p a2rxp 0 50", "ra2n a2rxn 0 50"]


# ---------------------------------------------------------------- reading

def column(table, name):
    key = name.lower()
    if key not in table:
        raise SimulationError(f"no column {name} in the simulation output")
    return table[key]


def edges(table, node, vdd, edge="rise"):
    return crossings(column(table, "time"), column(table, f"v({node})"), vdd / 2, edge)


def sample(table, node, times):
    return np.interp(times, column(table, "time"), column(table, f"v({node})"))


def process_usage(pid):
    """CPU seconds and peak resident memory (MB) of a running process."""
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    cpu = (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    peak = None
    with open(f"/proc/{pid}/status") as handle:
        for line in handle:
            if line.startswith("VmHWM:"):
                peak = int(line.split()[1]) / 1024
    if peak is None:
        raise SimulationError(f"no peak memory for process {pid}")
    return cpu, peak


# ---------------------------------------------------------------- front end

def front_end(workdir, header, channel, long_setting, vdd):
    """CTLE output eye on the channel with the slicer clocks held low: time of its centre."""
    tx, victim = transmitters(workdir, FRONT_BITS)
    lines = ["* lane front end: CTLE output eye", *header, *front_end_includes(), *tx,
             *board(channel), "vdd_slice vdd 0 {vdd}", f"vlong long 0 {vdd if long_setting else 0:g}"]
    instance = front_end_instance("xfe", padp="vrxp", padn="vrxn", long="long", cal="0")
    held = [net for net in instance.split()[1:] if net.startswith(("ck_", "t_", "h_"))]
    lines += [f"v{net} {net} 0 0" for net in held]
    stop = TX_START + FRONT_BITS * UI
    probes = ["v(outp)", "v(outn)"]
    lines += [instance, OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=8", "save " + " ".join(probes), f"tran 1p {stop:g} 0 {MAX_STEP:g}",
              "wrdata front.dat " + " ".join(probes), "quit", ".endc", ".end"]
    start = clock.time()
    _, table = run_batch(lines, workdir, "front", output="front.dat", columns=probes, tolerate=TOLERATE)
    log(f"front end: {clock.time() - start:.0f} s")
    time = column(table, "time")
    if time[-1] < stop * 0.999:
        raise SimulationError(f"front end stops at {time[-1]:g} s of {stop:g} s")
    diff = column(table, "v(outp)") - column(table, "v(outn)")
    skip = int(np.ceil((FRONT_SETTLE - TX_START) / UI))
    result = eye.eye(time, diff, victim, UI, TX_START, TX_START + 20e-9, skip=skip)
    centre = result["delay"] + result["centre"]
    log(f"front end: eye {1e3 * result['height']:.1f} mV x {result['width_ui']:.3f} UI, "
        f"centre of bit 0 at {1e12 * centre:.1f} ps")
    return centre


# ---------------------------------------------------------------- lane session

class Lane:
    """The lane deck held open in one ngspice session, codes set between runs."""

    def __init__(self, workdir, lines, vdd):
        self.vdd = vdd
        self.levels = {}
        start = clock.time()
        self.session = Session(lines, workdir, "lane", tolerate=TOLERATE)
        log(f"lane deck loaded in {clock.time() - start:.0f} s")

    def set_codes(self, codes):
        roaming = set(monitor_nets())
        changes = {}
        for net, bit in code_levels(codes).items():
            if self.levels.get(net) == bit:
                continue
            self.levels[net] = bit
            if net in roaming:
                self.session.set_pwl(f"vc_{net}", [(0.0, self.vdd * bit), (1.0, self.vdd * bit)])
            else:
                changes[f"vc_{net}"] = self.vdd * bit
        if changes:
            self.session.set_sources(changes)

    def roam(self, codes, cdr, first):
        """Monitor roam codes, code j from first + j WALK_STEP."""
        monitor = [(cdr + code) % CODES for code in codes]
        schedule = clocks.schedule(monitor, first, WALK_STEP, WALK_EDGE, self.vdd)
        for net, points in zip(monitor_nets(), schedule):
            self.session.set_pwl(f"vc_{net}", points + [(1.0, points[-1][1])])
            self.levels.pop(net, None)

    def run(self, name, stop, probes):
        start = clock.time()
        cpu_before, _ = process_usage(self.session.process.pid)
        try:
            table = self.session.tran(1e-12, stop, MAX_STEP, probes, output=f"{name}.dat")
        except SpiceError as error:
            raise SimulationError(str(error)) from error
        cpu, peak = process_usage(self.session.process.pid)
        self.cpu = cpu - cpu_before
        self.peak = peak
        log(f"{name}: {1e9 * stop:.1f} ns in {clock.time() - start:.0f} s, "
            f"{self.cpu:.0f} CPU s, {table['time'].size} points, peak {peak:.0f} MB")
        return table

    def close(self):
        self.session.close()

    def kill(self):
        self.session.kill()


# ---------------------------------------------------------------- calibration

def cdr_code(phases, centre):
    """Code whose data clock rises nearest the eye centre, modulo a UI.

    The phases measured so far are unwrapped in code order and interpolated
    over all 64 codes.
    """
    known = sorted(phases)
    codes = np.array(known + [known[0] + CODES])
    values = np.array([phases[c] for c in known] + [phases[known[0]] + PERIOD])
    values = np.concatenate([[values[0]], values[0] + np.cumsum(np.diff(values) % PERIOD)])
    every = np.interp(np.arange(CODES), codes, values)
    return int(np.argmin(np.abs(wrap(every - centre, UI))))


class Calibration:
    """Lane runs with the CTLE in cal while the line carries data.

    Each run gives one decision of every slicer at the trims under search,
    and the data clock's phase at one CDR code. The first four runs take the
    quadrant codes, the later ones the code picked from the phases so far,
    corrected by its own measured error.
    """

    def __init__(self, lane, long_setting, centre):
        self.lane = lane
        self.long_setting = long_setting
        self.centre = centre
        self.trims = {name: 0 for name in SLICERS}
        self.phases = {}
        self.runs = 0
        self.cpu = 0.0

    def next_code(self):
        if self.runs < 4:
            return 16 * self.runs
        code = cdr_code(self.phases, self.centre)
        if code in self.phases:
            error = wrap(self.phases[code] - self.centre, UI)
            code = (code - int(round(error / CODE_STEP))) % CODES
        return code

    def decide(self, trims):
        self.trims.update(trims)
        code = self.next_code()
        self.runs += 1
        name = f"cal{self.runs}"
        self.lane.set_codes({"long": self.long_setting, "cal": 1, "trim": self.trims,
                             "threshold": 0, "cdr": code, "monitor": (code + ROAM) % CODES})
        probes = [f"v(xlane.{slicer})" for slicer in SLICERS]
        probes += [f"v(xlane.{net})" for net in sorted(set(SLICER_CLOCK.values()))]
        table = self.lane.run(name, CAL_STOP, probes)
        self.cpu += self.lane.cpu
        vdd = self.lane.vdd

        # the clock input buffer settles slowly, so only the last edges count
        rises = edges(table, "xlane.clk_d", vdd)
        rises = rises[rises > PHASE_SETTLE]
        if rises.size < 1:
            raise SimulationError(f"{name}: clk_d does not run")
        self.phases[code] = phase(rises, PERIOD)

        ones = {}
        for slicer in trims:
            decision = first_after(edges(table, f"xlane.{SLICER_CLOCK[slicer]}", vdd), CAL_SETTLE)
            level = bits.logic(sample(table, f"xlane.{slicer}", [decision + CAL_READ]), vdd)
            ones[slicer] = int(level[0])
        log(f"{name}: code {code}, clk_d at {1e12 * self.phases[code]:.1f} ps, "
            f"trims {trims}, ones {ones}")
        return ones


# ---------------------------------------------------------------- lane run

def walk_codes():
    return clocks.walk(ROAM, ROAM_LOW, ROAM_HIGH)


def walk_end():
    return RUN_END + len(walk_codes()) * WALK_STEP


def run_stop():
    return walk_end() + WORD_TAIL


def walk_bits(delay, shift, count):
    """Received de bits whose whole UI at the CTLE output lies inside the roam walk.

    Received bit i is sent bit i + shift, and even received bits are de's.
    """
    starts = delay + (shift + np.arange(count)) * UI
    return (starts >= RUN_END) & (starts + UI <= walk_end()) & (np.arange(count) % 2 == 0)


def lane_lines(workdir, header, channel):
    count = int(np.ceil((run_stop() - TX_START) / UI))
    tx, victim = transmitters(workdir, count)
    lines = ["* lane: PRBS7 through the channel with both aggressors", *header, *tx,
             *board(channel), *bench_clocks(), "vdd_slice vdd 0 {vdd}", *control_sources(),
             lane_instance(), OPTIONS, ".end"]
    return lines, victim


def run_probes():
    probes = [f"v({CTLE_P})", f"v({CTLE_N})", "v(clk250)", SUPPLY, *BLOCK_SUPPLIES.values()]
    probes += [f"v(xlane.{net})" for net in ("clk_d", "clk_db", "clk_e", "clk_eb")]
    probes += [f"v(d{j})" for j in reversed(range(8))] + [f"v(m{j})" for j in reversed(range(4))]
    return probes


def read_words(table, reads, vdd):
    data = np.stack([bits.logic(sample(table, f"d{j}", reads), vdd) for j in reversed(range(8))], axis=1)
    monitor = np.stack([bits.logic(sample(table, f"m{j}", reads), vdd) for j in reversed(range(4))], axis=1)
    return data, monitor


def energy(table, window, vdd):
    """Energy a bit of the slice supply and of each block group's ammeter over the window.

    The slice source delivers current out of its positive node, so its
    branch current is negative; an ammeter's is positive into its block.
    """
    time = column(table, "time")[window]
    if time.size < 2 or time[-1] <= time[0]:
        raise SimulationError("no time span to take the energy over")
    span = time[-1] - time[0]

    def per_bit(current):
        return 1e12 * vdd * np.trapezoid(current[window], time) / span / RATE

    figures = {"energy_pj_per_bit": per_bit(-column(table, SUPPLY))}
    for name, probe in BLOCK_SUPPLIES.items():
        figures[f"energy_{name}_pj_per_bit"] = per_bit(column(table, probe))
    parts = sum(figures[f"energy_{name}_pj_per_bit"] for name in BLOCK_SUPPLIES)
    total = figures["energy_pj_per_bit"]
    log("energy " + ", ".join(f"{name} {figures[f'energy_{name}_pj_per_bit']:.3f}" for name in BLOCK_SUPPLIES)
        + f", sum {parts:.3f} of {total:.3f} pJ/bit")
    if not total > 0 or abs(parts - total) > BLOCK_SUM_TOLERANCE * total:
        raise SimulationError(f"the blocks' energies sum to {parts:.4g} pJ/bit, not the supply's {total:.4g}")
    return figures


def horizontal_budget(parameters, figures, rj_ps):
    """Terms of the horizontal budget in ps, their sum and the eye window's half width.

    The CDR step and the worst code of each clock pair come from the interpolator
    delays characterised at this corner; the lane's own clocks at its code count too.
    """
    period = 1e12 * PERIOD
    quarter, half = period / 4, period / 2
    rise, fall = parameters["pi_cdr_data_rise_ps"], parameters["pi_cdr_data_fall_ps"]
    step = max(clocks.largest_step(rise, period), clocks.largest_step(fall, period))
    spacing = max(clocks.pair_error(rise, parameters["pi_cdr_edge_rise_ps"], quarter),
                  clocks.pair_error(fall, parameters["pi_cdr_edge_fall_ps"], quarter),
                  abs(figures["edge_spacing_ps"] - quarter))
    pull = figures["roam_clk_d_shift_ps"]
    duty = max(clocks.pair_error(rise, fall, half), abs(figures["duty_spacing_ps"] - half))
    if not rj_ps >= 0 or not pull >= 0:
        raise ValueError(f"random jitter {rj_ps} ps or clk_d pull {pull} ps is not a size")
    terms = {"budget_cdr_step_ps": step, "budget_pi_spacing_ps": spacing, "budget_roam_pull_ps": pull,
             "budget_interpolator_ps": spacing + pull, "budget_duty_ps": duty, "budget_rj_ps": RJ_SIGMAS * rj_ps}
    terms["budget_sum_ps"] = step + spacing + pull + duty + RJ_SIGMAS * rj_ps
    terms["eye_window_ps"] = max(1e12 * WINDOW_FLOOR, terms["budget_sum_ps"])
    return terms


def analyse(table, victim, vdd, decision=None):
    """Figures of one lane run.

    decision holds the comparators' characterised aperture (s), the characterised
    parameters and the random jitter assumed (ps); without it the eye across the
    horizontal budget around the decision instants is left out.
    """
    time = column(table, "time")
    figures = {}

    # words, read just before each clk250 rising edge after settling
    loads = edges(table, "clk250", vdd)
    reads = loads[loads > SETTLE] - 20e-12
    compared_reads = reads[reads <= RUN_END]
    if compared_reads.size < 2:
        raise SimulationError(f"only {compared_reads.size} words after settling")
    data_words, monitor_words = read_words(table, reads, vdd)
    received = bits.unpack(data_words, DATA_ORDER)
    count = 8 * compared_reads.size
    errors, compared, shift = bits.align(received[:count], victim, range(victim.size))
    figures["errors"] = errors
    figures["bits"] = compared
    log(f"data: {errors} errors in {compared} bits, received bit 0 is sent bit {shift}")

    even = data_words[:compared_reads.size, list(EVEN)].reshape(-1)
    monitor = bits.unpack(monitor_words[:compared_reads.size], MONITOR_ORDER)
    figures["mon_disagreements"], figures["mon_bits"] = bits.disagreements(even, monitor, MONITOR_LAG)
    # at threshold +31 the monitor decides one only on a strong one, never beside a zero
    figures["mon_ones"], figures["mon_ones_on_zero"] = bits.monitor_ones(even, monitor, MONITOR_LAG)

    # folded eye at the CTLE output over the compared bits
    diff = column(table, f"v({CTLE_P})") - column(table, f"v({CTLE_N})")
    before = time <= RUN_END
    skip = int(np.ceil((SETTLE - TX_START) / UI))
    result = eye.eye(time[before], diff[before], victim, UI, TX_START, TX_START + 20e-9, skip=skip)
    figures["eye_height_mv"] = 1e3 * result["height"]
    figures["eye_width_ui"] = result["width_ui"]
    figures["eye_height_centre_55ps_mv"] = 1e3 * result["height_margin"]

    # eye at the instants where de (clk_d rising) and do (clk_db rising) sample
    first = result["delay"] + skip * UI
    window = (first + UI, RUN_END - UI)
    instants = {}
    for net in ("clk_d", "clk_db"):
        rises = edges(table, f"xlane.{net}", vdd)
        instants[net] = rises[(rises > window[0]) & (rises < window[1])]
    sampled = eye.both_clocks(time, diff, victim, UI, result["delay"], instants["clk_d"], instants["clk_db"])
    figures["eye_height_55ps_clock_mv"] = 1e3 * sampled["height_margin"]
    figures["eye_height_55ps_clock_even_mv"] = 1e3 * sampled["even"]["height_margin"]
    figures["eye_height_55ps_clock_odd_mv"] = 1e3 * sampled["odd"]["height_margin"]
    figures["eye_inner_top_mv"] = 1e3 * sampled["even"]["top"]
    figures["eye_inner_bottom_mv"] = 1e3 * sampled["even"]["bottom"]
    centre = result["delay"] + result["centre"]
    figures["eye_centre_ps"] = 1e12 * (centre - TX_START)
    for net, name in (("clk_d", "even"), ("clk_db", "odd")):
        offset = wrap(phase(instants[net], UI) - centre, UI)
        figures[f"sample_offset_{name}_ps"] = 1e12 * offset
        log(f"{net} rises {1e12 * offset:.1f} ps from the folded eye's centre; "
            f"{name} eye {1e3 * sampled[name]['height']:.1f} mV at the instant, "
            f"{1e3 * sampled[name]['height_margin']:.1f} mV across +-55 ps, {sampled[name]['bits']} bits")

    # common mode and mean differential over two whole PRBS7 periods
    if first + 254 * UI > RUN_END:
        raise SimulationError("run too short for two PRBS7 periods after settling")
    window = (time >= first) & (time <= first + 254 * UI)
    span = time[window][-1] - time[window][0]
    common = 0.5 * (column(table, f"v({CTLE_P})") + column(table, f"v({CTLE_N})"))
    figures["ctle_vcm_v"] = np.trapezoid(common[window], time[window]) / span
    figures["ctle_vdiff_mean_mv"] = 1e3 * np.trapezoid(diff[window], time[window]) / span

    # supply energy over the words compared, in total and by block
    window = (time >= compared_reads[0] - 4 * PERIOD) & (time <= compared_reads[-1])
    figures.update(energy(table, window, vdd))

    # edge clocks a quarter period after the data clocks, as built
    steady = {}
    for net in ("clk_d", "clk_db", "clk_e", "clk_eb"):
        rises = edges(table, f"xlane.{net}", vdd)
        steady[net] = rises[(rises > first) & (rises < RUN_END)]
    rise = clocks.spacing(steady["clk_d"], steady["clk_e"], PERIOD)
    fall = clocks.spacing(steady["clk_db"], steady["clk_eb"], PERIOD)
    figures["duty_spacing_ps"] = 1e12 * clocks.spacing(steady["clk_d"], steady["clk_db"], PERIOD)[0]
    figures["edge_spacing_rise_ps"] = 1e12 * rise[0]
    figures["edge_spacing_fall_ps"] = 1e12 * fall[0]
    figures["edge_spacing_ps"] = 1e12 * clocks.worst_spacing([rise[0], fall[0]], UI / 2)
    log(f"clk_e after clk_d {1e12 * rise[1]:.1f} to {1e12 * rise[2]:.1f} ps, "
        f"clk_eb after clk_db {1e12 * fall[1]:.1f} to {1e12 * fall[2]:.1f} ps")

    # roam walk: clk_d against its own mean before the walk, and de's errors
    rises = edges(table, "xlane.clk_d", vdd)
    reference = rises[(rises > first) & (rises < RUN_END)]
    walking = rises[(rises > RUN_END) & (rises < walk_end())]
    figures["roam_clk_d_shift_ps"] = 1e12 * clocks.movement(walking, reference, PERIOD)
    figures["clk_d_spread_ps"] = 1e12 * clocks.movement(reference, reference, PERIOD)
    sent = victim[shift:shift + received.size]
    if sent.size < received.size:
        raise SimulationError("received bits run past the bits sent")
    during = walk_bits(result["delay"], shift, received.size)
    if during.sum() < len(walk_codes()) - 2:
        raise SimulationError(f"only {during.sum()} de bits read during the roam walk")
    figures["roam_de_errors"] = int(np.count_nonzero(received[during] != sent[during]))
    figures["roam_de_bits"] = int(during.sum())
    log(f"roam walk {walk_codes()[0]} to {max(walk_codes())} to {walk_codes()[-1]}: clk_d moves "
        f"{figures['roam_clk_d_shift_ps']:.2f} ps (spread without roaming "
        f"{figures['clk_d_spread_ps']:.2f} ps), {figures['roam_de_errors']} de errors "
        f"in {figures['roam_de_bits']} bits")

    # eye across the budget around each decision instant, the clock edge plus the aperture
    if decision is None:
        log("no characterised aperture: the eye around the decision instants is left out")
        return figures
    figures.update(horizontal_budget(decision["parameters"], figures, decision["rj_ps"]))
    aperture = decision["aperture"]
    window = 1e-12 * figures["eye_window_ps"]
    at_decision = eye.both_clocks(time, diff, victim, UI, result["delay"], instants["clk_d"] + aperture,
                                  instants["clk_db"] + aperture, margin=window)
    figures["decision_delay_ps"] = 1e12 * aperture
    figures["eye_height_55ps_mv"] = 1e3 * at_decision["height_margin"]
    figures["eye_height_55ps_even_mv"] = 1e3 * at_decision["even"]["height_margin"]
    figures["eye_height_55ps_odd_mv"] = 1e3 * at_decision["odd"]["height_margin"]
    log("horizontal budget: CDR step {budget_cdr_step_ps:.1f} + interpolator {budget_pi_spacing_ps:.1f} "
        "+ clk_d pull {budget_roam_pull_ps:.1f} + duty cycle {budget_duty_ps:.1f} + random jitter "
        "{budget_rj_ps:.1f} = {budget_sum_ps:.1f} ps; window +-{eye_window_ps:.1f} ps".format(**figures))
    log(f"eye across the window {aperture * 1e12:.1f} ps after each clock edge: even "
        f"{figures['eye_height_55ps_even_mv']:.1f} mV, odd {figures['eye_height_55ps_odd_mv']:.1f} mV "
        f"(+-55 ps around the clock edges {figures['eye_height_55ps_clock_mv']:.1f} mV)")
    return figures


def sampling_against_model(figures, model_eye, model):
    """The lane's sampling instants and eye centre beside the model's.

    The slicers decide an aperture after their clock's mid-rail crossing, so
    the decision offsets are the sample offsets moved that much later. Both
    eye centres count from the start of bit 0's UI at the transmitter.
    """
    ui_ps = 1e12 * UI
    result = {f"model_{name}": value for name, value in model.items()}
    result["model_eye_centre_ps"] = 1e12 * (model_eye["delay"] + model_eye["centre"])
    result["model_eye_centre_error_ps"] = float(wrap(result["model_eye_centre_ps"] - figures["eye_centre_ps"], ui_ps))
    for name in ("even", "odd"):
        result[f"decision_offset_{name}_ps"] = float(wrap(figures[f"sample_offset_{name}_ps"] + model["aperture_ps"],
                                                          ui_ps))
    return result


def agreement(model, transistor):
    """Distance of a model figure from the transistor figure, in percent of the latter."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise ValueError(f"cannot compare model {model} with transistor {transistor}")
    return 100 * abs(model - transistor) / transistor


def model_codes(workdir, channel):
    """Codes the logic found on the model at this corner, and the model's own eye."""
    import model_bench
    import model_params
    import plot_model

    found_in = workdir / "model"
    log(f"model: transmitters start {model_bench.TX_DELAY_PS:.1f} ps after a ckip crossing, as in this bench")
    params, found, figures, extra = model_bench.train(found_in, channel, log=log)
    setting = "long" if found["long"] else "short"
    model_eye = model_bench.model_eye(found_in / f"powerup_{channel}", setting)
    log(f"model: codes {found}, eye {1e3 * model_eye['height']:.1f} mV x {model_eye['width_ui']:.3f} UI, "
        f"{figures.get('prbs_errors', float('nan')):.0f} errors in {figures.get('prbs_bits', float('nan')):.0f} bits")

    # host-paced scan of every roam and threshold code in traffic
    _, out = model_bench.run_model(model_bench.build_runner(), params, found_in, f"scan_{channel}", "scan",
                                   channel=channel, noise_mv=model_bench.characterise.ASSUMED_NOISE_MV,
                                   rj_ps=model_bench.RJ_PS, **model_bench.SCAN_GRID)
    scan = plot_model.scan_eye(plot_model.read_scan(out / "scan.txt"))
    log(f"model scan: {scan['height_mv']:.1f} mV x {scan['width_ui']:.3f} UI")
    if "phase_offset_ui" not in figures:
        raise SimulationError("the model's power-up printed no phase_offset_ui")

    # where the model's own decisions fall on its folded eye, decision instant against centre
    parameters = model_params.read(params)
    samples = plot_model.sampling_phases(parameters, found["cdr"], model_eye, model_bench.TX_DELAY_PS)
    model = {"phase_offset_ui": figures["phase_offset_ui"],
             "sample_offset_even_ps": 1e12 * UI * samples["even"],
             "sample_offset_odd_ps": 1e12 * UI * samples["odd"],
             "aperture_ps": extra["aperture_ps"]["slicer"]}
    log(f"model: even decisions {model['sample_offset_even_ps']:.1f} ps and odd ones "
        f"{model['sample_offset_odd_ps']:.1f} ps from its folded eye's centre")
    return found, model_eye, scan, model, parameters


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", choices=("long", "short"), required=True)
    parser.add_argument("--codes", choices=("bench", "model"), default="bench",
                        help="codes from this bench's own search, or from the logic on the model")
    args = parser.parse_args(argv)

    global LOG
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    LOG = open(workdir / "lane_bench.log", "w")
    started = clock.time()
    lane = None

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = library()

        # With bench codes the CTLE setting follows the channel, the CDR
        # code sits at the eye centre of the CTLE output, and the trims come
        # from a search with the CTLE in cal, all at this corner.
        model_eye = None
        decision = None
        searches = {}
        if args.codes == "model":
            found, model_eye, model_scan, model_sampling, parameters = model_codes(workdir, args.channel)
            import model_bench
            decision = {"aperture": 1e-12 * model_sampling["aperture_ps"], "parameters": parameters,
                        "rj_ps": model_bench.RJ_PS}
            long_setting, trims, cdr = found["long"], found["trim"], found["cdr"]
            lines, victim = lane_lines(workdir, header, args.channel)
            lane = Lane(workdir, lines, vdd)
        else:
            log("codes: found by this bench at its corner, not by the logic on the model")
            long_setting = 1 if args.channel == "long" else 0
            centre = front_end(workdir, header, args.channel, long_setting, vdd)
            lines, victim = lane_lines(workdir, header, args.channel)
            lane = Lane(workdir, lines, vdd)
            calibration = Calibration(lane, long_setting, centre)
            searches = search_many(calibration.decide, SLICERS, 1)
            trims = {name: search.code for name, search in searches.items()}
            cdr = calibration.next_code()
        codes = {"long": long_setting, "cal": 0, "trim": trims, "threshold": THRESHOLD_CODE,
                 "cdr": cdr, "monitor": (cdr + ROAM) % CODES}
        log(f"codes: {codes}")

        lane.set_codes(codes)
        lane.roam(walk_codes(), cdr, RUN_END)
        table = lane.run("prbs", run_stop(), run_probes())
        prbs_cpu = lane.cpu
        lane.close()
        lane = None
        figures = analyse(table, victim, vdd, decision)
        if model_eye is not None:
            figures.update(sampling_against_model(figures, model_eye, model_sampling))
            figures["model_eye_height_mv"] = 1e3 * model_eye["height"]
            figures["model_eye_width_ui"] = model_eye["width_ui"]
            figures["agree_height_pct"] = agreement(1e3 * model_eye["height"], figures["eye_height_mv"])
            figures["agree_width_pct"] = agreement(model_eye["width_ui"], figures["eye_width_ui"])
            figures["model_scan_height_mv"] = model_scan["height_mv"]
            figures["model_scan_width_ui"] = model_scan["width_ui"]
            figures["agree_scan_height_pct"] = agreement(model_scan["height_mv"], figures["eye_height_mv"])
            figures["agree_scan_width_pct"] = agreement(model_scan["width_ui"], figures["eye_width_ui"])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        log(f"failed: {error!r}")
        print(f"lane failed: {error!r}", file=sys.stderr)
        return 1
    finally:
        if lane is not None:
            lane.kill()

    figures["cdr_code"] = cdr
    figures["mon_code"] = codes["monitor"]
    figures["mon_threshold_code"] = THRESHOLD_CODE
    for name in SLICERS:
        figures[f"trim_{name}"] = trims[name]
    if searches:
        figures["trim_failures"] = sum(search.failed for search in searches.values())

    # cost: the PRBS transient per simulated bit, and the whole bench
    simulated = (run_stop() - TX_START) / UI
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    figures["cpu_s_per_bit"] = prbs_cpu / simulated
    figures["cpu_s_total"] = total
    figures["peak_memory_mb"] = children.ru_maxrss / 1024
    log(f"PRBS run {prbs_cpu:.0f} CPU s for {simulated:.0f} bits, "
        f"bench {total:.0f} CPU s, {clock.time() - started:.0f} s wall, "
        f"peak {figures['peak_memory_mb']:.0f} MB")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
