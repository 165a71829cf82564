#!/usr/bin/env python3
"""Transistor lane: PRBS7 through the board channel and the whole receive path."""

import argparse
import os
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

import bits
import eye
import prbs
from crossings import crossings, first_after
from pi_code import CODES, UNITS, decode
from trim_search import TrimError, code_bits, search_many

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

# monitor operating point during the run
ROAM = 8
THRESHOLD_CODE = 5

# transmitters: (pattern order, seed)
VICTIM = (7, 0x5A)
AGGRESSORS = ((9, 0x0A7), (11, 0x3C5))
TX_COMMON = 0.9
TX_START = 1e-9

# The first word compared must hold only bits that left the transmitter:
# data reaches the CTLE output about 4 ns after TX_START and a decision
# takes up to 5.5 ns to reach a loaded word.
RUN_BITS = 306
SETTLE = 17e-9
FRONT_BITS = 110
FRONT_SETTLE = 10e-9
CAL_SETTLE = 1.5e-9
CAL_READ = 0.8e-9
PHASE_SETTLE = 3.5e-9
CAL_STOP = 4.6e-9
MAX_STEP = 10e-12
CTLE_P, CTLE_N = "xlane.ctlep", "xlane.ctlen"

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


def pi_word(code):
    word = decode(code)
    return word.bits() + [word.si, word.sq]


def code_levels(codes):
    """Level of every control net of the lane for a set of codes."""
    levels = {"long": codes["long"], "cal": codes["cal"]}
    for name in SLICERS:
        levels.update(zip(bus(TRIM_BUS[name], 6).split(), code_bits(codes["trim"][name])))
    levels.update(zip(bus("h", 6).split(), threshold_word(codes["threshold"])))
    levels.update(zip(bus("wc", UNITS).split() + ["sic", "sqc"], pi_word(codes["cdr"])))
    levels.update(zip(bus("wm", UNITS).split() + ["sim", "sqm"], pi_word(codes["monitor"])))
    return levels


def control_nets():
    nets = ["long", "cal"]
    for name in SLICERS:
        nets += bus(TRIM_BUS[name], 6).split()
    nets += bus("h", 6).split() + bus("wc", UNITS).split() + ["sic", "sqc"]
    nets += bus("wm", UNITS).split() + ["sim", "sqm"]
    return nets


def lane_instance():
    nets = ["vrxp", "vrxn", "ckip", "ckin", "ckqp", "ckqn", *control_nets(),
            bus("d", 8), bus("m", 4), "clk250", "vdd", "0"]
    return "xlane " + " ".join(nets) + " rx_lane"


def bench_clocks():
    """1 GHz quadrature from 50 ohm, 0.8 Vppd open circuit around 1.2 V."""
    lines = []
    for name, delay, high_first in (("ckip", 0, False), ("ckin", 0, True),
                                    ("ckqp", 250e-12, False), ("ckqn", 250e-12, True)):
        low, high = (1.4, 1.0) if high_first else (1.0, 1.4)
        lines.append(f"v{name} {name}_src 0 pulse({low} {high} {delay:g} 40p 40p 460p 1n)")
        lines.append(f"r{name} {name}_src {name} 50")
    return lines


def transmitters(workdir, count):
    """Victim and aggressor PWL files; returns include lines and the victim's bits."""
    lines = []
    victim = None
    for name, (order, seed), nodes in (("tx", VICTIM, ("vtxp", "vtxn")),
                                       ("ta", AGGRESSORS[0], ("a1txp", "a1txn")),
                                       ("tb", AGGRESSORS[1], ("a2txp", "a2txn"))):
        pattern = prbs.prbs(order, count, seed=seed)
        path = prbs.write_differential(workdir / f"{name}.pwl", pattern, *nodes,
                                       common=TX_COMMON, start=TX_START, name=name)
        lines.append(f".include {path}")
        if victim is None:
            victim = pattern
    return lines, victim


def board(channel):
    return [f"xch vtxp vtxn a1txp a1txn a2txp a2txn vrxp vrxn a1rxp a1rxn a2rxp a2rxn channel_{channel}",
            "ra1p a1rxp 0 50", "ra1n a1rxn 0 50", "ra2p a2rxp 0 50", "ra2n a2rxn 0 50"]


def control(stop, output, probes):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=8", "save " + " ".join(probes),
            f"tran 1p {stop:g} 0 {MAX_STEP:g}",
            f"wrdata {output} " + " ".join(probes), "quit", ".endc", ".end"]


# ---------------------------------------------------------------- running

def check_output(name, text):
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if bad:
        raise SimulationError(f"{name} failed: " + "; ".join(bad[:3]))


def simulate(workdir, name, lines, stop):
    """One batch ngspice run of a small deck."""
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    output = workdir / f"{name}.dat"
    if output.exists():
        output.unlink()
    start = clock.time()
    with open(workdir / f"{name}.out", "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    log(f"{name}: ngspice exit {result.returncode}, {clock.time() - start:.0f} s")
    if result.returncode != 0:
        raise SimulationError(f"{name} failed: ngspice exit {result.returncode}")
    check_output(name, (workdir / f"{name}.out").read_text(errors="replace"))
    return read_run(output, stop)


def read_run(path, stop):
    table = read_table(path)
    if table["time"][-1] < stop * 0.999:
        raise SimulationError(f"{path.name} stops at {table['time'][-1]:g} s of {stop:g} s")
    return table


def read_table(path):
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no simulation output {path}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(names) < 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: output has {data.shape} values under {len(names)} names")
    if not np.isfinite(data).all():
        raise SimulationError(f"{path}: output holds a value that is not finite")
    return {name.lower(): data[:, j] for j, name in enumerate(names)}


class Session:
    """The lane deck held open in one ngspice process.

    Expanding the lane's subcircuits takes minutes, so every run of the
    lane (calibration and the PRBS run) goes through one process, with the
    control nets set between runs by altering their sources.
    """

    def __init__(self, workdir, lines, vdd):
        self.workdir = workdir
        self.vdd = vdd
        self.levels = {}
        deck = workdir / "lane.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.transcript = open(workdir / "lane.out", "w")
        start = clock.time()
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                     "option numdgt=8")
        log(f"lane deck loaded in {clock.time() - start:.0f} s")

    def command(self, *commands):
        for line in commands:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write("echo @@done\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            if line.strip() == "@@done":
                break
            text.append(line)
        else:
            raise SimulationError("ngspice ended before the command finished")
        output = "".join(text)
        self.transcript.write(output)
        self.transcript.flush()
        check_output("lane", output)
        return output

    def set_codes(self, codes):
        changes = []
        for net, bit in code_levels(codes).items():
            if self.levels.get(net) != bit:
                changes.append(f"alter vc_{net} dc = {self.vdd * bit:g}")
                self.levels[net] = bit
        if changes:
            self.command(*changes)

    def run(self, name, stop, probes):
        output = self.workdir / f"{name}.dat"
        if output.exists():
            output.unlink()
        start = clock.time()
        self.command(f"tran 1p {stop:g} 0 {MAX_STEP:g}",
                     f"wrdata {output} " + " ".join(probes), "destroy all")
        log(f"{name}: {1e9 * stop:.1f} ns in {clock.time() - start:.0f} s")
        return read_run(output, stop)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=120)
        self.transcript.close()


def column(table, name):
    key = name.lower()
    if key not in table:
        raise SimulationError(f"no column {name} in the simulation output")
    return table[key]


def rising(table, node, vdd):
    return crossings(column(table, "time"), column(table, f"v({node})"), vdd / 2, "rise")


def sample(table, node, times):
    return np.interp(times, column(table, "time"), column(table, f"v({node})"))


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def phase(times, period):
    """Mean position of edges within a period, taken on the circle."""
    angles = np.exp(2j * np.pi * np.asarray(times) / period)
    return float(np.angle(angles.mean()) % (2 * np.pi) * period / (2 * np.pi))


# ---------------------------------------------------------------- front end

def front_end(workdir, header, channel, long_setting, vdd):
    """CTLE output eye on the channel: time of the eye centre.

    The CTLE is loaded by the five comparators' input pairs with their clocks
    low. Their DACs load only the auxiliary pairs and are left out, which
    keeps this deck small.
    """
    tx, victim = transmitters(workdir, FRONT_BITS)
    lines = ["* lane front end: CTLE output eye", *header, *tx, *board(channel),
             "vdd_slice vdd 0 {vdd}", "vhi hi 0 {vdd}", "vaux aux_src 0 1.3", "raux aux_src aux 1k",
             "xpadp vrxp inp vdd 0 rx_pad", "xpadn vrxn inn vdd 0 rx_pad",
             "xterm inp inn vcm vdd 0 rx_term", "xbias vbn vref 0 vdd 0 rx_bias",
             f"xctle inp inn vcm ctlep ctlen {'hi' if long_setting else '0'} 0 vbn vref vdd 0 ctle"]
    for name in SLICERS[:4]:
        lines.append(f"x{name} 0 ctlep ctlen aux aux p{name} n{name} vdd 0 strongarm")
    lines.append("xmon 0 ctlep ctlen aux aux aux aux pmon nmon vdd 0 strongarm_mon")
    stop = TX_START + FRONT_BITS * UI
    lines += control(stop, workdir / "front.dat", ["v(ctlep)", "v(ctlen)"])
    table = simulate(workdir, "front", lines, stop)
    time = column(table, "time")
    diff = column(table, "v(ctlep)") - column(table, "v(ctlen)")
    skip = int(np.ceil((FRONT_SETTLE - TX_START) / UI))
    result = eye.eye(time, diff, victim, UI, TX_START, TX_START + 20e-9, skip=skip)
    centre = result["delay"] + result["centre"]
    log(f"front end: eye {1e3 * result['height']:.1f} mV x {result['width_ui']:.3f} UI, "
        f"centre of bit 0 at {1e12 * centre:.1f} ps")
    return centre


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

    def __init__(self, session, long_setting, centre):
        self.session = session
        self.long_setting = long_setting
        self.centre = centre
        self.trims = {name: 0 for name in SLICERS}
        self.phases = {}
        self.runs = 0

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
        self.session.set_codes({"long": self.long_setting, "cal": 1, "trim": self.trims,
                                "threshold": 0, "cdr": code, "monitor": (code + ROAM) % CODES})
        probes = [f"v(xlane.{slicer})" for slicer in SLICERS]
        probes += [f"v(xlane.{net})" for net in sorted(set(SLICER_CLOCK.values()))]
        table = self.session.run(name, CAL_STOP, probes)
        vdd = self.session.vdd

        # the clock input buffer settles slowly, so only the last edges count
        edges = rising(table, "xlane.clk_d", vdd)
        edges = edges[edges > PHASE_SETTLE]
        if edges.size < 1:
            raise SimulationError(f"{name}: clk_d does not run")
        self.phases[code] = phase(edges, PERIOD)

        ones = {}
        for slicer in trims:
            edges = rising(table, f"xlane.{SLICER_CLOCK[slicer]}", vdd)
            decision = first_after(edges, CAL_SETTLE)
            level = bits.logic(sample(table, f"xlane.{slicer}", [decision + CAL_READ]), vdd)
            ones[slicer] = int(level[0])
        log(f"{name}: code {code}, clk_d at {1e12 * self.phases[code]:.1f} ps, "
            f"trims {trims}, ones {ones}")
        return ones


# ---------------------------------------------------------------- lane run

def lane_lines(workdir, header, channel):
    tx, victim = transmitters(workdir, RUN_BITS)
    lines = ["* lane: PRBS7 through the channel with both aggressors", *header, *tx,
             *board(channel), *bench_clocks(), "vdd_slice vdd 0 {vdd}"]
    lines += [f"vc_{net} {net} 0 0" for net in control_nets()]
    lines += [lane_instance(), ".end"]
    return lines, victim


def run_probes():
    probes = [f"v({CTLE_P})", f"v({CTLE_N})", "v(clk250)", "v(xlane.clk_d)", "i(vdd_slice)"]
    probes += [f"v(d{j})" for j in reversed(range(8))] + [f"v(m{j})" for j in reversed(range(4))]
    return probes


def analyse(table, victim, vdd):
    time = column(table, "time")
    figures = {}

    # words, read just before each clk250 rising edge after settling
    loads = rising(table, "clk250", vdd)
    reads = loads[loads > SETTLE] - 20e-12
    if reads.size < 2:
        raise SimulationError(f"only {reads.size} words after settling")
    data_words = np.stack([bits.logic(sample(table, f"d{j}", reads), vdd)
                           for j in reversed(range(8))], axis=1)
    monitor_words = np.stack([bits.logic(sample(table, f"m{j}", reads), vdd)
                              for j in reversed(range(4))], axis=1)
    received = bits.unpack(data_words, DATA_ORDER)
    errors, compared, shift = bits.align(received, victim, range(victim.size))
    figures["errors"] = errors
    figures["bits"] = compared
    log(f"data: {errors} errors in {compared} bits, received bit 0 is sent bit {shift}")

    even = data_words[:, list(EVEN)].reshape(-1)
    monitor = bits.unpack(monitor_words, MONITOR_ORDER)
    figures["mon_disagreements"], figures["mon_bits"] = bits.disagreements(even, monitor, MONITOR_LAG)

    # eye at the CTLE output
    diff = column(table, f"v({CTLE_P})") - column(table, f"v({CTLE_N})")
    skip = int(np.ceil((SETTLE - TX_START) / UI))
    result = eye.eye(time, diff, victim, UI, TX_START, TX_START + 20e-9, skip=skip)
    figures["eye_height_mv"] = 1e3 * result["height"]
    figures["eye_width_ui"] = result["width_ui"]
    figures["eye_height_55ps_mv"] = 1e3 * result["height_margin"]

    # common mode and mean differential over two whole PRBS7 periods
    first = result["delay"] + skip * UI
    if first + 254 * UI > time[-1]:
        raise SimulationError("run too short for two PRBS7 periods after settling")
    window = (time >= first) & (time <= first + 254 * UI)
    span = time[window][-1] - time[window][0]
    common = 0.5 * (column(table, f"v({CTLE_P})") + column(table, f"v({CTLE_N})"))
    figures["ctle_vcm_v"] = np.trapezoid(common[window], time[window]) / span
    figures["ctle_vdiff_mean_mv"] = 1e3 * np.trapezoid(diff[window], time[window]) / span

    # supply power over the words compared
    window = (time >= reads[0] - 4 * PERIOD) & (time <= reads[-1])
    span = time[window][-1] - time[window][0]
    power = -vdd * np.trapezoid(column(table, "i(vdd_slice)")[window], time[window]) / span
    figures["energy_pj_per_bit"] = 1e12 * power / RATE

    # where the data clock sat in the eye, for the log
    edges = rising(table, "xlane.clk_d", vdd)
    edges = edges[edges > SETTLE]
    offset = wrap(phase(edges, UI) - (result["delay"] + result["centre"]), UI)
    log(f"clk_d rises {1e12 * offset:.1f} ps from the eye centre")
    return figures


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", choices=("long", "short"), required=True)
    args = parser.parse_args(argv)

    global LOG
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    LOG = open(workdir / "lane_bench.log", "w")
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    started = clock.time()
    session = None

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = library()

        # Until the logic runs on the model, the codes come from this
        # script's own characterisation at the corner: the CTLE setting from
        # the channel, the CDR code at the eye centre of the CTLE output, and
        # the trims from a search with the CTLE in cal.
        long_setting = 1 if args.channel == "long" else 0
        centre = front_end(workdir, header, args.channel, long_setting, vdd)

        lines, victim = lane_lines(workdir, header, args.channel)
        session = Session(workdir, lines, vdd)
        calibration = Calibration(session, long_setting, centre)
        searches = search_many(calibration.decide, SLICERS, 1)
        trims = {name: search.code for name, search in searches.items()}
        cdr = calibration.next_code()
        codes = {"long": long_setting, "cal": 0, "trim": trims, "threshold": THRESHOLD_CODE,
                 "cdr": cdr, "monitor": (cdr + ROAM) % CODES}
        log(f"codes: {codes}")

        session.set_codes(codes)
        table = session.run("prbs", TX_START + RUN_BITS * UI, run_probes())
        session.close()
        session = None
        figures = analyse(table, victim, vdd)
    except (SimulationError, TrimError, ValueError, KeyError, OSError) as error:
        log(f"failed: {error!r}")
        print(f"lane failed: {error!r}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            session.process.kill()

    figures["cdr_code"] = cdr
    figures["mon_code"] = codes["monitor"]
    figures["mon_threshold_code"] = THRESHOLD_CODE
    for name in SLICERS:
        figures[f"trim_{name}"] = trims[name]
    figures["trim_failures"] = sum(search.failed for search in searches.values())
    log(f"run time {clock.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
