"""Block characterisation at one corner for the model's parameter file."""

import fcntl
import hashlib
import json
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_measure
import model_params
import prbs
from clocks import bench_clocks, ckip_rises, phase
from crossings import crossings
from pi_code import CODES, UNITS, decode
from spice_session import RECOVERED, RETRIED

ROOT = Path(__file__).resolve().parents[1]

UI = 500e-12
PERIOD = 1e-9
TX_COMMON = 1.1
TX_LEVEL = 0.4

# pulse responses
PULSE_START = 0.2e-9
PULSE_STEP = 5e-12
PULSE_LENGTH = {"long": 10e-9, "short": 6e-9}
PULSE_MAX_STEP = 10e-12

# CTLE fit: two source-degenerated stages give two zeros and four poles, and the drawn
# block's wiring adds a fifth pole near 20 GHz that four poles can't follow
CTLE_ZEROS = 2
CTLE_POLES = 5
CTLE_SWEEP = "dec 20 1e6 2e10"
CTLE_DC_SPAN = 0.6
CTLE_FIT_LIMIT_DB = 0.2

SLICERS = model_params.SLICERS


class CharacterisationError(RuntimeError):
    pass


# ---------------------------------------------------------------- running

def library():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CharacterisationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    paths = [Path(header), Path(netlist)]
    for path in paths:
        if not path.exists():
            raise CharacterisationError(f"missing {path}")
    return [f".include {path}" for path in paths]


def note(message):
    print(message, file=sys.stderr, flush=True)


def levels(*names):
    """Include lines for levels above the cells."""
    paths = [ROOT / "spice" / f"{name}.spice" for name in names]
    for path in paths:
        if not path.exists():
            raise CharacterisationError(f"missing {path}")
    return [f".include {path}" for path in paths]


# ngspice runs at once, over every part
WORKERS = 4
SLOTS = threading.Semaphore(WORKERS)
CPU_BY_DECK = {}


def start_deck(workdir, name, lines, blocking=True):
    """Start one run once a slot is free; without blocking, None when none is."""
    if not SLOTS.acquire(blocking=blocking):
        return None
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    handle = open(workdir / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=workdir, stdout=handle,
                               stderr=subprocess.STDOUT)
    return name, process, handle


def finish_deck(workdir, name, process, handle):
    """Wait for one run and book its own CPU time."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        SLOTS.release()
        handle.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_BY_DECK[name] = usage.ru_utime + usage.ru_stime
    return check_log(workdir, name, process.returncode)


def run_deck(workdir, name, lines):
    """One batch ngspice run; any error message voids it."""
    return finish_deck(workdir, *start_deck(workdir, name, lines))


def run_decks(workdir, decks):
    """Several small decks side by side; any failure voids them all."""
    waiting = list(decks)
    running = []
    failures = []
    while waiting or running:
        # another part may hold a slot: then finish our oldest run before starting one
        if waiting and len(running) < WORKERS:
            started = start_deck(workdir, *waiting[0], blocking=not running)
            if started is not None:
                running.append(started)
                waiting.pop(0)
                continue
        try:
            finish_deck(workdir, *running.pop(0))
        except CharacterisationError as error:
            failures.append(str(error))
    if failures:
        raise CharacterisationError("; ".join(failures))


def check_log(workdir, name, returncode):
    log = workdir / f"{name}.log"
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise CharacterisationError(f"{name}: ngspice exit {returncode}, see {log}")
    # A Newton step can overflow a poly resistor's body expression, after which ngspice
    # falls back to another stepping; the point counts once that stepping completes.
    recovered = max(text.lower().rfind(mark) for mark in RECOVERED)
    position = 0
    for line in text.splitlines(keepends=True):
        start, position = position, position + len(line)
        lower = line.strip().lower()
        if RETRIED in lower and start < recovered:
            continue
        # gmin stepping warns of a singular matrix on its way to a good point
        if lower.startswith("warning"):
            continue
        if lower.startswith("error") or "aborted" in lower or "timestep too small" in lower \
                or "singular matrix" in lower:
            raise CharacterisationError(f"{name}: {line.strip()} (see {log})")
    return text


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"no simulation output {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise CharacterisationError(f"{path}: {data.shape} values under {len(names)} names")
    if not np.isfinite(data).all():
        raise CharacterisationError(f"{path}: a value is not finite")
    return {name.lower(): data[:, j] for j, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise CharacterisationError(f"no column {name} in the simulation output")
    return table[key]


def control(probes, output, analysis):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=9", "save " + " ".join(probes), analysis,
            f"wrdata {output} " + " ".join(probes), "quit", ".endc", ".end"]


# ---------------------------------------------------------------- channel

def transmitter(name, plus, minus, pulse):
    """A bench transmitter from 50 ohm with 40 ps edges, idle or sending one UI of '1'."""
    lines = []
    for leg, node, sign in (("p", plus, 1), ("n", minus, -1)):
        if pulse:
            times, values = prbs.nrz_pwl([1, 0], UI, 40e-12, TX_COMMON + sign * TX_LEVEL,
                                         TX_COMMON, TX_COMMON, PULSE_START)
            points = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, values))
            lines.append(f"v{name}{leg} {name}{leg}_src 0 pwl({points})")
        else:
            lines.append(f"v{name}{leg} {name}{leg}_src 0 {TX_COMMON}")
        lines.append(f"r{name}{leg} {name}{leg}_src {node} 50")
    return lines


def channel_rig(channel, path):
    """One channel with a single transmitter pulsing, received by pads, termination and CTLE."""
    tag = f"{channel[0]}{path[0]}{path[-1]}"
    lines = [f"* {channel} channel, {path}"]
    for name, driven in (("v", path == "through"), ("a", path == "fext1"), ("b", path == "fext2")):
        lines += transmitter(f"t{tag}{name}", f"{tag}{name}tp", f"{tag}{name}tn", driven)
    lines.append(f"x{tag} {tag}vtp {tag}vtn {tag}atp {tag}atn {tag}btp {tag}btn "
                 f"{tag}rp {tag}rn {tag}arp {tag}arn {tag}brp {tag}brn channel_{channel}")
    lines += [f"r{tag}{node} {tag}{node} 0 50" for node in ("arp", "arn", "brp", "brn")]
    lines += [f"x{tag}padp {tag}rp {tag}inp vdd 0 rx_pad", f"x{tag}padn {tag}rn {tag}inn vdd 0 rx_pad",
              f"x{tag}term {tag}inp {tag}inn {tag}vcm vdd 0 rx_term",
              f"x{tag}ctle {tag}inp {tag}inn {tag}vcm {tag}op {tag}on {'vdd' if channel == 'long' else '0'} 0 "
              f"vbn vref vdd 0 ctle"]
    return tag, lines


def characterise_channel(workdir, header):
    """Pulse responses of both traces, through and both FEXT paths, at the CTLE input."""
    lines = ["* channel pulse responses at the CTLE input", *header,
             f".include {ROOT / 'board' / 'channel.spice'}", "vdd vdd 0 {vdd}",
             "xbias vbn vref 0 vdd 0 vbnc rx_bias"]
    probes = []
    tags = {}
    for channel in model_params.CHANNELS:
        for path in model_params.PATHS:
            tag, rig = channel_rig(channel, path)
            tags[channel, path] = tag
            lines += rig
            probes += [f"v({tag}inp)", f"v({tag}inn)"]
    stop = PULSE_START + max(PULSE_LENGTH.values()) + PULSE_STEP
    output = workdir / "channel.dat"
    lines += control(probes, output, f"tran 1p {stop:g} 0 {PULSE_MAX_STEP:g}")
    run_deck(workdir, "channel", lines)
    table = read_table(output)
    time = column(table, "time")

    parameters = {"pulse_dt_ps": PULSE_STEP * 1e12}
    for (channel, path), tag in tags.items():
        value = column(table, f"v({tag}inp)") - column(table, f"v({tag}inn)")
        count = int(round(PULSE_LENGTH[channel] / PULSE_STEP))
        pulse = model_measure.pulse_response(time, value, PULSE_START, PULSE_STEP, count)
        parameters[f"pulse_{channel}_{path}"] = list(pulse)
        peak, at = model_measure.pulse_peak(pulse, PULSE_STEP)
        note(f"pulse {channel} {path}: peak {1e3 * peak:.2f} mV at {1e9 * at:.3f} ns")
    return parameters


# ---------------------------------------------------------------- CTLE

def characterise_ctle(workdir, header):
    """AC response of both settings loaded by five slicers, its compression and its cal offset."""
    slicer_load = []
    for name in SLICERS[:4]:
        slicer_load.append(f"x{name} 0 outp outn aux aux {name}p {name}n vdd 0 strongarm")
    slicer_load.append("xmon 0 outp outn aux aux aux aux monp monn vdd 0 strongarm_mon")
    lines = ["* CTLE response, both settings, loaded by five slicers", *header,
             ".csparam supply={vdd}", "vdd vdd 0 {vdd}", "xbias vbn vref 0 vdd 0 vbnc rx_bias",
             "vaux aux_src 0 1.3", "raux aux_src aux 1k",
             "vsrcp srcp 0 dc 0 ac 0.5", "vsrcn srcn 0 dc 0 ac 0.5 180",
             "rsrcp srcp linep 50", "rsrcn srcn linen 50",
             "ccoup linep padp 100n", "ccoun linen padn 100n",
             "xpadp padp inp vdd 0 rx_pad", "xpadn padn inn vdd 0 rx_pad",
             "xterm inp inn vcm vdd 0 rx_term",
             "vlong long 0 {vdd}", "vcal cal 0 0",
             "xctle inp inn vcm outp outn long cal vbn vref vdd 0 ctle", *slicer_load,
             "croutep outp 0 60f", "crouten outn 0 60f",
             "* DC transfer: a second CTLE driven through a divider around the line's common mode",
             "vdiff dp dn dc 0", "rdp dp dmid 10k", "rdn dn dmid 10k", "vmid dmid 0 1.1",
             "xctle_dc dp dn vcm dcp dcn long 0 vbn vref vdd 0 ctle",
             "cdcp dcp 0 100f", "cdcn dcn 0 100f"]
    ac_long, ac_short, dc_out = (workdir / name for name in ("ctle_long.dat", "ctle_short.dat", "ctle_dc.dat"))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "alter vcal dc = $&supply", "op", "let cal_offset = v(outp) - v(outn)",
              "echo \"cal_offset_v = $&cal_offset\"", "alter vcal dc = 0",
              f"ac {CTLE_SWEEP}", f"wrdata {ac_long} v(outp,outn)/v(inp,inn)",
              "alter vlong dc = 0",
              f"ac {CTLE_SWEEP}", f"wrdata {ac_short} v(outp,outn)/v(inp,inn)",
              f"dc vdiff {-CTLE_DC_SPAN} {CTLE_DC_SPAN} 0.01", f"wrdata {dc_out} v(dcp,dcn)",
              "quit", ".endc", ".end"]
    text = run_deck(workdir, "ctle", lines)

    parameters = {}
    fits = {}
    for setting, path in (("long", ac_long), ("short", ac_short)):
        frequency, response = read_complex(path)
        fit = model_measure.fit_pole_zero(frequency, response, CTLE_ZEROS, CTLE_POLES,
                                          delay_band=(frequency[0], 2e9))
        if fit["rms_db"] > CTLE_FIT_LIMIT_DB:
            raise CharacterisationError(f"the {setting} setting's fit misses the response by "
                                        f"{fit['rms_db']:.2f} dB rms")
        fits[setting] = fit
        parameters[f"ctle_{setting}_dc_gain"] = fit["dc_gain"]
        parameters[f"ctle_{setting}_zeros_hz"] = fit["zeros_hz"]
        parameters[f"ctle_{setting}_poles_hz"] = fit["poles_hz"]
        parameters[f"ctle_{setting}_delay_ps"] = fit["delay_s"] * 1e12
        note(f"ctle {setting}: gain {fit['dc_gain']:.3f}, zeros "
              + " ".join(f"{z / 1e9:.3f}" for z in fit["zeros_hz"]) + " GHz, poles "
              + " ".join(f"{p / 1e9:.3f}" for p in fit["poles_hz"])
              + f" GHz, delay {fit['delay_s'] * 1e12:.1f} ps, fit error {fit['rms_db']:.3f} dB rms")

    table = read_table(dc_out)
    sweep = column(table, list(table)[0])
    vsat = model_measure.compression(sweep, column(table, list(table)[1]), fits["short"]["dc_gain"])
    parameters["ctle_vsat_mv"] = vsat * 1e3
    parameters["ctle_cal_offset_mv"] = 1e3 * echoed(text, "cal_offset_v")
    note(f"ctle: vsat {vsat * 1e3:.1f} mV, cal offset {parameters['ctle_cal_offset_mv']:.3f} mV")
    return parameters


def echoed(text, name):
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise CharacterisationError(f"no value of {name} in the simulation log")


def read_complex(path):
    path = Path(path)
    if not path.exists():
        raise CharacterisationError(f"no simulation output {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 10 or not np.isfinite(data).all():
        raise CharacterisationError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ---------------------------------------------------------------- slicers

TRIM_CODES = range(-31, 32)
THRESHOLD_CODES = range(-32, 32)
DAC_DWELL = 20e-9
DAC_START = 2e-9
INPUT_COMMON = 1.3
INPUT_OHMS = 400

# comparator copies: (name, kind, trim, threshold code)
TRIM_POINTS = (-31, 0, 31)
THRESHOLD_POINTS = (-32, 31)
RAMP_START = 3e-9
RAMP_CYCLES = 20
TRIM_WINDOW = 20e-3
THRESHOLD_WINDOW = 30e-3
CLOCK_DELAY = 0.2e-9
READ_AFTER = 0.9e-9
DECISION_DELAY = 50e-12
RAMP_MAX_STEP = 10e-12

# Each ramp is centred where the DAC output predicts the threshold: the trim
# pair is taken as a quarter of the input pair, and the threshold pair as
# 1.2 times it (1.21 at tt). The ramps then measure both.
TRIM_WEIGHT_GUESS = 0.25
THRESHOLD_WEIGHT_GUESS = 1.2

# aperture: input edges walk past the clock edge by APERTURE_STEP a cycle
APERTURE_FIRST = -80e-12
APERTURE_STEP = 5e-12
APERTURE_CYCLES = 20
APERTURE_SWING = 0.2


def trim_bits(code):
    """Sign-magnitude trim bits, b5 (sign) first."""
    magnitude = abs(code)
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def threshold_bits(code):
    """Two's complement threshold bits, b5 first."""
    return [((code & 0x3F) >> bit) & 1 for bit in range(5, -1, -1)]


def bit_sources(prefix, words, vdd, start, dwell, edge=100e-12):
    """PWL sources for a bus that takes one word a dwell, from start."""
    lines = []
    for bit in range(6):
        levels = [word[bit] * vdd for word in words]
        points = [(0.0, levels[0])]
        for k in range(1, len(words)):
            if levels[k] != levels[k - 1]:
                at = start + k * dwell
                points += [(at, levels[k - 1]), (at + edge, levels[k])]
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        lines.append(f"v{prefix}{5 - bit} {prefix}{5 - bit} 0 pwl({text})")
    return lines


def static_bits(prefix, word, vdd):
    return [f"v{prefix}{5 - bit} {prefix}{5 - bit} 0 {word[bit] * vdd:g}" for bit in range(6)]


def bus(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(5, -1, -1))


def dac_deck(workdir, header, vdd):
    """Differential output of the trim DACs of a slicer and the monitor and of the threshold DAC, every code.

    The comparators sit with their clocks low, so the DACs see their real gate
    loads; each code is held long enough for the threshold DAC to settle.
    """
    trims = [trim_bits(code) for code in TRIM_CODES] + [trim_bits(0)]
    thresholds = [threshold_bits(code) for code in THRESHOLD_CODES]
    lines = ["* slicer DACs, every code", *header, *levels("slicer", "monitor"), "vdd vdd 0 {vdd}",
             "xbias vbn vref 0 vdd 0 vbnc rx_bias", f"vin in 0 {INPUT_COMMON}",
             *bit_sources("t", trims, vdd, DAC_START, DAC_DWELL),
             *bit_sources("h", thresholds, vdd, DAC_START, DAC_DWELL),
             f"xslicer in in 0 {bus('t')} sq sqb vbn vref vdd 0 slicer",
             f"xmon in in 0 {bus('t')} {bus('h')} mq mqb vbn vref vdd 0 monitor"]
    stop = DAC_START + len(thresholds) * DAC_DWELL
    return lines + control(DAC_PROBES, workdir / "dacs.dat", f"tran 10p {stop:g} 0 0.5n")


DAC_PROBES = ["v(xslicer.auxp)", "v(xslicer.auxn)", "v(xmon.auxp)", "v(xmon.auxn)",
              "v(xmon.thrp)", "v(xmon.thrn)"]


def dac_outputs(workdir):
    table = read_table(workdir / "dacs.dat")
    time = column(table, "time")

    def settled(plus, minus, count):
        value = column(table, f"v({plus})") - column(table, f"v({minus})")
        ends = DAC_START + (np.arange(count) + 1) * DAC_DWELL - 0.5e-9
        return np.interp(ends, time, value)

    return {"slicer": settled("xslicer.auxp", "xslicer.auxn", len(TRIM_CODES)),
            "mon": settled("xmon.auxp", "xmon.auxn", len(TRIM_CODES)),
            "threshold": settled("xmon.thrp", "xmon.thrn", len(THRESHOLD_CODES))}


def ramp_source(name, plus, minus, centre, window, start):
    """Differential ramp over centre +- window, RAMP_CYCLES decisions long."""
    low, high = centre - window, centre + window
    stop = start + RAMP_CYCLES * PERIOD
    lines = []
    for leg, node, sign in (("p", plus, 1), ("n", minus, -1)):
        points = [(0.0, INPUT_COMMON + sign * low / 2), (start, INPUT_COMMON + sign * low / 2),
                  (stop, INPUT_COMMON + sign * high / 2)]
        text = " ".join(f"{t:.6e} {v:.7f}" for t, v in points)
        lines.append(f"v{name}{leg} {name}{leg}_src 0 pwl({text})")
        lines.append(f"r{name}{leg} {name}{leg}_src {node} {INPUT_OHMS}")
    return lines


def ramp_level(centre, window, time):
    return centre - window + 2 * window * (time - RAMP_START) / (RAMP_CYCLES * PERIOD)


def best_split(levels, decisions):
    """Level between the decisions that a single threshold explains best.

    Decisions are taken on a rising ramp, so the threshold lies between the
    last 0 and the first 1 of the split with the fewest disagreements.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size < 4 or levels.shape != decisions.shape or np.any(np.diff(levels) <= 0):
        raise model_measure.MeasureError("a split needs at least four decisions on a rising ramp")
    if decisions.min() == decisions.max():
        raise model_measure.MeasureError("the ramp did not cross the threshold")
    costs = [int(np.sum(decisions[:k] == 1) + np.sum(decisions[k:] == 0)) for k in range(1, levels.size)]
    k = 1 + int(np.argmin(costs))
    if costs[k - 1] > levels.size // 4:
        raise model_measure.MeasureError(f"{costs[k - 1]} of {levels.size} decisions disagree with any threshold")
    return 0.5 * (levels[k - 1] + levels[k])


def aperture_sources(name, plus, minus):
    """Input edges that walk earlier past the clock edge by APERTURE_STEP each cycle."""
    start = CLOCK_DELAY + 20e-12 - APERTURE_FIRST
    lines = []
    for leg, node, sign in (("p", plus, 1), ("n", minus, -1)):
        points = [(0.0, INPUT_COMMON - sign * APERTURE_SWING / 4)]
        level = -1
        for k in range(APERTURE_CYCLES + 4):
            at = start + k * (PERIOD - APERTURE_STEP)
            points += [(at - 10e-12, INPUT_COMMON + sign * level * APERTURE_SWING / 4),
                       (at + 10e-12, INPUT_COMMON - sign * level * APERTURE_SWING / 4)]
            level = -level
        text = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
        lines.append(f"v{name}{leg} {name}{leg}_src 0 pwl({text})")
        lines.append(f"r{name}{leg} {name}{leg}_src {node} {INPUT_OHMS}")
    return lines, start


def aperture(decisions, clock_edges, first_input_edge):
    """Decision instant after the clock pin's edge, from the first cycle whose decision follows its input edge.

    Input edge k (alternating, the first one rising) sits APERTURE_STEP earlier
    each cycle relative to clock edge k. While it comes after the sampling
    instant, decision k still shows the level before the edge.
    """
    decisions = np.asarray(decisions, dtype=int)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if decisions.size != clock_edges.size or decisions.size < 4:
        raise model_measure.MeasureError("one clock edge is needed for every decision")
    offsets = first_input_edge + np.arange(decisions.size) * (PERIOD - APERTURE_STEP) - clock_edges
    following = decisions == (np.arange(decisions.size) % 2 == 0)
    if following.all() or not following.any():
        raise model_measure.MeasureError("the input edges never cross the sampling instant")
    costs = [int(np.sum(following[:k]) + np.sum(~following[k:])) for k in range(1, decisions.size)]
    k = 1 + int(np.argmin(costs))
    if costs[k - 1] > decisions.size // 4:
        raise model_measure.MeasureError(f"{costs[k - 1]} of {decisions.size} decisions disagree with any sampling instant")
    return 0.5 * (offsets[k - 1] + offsets[k])


def comparator_deck(title, header, vdd, kind, trim, threshold, sources):
    lines = [f"* {title}", *header, *levels("slicer", "monitor"), "vdd vdd 0 {vdd}",
             "xbias vbn vref 0 vdd 0 vbnc rx_bias",
             f"vclk clk_src 0 pulse(0 {vdd:g} {CLOCK_DELAY:g} 40p 40p 460p 1n)", "rclk clk_src c 50",
             *sources, *static_bits("t", trim_bits(trim), vdd)]
    if kind == "slicer":
        lines.append(f"xdut ip in c {bus('t')} q qb vbn vref vdd 0 slicer")
    else:
        lines += static_bits("h", threshold_bits(threshold), vdd)
        lines.append(f"xdut ip in c {bus('t')} {bus('h')} q qb vbn vref vdd 0 monitor")
    return lines


def characterise_slicers(workdir, header, vdd):
    """Offsets, trim and threshold tables, and the sampling aperture of both comparators.

    Every comparator copy is a deck of its own: one large deck of all copies
    cost about twice as much CPU time.
    """
    first_edge = None
    decks = []
    for kind in ("slicer", "mon"):
        sources, first_edge = aperture_sources("a", "ip", "in")
        lines = comparator_deck(f"{kind} sampling aperture", header, vdd, kind, 0, 0, sources)
        stop = first_edge + APERTURE_CYCLES * PERIOD + PERIOD
        lines += control(["v(q)", "v(c)"], workdir / f"aperture_{kind}.dat",
                         f"tran 1p {stop:g} 0 {RAMP_MAX_STEP:g}")
        decks.append((f"aperture_{kind}", lines))
    decks.insert(0, ("dacs", dac_deck(workdir, header, vdd)))
    run_decks(workdir, decks)
    dacs = dac_outputs(workdir)

    copies = []
    for code in TRIM_POINTS:
        for kind in ("slicer", "mon"):
            centre = TRIM_WEIGHT_GUESS * dacs[kind][TRIM_CODES.index(code)]
            copies.append((kind, code, 0, centre, TRIM_WINDOW))
    for code in THRESHOLD_POINTS:
        shift = dacs["threshold"][THRESHOLD_CODES.index(code)] - dacs["threshold"][THRESHOLD_CODES.index(0)]
        copies.append(("mon", 0, code, THRESHOLD_WEIGHT_GUESS * shift, THRESHOLD_WINDOW))

    decks = []
    stop = RAMP_START + RAMP_CYCLES * PERIOD + PERIOD
    for j, (kind, trim, threshold, centre, window) in enumerate(copies):
        sources = ramp_source("r", "ip", "in", centre, window, RAMP_START)
        lines = comparator_deck(f"{kind} threshold at trim {trim}, threshold code {threshold}",
                                header, vdd, kind, trim, threshold, sources)
        lines += control(["v(q)"], workdir / f"ramp{j}.dat", f"tran 1p {stop:g} 0 {RAMP_MAX_STEP:g}")
        decks.append((f"ramp{j}", lines))
    run_decks(workdir, decks)

    # thresholds of every copy
    edges = CLOCK_DELAY + PERIOD * np.arange(int(stop / PERIOD) + 1)
    inside = (edges >= RAMP_START) & (edges + PERIOD <= RAMP_START + RAMP_CYCLES * PERIOD)
    edges = edges[inside]
    measured = []
    for j, (kind, trim, threshold, centre, window) in enumerate(copies):
        table = read_table(workdir / f"ramp{j}.dat")
        decisions = np.interp(edges + READ_AFTER, column(table, "time"), column(table, "v(q)")) > vdd / 2
        try:
            level = best_split(ramp_level(centre, window, edges + DECISION_DELAY), decisions)
        except model_measure.MeasureError as error:
            raise CharacterisationError(f"{kind} at trim {trim}, threshold {threshold}: {error}") from None
        measured.append(level)
        note(f"{kind} trim {trim:+d} threshold {threshold:+d}: {1e3 * level:.2f} mV "
             f"(ramp centred on {1e3 * centre:.1f} mV)")

    parameters = {}
    for kind in ("slicer", "mon"):
        points = {trim: level for (name, trim, threshold, _, _), level in zip(copies, measured)
                  if name == kind and threshold == 0}
        table_mv = trim_table(dacs[kind], points)
        names = SLICERS[:4] if kind == "slicer" else ("mon",)
        for name in names:
            parameters[f"slicer_{name}_offset_mv"] = 1e3 * points[0]
            parameters[f"slicer_{name}_trim_mv"] = list(1e3 * table_mv)
    monitor = {threshold: level for (name, trim, threshold, _, _), level in zip(copies, measured)
               if name == "mon" and trim == 0}
    points = {threshold: level - monitor[0] for threshold, level in monitor.items()}
    parameters["thr_mv"] = list(1e3 * threshold_table(dacs["threshold"], points))

    apertures = {}
    for kind in ("slicer", "mon"):
        table = read_table(workdir / f"aperture_{kind}.dat")
        time = column(table, "time")
        clock = crossings(time, column(table, "v(c)"), vdd / 2, "rise")[:APERTURE_CYCLES]
        decisions = np.interp(clock + READ_AFTER, time, column(table, "v(q)")) > vdd / 2
        apertures[kind] = aperture(decisions, clock, first_edge)
        note(f"{kind} aperture: decides {1e12 * apertures[kind]:.1f} ps after its clock pin crosses half supply")
    return parameters, apertures


def trim_table(outputs, points):
    """Input-referred shift of every trim code from the DAC outputs, scaled between measured codes."""
    codes = sorted(points)
    dac = np.array([outputs[TRIM_CODES.index(code)] for code in codes])
    shift = np.array([points[code] - points[0] for code in codes])
    if np.any(np.diff(dac) <= 0) or np.any(np.diff(shift) <= 0):
        raise CharacterisationError("the trim is not monotonic at the measured codes")
    return np.interp(outputs, dac, shift, left=np.nan, right=np.nan)


def threshold_table(outputs, points):
    """Monitor threshold of every code relative to code 0, scaled between measured codes."""
    codes = sorted(points)
    dac = np.array([outputs[THRESHOLD_CODES.index(code)] for code in codes])
    shift = np.array([points[code] for code in codes])
    if np.any(np.diff(dac) <= 0) or np.any(np.diff(shift) <= 0):
        raise CharacterisationError("the threshold is not monotonic at the measured codes")
    table = np.interp(outputs, dac, shift, left=np.nan, right=np.nan)
    if not np.isfinite(table).all():
        raise CharacterisationError("a threshold code lies outside the measured codes")
    return table


# ---------------------------------------------------------------- interpolators and deserialiser

PI_SETTLE = 6e-9
PI_DWELL = 2e-9
# A sign changes at every quadrant's first code, and the clocks take up to about 3 ns to settle
# there (the grid bench's pi_settle_ns); with 2 ns the edge clock read a 38.6 ps step into
# code 16 and 1.5 ps out of it at tt, so those codes dwell longer.
PI_QUADRANT_DWELL = 4e-9
PI_MAX_STEP = 20e-12
# code 0 of the data clock lies this far behind its ckip edge, as in the grid bench
LATENCY_MIN = 0.5e-9
# (parameter, clock pin, comparator, nominal lag behind clk_d rising)
PI_CLOCKS = (("pi_cdr_data_rise_ps", "clk_d", "slicer", 0.0),
             ("pi_cdr_data_fall_ps", "clk_db", "slicer", 0.5e-9),
             ("pi_cdr_edge_rise_ps", "clk_e", "slicer", 0.25e-9),
             ("pi_cdr_edge_fall_ps", "clk_eb", "slicer", 0.75e-9),
             ("pi_mon_rise_ps", "clk_m", "mon", 0.0))


def code_change(code):
    """Time at which the interpolator code changes to code; code CODES is the end of the run."""
    if not 0 <= code <= CODES:
        raise CharacterisationError(f"code {code} outside 0..{CODES}")
    quadrants = sum(1 for k in range(code) if k % 16 == 0)
    return PI_SETTLE + code * PI_DWELL + quadrants * (PI_QUADRANT_DWELL - PI_DWELL)


def code_sources(vdd):
    """Weights and signs that step through codes 0 to 63, one a dwell after the settling time."""
    words = [decode(code) for code in range(CODES)]
    nets = {f"w{j}": [(word.wi >> j) & 1 for word in words] for j in range(UNITS)}
    nets["si"] = [word.si for word in words]
    nets["sq"] = [word.sq for word in words]
    lines = []
    for net, levels in nets.items():
        points = [(0.0, levels[0] * vdd)]
        for k in range(1, CODES):
            if levels[k] != levels[k - 1]:
                at = code_change(k)
                points += [(at, levels[k - 1] * vdd), (at + 50e-12, levels[k] * vdd)]
        text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        lines.append(f"v{net} {net} 0 pwl({text})")
    return lines


def code_delays(reference, edges):
    """Delay of the last edge before each code's next change from its ckip edge, unwrapped.

    The edge lies in the last period of the code's dwell, so the clock has had the whole dwell
    less one period to settle.
    """
    delays = []
    for code in range(CODES):
        end = code_change(code + 1)
        last = edges[(edges < end) & (edges >= end - 1.1 * PERIOD)]
        if last.size == 0 or last[-1] < code_change(code) + PI_DWELL / 2:
            raise CharacterisationError(f"no clock edge within a period of the window of code {code}")
        earlier = reference[reference <= last[-1]]
        if earlier.size == 0:
            raise CharacterisationError("no ckip edge before a clock edge")
        delays.append(last[-1] - earlier[-1])
    unwrapped = [delays[0]]
    for delay in delays[1:]:
        delay += PERIOD * round((unwrapped[-1] - delay) / PERIOD)
        unwrapped.append(delay)
    return np.array(unwrapped)


def comparator_loads():
    """Each slicer clock loaded by its comparator and latch, deciding on a fixed input."""
    lines = [f"vinp inp_src 0 {INPUT_COMMON + 0.025}", f"vinn inn_src 0 {INPUT_COMMON - 0.025}",
             f"rinp inp_src inp {INPUT_OHMS}", f"rinn inn_src inn {INPUT_OHMS}",
             f"vaux aux_src 0 {INPUT_COMMON}", "raux aux_src aux 1k"]
    for name, clock in (("de", "clk_d"), ("do", "clk_db"), ("ee", "clk_e"), ("eo", "clk_eb")):
        lines += [f"xsa{name} {clock} inp inn aux aux {name}p {name}n vdd 0 strongarm",
                  f"xl{name} {name}n {name}p {name} {name}b vdd 0 sr_latch"]
    lines += ["xsamon clk_m inp inn aux aux aux aux monp monn vdd 0 strongarm_mon",
              "xlmon monn monp mon monb vdd 0 sr_latch"]
    return lines


def characterise_clocks(workdir, header, vdd):
    """Interpolator delay of every code to each slicer's clock pin, ckip source rising to half supply.

    The deserialiser hangs on buffers of its own behind the converters, so it
    is left out here; its clock pins are measured in the divider deck.
    """
    word = " ".join(f"w{j}" for j in reversed(range(UNITS)))
    lines = ["* clock path: every interpolator code, comparators as loads", *header,
             *levels("pi_cdr", "pi_mon"),
             "vdd vdd 0 {vdd}", "xbias vbn vref 0 vdd 0 vbnc rx_bias", *bench_clocks(),
             *code_sources(vdd),
             f"xpicdr ckip ckin ckqp ckqn {word} si sq clk_d clk_db clk_e clk_eb clk_ds clk_dsb clk_es clk_esb vbnc vdd 0 pi_cdr",
             f"xpimon ckip ckin ckqp ckqn {word} si sq clk_m clk_mb vbnc vdd 0 pi_mon",
             *comparator_loads()]
    probes = ["v(ckip)", "v(ckin)"] + [f"v({clock})" for _, clock, _, _ in PI_CLOCKS]
    stop = code_change(CODES) + 0.1e-9
    output = workdir / "clocks.dat"
    lines += control(probes, output, f"tran 1p {stop:g} 0 {PI_MAX_STEP:g}")
    run_deck(workdir, "clocks", lines)
    table = read_table(output)
    time = column(table, "time")

    # Delays run from the ckip source's rising crossing, the lane's time origin for its transmitters
    reference = ckip_rises(stop)
    loaded = crossings(time, column(table, "v(ckip)") - column(table, "v(ckin)"), 0.0, "rise")
    note(f"ckip pins cross {1e12 * (phase(loaded, PERIOD) - reference[0]):.2f} ps after the source")
    parameters = {}
    data = None
    for key, clock, comparator, lag in PI_CLOCKS:
        edges = crossings(time, column(table, f"v({clock})"), vdd / 2, "rise")
        delays = code_delays(reference, edges)
        if data is None:
            delays += PERIOD * np.ceil((LATENCY_MIN - delays[0]) / PERIOD)
            data = delays[0]
        else:
            delays += PERIOD * round((data + lag - delays[0]) / PERIOD)
        parameters[key] = list(delays * 1e12)
        steps = np.diff(delays)
        note(f"{key}: code 0 at {delays[0] * 1e12:.1f} ps, steps {steps.min() * 1e12:.1f} to "
             f"{steps.max() * 1e12:.1f} ps, span {(delays[-1] - delays[0]) * 1e12:.1f} ps")
    return parameters


# clk250 has a period of 4 ns, so one edge always falls after the first 2 ns
DIVIDER_SETTLE = 2e-9
DIVIDER_STOP = 6.5e-9


def characterise_divider(workdir, header, vdd):
    """clk250's delay after clk_d falls, with the deserialiser on its own clock buffers."""
    lines = ["* deserialiser divider delay", *header, *levels("deser"), "vdd vdd 0 {vdd}",
             f"vconv conv_src 0 pulse(0 {vdd:g} 0.2n 40p 40p 460p 1n)",
             f"vconvb convb_src 0 pulse({vdd:g} 0 0.2n 40p 40p 460p 1n)",
             f"vconve conve_src 0 pulse(0 {vdd:g} 0.45n 40p 40p 460p 1n)",
             f"vconveb conveb_src 0 pulse({vdd:g} 0 0.45n 40p 40p 460p 1n)"]
    for net in ("conv", "convb", "conve", "conveb"):
        lines.append(f"r{net} {net}_src {net} 50")
    lines += ["xbufd conv clk_d vdd 0 clkbuf", "xbufds conv clk_ds vdd 0 clkbuf",
              "xbufdsb convb clk_dsb vdd 0 clkbuf", "xbufes conve clk_es vdd 0 clkbuf",
              "xbufesb conveb clk_esb vdd 0 clkbuf",
              "vaux aux 0 1.3", "xsa clk_d aux aux aux aux sap san vdd 0 strongarm",
              "xdeser 0 0 0 0 0 clk_ds clk_dsb clk_es clk_esb " + " ".join(f"d{j}" for j in range(8))
              + " " + " ".join(f"e{j}" for j in range(8)) + " m0 m1 m2 m3 clk250 vdd 0 deser",
              "cclk250 clk250 0 50f"]
    output = workdir / "divider.dat"
    lines += control(["v(clk_d)", "v(clk250)"], output, f"tran 1p {DIVIDER_STOP:g} 0 {PI_MAX_STEP:g}")
    run_deck(workdir, "divider", lines)
    table = read_table(output)
    time = column(table, "time")
    falling = crossings(time, column(table, "v(clk_d)"), vdd / 2, "fall")
    loads = crossings(time, column(table, "v(clk250)"), vdd / 2, "rise")
    loads = loads[loads > DIVIDER_SETTLE]
    gaps = [load - falling[falling < load][-1] for load in loads if np.any(falling < load)]
    if not gaps:
        raise CharacterisationError("no clk250 edge after settling")
    t_div = float(np.mean(gaps))
    note(f"deser: clk250 rises {t_div * 1e12:.1f} ps after clk_d falls, over {len(gaps)} words")
    return {"deser_t_div_ps": t_div * 1e12}


# ---------------------------------------------------------------- one corner

# No transient here carries device noise, and the ramps step 1 mV a decision, so
# the slicer's input-referred noise is taken as the vertical budget's 1.5 mV rms
# and its metastability band as 0.1 mV, both stated as assumptions wherever they
# are used. The slicer_noise bench measures both and holds them under these bounds.
ASSUMED_NOISE_MV = 1.5
ASSUMED_META_MV = 0.1

# deck name prefix to the part it belongs to
PARTS = {"channel": "channel", "ctle": "ctle", "dacs": "slicers", "aperture": "slicers", "ramp": "slicers",
         "clocks": "clocks", "divider": "divider"}


def inputs_key(paths, corner, vdd):
    """Digest of everything a characterisation reads: the files, the corner and the supply.

    Comment lines are left out, because signoff heads each bench's netlist with its name.
    """
    digest = hashlib.sha256(f"{corner} {vdd!r}\n".encode())
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CharacterisationError(f"missing {path}")
        lines = [line for line in path.read_text(errors="replace").splitlines()
                 if not line.lstrip().startswith("*")]
        digest.update(path.name.encode() + b"\0" + "\n".join(lines).encode() + b"\0")
    return digest.hexdigest()[:16]


def shared_folder():
    """Where the benches of one sign-off run share a characterisation, or None outside one.

    signoff runs each bench in build/signoff/NAME/spec/BENCH/CORNER and empties
    build/signoff/NAME at the start of every run, so a shared result never outlives its run.
    """
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    parts = Path(run).resolve().parts
    if len(parts) < 4 or parts[-3] != "spec":
        return None
    return Path(*parts[:-3]) / "characterisation"


def characterise_shared(workdir, log=note):
    """characterise_corner, once for each set of inputs within a sign-off run.

    The model bench and both lanes characterise the same netlist at the same corner. The
    first to take the lock runs it in the shared folder, and the others wait for it and read
    its parameter file. The key covers the header, the netlist, the levels above the cells,
    this script and the corner, so a changed input (a planted fault, another corner) runs
    its own.
    """
    folder = shared_folder()
    if folder is None:
        return characterise_corner(workdir, log=log)
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    sources = [os.environ.get("SIGNOFF_HEADER") or "", os.environ.get("SIGNOFF_NETLIST") or "",
               *sorted((ROOT / "spice").glob("*.spice")), Path(__file__), Path(model_params.__file__),
               ROOT / "scripts" / "clocks.py"]
    target = folder / inputs_key(sources, corner, vdd)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{target.name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = target / "done.json"
        if done.exists():
            record = json.loads(done.read_text())
            log(f"characterisation shared from {target} (run by {record['by']})")
            return target / "model_params.txt", record["profile"], record["assumptions"]
        if target.exists():
            shutil.rmtree(target)
        path, profile, assumptions = characterise_corner(target, log=log)
        done.write_text(json.dumps({"by": os.environ.get("SIGNOFF_DIR"), "profile": profile,
                                    "assumptions": assumptions}))
        return path, profile, assumptions


def characterise_corner(workdir, log=note):
    """Every block at the corner of the environment.

    Returns the parameter file, CPU seconds a part, and the assumptions with the comparators' apertures.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not corner or not vdd:
        raise CharacterisationError("SIGNOFF_CORNER and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    header = library()

    parameters = {"corner": corner}
    CPU_BY_DECK.clear()

    # parts side by side, at most WORKERS ngspice runs at once
    with ThreadPoolExecutor(max_workers=WORKERS + 1) as pool:
        clocks = pool.submit(characterise_clocks, workdir, header, vdd)
        slicers = pool.submit(characterise_slicers, workdir, header, vdd)
        others = [pool.submit(function, workdir, header, *arguments)
                  for function, arguments in ((characterise_channel, ()), (characterise_ctle, ()),
                                              (characterise_divider, (vdd,)))]
        for future in others:
            parameters.update(future.result())
        slicer_parameters, apertures = slicers.result()
        parameters.update(slicer_parameters)
        pins = clocks.result()

    # each interpolator delay runs on to the decision instant of its comparator
    for key, _, comparator, _ in PI_CLOCKS:
        parameters[key] = [delay + 1e12 * apertures[comparator] for delay in pins[key]]
        note(f"{key}: code 0 decides {parameters[key][0]:.1f} ps after its ckip edge")

    profile = {}
    for name, seconds in CPU_BY_DECK.items():
        part = next(prefix for prefix in PARTS if name.startswith(prefix))
        profile[PARTS[part]] = profile.get(PARTS[part], 0.0) + seconds
    for part, seconds in profile.items():
        log(f"{part}: {seconds:.1f} CPU s")
    parameters["slicer_noise_mv"] = ASSUMED_NOISE_MV
    parameters["slicer_meta_mv"] = ASSUMED_META_MV
    parameters["monitor_lag_cycles"] = 1

    path = model_params.write(workdir / "model_params.txt", parameters,
                              comment=f"characterised at {corner}, {vdd:g} V (schematic); "
                                      f"slicer noise and metastability band assumed")
    model_params.read(path)
    return path, profile, {"noise_mv": ASSUMED_NOISE_MV, "meta_mv": ASSUMED_META_MV,
                           "aperture_ps": {kind: 1e12 * value for kind, value in apertures.items()}}
