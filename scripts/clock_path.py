"""Clock path bench: the monitor's pull on clk_d, clk_m against clk_d, duty cycle and edge spacing."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import clocks
from crossings import crossings
from pi_code import CODES
from spice_session import SpiceError, run as run_batch

ROOT = Path(__file__).resolve().parents[1]

PERIOD = clocks.PERIOD
CDR_CODE = 8
START_PERIODS = 40
HOLD_PERIODS = 4
# codes change a little after a ckip edge, as the logic's clock would change them
CHANGE_PHASE = 0.3e-9
CODE_EDGE = 50e-12
MAX_STEP = 10e-12

CLOCKS = ("clk_d", "clk_db", "clk_e", "clk_eb", "clk_m")
SUPPLIES = ("vdd_cdr", "vdd_mon")
LEVELS = ("spice/pi_cdr.spice", "spice/pi_mon.spice", "benches/clock_path.spice")


class BenchError(RuntimeError):
    pass


# Schedule

def plan(walk=True, cdr_code=CDR_CODE):
    """CDR and monitor code of every step.

    Step 0 is the start. Steps 1 to 64 move both interpolators together once
    round the circle. With walk set, steps 65 to 128 then move the monitor
    alone once round with the CDR held.
    """
    together = [(cdr_code + j) % CODES for j in range(CODES + 1)]
    if not walk:
        return together, list(together)
    alone = [(cdr_code + j) % CODES for j in range(1, CODES + 1)]
    return together + [cdr_code] * CODES, together + alone


def plan_walk(cdr_code=CDR_CODE):
    """The monitor's walk alone: step 0 holds both at the CDR's code, then steps 1 to 64 move
    the monitor once round with the CDR held, so it runs beside the circle of plan(walk=False)."""
    alone = [(cdr_code + j) % CODES for j in range(1, CODES + 1)]
    return [cdr_code] * (CODES + 1), [cdr_code] + alone


WALK_PARTS = 2


def plan_walk_parts(parts=WALK_PARTS, cdr_code=CDR_CODE):
    """The walk of plan_walk() cut into parts that run side by side: each holds the CDR at its
    code, starts with the monitor settled on the code before its first step, and takes the
    next CODES / parts steps. Their steps 1 on, in order, are the walk's steps 1 to 64."""
    if parts < 1 or CODES % parts:
        raise BenchError(f"{parts} parts do not divide {CODES} codes")
    cdr, monitor = plan_walk(cdr_code)
    size = CODES // parts
    return [(cdr[:size + 1], monitor[part * size:(part + 1) * size + 1]) for part in range(parts)]


def change_time(step):
    """Time at which a step's codes are in place; step 0 holds from the start."""
    if step == 0:
        return 0.0
    return (START_PERIODS + (step - 1) * HOLD_PERIODS) * PERIOD + CHANGE_PHASE


def windows(count):
    """(start, stop) of every step."""
    return [(change_time(step), change_time(step + 1)) for step in range(count)]


def code_sources(prefix, codes, vdd):
    """PWL sources of one interpolator's weights and signs."""
    first = change_time(1) - HOLD_PERIODS * PERIOD
    points = clocks.schedule(codes, first, HOLD_PERIODS * PERIOD, CODE_EDGE, vdd)
    nets = [f"w{prefix}{j}" for j in reversed(range(16))] + [f"si{prefix}", f"sq{prefix}"]
    lines = []
    for net, line in zip(nets, points):
        text = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in line)
        lines.append(f"v{net} {net} 0 pwl({text})")
    return lines


def deck(header, netlist, vdd, output, cdr, monitor):
    """The clock path with both interpolators stepping through their codes, a step each entry."""
    if len(cdr) != len(monitor) or not cdr:
        raise BenchError("the CDR and the monitor need one code each for every step")
    stop = change_time(len(cdr))
    probes = [f"v({name})" for name in CLOCKS] + [f"i({name})" for name in SUPPLIES]
    lines = ["* clock path: monitor walk with the CDR held", f".include {header}", f".include {netlist}",
             *(f".include {ROOT / level}" for level in LEVELS), ".options klu",
             *clocks.bench_clocks(), *code_sources("c", cdr, vdd), *code_sources("m", monitor, vdd),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "save " + " ".join(probes), f"tran 1p {stop:.6e} 0 {MAX_STEP:g}",
             f"wrdata {output} " + " ".join(probes), "quit", ".endc", ".end"]
    return lines, probes, stop


# Measures

def step_edges(edges, start, stop, least=HOLD_PERIODS - 1):
    """First and last edge inside a step's window."""
    inside = np.asarray(edges)[(np.asarray(edges) >= start) & (np.asarray(edges) < stop)]
    if inside.size < least:
        raise BenchError(f"{inside.size} edges in the step at {start * 1e9:.2f} ns, fewer than {least}")
    return float(inside[0]), float(inside[-1])


def pull(first, settled):
    """Largest distance of settled and of first edges from the settled edges' mean phase."""
    return clocks.movement(settled, settled, PERIOD), clocks.movement(first, settled, PERIOD)


def lag(lead, lagging):
    """Time of each lagging edge after its lead edge, folded into half a period either way."""
    lead, lagging = np.asarray(lead, dtype=float), np.asarray(lagging, dtype=float)
    if lead.shape != lagging.shape or lead.size == 0:
        raise BenchError("lead and lagging edges must pair one to one")
    return clocks.wrap(lagging - lead, PERIOD)


def following(edges, after, name):
    later = edges[edges > after]
    if later.size == 0 or later[0] - after >= PERIOD:
        raise BenchError(f"no {name} edge within a period after {after * 1e9:.3f} ns")
    return float(later[0])


def quality(rises, falls, start, stop):
    """Duty-cycle error and edge spacing over the last whole period of a step.

    Returns the clk_d high-time error and clk_db's rise error against half a
    period, and the spacing of clk_e after clk_d and of clk_eb after clk_db.
    """
    whole = rises["clk_d"][(rises["clk_d"] >= start) & (rises["clk_d"] + PERIOD <= stop)]
    if whole.size == 0:
        raise BenchError(f"no whole clk_d period in the step at {start * 1e9:.2f} ns")
    edge = whole[-1]
    fall = following(falls["clk_d"], edge, "clk_d falling")
    odd = following(rises["clk_db"], edge, "clk_db")
    return {"high": fall - edge - PERIOD / 2, "odd": odd - edge - PERIOD / 2,
            "even_spacing": following(rises["clk_e"], edge, "clk_e") - edge,
            "odd_spacing": following(rises["clk_eb"], odd, "clk_eb") - odd}


def rising(table, vdd, names):
    """Mid-supply rising and falling edges of each clock that switches."""
    time = table["time"]
    rises, falls = {}, {}
    for name in names:
        value = table[f"v({name})"]
        if np.ptp(value) < 0.5 * vdd:
            raise BenchError(f"{name} does not switch")
        rises[name] = crossings(time, value, vdd / 2, "rise")
        falls[name] = crossings(time, value, vdd / 2, "fall")
    return rises, falls


def walk_parts_figures(tables, vdd):
    """clk_d's and clk_e's pull from the parts of plan_walk_parts(), each a table of its own run:
    every part's steps 1 on, together, are the 64 steps of the walk."""
    if len(tables) != WALK_PARTS:
        raise BenchError(f"{len(tables)} walk parts, expected {WALK_PARTS}")
    size = CODES // WALK_PARTS
    steps = windows(size + 1)[1:]
    # each part's edges follow the last part's by whole periods, which keeps every phase
    shift = np.ceil(steps[-1][1] / PERIOD) * PERIOD
    edges = {"clk_d": [], "clk_e": []}
    for index, table in enumerate(tables):
        rises, _ = rising(table, vdd, CLOCKS)
        if table["time"][-1] < steps[-1][1] * 0.999:
            raise BenchError("a walk part stopped before its last step")
        for name in edges:
            edges[name] += [np.add(step_edges(rises[name], start, stop), index * shift)
                            for start, stop in steps]
    figures = {}
    for name, found in edges.items():
        found = np.array(found)
        settled, first = pull(found[:, 0], found[:, 1])
        figures[f"{name}_move_settled_ps"] = settled * 1e12
        figures[f"{name}_move_first_ps"] = first * 1e12
    return figures


def analyse(table, vdd, count, walk=True):
    """Figures of a run of plan(): both together, then the walk with walk set."""
    time = table["time"]
    rises, falls = rising(table, vdd, CLOCKS)

    steps = windows(count)
    both = steps[1:CODES + 1]
    alone = steps[CODES + 1:]
    if len(both) != CODES or len(alone) != (CODES if walk else 0):
        raise BenchError(f"{count} steps do not fit the plan")

    # monitor alone, CDR held
    figures = {}
    for name in ("clk_d", "clk_e") if walk else ():
        edges = np.array([step_edges(rises[name], start, stop) for start, stop in alone])
        settled, first = pull(edges[:, 0], edges[:, 1])
        figures[f"{name}_move_settled_ps"] = settled * 1e12
        figures[f"{name}_move_first_ps"] = first * 1e12

    # both at equal codes
    data = [step_edges(rises["clk_d"], start, stop)[1] for start, stop in both]
    monitor = [step_edges(rises["clk_m"], start, stop)[1] for start, stop in both]
    lags = lag(data, monitor)
    figures["clk_m_lag_min_ps"] = float(np.min(lags)) * 1e12
    figures["clk_m_lag_max_ps"] = float(np.max(lags)) * 1e12

    found = [quality(rises, falls, start, stop) for start, stop in both]
    high = max(abs(item["high"]) for item in found)
    odd = max(abs(item["odd"]) for item in found)
    spacing = [item[key] for item in found for key in ("even_spacing", "odd_spacing")]
    figures["clk_d_high_error_ps"] = high * 1e12
    figures["clk_db_error_ps"] = odd * 1e12
    figures["duty_error_ps"] = max(high, odd) * 1e12
    figures["edge_spacing_min_ps"] = min(spacing) * 1e12
    figures["edge_spacing_max_ps"] = max(spacing) * 1e12

    # supply over the last period before the first step
    inside = (time >= change_time(1) - PERIOD) & (time < change_time(1))
    for name in SUPPLIES:
        current = -np.trapezoid(table[f"i({name})"][inside], time[inside]) / np.ptp(time[inside])
        figures[f"pi_{name[4:]}_ma"] = current * 1e3
    return figures


def main():
    """Both together then the walk by default; --no-walk runs both together alone and
    --walk-only the walk alone, so that the two can run as separate benches."""
    options = set(sys.argv[1:])
    if not options <= {"--no-walk", "--walk-only"} or len(options) > 1:
        raise BenchError(f"options are --no-walk or --walk-only, got {' '.join(sys.argv[1:])}")
    walk = "--no-walk" not in options
    together = "--walk-only" not in options
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    output = "clock_path.dat"
    if together:
        cdr, monitor = plan(walk)
        lines, probes, stop = deck(header, netlist, vdd, output, cdr, monitor)
        _, table = run_batch(lines, workdir, "clock_path", output=output, columns=probes)
        if table["time"][-1] < stop * 0.999:
            raise BenchError("the transient stopped early")
        figures = analyse(table, vdd, len(cdr), walk)
    else:
        # the walk's halves share no state but the settled start, so they run side by side,
        # one ngspice thread each
        def part(index, codes):
            name = f"clock_path_walk{index + 1}"
            lines, probes, _ = deck(header, netlist, vdd, f"{name}.dat", *codes)
            return run_batch(lines, workdir, name, output=f"{name}.dat", columns=probes)[1]

        with ThreadPoolExecutor(max_workers=WALK_PARTS) as pool:
            tables = list(pool.map(part, range(WALK_PARTS), plan_walk_parts()))
        figures = walk_parts_figures(tables, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, KeyError, OSError, ValueError) as failure:
        print(f"clock path bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
