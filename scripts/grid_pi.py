"""Interpolator sweep of the clock path: delay of every code, steps and clock quality."""

import subprocess
import sys
from pathlib import Path

import numpy as np

from crossings import crossings, first_after
from pi_code import CODES, UNITS, decode
from steps import steps

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1e-9
SETTLE = 2e-9
STOP = 4.7e-9

# Code 0 (all weight on +I) has the shortest path from the bench pin to a
# slicer pin, somewhere between these two. Every code is then timed from the
# bench edge after SETTLE, over one period starting just before the code 0
# delay, so all 64 edges follow the same bench edge. Switching bench edges
# between codes shows up as a false step of a few ps at ss, where the input
# buffer is still settling.
LATENCY_MIN = 0.5e-9
LATENCY_MAX = 1.5e-9
MARGIN = 5e-12
STEP = 10e-12

# (slicer clock pins, flip-flop clock pins) hung on each clock
LOADS = {
    "clk_d": (1, 1),
    "clk_db": (1, 1),
    "clk_e": (1, 1),
    "clk_eb": (1, 1),
    "clk_m": (1, 0),
    "clk_mb": (0, 0),
}

SUMMING = ("xmon.mix_p", "xmon.mix_n"), ("xcdr.mixd_p", "xcdr.mixd_n"), ("xcdr.mixe_p", "xcdr.mixe_n")
QUADRANT_CODES = (0, 16, 32, 48)

SUPPLIES = ("vdd_inbuf", "vdd_cdr", "vdd_mon")


def bench_clock(name, node, start, high_first):
    low, high = (1.4, 1.0) if high_first else (1.0, 1.4)
    return (f"V{name} {node}_src 0 PULSE({low} {high} {start:g} 40p 40p 460p 1n)\n"
            f"R{name} {node}_src {node} 50\n")


def deck(header, netlist):
    word = " ".join(f"w{j}" for j in reversed(range(UNITS)))
    lines = [
        "* clock path: interpolator codes",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'pi_cdr.spice'}",
        f".include {ROOT / 'spice' / 'pi_mon.spice'}",
        ".csparam supply={vdd}",
        "",
        "* clock pin loads: StrongARM clock devices and deserialiser flip-flop pins",
        ".subckt slicer_clock clk vdd vss",
        "Xtail vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2",
        "Xreset vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4",
        ".ends",
        ".subckt flop_clock clk vdd vss",
        "Xn vss clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6",
        "Xp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12",
        ".ends",
        "",
    ]

    lines += [
        "* supplies and bias",
        *(f"V{name} {name} 0 {{vdd}}" for name in SUPPLIES),
        "Vdd_load vdd_load 0 {vdd}",
        "Xbias vbn vref 0 vdd_load 0 rx_bias",
        # starting guesses only: without them the bandgap's operating point at ff passes
        # through a failed gmin step that overflows a resistor expression
        ".nodeset v(vbn)=0.9 v(vref)=1.2 v(xbias.nb)=1.2 v(xbias.nb1)=0.9 v(xbias.tail)=0.43",
        ".nodeset v(xbias.pg)={vdd-0.95} v(xbias.pg2)={vdd-0.95} v(xbias.od)={vdd-0.9}",
        "",
        "* bench clocks, Q a quarter period after I",
        bench_clock("cip", "ckip", 0, False),
        bench_clock("cin", "ckin", 0, True),
        bench_clock("cqp", "ckqp", 250e-12, False),
        bench_clock("cqn", "ckqn", 250e-12, True),
        "Xinbuf_i ckip ckin ip in vbn vdd_inbuf 0 clk_inbuf",
        "Xinbuf_q ckqp ckqn qp qn vbn vdd_inbuf 0 clk_inbuf",
        "",
        "* code word",
        *(f"Vw{j} w{j} 0 0" for j in range(UNITS)),
        "Vsi si 0 0",
        "Vsq sq 0 0",
        f"Xcdr ip in qp qn {word} si sq clk_d clk_db clk_e clk_eb vbn vdd_cdr 0 pi_cdr",
        f"Xmon ip in qp qn {word} si sq clk_m clk_mb vbn vdd_mon 0 pi_mon",
        "",
    ]
    for clock, (slicers, flops) in LOADS.items():
        for j in range(slicers):
            lines.append(f"Xs_{clock}_{j} {clock} vdd_load 0 slicer_clock")
        for j in range(flops):
            lines.append(f"Xf_{clock}_{j} {clock} vdd_load 0 flop_clock")
    return "\n".join(lines) + "\n"


def control(workdir, codes=range(CODES)):
    probes = ["v(ckip)", "v(ckin)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]
    probes += [f"v({clock})" for clock in ("clk_d", "clk_db", "clk_e", "clk_m")]
    probes += [f"v({node})" for pair in SUMMING for node in pair]
    probes += [f"i(v{name})" for name in SUPPLIES]

    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", "save " + " ".join(probes)]
    previous = None
    for code in codes:
        word = decode(code)
        levels = {f"vw{j}": (word.wi >> j) & 1 for j in range(UNITS)}
        levels["vsi"] = word.si
        levels["vsq"] = word.sq
        for source, level in levels.items():
            if previous is None or previous[source] != level:
                lines.append(f"alter {source} dc = " + ("$&supply" if level else "0"))
        previous = levels
        lines.append(f"tran {STEP:g} {STOP:g}")
        lines.append(f"wrdata {workdir / f'code{code:02d}.dat'} " + " ".join(probes))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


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


def edge_times(table, node, level, edge, reference=None):
    time = column(table, "time")
    value = column(table, f"v({node})")
    if reference is not None:
        value = value - column(table, f"v({reference})")
    return crossings(time, value, level, edge)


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


def analyse(tables):
    if len(tables) != CODES:
        raise ValueError(f"{len(tables)} codes simulated, expected {CODES}")
    monitor, data, edge, dcd = [], [], [], []
    rise, third = [], []
    currents = {}

    floor = None
    for code, table in enumerate(tables):
        time = column(table, "time")
        reference = first_after(edge_times(table, "ckip", 0.0, "rise", "ckin"), SETTLE)
        level = np.max(column(table, "v(clk_d)")[time >= SETTLE]) / 2

        if floor is None:
            first = min(first_after(edge_times(table, node, level, "rise"), reference + LATENCY_MIN)
                        for node in ("clk_m", "clk_d")) - reference
            if first >= LATENCY_MAX:
                raise ValueError(f"code 0 latency {first * 1e12:.0f} ps is outside the expected range")
            floor = first - MARGIN

        def delay(node):
            return first_after(edge_times(table, node, level, "rise"), reference + floor) - reference

        monitor.append(delay("clk_m"))
        data.append(delay("clk_d"))
        edge.append(delay("clk_e"))

        rising = edge_times(table, "clk_d", level, "rise")
        falling = edge_times(table, "clk_d", level, "fall")
        start = first_after(rising, reference + floor)
        dcd.append(abs(first_after(falling, start) - start - PERIOD / 2))

        if code in QUADRANT_CODES:
            window = time >= SETTLE
            for plus, minus in SUMMING:
                value = column(table, f"v({plus})") - column(table, f"v({minus})")
                rise.append(rise_time(time[window], value[window]))
                third.append(harmonic_db(time, value, SETTLE))

        if code == 0:
            window = (time >= SETTLE) & (time <= SETTLE + PERIOD)
            for name in SUPPLIES:
                current = -column(table, f"i(v{name})")
                currents[name] = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    monitor = unwrap(monitor)
    data = unwrap(data)
    monitor_steps = steps(list(enumerate(monitor)), wrap=True, period=PERIOD)
    data_steps = steps(list(enumerate(data)), wrap=True, period=PERIOD)
    offset = (edge[0] - data[0]) % PERIOD

    figures = {
        "pi_step_min_ps": min(monitor_steps) * 1e12,
        "pi_step_max_ps": max(monitor_steps) * 1e12,
        "cdr_step_min_ps": min(data_steps) * 1e12,
        "cdr_step_max_ps": max(data_steps) * 1e12,
        "inbuf_rise_ps": min(rise) * 1e12,
        "inbuf_h3_db": min(third),
        "cdr_edge_offset_ps": offset * 1e12,
        "dcd_ps": max(dcd) * 1e12,
        "inbuf_ma": currents["vdd_inbuf"] * 1e3,
        "pi_cdr_ma": currents["vdd_cdr"] * 1e3,
        "pi_mon_ma": currents["vdd_mon"] * 1e3,
    }
    table = {"monitor_ps": [value * 1e12 for value in monitor], "data_ps": [value * 1e12 for value in data]}
    return figures, table


def measure(header, netlist, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for stale in workdir.glob("code*.dat"):
        stale.unlink()
    path = workdir / "pi_sweep.sp"
    path.write_text(deck(header, netlist) + control(workdir))

    log = workdir / "pi_sweep.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed with code {result.returncode}, see {log}")
    text = log.read_text()
    for marker in ("Error", "error:", "doAnalyses", "singular", "Timestep too small"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}', see {log}")

    tables = [read_table(workdir / f"code{code:02d}.dat") for code in range(CODES)]
    figures, delays = analyse(tables)
    with open(workdir / "pi_delays.csv", "w") as handle:
        handle.write("code,monitor_ps,data_ps\n")
        for code in range(CODES):
            handle.write(f"{code},{delays['monitor_ps'][code]:.3f},{delays['data_ps'][code]:.3f}\n")
    return figures


if __name__ == "__main__":
    header, netlist, workdir = sys.argv[1:4]
    for name, value in measure(header, netlist, workdir).items():
        print(f"{name} = {value:.4g}")
