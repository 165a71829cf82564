"""Deserialiser bench: every stream's latency and the monitor's pairing at roam -16, 0 and +16."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

import clock_path
from crossings import crossings
from prbs import prbs
from spice_session import SpiceError, run as run_batch

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1e-9
CODE = PERIOD / 64
ROAMS = (-16, 0, 16)

# Word layout as (stream, offset) for every bit, index 0 first. The offset
# counts clk_d cycles from n0, the cycle whose even bit sits in d[0]. The
# monitor bit of cycle n shadows the even data bit of the same cycle.
D_LAYOUT = (("de", 0), ("do", 0), ("de", 1), ("do", 1), ("de", 2), ("do", 2), ("de", 3), ("do", 3))
E_LAYOUT = (("eo", -1), ("ee", 0), ("eo", 0), ("ee", 1), ("eo", 1), ("ee", 2), ("eo", 2), ("ee", 3))
M_LAYOUT = (("mon", -1), ("mon", 0), ("mon", 1), ("mon", 2))
LAYOUT = {"d": D_LAYOUT, "e": E_LAYOUT, "m": M_LAYOUT}

# clk250 rises a divider delay after a clk_d falling edge. d[0] of the word
# taken at that clk250 edge was decided at the seventh clk_d rising edge
# before that falling edge. The divider delay itself moves from under half
# a cycle at ff to more than half at ss, so the count starts from the falling
# edge and never from clk250.
WORD_DELAY = 7
WORD_CYCLES = 4

# Slicer timing at the deserialiser's pins
EDGE = 40e-12
DATA_CLOCK_TO_Q = (60e-12, 250e-12)
MONITOR_CLOCK_TO_Q = (60e-12, 450e-12)

# Bench loads
OUTPUT_LOAD = "10f"
CLK250_LOAD = "50f"

SEGMENT = 24
CYCLES = SEGMENT * len(ROAMS)
START = 1e-9
STOP = START + (CYCLES + 12) * PERIOD
SEED = 11


class SimulationError(RuntimeError):
    pass


# Bit checks

def _word_bits(word, field):
    bits = word[field]
    if len(bits) != len(LAYOUT[field]):
        raise ValueError(f"{field} holds {len(bits)} bits, not {len(LAYOUT[field])}")
    for bit in bits:
        if bit not in (0, 1, None):
            raise ValueError(f"{field} bit {bit!r} is not 0, 1 or None")
    return bits


def _stream_bits(streams, name):
    if name not in streams:
        raise ValueError(f"no stream {name}")
    bits = np.asarray(streams[name])
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError(f"stream {name} must be a 1-D sequence of 0 and 1")
    return bits


def word_in_range(word, length):
    """True when every stream bit the word refers to was sent."""
    offsets = [offset for layout in LAYOUT.values() for _, offset in layout]
    return word["n0"] + min(offsets) >= 0 and word["n0"] + max(offsets) < length


def latency_errors(words, streams):
    """Bits of d and e that differ from the stream bit their stated latency names.

    An undecided output (None) counts as an error. Words that refer to bits
    outside the streams are left out. Returns (errors, bits checked).
    """
    length = min(len(_stream_bits(streams, name)) for name in ("de", "do", "ee", "eo"))
    errors = checked = 0
    for word in words:
        if not word_in_range(word, length):
            continue
        for field in ("d", "e"):
            for bit, (name, offset) in zip(_word_bits(word, field), LAYOUT[field]):
                expected = streams[name][word["n0"] + offset]
                errors += bit != expected
                checked += 1
    return errors, checked


def even_partner(offset):
    """Word step and d index of the even bit at a cycle offset from n0."""
    step, within = divmod(offset, WORD_CYCLES)
    return step, D_LAYOUT.index(("de", within))


def pairing_errors(words, length):
    """Monitor bits that differ from their own even data bit.

    The even bit may sit in an earlier word, which must then be the word
    loaded exactly four clk_d cycles before. Returns (errors, bits checked).
    """
    by_origin = {}
    for word in words:
        if word["n0"] in by_origin:
            raise ValueError(f"two words start at cycle {word['n0']}")
        _word_bits(word, "d")
        _word_bits(word, "m")
        by_origin[word["n0"]] = word

    errors = checked = 0
    for word in words:
        if not word_in_range(word, length):
            continue
        for bit, (_, offset) in zip(word["m"], M_LAYOUT):
            step, index = even_partner(offset)
            partner = by_origin.get(word["n0"] + step * WORD_CYCLES)
            if partner is None:
                continue
            errors += bit is None or bit != partner["d"][index]
            checked += 1
    return errors, checked


# Waveform reading

def level(volts, vdd):
    """0 or 1 for a settled output, None in between."""
    if volts >= 0.8 * vdd:
        return 1
    if volts <= 0.2 * vdd:
        return 0
    return None


def read_words(time, waves, vdd, start, delay):
    """Words taken at every clk250 rising edge, each with its n0.

    `start` is the source time of clk_d cycle 0 and `delay` the clock's
    buffer delay, so the buffered rising edge of cycle k is near
    start + k * PERIOD + delay. Also returns the mean delay from the last
    clk_d falling edge to each clk250 rising edge.
    """
    for name in ["clk_d", "clk250"] + [f"{f}{i}" for f in LAYOUT for i in range(len(LAYOUT[f]))]:
        if name not in waves:
            raise ValueError(f"no waveform {name}")
    if not 0 <= delay < PERIOD / 2:
        raise ValueError(f"clock delay {delay:g} s is outside 0 to half a period")

    rises = crossings(time, waves["clk_d"], vdd / 2, "rise")
    falls = crossings(time, waves["clk_d"], vdd / 2, "fall")
    cycle = np.rint((rises - start - delay) / PERIOD).astype(int)
    if np.any(np.abs(rises - start - delay - cycle * PERIOD) > PERIOD / 4):
        raise ValueError("clk_d edges are off their expected times")

    words = []
    divider = []
    for edge in crossings(time, waves["clk250"], vdd / 2, "rise"):
        earlier = falls[falls < edge]
        if earlier.size == 0:
            continue
        before = cycle[rises < earlier[-1]]
        if before.size < WORD_DELAY:
            continue
        word = {"n0": int(before[-WORD_DELAY]), "time": float(edge)}
        for field, layout in LAYOUT.items():
            word[field] = [level(np.interp(edge, time, waves[f"{field}{i}"]), vdd)
                           for i in range(len(layout))]
        words.append(word)
        divider.append(edge - earlier[-1])
    if not words:
        raise ValueError("no clk250 edge with enough clk_d cycles before it")
    return words, float(np.mean(divider))


def branch_delay(time, clock, branch, vdd):
    """Mean delay of each branch rising edge after the clock's rising edge before it."""
    rises = crossings(time, clock, vdd / 2, "rise")
    later = crossings(time, branch, vdd / 2, "rise")
    delays = []
    for edge in later:
        earlier = rises[rises <= edge]
        if earlier.size:
            delays.append(edge - earlier[-1])
    if not delays:
        raise ValueError("no branch edge follows a clock edge")
    delays = np.array(delays)
    if np.ptp(delays) > PERIOD / 4 or not 0 <= np.mean(delays) < PERIOD / 4:
        raise ValueError("branch edges do not follow the clock closely")
    return float(np.mean(delays))


def mean_current(time, current, start, stop):
    """Mean of current over start..stop by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (stop - start))


# Stimulus

def stream_pwl(bits, changes, vdd):
    """Time and value pairs of a stream that starts low and moves at the given times."""
    pairs = [(0.0, 0.0)]
    level_now = 0
    for bit, moment in zip(bits, changes):
        if bit != level_now:
            pairs += [(moment - EDGE / 2, level_now * vdd), (moment + EDGE / 2, bit * vdd)]
            level_now = int(bit)
    return pairs


def roam_of_cycle(cycle):
    return ROAMS[min(cycle // SEGMENT, len(ROAMS) - 1)]


def nominal_offsets():
    """clk_m rising after clk_d rising at each roam, from the code alone."""
    return {roam: roam * CODE for roam in ROAMS}


def stimulus(offsets, seed=SEED):
    """Bits and change times of the five streams, before the clock buffer delay.

    The monitor roams -16, 0 and +16 codes in three segments of SEGMENT
    cycles, and decides at each roam's offset after clk_d. Each bit takes the
    least or the greatest clock-to-Q at random, so a late bit is often
    followed by an early one.
    """
    if set(offsets) != set(ROAMS):
        raise ValueError(f"monitor offsets must be given for roams {ROAMS}")
    data = prbs(7, 2 * CYCLES, seed=0x5A)
    edges = prbs(9, 2 * CYCLES, seed=0x1C3)
    streams = {"de": data[0::2], "do": data[1::2], "ee": edges[0::2], "eo": edges[1::2]}
    streams["mon"] = streams["de"].copy()

    rng = np.random.default_rng(seed)
    cycle = START + np.arange(CYCLES) * PERIOD
    monitor = np.array([offsets[roam_of_cycle(n)] for n in range(CYCLES)])
    decided = {
        "de": cycle,
        "do": cycle + PERIOD / 2,
        "ee": cycle + PERIOD / 4,
        "eo": cycle + 3 * PERIOD / 4,
        "mon": cycle + monitor,
    }
    changes = {}
    for name, moments in decided.items():
        extremes = MONITOR_CLOCK_TO_Q if name == "mon" else DATA_CLOCK_TO_Q
        changes[name] = moments + rng.choice(np.asarray(extremes), size=CYCLES)
    return streams, changes


# Deck

CLOCK_PHASES = {"clk_d": 0.0, "clk_db": 0.5, "clk_e": 0.25, "clk_eb": 0.75}
STREAM_CLOCK = {"de": "clk_d", "do": "clk_db", "ee": "clk_e", "eo": "clk_eb", "mon": "clk_d"}
PROBES = ["clk_d", "clk_db", "clk_e", "clk_eb", "clk_d_deser", "clk250"] + \
    [f"{f}{i}" for f in LAYOUT for i in range(len(LAYOUT[f]))]
SETTLE = 6e-9


def _values(numbers):
    return " ".join(f"{x:.6g}" for x in numbers)


def deck(header, netlist, streams, changes, vdd, output):
    """One ngspice session: a short run finds each clock's buffer delay, the
    five sources are then moved by their clock's delay and the long run
    follows. Doing both in one session saves the netlist expansion, which
    costs more than the short run."""
    lines = ["* deser bench", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'deser.spice'}",
             "vdeser vdd_deser 0 {vdd}", "vclk vdd_clk 0 {vdd}",
             "* StrongARM clock devices, 12 um tail and 10 um of reset",
             ".subckt slicer_clock clk vdd vss",
             "xtail vss clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=6",
             "xreset vdd clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 m=2",
             "xprecharge vdd clk vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 m=2",
             ".ends"]

    # Each clock comes from 50 ohm into two clkbufs as in pi_cdr: one drives a slicer's
    # clock pin, the other the deserialiser's branch.
    for name, phase in CLOCK_PHASES.items():
        delay = START + phase * PERIOD - EDGE / 2
        lines += [f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                  f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
                  f"r{name} {name}_src {name}_in 50",
                  f"x{name} {name}_in {name} vdd_clk 0 clkbuf",
                  f"x{name}_slicer {name} vdd_clk 0 slicer_clock",
                  f"x{name}_branch {name}_in {name}_deser vdd_clk 0 clkbuf"]

    pwl = {name: stream_pwl(streams[name], changes[name], vdd) for name in STREAM_CLOCK}
    for name, pairs in pwl.items():
        flat = " ".join(f"{t:.6e} {v:.4f}" for t, v in pairs)
        lines.append(f"v{name} {name} 0 pwl({flat})")

    outputs = " ".join([f"d{i}" for i in range(7, -1, -1)] + [f"e{i}" for i in range(7, -1, -1)] +
                       [f"m{i}" for i in range(3, -1, -1)])
    lines.append(f"xdut de do ee eo mon clk_d_deser clk_db_deser clk_e_deser clk_eb_deser {outputs} "
                 "clk250 vdd_deser 0 deser")
    for name in outputs.split():
        lines.append(f"cl{name} {name} 0 {OUTPUT_LOAD}")
    lines.append(f"cl250 clk250 0 {CLK250_LOAD}")

    # buffer delays from the third rising edge
    lines += [".control", f"tran 10p {SETTLE:.6e} 0 20p"]
    for name, phase in CLOCK_PHASES.items():
        source = START + (2 + phase) * PERIOD
        lines += [f"meas tran edge_{name} when v({name})={vdd / 2:.4f} rise=3",
                  f"let delay_{name} = edge_{name} - {source:.6e}",
                  f"echo delay_{name} = $&delay_{name}"]

    for name, pairs in pwl.items():
        lines += [f"compose base_{name} values {_values(x for pair in pairs for x in pair)}",
                  f"compose mask_{name} values {_values(x for t, _ in pairs for x in (t > 0, 0))}",
                  f"let pwl_{name} = base_{name} + delay_{STREAM_CLOCK[name]} * mask_{name}",
                  f"alter @v{name}[pwl] = pwl_{name}"]

    probes = " ".join(f"v({p})" for p in PROBES)
    lines += [f"tran 10p {STOP:.6e} 0 20p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {output} {probes} i(vdeser)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_delays(text):
    delays = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].startswith("delay_") and parts[1] == "=":
            delays[parts[0][len("delay_"):]] = float(parts[2])
    missing = set(CLOCK_PHASES) - set(delays)
    if missing:
        raise SimulationError(f"no buffer delay for {sorted(missing)}")
    for name, value in delays.items():
        if not 0 <= value < PERIOD / 2:
            raise SimulationError(f"{name} buffer delay {value:g} s is outside 0 to half a period")
    return delays


def simulate(text, workdir, log):
    path = workdir / "deser.sp"
    output = workdir / "deser.dat"
    path.write_text(text)
    output.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    log.write(f"{run.stdout[-6000:]}\n{run.stderr[-4000:]}\n")
    if run.returncode != 0:
        raise SimulationError(f"ngspice failed ({run.returncode})")
    if not output.exists():
        raise SimulationError("ngspice wrote no waveforms")
    with open(output) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[0] < 10 or table.shape[1] != len(names):
        raise SimulationError("waveforms are short or garbled")
    if table[-1, 0] < STOP * 0.999:
        raise SimulationError(f"waveforms stop at {table[-1, 0]:g} s of {STOP:g} s")
    waves = {(n[2:-1] if n.startswith("v(") else n): table[:, k] for k, n in enumerate(names)}
    return waves, parse_delays(run.stdout)


# The monitor's place behind clk_d, measured

CLOCK_CDR_CODE = 0


def monitor_offsets(table, vdd):
    """clk_m rising after clk_d rising, last edges of each roam's step, folded into half a period."""
    time = table["time"]
    rises = {name: crossings(time, table[f"v({name})"], vdd / 2, "rise") for name in ("clk_d", "clk_m")}
    offsets = {}
    for step, roam in enumerate(ROAMS, start=1):
        start, stop = clock_path.change_time(step), clock_path.change_time(step + 1)
        data = clock_path.step_edges(rises["clk_d"], start, stop)[1]
        monitor = clock_path.step_edges(rises["clk_m"], start, stop)[1]
        offsets[roam] = float(clock_path.lag([data], [monitor])[0])
    return offsets


def measure_offsets(header, netlist, vdd, workdir):
    """Both interpolators on the clock path bench's loads, the CDR held and the monitor at each roam."""
    cdr = [CLOCK_CDR_CODE] * (len(ROAMS) + 1)
    monitor = [CLOCK_CDR_CODE] + [(CLOCK_CDR_CODE + roam) % 64 for roam in ROAMS]
    lines, probes, stop = clock_path.deck(header, netlist, vdd, "offsets.dat", cdr, monitor)
    _, table = run_batch(lines, workdir, "offsets", output="offsets.dat", columns=probes)
    if table["time"][-1] < stop * 0.999:
        raise SimulationError("the clock run stopped early")
    return monitor_offsets(table, vdd)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    (workdir / ".spiceinit").write_text("set num_threads=1\n")

    offsets = measure_offsets(header, netlist, vdd, workdir)
    streams, changes = stimulus(offsets)
    with open(workdir / "deser.log", "w") as log:
        log.write("clk_m after clk_d " + ", ".join(f"roam {roam:+d} {offset * 1e12:.2f} ps"
                                                  for roam, offset in offsets.items()) + "\n")
        waves, delays = simulate(deck(header, netlist, streams, changes, vdd, workdir / "deser.dat"),
                                 workdir, log)
        log.write(f"clock buffer delays {delays}\n")

        words, divider = read_words(waves["time"], waves, vdd, START, delays["clk_d"])
        branch = branch_delay(waves["time"], waves["clk_d"], waves["clk_d_deser"], vdd)
        latency, latency_checked = latency_errors(words, streams)
        pairing, pairing_checked = pairing_errors(words, CYCLES)
        if latency_checked == 0 or pairing_checked == 0:
            raise SimulationError("no word to check")

        valid = [w["time"] for w in words if word_in_range(w, CYCLES)]
        supply = -mean_current(waves["time"], waves["i(vdeser)"], valid[0], valid[-1])
        for word in words:
            roams = sorted({roam_of_cycle(word["n0"] + k) for _, k in M_LAYOUT if word["n0"] + k >= 0})
            log.write(f"n0={word['n0']} roam={roams} d={word['d']} e={word['e']} m={word['m']}\n")
        log.write(f"latency {latency}/{latency_checked}, pairing {pairing}/{pairing_checked}\n")

    print(f"pairing_errors = {pairing}")
    print(f"latency_errors = {latency}")
    print(f"bits_checked = {latency_checked + pairing_checked}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print(f"clk250_delay_ps = {divider * 1e12:.1f}")
    print(f"branch_delay_ps = {branch * 1e12:.1f}")
    lag = [offsets[roam] - nominal for roam, nominal in nominal_offsets().items()]
    print(f"monitor_lag_min_ps = {min(lag) * 1e12:.2f}")
    print(f"monitor_lag_max_ps = {max(lag) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpiceError, clock_path.BenchError, ValueError, KeyError, OSError) as failure:
        print(f"deser bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
