"""Monitor threshold grid: every thr_dac code relative to code 0, at the CTLE output."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from spice_session import Session, SpiceError, figures, front_end_includes, front_end_instance, run
from steps import summary
from trim_search import code_bits, search

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1e-9
EDGE = 40e-12
# the comparator regenerates in about 40 ps at ff
STEP = 10e-12
CODES = range(-32, 32)
NOMINAL_LSB_MV = 5.1

# bisection, one decision after each preset cycle
RESOLUTION_MV = 0.125
WINDOW_MV = 0.5
FIRST_WINDOW_MV = 8.0
DECISIONS = 24
TRIM_COUNT = 4
MEMORY_CYCLES = 8
CHANGE_AT = 0.2e-9
# beyond the trim range, so a preset decides zero at any trim code
PRESET_MV = 60.0
SAMPLE_DELAY = 0.45e-9
# the CTLE output is read this long before the monitor's clock rises
SAMPLE_LEAD = 20e-12
# the last decision is read 0.1 ns after the last full period
TAIL = 0.1e-9

# the monitor alone sees the CTLE's output level through its output impedance
SOURCE_OHMS = 400
LINE_VCM = 1.1
Q_LOAD = "8f"
QB_LOAD = "3f"
SPAN_CODES = (-32, 31)
# differential line level for the CTLE's DC gain
GAIN_LEVEL = 0.1

# rising edge of each front-end clock within the period, monitor at roam 0
FRONT_END_CLOCKS = {"de": 0.5, "do": 0.0, "ee": 0.75, "eo": 0.25, "mon": 0.5}

# starting guesses only: without them the bandgap's operating point at ff passes
# through a failed gmin step that overflows a resistor expression
NODESET = ".nodeset v(vbn)=0.9 v(vref)=1.2 v(xbias.nb)=1.2 v(xbias.nb1)=0.9"


class GridError(RuntimeError):
    pass


def level_deck(header, netlist):
    return "\n".join([
        "* ctle output level for the threshold grid",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "xbias vbn vref 0 vdd 0 vbnc rx_bias",
        NODESET,
        f"vline line 0 {LINE_VCM}",
        "rinp line inp 50",
        "rinn line inn 50",
        "vlong long 0 0",
        "vcal cal 0 0",
        "xctle inp inn line outp outn long cal vbn vref vdd 0 ctle",
        ".control",
        "op",
        "let common = (v(outp) + v(outn)) / 2",
        "print common",
        ".endc",
        ".end",
        "",
    ])


def ctle_level(header, netlist, workdir):
    text, _ = run(level_deck(header, netlist), workdir, "grid_level")
    found = figures(text)
    if "common" not in found:
        raise GridError("ctle level run printed no common mode")
    return found["common"]


def clock_source(name, node, rise):
    """A 1 GHz clock from 50 ohm through the slicer clock buffer, rising a fraction rise into each period."""
    delay = (rise * PERIOD - EDGE / 2) % PERIOD
    return [f"vclock_{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
            f"rclock_{name} {node}_src {node}_in 50",
            f"xclock_{name} {node}_in {node} vdd 0 clkbuf"]


def monitor_deck(header, netlist, common_mode):
    bits = []
    for bit in range(5, -1, -1):
        bits += [f"vt_mon_{bit} t_mon_{bit} 0 0", f"vh_{bit} h_{bit} 0 0"]
    trim = " ".join(f"t_mon_{bit}" for bit in range(5, -1, -1))
    threshold = " ".join(f"h_{bit}" for bit in range(5, -1, -1))
    return "\n".join([
        "* monitor threshold grid",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'monitor.spice'}",
        "vdd vdd 0 {vdd}",
        "xbias vbn vref 0 vdd 0 vbnc rx_bias",
        NODESET,
        "",
        *clock_source("mon", "ck_mon", FRONT_END_CLOCKS["mon"]),
        "",
        "* input at the ctle output level and impedance",
        f"vinp sourcep 0 pwl(0 {common_mode} 1 {common_mode})",
        f"vinn sourcen 0 pwl(0 {common_mode} 1 {common_mode})",
        f"rinp sourcep outp {SOURCE_OHMS}",
        f"rinn sourcen outn {SOURCE_OHMS}",
        "",
        *bits,
        f"xmon outp outn ck_mon {trim} {threshold} q_mon qb_mon vbn vref vdd 0 monitor",
        f"cq q_mon 0 {Q_LOAD}",
        f"cqb qb_mon 0 {QB_LOAD}",
        ".end",
        "",
    ])


def front_end_gain(header, netlist, workdir):
    """DC gain from the line sources to the CTLE output, with every slicer's clock held low."""
    deck = front_end_deck(header, netlist).replace(".end\n", "")
    lines = [deck, ".control"]
    for name, level in (("up", GAIN_LEVEL), ("down", -GAIN_LEVEL)):
        lines += [f"alter @vinp[pwl] = [ 0 {LINE_VCM + level / 2} 1 {LINE_VCM + level / 2} ]",
                  f"alter @vinn[pwl] = [ 0 {LINE_VCM - level / 2} 1 {LINE_VCM - level / 2} ]",
                  "op", f"let {name} = v(outp) - v(outn)", f"print {name}"]
    lines += [".endc", ".end", ""]
    text, _ = run("\n".join(lines), workdir, "grid_gain")
    found = figures(text)
    if "up" not in found or "down" not in found:
        raise GridError("the CTLE gain run printed no output")
    gain = (found["up"] - found["down"]) / (2 * GAIN_LEVEL)
    if not 0.05 < gain < 5:
        raise GridError(f"CTLE gain {gain:.3f} from the line is implausible")
    return gain


def front_end_deck(header, netlist):
    lines = ["* monitor threshold span at the CTLE output", f".include {header}", f".include {netlist}",
             *front_end_includes(), "vdd vdd 0 {vdd}", NODESET.replace("xbias", "xfe.xbias"),
             "vlong long 0 0", "vcal cal 0 0", "",
             "* line at the termination's common mode, from 50 ohm",
             f"vinp linep 0 pwl(0 {LINE_VCM} 1 {LINE_VCM})",
             f"vinn linen 0 pwl(0 {LINE_VCM} 1 {LINE_VCM})",
             "rlinep linep padp 50", "rlinen linen padn 50", ""]
    for name, rise in FRONT_END_CLOCKS.items():
        lines += clock_source(name, f"ck_{name}", rise)
    for name in FRONT_END_CLOCKS:
        lines += [f"vt_{name}_{bit} t_{name}_{bit} 0 0" for bit in range(5, -1, -1)]
    lines += [f"vh_{bit} h_{bit} 0 0" for bit in range(5, -1, -1)]
    lines += ["", front_end_instance(), ".end", ""]
    return "\n".join(lines)


class Monitor:
    """Decisions of the monitor with its input held at one level a clock cycle.

    The input sources sit at common_mode plus and minus half the level, divided by gain:
    the monitor's own input with gain 1, or the pads ahead of the CTLE.
    """

    def __init__(self, session, supply, common_mode, gain=1.0, read_output=False, output="grid_run.dat"):
        self.session = session
        self.output = output
        self.supply = supply
        self.common_mode = common_mode
        self.gain = gain
        self.read_output = read_output
        self.cycles = 0
        self.code = None
        # CTLE output read at each drive, kept apart for each threshold code: the residue of
        # the last decision's kickback at the sampling instant depends on the code
        self.transfer = {}

    def set_bits(self, prefix, bits):
        self.session.set_sources({f"v{prefix}_{bit}": self.supply if value else 0
                                  for bit, value in zip(range(5, -1, -1), bits)})

    def set_trim(self, code):
        self.set_bits("t_mon", code_bits(code))

    def set_threshold(self, code):
        if not -32 <= code <= 31:
            raise GridError(f"threshold code {code} outside -32..31")
        word = code & 63
        self.set_bits("h", [(word >> bit) & 1 for bit in range(5, -1, -1)])
        self.code = code

    def run(self, levels_mv):
        """One transient with one clock cycle at each level; its decisions."""
        points = {"p": [], "n": []}
        for index, level in enumerate(levels_mv):
            # change the input in the reset phase, well away from the rising edge
            change = index * PERIOD + CHANGE_AT
            for side, sign in (("p", 1), ("n", -1)):
                value = self.common_mode + sign * level / self.gain / 2000
                if index == 0:
                    points[side].append((0.0, value))
                else:
                    points[side].append((change, points[side][-1][1]))
                    points[side].append((change + EDGE, value))
        for side in ("p", "n"):
            self.session.set_pwl(f"vin{side}", points[side])

        probes = ["v(ck_mon)", "v(q_mon)"] + (["v(outp)", "v(outn)"] if self.read_output else [])
        stop = len(levels_mv) * PERIOD + TAIL
        self.cycles += len(levels_mv)
        table = self.session.tran(STEP, stop, STEP, probes, self.output)
        time, clock, q = table["time"], table["v(ck_mon)"], table["v(q_mon)"]
        swing = clock.max()

        # decision of cycle k is read in its own reset phase
        high = clock > swing / 2
        rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
        if len(rises) != len(levels_mv):
            raise GridError(f"saw {len(rises)} clock edges for {len(levels_mv)} levels")
        decisions = [int(np.interp(time[rise] + SAMPLE_DELAY, time, q) > swing / 2) for rise in rises]
        if self.read_output:
            difference = (table["v(outp)"] - table["v(outn)"]) * 1000
            for level, rise in zip(levels_mv, rises):
                self.transfer.setdefault(self.code, {})[level] = float(
                    np.interp(time[rise] - SAMPLE_LEAD, time, difference))
        return decisions

    def decide(self, levels_mv, after=0):
        """Decisions at each level, every one after a cycle well below it (or above, after=1)."""
        # The comparator and the DAC keep a trace of the last decision, so every
        # measured cycle follows a forced decision to give all of them the same history.
        if after not in (0, 1):
            raise GridError(f"after must be 0 or 1, got {after!r}")
        preset = max(levels_mv) + PRESET_MV if after else min(levels_mv) - PRESET_MV
        levels = []
        for level in levels_mv:
            levels += [preset, level]
        decisions = self.run(levels)
        if decisions[0::2] != [after] * len(levels_mv):
            raise GridError(f"preset cycles decided {decisions[0::2]}, expected {after}")
        return decisions[1::2]

    def at_output(self, level_mv, code):
        """CTLE output differential seen at a drive level with the threshold at code, from the
        two nearest drives that were run at that code."""
        read = self.transfer.get(code)
        if not read:
            raise GridError(f"no CTLE output was read at threshold code {code}")
        drives = np.array(sorted(read))
        outputs = np.array([read[d] for d in drives])
        if not drives[0] <= level_mv <= drives[-1]:
            raise GridError(f"{level_mv:.3f} mV lies outside the drives that were run")
        return float(np.interp(level_mv, drives, outputs))


def locate(decide, guess_mv, window_mv, resolution_mv=RESOLUTION_MV):
    """Threshold by bisection to within resolution_mv, both ends of the final bracket decided.

    decide(level) returns the decision at one differential input level in mV.
    """
    low, high = guess_mv - window_mv, guess_mv + window_mv
    low_seen = high_seen = False
    reach = 4 * window_mv
    for _ in range(DECISIONS):
        if high - low > resolution_mv * 1.001:
            level = 0.5 * (low + high)
        elif not low_seen:
            level = low
        elif not high_seen:
            level = high
        else:
            return 0.5 * (low + high)

        decision = decide(level)
        if decision not in (0, 1):
            raise GridError(f"decision {decision!r} at {level:.3f} mV")
        if decision:
            if level == low:
                # outside the window: move past it, four times as far each time
                low, high, high_seen = low - reach, low, True
                reach *= 4
            else:
                high, high_seen = level, True
        else:
            if level == high:
                low, high, low_seen = high, high + reach, True
                reach *= 4
            else:
                low, low_seen = level, True
    raise GridError(f"no threshold found near {guess_mv:.2f} mV in {DECISIONS} decisions")


def walk(measure_code, directions=(1, -1)):
    """Threshold of every code, walking out from code 0 with the last step as the guess.

    measure_code(code, guess_mv, window_mv) returns the threshold in mV. With one direction
    the walk covers code 0 and the codes on that side.
    """
    if not directions or any(direction not in (1, -1) for direction in directions):
        raise GridError(f"walk directions must be 1 or -1, got {directions!r}")
    values = {0: measure_code(0, 0.0, FIRST_WINDOW_MV)}
    for direction in directions:
        code = direction
        while code in CODES:
            previous = values[code - direction]
            if abs(code) == 1:
                guess, window = previous + direction * NOMINAL_LSB_MV, FIRST_WINDOW_MV
            else:
                guess, window = 2 * previous - values[code - 2 * direction], WINDOW_MV
            values[code] = measure_code(code, guess, window)
            code += direction
    return values


def supply_voltage(header):
    """The corner's vdd, from signoff's environment or else the header's parameter line."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1] == "vdd" and words[2] == "=":
            return float(words[3])
    raise GridError(f"no vdd parameter in {header}")


def grid(header, netlist, workdir, supply, log):
    """Monitor alone: trim at code 0, its code 0 threshold and its decision memory."""
    common_mode = ctle_level(header, netlist, workdir)
    if not 1.0 < common_mode < 1.6:
        raise GridError(f"ctle output level {common_mode:.3f} V is implausible")
    log.write(f"ctle output common mode {common_mode:.4f} V\n")

    with Session(monitor_deck(header, netlist, common_mode), workdir, "grid_monitor", log) as session:
        monitor = Monitor(session, supply, common_mode)
        monitor.set_threshold(0)

        def ones(code):
            monitor.set_trim(code)
            return sum(monitor.decide([0.0] * TRIM_COUNT))

        trim = search(ones, TRIM_COUNT)
        if trim.failed:
            raise GridError(f"monitor trim search ran out of range at {trim.code}")
        monitor.set_trim(trim.code)
        log.write(f"monitor trim code {trim.code}\n")

        # decision memory at code 0: the threshold after a one, and a run held between both
        zero = locate(lambda level: monitor.decide([level])[0], 0.0, FIRST_WINDOW_MV)
        after_one = locate(lambda level: monitor.decide([level], after=1)[0], zero, WINDOW_MV)
        held = 0.5 * (zero + after_one)
        pattern = monitor.run([held - PRESET_MV] + [held] * MEMORY_CYCLES)[1:]
        log.write(f"code 0 threshold {zero:.3f} mV after a zero, {after_one:.3f} mV after a one; "
                  f"held at {held:.3f} mV it decided {''.join(map(str, pattern))}\n")
        log.write(f"{session.runs} transients, {monitor.cycles} clock cycles\n")
    return zero, trim.code, after_one


def front_end_walk(header, netlist, workdir, supply, trim, log):
    """Every code's threshold at the CTLE output, every slicer clocked.

    The monitor alone, driven through 400 ohm, read its span 6 % (tt) to 18 % (ff) wider than
    the CTLE output does, and its steps grew towards the ends, so the steps are taken here.
    Each code is located in drive units (the line level times the CTLE's small-signal gain),
    then turned into the CTLE output's own differential from the drives that were run.
    """
    gain = front_end_gain(header, netlist, workdir)
    log.write(f"front end: CTLE output over line level {gain:.4f} in the short setting\n")

    def half(direction):
        # each side of code 0 in its own ngspice session, so the two halves run side by side
        name = "up" if direction > 0 else "down"
        with Session(front_end_deck(header, netlist), workdir, f"grid_front_end_{name}") as session:
            monitor = Monitor(session, supply, LINE_VCM, gain=gain, read_output=True,
                              output=f"grid_run_{name}.dat")
            monitor.set_trim(trim)

            def measure_code(code, guess, window):
                monitor.set_threshold(code)
                return locate(lambda level: monitor.decide([level])[0], guess, window)

            drives = walk(measure_code, (direction,))
            found = {code: monitor.at_output(drive, code) for code, drive in drives.items()}
            return drives, found, session.runs, monitor.cycles

    with ThreadPoolExecutor(max_workers=2) as pool:
        (up, up_found, up_runs, up_cycles), (down, down_found, down_runs, down_cycles) = \
            pool.map(half, (1, -1))
    # both halves locate code 0 on the same circuit in the same way, so they must agree
    if abs(up[0] - down[0]) > RESOLUTION_MV:
        raise GridError(f"the two halves put code 0 at {up[0]:.3f} and {down[0]:.3f} mV")
    drives = {**down, **up}
    found = {**down_found, **up_found}
    for code in (0,) + SPAN_CODES:
        log.write(f"front end: code {code} decides at {drives[code] / gain:.3f} mV at the line, "
                  f"{found[code]:.3f} mV at the CTLE output\n")
    log.write(f"front end: {up_runs + down_runs} transients, {up_cycles + down_cycles} clock cycles "
              f"in two sessions\n")
    return drives, found


def measure(header, netlist, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    supply = supply_voltage(header)
    try:
        with open(workdir / "grid_threshold.log", "w") as log:
            zero_alone, trim, after_one = grid(header, netlist, workdir, supply, log)
            drives, found = front_end_walk(header, netlist, workdir, supply, trim, log)
    except SpiceError as error:
        raise GridError(str(error)) from error

    zero = found[0]
    points = [(code, found[code] - zero) for code in CODES]
    with open(workdir / "grid_threshold.csv", "w") as handle:
        handle.write("code,drive_mv,ctle_output_mv,relative_mv\n")
        for code in CODES:
            handle.write(f"{code},{drives[code]:.4f},{found[code]:.4f},{found[code] - zero:.4f}\n")
    result = summary(points)
    return {
        "thr_low_mv": result["low"],
        "thr_high_mv": result["high"],
        "thr_step_max_mv": result["step_max"],
        "thr_step_min_mv": result["step_min"],
        "thr_code0_mv": zero,
        "thr_memory_mv": after_one - zero_alone,
    }


if __name__ == "__main__":
    header, netlist, workdir = sys.argv[1:4]
    for name, value in measure(header, netlist, workdir).items():
        print(f"{name} = {value:.4g}")
