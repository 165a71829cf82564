"""Clock path in one transient: interpolator codes, clock quality, bias ripple and settling."""

import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from crossings import crossings
from pi_code import CODES, UNITS, decode
from steps import steps

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1e-9
STEP = 10e-12
# differential zero crossing of the bench's I clock, rising
BENCH_EDGE = 20e-12
# codes change a little after a bench edge, as a logic clock would change them
CHANGE_PHASE = 0.3e-9
BIT_EDGE = 50e-12

# Schedule, counted in clock periods
# Once the clocks run, the clock path's bias vbnc settles to a new average with a time constant
# of about 13 periods at ss and -40 C, and every sign-bit change kicks it again. Code 0 is held
# long at the start and after the wrap, because the sweep compares the two.
START_PERIODS = 64
CLOSING_HOLD_PERIODS = 24
HOLD_PERIODS = 4
# a sign bit changes at every quadrant's first code, and the clock takes longer to settle there
QUADRANT_HOLD_PERIODS = 6
TIMED_PERIODS = 2
ROAM_JUMP = 32
ROAM_HOLD_PERIODS = 5
DAC_CODES = (31, -32, 0)
DAC_HOLD_PERIODS = 32
CTLE_CHANGES = (("long", 0), ("cal", 1), ("cal", 0), ("long", 1))
CTLE_HOLD_PERIODS = 24
# codes 1 to RIPPLE_CODES step with nothing else moving
RIPPLE_CODES = 32

# settled means within these of the last samples of a hold
PI_TOLERANCE = 1e-12
DAC_TOLERANCE_LSB = 0.1
CTLE_DIFF_TOLERANCE = 1e-3
CTLE_CM_TOLERANCE = 10e-3
# sample DAC and CTLE outputs this long before a clock rises
SAMPLE_LEAD = 25e-12
FINAL_SAMPLES = 4

LINE_VCM = 1.1
# a differential level at the line, so the CTLE's gain changes show at its output
LINE_LEVEL = 0.04
QUADRANT_CODES = (0, 16, 32, 48)
SUMMING = (("xpimon.mix_p", "xpimon.mix_n"), ("xcdr.mixd_p", "xcdr.mixd_n"), ("xcdr.mixe_p", "xcdr.mixe_n"))
SUPPLIES = ("vdd_cdr", "vdd_mon")
SLICER_CLOCKS = ("clk_d", "clk_db", "clk_e", "clk_eb")

# (flip-flop clock pins, wire) on the deserialiser branch
DESER_LOADS = {
    "clk_ds": (20, "15f"),
    "clk_dsb": (5, "6f"),
    "clk_es": (0, "0"),
    "clk_esb": (1, "3f"),
}


class GridError(RuntimeError):
    pass


class Window(NamedTuple):
    kind: str
    start: float
    stop: float
    value: int


class Plan(NamedTuple):
    windows: tuple
    controls: dict
    stop: float


def change_time(period):
    return period * PERIOD + CHANGE_PHASE


def plan():
    """Every change of the transient, and the windows that judge them."""
    state = {"cdr": 0, "mon": 0, "long": 1, "cal": 0}
    events = [(0.0, dict(state))]
    windows = [Window("start", 0.0, change_time(START_PERIODS), 0)]

    def change(period, **values):
        state.update(values)
        events.append((change_time(period), dict(state)))

    # one code a step round the whole circle, monitor at roam 0
    period = START_PERIODS
    for step in range(1, CODES + 1):
        code = step % CODES
        if step == RIPPLE_CODES + 1:
            quiet = period
        if step == CODES:
            hold = CLOSING_HOLD_PERIODS
        elif code % (CODES // 4) == 0:
            hold = QUADRANT_HOLD_PERIODS
        else:
            hold = HOLD_PERIODS
        change(period, cdr=code, mon=code)
        windows.append(Window("code", change_time(period), change_time(period + hold), code))
        period += hold
    windows.append(Window("ripple", change_time(START_PERIODS), change_time(quiet), 0))

    # the monitor alone, one code out and back, then its largest roam step
    for kind, jump in (("roam_step", 1), ("roam_step", -1), ("roam", ROAM_JUMP), ("roam", -ROAM_JUMP)):
        code = (state["mon"] + jump) % CODES
        change(period, mon=code)
        windows.append(Window(kind, change_time(period), change_time(period + ROAM_HOLD_PERIODS), code))
        period += ROAM_HOLD_PERIODS
    stop = change_time(period)

    # threshold and CTLE steps run beside the second half of the code sweep
    threshold = [(0.0, 0)]
    setting = {"long": [(0.0, 1)], "cal": [(0.0, 0)]}
    at = quiet
    for code in DAC_CODES:
        threshold.append((change_time(at), code))
        windows.append(Window("dac", change_time(at), change_time(at + DAC_HOLD_PERIODS), code))
        at += DAC_HOLD_PERIODS
    last = at
    at = quiet
    for name, value in CTLE_CHANGES:
        setting[name].append((change_time(at), value))
        windows.append(Window(f"ctle_{name}", change_time(at), change_time(at + CTLE_HOLD_PERIODS), value))
        at += CTLE_HOLD_PERIODS
    if change_time(max(last, at)) > stop:
        raise GridError("threshold or CTLE steps outrun the transient")

    controls = {name: [(time, settings[name]) for time, settings in events] for name in ("cdr", "mon")}
    controls.update(setting)
    controls["thr"] = threshold
    return Plan(tuple(windows), controls, stop)


def code_levels(code):
    word = decode(code)
    levels = {f"w{j}": (word.wi >> j) & 1 for j in range(UNITS)}
    levels["si"] = word.si
    levels["sq"] = word.sq
    return levels


def threshold_levels(code):
    if not -32 <= code <= 31:
        raise GridError(f"threshold code {code} outside -32..31")
    word = code & 63
    return {f"h{bit}": (word >> bit) & 1 for bit in range(6)}


def pwl(changes):
    """PWL pairs of a 0/1 control that starts at its first level."""
    pairs = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        if level != pairs[-1][1]:
            pairs += [(time, pairs[-1][1]), (time + BIT_EDGE, level)]
    return pairs


def control_sources(schedule):
    """Bit-level PWL for every control net, as (net, pairs)."""
    sources = []
    for prefix, name in (("c", "cdr"), ("m", "mon")):
        bits = [(time, code_levels(code)) for time, code in schedule.controls[name]]
        for bit in bits[0][1]:
            sources.append((f"{prefix}{bit}", pwl([(time, levels[bit]) for time, levels in bits])))
    bits = [(time, threshold_levels(code)) for time, code in schedule.controls["thr"]]
    for bit in bits[0][1]:
        sources.append((bit, pwl([(time, levels[bit]) for time, levels in bits])))
    for name in ("long", "cal"):
        sources.append((name, pwl(schedule.controls[name])))
    return sources


def bench_clock(name, node, start, high_first):
    low, high = (1.4, 1.0) if high_first else (1.0, 1.4)
    return (f"V{name} {node}_src 0 PULSE({low} {high} {start:g} 40p 40p 460p 1n)\n"
            f"R{name} {node}_src {node} 50")


def deck(header, netlist, schedule):
    cdr_word = " ".join(f"c{bit}" for bit in [f"w{j}" for j in reversed(range(UNITS))] + ["si", "sq"])
    mon_word = " ".join(f"m{bit}" for bit in [f"w{j}" for j in reversed(range(UNITS))] + ["si", "sq"])
    threshold = " ".join(f"h{bit}" for bit in range(5, -1, -1))
    lines = [
        "* clock path in one transient",
        f".include {header}",
        ".options klu",
        f".include {netlist}",
        *(f".include {ROOT / 'spice' / name}" for name in ("pi_cdr.spice", "pi_mon.spice")),
        "",
        "* flip-flop clock pin",
        ".subckt flop_pin clk vdd vss",
        "xp ckn clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84",
        "xn ckn clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42",
        ".ends",
        "",
        "* supplies and bias",
        *(f"V{name} {name} 0 {{vdd}}" for name in SUPPLIES),
        "Vdd_load vdd_load 0 {vdd}",
        "Xbias vbn vref 0 vdd_load 0 vbnc rx_bias",
        # starting guesses only: from an all-zero guess the bandgap's operating point at ff
        # passes through a singular gmin step at the xhigh-poly resistor
        ".nodeset v(vbn)=0.9 v(vbnc)=0.9 v(vref)=1.2 v(xbias.nb)=1.2 v(xbias.nb1)=0.9 v(xbias.tail)=1.2",
        ".nodeset v(xbias.pg)={vdd-0.95} v(xbias.pg2)={vdd-1.3} v(xbias.od)=0.62 v(xbias.oa)=0.62",
        "",
        "* line at its common mode, CTLE and the five slicers it drives",
        f"Vline line 0 {LINE_VCM}",
        f"Vlinep linep 0 {LINE_VCM + LINE_LEVEL / 2}",
        f"Vlinen linen 0 {LINE_VCM - LINE_LEVEL / 2}",
        "Rlinep linep inp 50",
        "Rlinen linen inn 50",
        "Xctle inp inn line ctlep ctlen long cal vbn vref vdd_load 0 ctle",
        "Croutep ctlep 0 60f",
        "Crouten ctlen 0 60f",
        # Slicers without their trim DACs, which only cost time here. The trim pairs sit
        # on ctlep, within 20 mV of the DACs' output level, with no differential.
        *(f"X{name} {clock} ctlep ctlen ctlep ctlep {name}_p {name}_n vdd_load 0 strongarm\n"
          f"X{name}_latch {name}_n {name}_p {name} {name}b vdd_load 0 sr_latch"
          for name, clock in zip(("de", "do", "ee", "eo"), SLICER_CLOCKS)),
        "Xmon clk_m ctlep ctlen ctlep ctlep thrp thrn mon_p mon_n vdd_load 0 strongarm_mon",
        "Xmon_latch mon_n mon_p mon monb vdd_load 0 sr_latch",
        f"Xthr {threshold} thrp thrn vbn vref vdd_load 0 thr_dac",
        *(f"C{name} {name} 0 8f" for name in ("de", "do", "ee", "eo", "mon")),
        *(f"C{name}b {name}b 0 3f" for name in ("de", "do", "ee", "eo", "mon")),
        "",
        "* bench clocks, Q a quarter period after I",
        bench_clock("cip", "ckip", 0, False),
        bench_clock("cin", "ckin", 0, True),
        bench_clock("cqp", "ckqp", 250e-12, False),
        bench_clock("cqn", "ckqn", 250e-12, True),
        "",
        "* interpolators, each with its own input buffers",
        f"Xcdr ckip ckin ckqp ckqn {cdr_word} clk_d clk_db clk_e clk_eb clk_ds clk_dsb clk_es clk_esb vbnc vdd_cdr 0 pi_cdr",
        f"Xpimon ckip ckin ckqp ckqn {mon_word} clk_m clk_mb vbnc vdd_mon 0 pi_mon",
        "",
        "* deserialiser clock pins and wire",
    ]
    for clock, (pins, wire) in DESER_LOADS.items():
        lines += [f"Xpin_{clock}_{j} {clock} vdd_load 0 flop_pin" for j in range(pins)]
        if pins:
            lines.append(f"Cw_{clock} {clock} 0 {wire}")

    lines += ["", "* codes, threshold and CTLE setting"]
    for net, pairs in control_sources(schedule):
        values = " ".join(f"{time:.6e} " + ("{vdd}" if level else "0") for time, level in pairs)
        lines.append(f"V{net} {net} 0 PWL({values})")
    return "\n".join(lines) + "\n"


def tail_probes(netlist_text, instance="xctle", net="src2_p"):
    """Current probes of the CTLE's stage-2 tail devices on one side, schematic or extracted."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, probes = False, False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ctle"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and len(words) > 5:
            drain, gate, source, _, model = words[1:6]
            if model.endswith("nfet_01v8") and gate == "bias" and {drain, source} == {net, "vss"}:
                probes.append(f"@m.{instance}.{words[0].lower()}.m{model}[id]")
    if not found:
        raise GridError("no ctle subcircuit in the netlist")
    if not probes:
        raise GridError(f"no tail device on {net} in the ctle subcircuit")
    return probes


def probes():
    names = [f"v({clock})" for clock in SLICER_CLOCKS + ("clk_m",)]
    names += [f"v({node})" for pair in SUMMING for node in pair]
    names += ["v(vbn)", "v(vbnc)", "v(ctlep)", "v(ctlen)", "v(thrp)", "v(thrn)"]
    names += [f"i(v{name})" for name in SUPPLIES]
    return names


def control(workdir, schedule, tail):
    names = probes()
    output = workdir / "pi_run.dat"
    return "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "save " + " ".join(names + tail),
        f"tran {STEP:g} {schedule.stop:.6e} 0 {STEP:g}",
        "let tail = " + " + ".join(tail),
        f"wrdata {output} " + " ".join(names) + " tail",
        "quit", ".endc", ".end", ""])


# Reading

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no simulation output {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise ValueError(f"{path}: no column names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return {name: data[:, j] for j, name in enumerate(names)}


def column(table, name):
    for key in (name, name.lower()):
        if key in table:
            return table[key]
    raise KeyError(f"no column {name} in the simulation output")


# Measures

def rise_time(time, value):
    """10-90% times of the first whole rising and falling edges; the shorter one.

    Each edge is timed from its last exit of the starting level, so ripple
    on a flat top does not stretch it.
    """
    low, high = np.min(value), np.max(value)
    if not high > low:
        raise ValueError("flat waveform")
    swing = high - low
    bottom, top = low + 0.1 * swing, low + 0.9 * swing
    times = []
    for edge, first, second in (("rise", bottom, top), ("fall", top, bottom)):
        starts = crossings(time, value, first, edge)
        for end in crossings(time, value, second, edge):
            earlier = starts[starts < end]
            if earlier.size:
                times.append(end - earlier[-1])
                break
    if len(times) != 2:
        raise ValueError("no complete rising and falling edge")
    return min(times)


def harmonic_db(time, value, start, harmonic=3, points=1024):
    """Level of a harmonic below the fundamental over one period from start."""
    grid = start + np.arange(points) * PERIOD / points
    if grid[-1] > time[-1] or grid[0] < time[0]:
        raise ValueError("period outside the waveform")
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    if spectrum[1] <= 0:
        raise ValueError("no fundamental")
    return 20 * np.log10(spectrum[1] / max(spectrum[harmonic], 1e-30))


def unwrap(delays):
    """Unwrap code delays so that each follows the one before within half a period."""
    result = [delays[0]]
    for delay in delays[1:]:
        while delay - result[-1] > PERIOD / 2:
            delay -= PERIOD
        while delay - result[-1] <= -PERIOD / 2:
            delay += PERIOD
        result.append(delay)
    return result


def phase(times):
    return np.mod(np.asarray(times, dtype=float) - BENCH_EDGE, PERIOD)


def offset(phases, reference):
    """Phase minus reference, folded into half a period either way."""
    return np.mod(np.asarray(phases) - reference + PERIOD / 2, PERIOD) - PERIOD / 2


class Clocks:
    """Rising and falling edges of the clocks, at half the clock swing."""

    def __init__(self, table, names):
        self.time = column(table, "time")
        self.rises = {}
        self.falls = {}
        for name in names:
            value = column(table, f"v({name})")
            level = (np.max(value) + np.min(value)) / 2
            if not np.max(value) - np.min(value) > 0.5:
                raise GridError(f"{name} does not switch")
            self.rises[name] = crossings(self.time, value, level, "rise")
            self.falls[name] = crossings(self.time, value, level, "fall")

    def rising(self, name, start, stop):
        edges = self.rises[name]
        return edges[(edges >= start) & (edges < stop)]

    def settled(self, name, window):
        """Phase of the last edges of a window, and the time from its change
        to the first edge after which every edge stays within PI_TOLERANCE."""
        edges = self.rising(name, window.start, window.stop)
        if edges.size < TIMED_PERIODS:
            raise GridError(f"{name}: {edges.size} edges in the window at {window.start * 1e9:.2f} ns")
        phases = phase(edges)
        final = phases[-TIMED_PERIODS] + np.mean(offset(phases[-TIMED_PERIODS:], phases[-TIMED_PERIODS]))
        final = float(np.mod(final, PERIOD))
        away = np.abs(offset(phases, final)) > PI_TOLERANCE
        if np.any(away[-TIMED_PERIODS:]):
            raise GridError(f"{name} still moves at the end of the window at {window.start * 1e9:.2f} ns")
        late = np.flatnonzero(away)
        first = 0 if late.size == 0 else late[-1] + 1
        return final, float(edges[first] - window.start)

    def disturbance(self, name, window):
        """Largest move of a clock's edges in a window from the last edge before it."""
        edges = self.rises[name]
        before = edges[edges < window.start]
        inside = self.rising(name, window.start, window.stop)
        if before.size == 0 or inside.size == 0:
            raise GridError(f"{name} has no edges around {window.start * 1e9:.2f} ns")
        return float(np.max(np.abs(offset(phase(inside), phase(before[-1:])[0]))))

    def duty_error(self, name, window):
        """Largest high time error against half a period over the last TIMED_PERIODS
        high phases that end inside the window, so no code change falls within one."""
        errors = []
        for rise in self.rising(name, window.start, window.stop):
            falls = self.falls[name][self.falls[name] > rise]
            if falls.size and falls[0] < window.stop:
                errors.append(abs(falls[0] - rise - PERIOD / 2))
        if len(errors) < TIMED_PERIODS:
            raise GridError(f"{name} has too few whole high phases before {window.stop * 1e9:.2f} ns")
        return max(errors[-TIMED_PERIODS:])


def samples(table, node_value, clocks, clock, window):
    """Value before every rising edge of a clock in a window, with the edge times."""
    edges = clocks.rising(clock, window.start, window.stop)
    if edges.size < 3:
        raise GridError(f"too few {clock} edges in the window at {window.start * 1e9:.2f} ns")
    return edges, np.interp(edges - SAMPLE_LEAD, clocks.time, node_value)


def settle_time(edges, values, start, tolerance, what):
    """Time from start to the first sample after which all stay within tolerance of the
    mean of the last FINAL_SAMPLES, which smooths the slicers' kickback."""
    if len(values) < 2 * FINAL_SAMPLES:
        raise GridError(f"too few samples of {what}")
    final = np.mean(values[-FINAL_SAMPLES:])
    away = np.abs(values - final) > tolerance
    if np.any(away[-3:]):
        raise GridError(f"{what} still moves at the end of its window")
    late = np.flatnonzero(away)
    first = 0 if late.size == 0 else late[-1] + 1
    return float(edges[first] - start)


def analyse(table, schedule):
    clocks = Clocks(table, SLICER_CLOCKS + ("clk_m",))
    time = clocks.time
    windows = schedule.windows
    by_kind = {}
    for window in windows:
        by_kind.setdefault(window.kind, []).append(window)
    if len(by_kind.get("code", [])) != CODES:
        raise GridError("the schedule does not walk every code")

    # code 0 is timed at the end of the start-up window and again after the wrap
    start = by_kind["start"][0]
    walk = [start] + by_kind["code"][:-1]
    delays = {"clk_m": [], "clk_d": [], "clk_db": [], "clk_e": []}
    settles = []
    dcd = []
    spacing = []
    half = []
    for index, window in enumerate(walk + [by_kind["code"][-1]]):
        found = {}
        for name in delays:
            found[name], settle = clocks.settled(name, window)
            if window.kind == "code" and name in ("clk_m", "clk_d"):
                settles.append(settle)
        if index < CODES:
            for name in delays:
                delays[name].append(found[name])
            spacing.append(float(np.mod(found["clk_e"] - found["clk_d"], PERIOD)))
            half.append(abs(float(offset(found["clk_db"] - found["clk_d"], PERIOD / 2))))
            dcd.append(clocks.duty_error("clk_d", window))
    closing = by_kind["code"][-1]
    for name in ("clk_m", "clk_d"):
        again, _ = clocks.settled(name, closing)
        drift = float(offset(again, delays[name][0]))
        if abs(drift) > PI_TOLERANCE:
            raise GridError(f"{name} at code 0 moved {drift * 1e12:.2f} ps over the sweep")

    monitor = unwrap(delays["clk_m"])
    data = unwrap(delays["clk_d"])
    monitor_steps = steps(list(enumerate(monitor)), wrap=True, period=PERIOD)
    data_steps = steps(list(enumerate(data)), wrap=True, period=PERIOD)

    # mixer inputs at the quadrant codes
    rise, third = [], []
    for code in QUADRANT_CODES:
        window = walk[code]
        inside = (time >= window.stop - TIMED_PERIODS * PERIOD) & (time < window.stop)
        for plus, minus in SUMMING:
            value = column(table, f"v({plus})") - column(table, f"v({minus})")
            rise.append(rise_time(time[inside], value[inside]))
            third.append(harmonic_db(time, value, window.stop - PERIOD))

    inside = (time >= start.stop - TIMED_PERIODS * PERIOD) & (time < start.stop)
    currents = {name: -np.trapezoid(column(table, f"i(v{name})")[inside], time[inside])
                / (time[inside][-1] - time[inside][0]) for name in SUPPLIES}

    # bias ripple while the codes step and the clocks run
    ripple = by_kind["ripple"][0]
    inside = (time >= ripple.start) & (time < ripple.stop)
    if np.count_nonzero(inside) < 10:
        raise GridError("no samples in the ripple window")
    tail = column(table, "tail")[inside]
    vbn = column(table, "v(vbn)")[inside]
    vbnc = column(table, "v(vbnc)")[inside]

    # the monitor moving alone, and how far it pushes the CDR's clocks
    settles += [clocks.settled("clk_m", window)[1] for window in by_kind["roam_step"]]
    roam = [clocks.settled("clk_m", window)[1] for window in by_kind["roam"]]
    shift = {kind: max(clocks.disturbance(name, window) for window in by_kind[kind]
                       for name in ("clk_d", "clk_e")) for kind in ("roam_step", "roam")}

    # threshold DAC, sampled before the monitor decides
    thr = column(table, "v(thrp)") - column(table, "v(thrn)")
    finals = {}
    dac = []
    for window in by_kind["dac"]:
        edges, values = samples(table, thr, clocks, "clk_m", window)
        finals[window.value] = values[-1]
        dac.append((window, edges, values))
    if not {31, -32} <= set(finals):
        raise GridError("threshold steps do not reach both ends")
    lsb = (finals[31] - finals[-32]) / 63
    if not lsb > 0:
        raise GridError(f"threshold DAC output step {lsb * 1e3:.3f} mV is not positive")
    dac_settle = [settle_time(edges, values, window.start, DAC_TOLERANCE_LSB * lsb,
                              f"threshold code {window.value}") for window, edges, values in dac]

    # CTLE setting changes, sampled before clk_d rises
    plus, minus = column(table, "v(ctlep)"), column(table, "v(ctlen)")
    ctle = []
    for window in windows:
        if not window.kind.startswith("ctle_"):
            continue
        edges, difference = samples(table, plus - minus, clocks, "clk_d", window)
        _, common = samples(table, (plus + minus) / 2, clocks, "clk_d", window)
        ctle.append(max(settle_time(edges, difference, window.start, CTLE_DIFF_TOLERANCE, window.kind),
                        settle_time(edges, common, window.start, CTLE_CM_TOLERANCE, window.kind)))

    figures = {
        "pi_step_min_ps": min(monitor_steps) * 1e12,
        "pi_step_max_ps": max(monitor_steps) * 1e12,
        "cdr_step_min_ps": min(data_steps) * 1e12,
        "cdr_step_max_ps": max(data_steps) * 1e12,
        "inbuf_rise_ps": min(rise) * 1e12,
        "inbuf_h3_db": min(third),
        "edge_spacing_min_ps": min(spacing) * 1e12,
        "edge_spacing_max_ps": max(spacing) * 1e12,
        "dcd_ps": max(dcd) * 1e12,
        "half_period_error_ps": max(half) * 1e12,
        "pi_cdr_ma": currents["vdd_cdr"] * 1e3,
        "pi_mon_ma": currents["vdd_mon"] * 1e3,
        "vbn_ripple_uv": (np.max(vbn) - np.min(vbn)) * 1e6,
        "vbnc_ripple_uv": (np.max(vbnc) - np.min(vbnc)) * 1e6,
        "ctle_tail_ripple_pct": (np.max(tail) - np.min(tail)) / np.mean(tail) * 100,
        "pi_settle_ns": max(settles) * 1e9,
        "pi_roam_settle_ns": max(roam) * 1e9,
        "roam_step_cdr_shift_ps": shift["roam_step"] * 1e12,
        "roam_jump_cdr_shift_ps": shift["roam"] * 1e12,
        "thr_settle_ns": max(dac_settle) * 1e9,
        "ctle_settle_ns": max(ctle) * 1e9,
    }
    delays = {"monitor_ps": [value * 1e12 for value in monitor], "data_ps": [value * 1e12 for value in data]}
    return figures, delays


def failure(text):
    """First line of ngspice output that voids the run, or None.

    A singular matrix met while gmin or source stepping looks for the operating point
    is passed over once that stepping has completed, because the point it ends on is
    the solution (at ff the bandgap's resistor body is singular at low supply).
    """
    lines = text.splitlines()
    done = max((k for k, line in enumerate(lines) if "stepping completed" in line.lower()), default=-1)
    for k, line in enumerate(lines):
        if k < done and line.strip().lower().startswith("warning: singular matrix"):
            continue
        for marker in ("Error", "error:", "doAnalyses", "singular", "Timestep too small"):
            if marker in line:
                return line.strip()
    return None


def measure(header, netlist, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    output = workdir / "pi_run.dat"
    output.unlink(missing_ok=True)
    schedule = plan()
    path = workdir / "pi_run.sp"
    tail = tail_probes(Path(netlist).read_text())
    path.write_text(deck(header, netlist, schedule) + control(workdir, schedule, tail))

    log = workdir / "pi_run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise GridError(f"ngspice failed with code {result.returncode}, see {log}")
    problem = failure(log.read_text())
    if problem:
        raise GridError(f"ngspice reported '{problem}', see {log}")

    table = read_table(output)
    if column(table, "time")[-1] < schedule.stop * 0.999:
        raise GridError("the transient stopped early")
    figures, delays = analyse(table, schedule)
    with open(workdir / "pi_delays.csv", "w") as handle:
        handle.write("code,monitor_ps,data_ps\n")
        for code in range(CODES):
            handle.write(f"{code},{delays['monitor_ps'][code]:.3f},{delays['data_ps'][code]:.3f}\n")
    return figures


if __name__ == "__main__":
    header, netlist, workdir = sys.argv[1:4]
    for name, value in measure(header, netlist, workdir).items():
        print(f"{name} = {value:.4g}")
