"""Monitor threshold grid: the input-referred threshold of every thr_dac code, relative to code 0."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from steps import summary
from trim_search import code_bits, search

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1e-9
EDGE = 40e-12
STEP = 25e-12
CODES = range(-32, 32)
NOMINAL_LSB_MV = 5.1

# staircase search, one transient a pass
LEVELS = 5
WINDOW_MV = 0.25
FIRST_WINDOW_MV = 4.0
RETRIES = 8
TRIM_COUNT = 4
CHANGE_AT = 0.2e-9
PRESET_MV = 20.0
SAMPLE_DELAY = 0.45e-9
# the last decision is read 0.1 ns after the last full period
TAIL = 0.1e-9

# ctle output level and impedance seen by the monitor
SOURCE_OHMS = 400
LINE_VCM = 1.1
Q_LOAD = "8f"
QB_LOAD = "3f"


class GridError(RuntimeError):
    pass


class Spice:
    """ngspice in pipe mode, so one loaded circuit serves every search step."""

    MARKER = "@@grid-done"
    FAILURES = ("error", "singular", "timestep too small", "doanalyses", "aborted")

    def __init__(self, deck, workdir, log):
        self.log = log
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise GridError(f"ngspice ended during '{text}'")
            line = line.rstrip("\n")
            if line.strip() == self.MARKER:
                break
            lines.append(line)
        self.log.write("\n".join(lines) + "\n")
        for line in lines:
            lowered = line.lower()
            if lowered.startswith("ngspice") and "->" in lowered:
                continue
            if any(word in lowered for word in self.FAILURES) and "warning" not in lowered:
                raise GridError(f"ngspice reported '{line.strip()}' during '{text}'")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)


def level_deck(header, netlist):
    return "\n".join([
        "* ctle output level for the threshold grid",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "xbias vbn vref 0 vdd 0 rx_bias",
        f"vline line 0 {LINE_VCM}",
        "rinp line inp 50",
        "rinn line inn 50",
        "vlong long 0 0",
        "vcal cal 0 0",
        "xctle inp inn line outp outn long cal vbn vref vdd 0 ctle",
        ".control",
        "op",
        "print (v(outp) + v(outn)) / 2",
        ".endc",
        ".end",
        "",
    ])


def ctle_level(header, netlist, workdir, log):
    path = workdir / "grid_level.sp"
    path.write_text(level_deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GridError(f"ctle level run failed with code {result.returncode}")
    for line in result.stdout.splitlines():
        if "=" in line and line.split("=")[0].strip().startswith("(v(outp)"):
            return float(line.split("=")[1])
    raise GridError("ctle level run printed no common mode")


def monitor_deck(header, netlist, common_mode):
    bits = []
    for bit in range(5, -1, -1):
        bits += [f"vt{bit} t{bit} 0 0", f"vh{bit} h{bit} 0 0"]
    trim = " ".join(f"t{bit}" for bit in range(5, -1, -1))
    threshold = " ".join(f"h{bit}" for bit in range(5, -1, -1))
    return "\n".join([
        "* monitor threshold grid",
        f".include {header}",
        ".option bypass=1",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'monitor.spice'}",
        "vdd vdd 0 {vdd}",
        "xbias vbn vref 0 vdd 0 rx_bias",
        "",
        "* 1 GHz clock from 50 ohm through the slicer clock buffer",
        f"vclock clocksrc 0 pulse(0 {{vdd}} {PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "rclock clocksrc clockin 50",
        "xclock clockin clk vdd 0 clkbuf",
        "",
        "* input at the ctle output level and impedance",
        f"vinp sourcep 0 pwl(0 {common_mode} 1 {common_mode})",
        f"vinn sourcen 0 pwl(0 {common_mode} 1 {common_mode})",
        f"rinp sourcep inp {SOURCE_OHMS}",
        f"rinn sourcen inn {SOURCE_OHMS}",
        "",
        *bits,
        f"xmon inp inn clk {trim} {threshold} q qb vbn vref vdd 0 monitor",
        f"cq q 0 {Q_LOAD}",
        f"cqb qb 0 {QB_LOAD}",
        ".end",
        "",
    ])


class Monitor:
    def __init__(self, spice, workdir, common_mode, supply):
        self.spice = spice
        self.supply = supply
        self.workdir = workdir
        self.common_mode = common_mode
        self.runs = 0

    def set_bits(self, prefix, bits):
        for bit, value in zip(range(5, -1, -1), bits):
            self.spice.command(f"alter v{prefix}{bit} dc = {self.supply if value else 0}")

    def set_trim(self, code):
        self.set_bits("t", code_bits(code))

    def set_threshold(self, code):
        if not -32 <= code <= 31:
            raise GridError(f"threshold code {code} outside -32..31")
        word = code & 63
        self.set_bits("h", [(word >> bit) & 1 for bit in range(5, -1, -1)])

    def decide(self, levels_mv):
        """One transient, each level preceded by a cycle well below it; returns the decisions."""
        # The comparator remembers its last decision, so every measured cycle follows a
        # forced low decision to give all of them the same history.
        low = min(levels_mv) - PRESET_MV
        levels = []
        for level in levels_mv:
            levels += [low, level]
        points = {"p": [], "n": []}
        for index, level in enumerate(levels):
            # change the input in the reset phase, well away from the rising edge
            change = index * PERIOD + CHANGE_AT
            for side, sign in (("p", 1), ("n", -1)):
                value = self.common_mode + sign * level / 2000
                if index == 0:
                    points[side].append((0.0, value))
                else:
                    points[side].append((change, points[side][-1][1]))
                    points[side].append((change + EDGE, value))
        stop = len(levels) * PERIOD + TAIL
        for side in ("p", "n"):
            values = " ".join(f"{t:.6g} {v:.9f}" for t, v in points[side])
            self.spice.command(f"alter @vin{side}[pwl] = [ {values} ]")

        self.runs += 1
        data = self.workdir / "grid_run.dat"
        if data.exists():
            data.unlink()
        self.spice.command(f"tran {STEP} {stop:.6g} 0 {STEP}")
        self.spice.command(f"wrdata {data.name} v(clk) v(q)")
        self.spice.command("destroy all")
        time, clock, q = read_wrdata(data, 2)
        swing = clock.max()

        # decision of cycle k is read in its own reset phase
        high = clock > swing / 2
        rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
        if len(rises) != len(levels):
            raise GridError(f"saw {len(rises)} clock edges for {len(levels)} levels")
        decisions = [int(np.interp(time[rise] + SAMPLE_DELAY, time, q) > swing / 2) for rise in rises]
        return decisions[1::2]


def bracket(levels, decisions):
    """Highest level decided low and lowest decided high, from a rising staircase."""
    if len(levels) != len(decisions):
        raise GridError("levels and decisions differ in length")
    if any(b < a for a, b in zip(decisions, decisions[1:])):
        raise GridError(f"decisions not monotonic in the input: {decisions}")
    if all(decisions):
        return None, levels[0]
    if not any(decisions):
        return levels[-1], None
    first = decisions.index(1)
    return levels[first - 1], levels[first]


def enclose(monitor, guess_mv, window_mv):
    """Two neighbouring levels, the lower decided low and the upper decided high."""
    low, high = guess_mv - window_mv, guess_mv + window_mv
    for _ in range(RETRIES):
        levels = list(np.linspace(low, high, LEVELS))
        found_low, found_high = bracket(levels, monitor.decide(levels))
        if found_low is not None and found_high is not None:
            return found_low, found_high

        # move the window past the side that saw no change, and widen it
        width = 4 * (high - low)
        if found_low is None:
            low, high = found_high - width, found_high
        else:
            low, high = found_low, found_low + width
    raise GridError(f"no decision change near {guess_mv:.2f} mV")


def refine(monitor, guess_mv, window_mv, passes):
    """Input-referred threshold, the middle of a bracket narrowed by each further pass."""
    low, high = enclose(monitor, guess_mv, window_mv)
    for _ in range(passes - 1):
        levels = list(np.linspace(low, high, LEVELS + 2)[1:-1])
        inner_low, inner_high = bracket(levels, monitor.decide(levels))
        low = low if inner_low is None else inner_low
        high = high if inner_high is None else inner_high
    return 0.5 * (low + high)


def supply_voltage(header):
    """The corner's vdd, from signoff's environment or else the header's parameter line."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1] == "vdd" and words[2] == "=":
            return float(words[3])
    raise GridError(f"no vdd parameter in {header}")


def read_wrdata(path, columns):
    if not path.exists():
        raise GridError(f"no simulation output {path}")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * columns or len(raw) < 10:
        raise GridError(f"unexpected table shape {raw.shape} in {path}")
    return [raw[:, 0]] + [raw[:, 2 * i + 1] for i in range(columns)]


def measure(header, netlist, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    with open(workdir / "grid_threshold.log", "w") as log:
        common_mode = ctle_level(header, netlist, workdir, log)
        if not 1.0 < common_mode < 1.6:
            raise GridError(f"ctle output level {common_mode:.3f} V is implausible")
        log.write(f"ctle output common mode {common_mode:.4f} V\n")

        deck = workdir / "grid_threshold.sp"
        deck.write_text(monitor_deck(header, netlist, common_mode))
        spice = Spice(deck, workdir, log)
        try:
            monitor = Monitor(spice, workdir, common_mode, supply_voltage(header))

            # trim at threshold code 0, zero differential input
            monitor.set_threshold(0)

            def ones(code):
                monitor.set_trim(code)
                decisions = monitor.decide([0.0] * TRIM_COUNT)
                return sum(decisions)

            trim = search(ones, TRIM_COUNT)
            if trim.failed:
                raise GridError(f"monitor trim search ran out of range at {trim.code}")
            monitor.set_trim(trim.code)
            log.write(f"monitor trim code {trim.code}\n")

            # every code, walking out from code 0 with the last step as the guess
            values = {0: refine(monitor, 0.0, FIRST_WINDOW_MV, 3)}
            for direction in (1, -1):
                code = direction
                while code in CODES:
                    previous = values[code - direction]
                    if abs(code) == 1:
                        guess, window = previous + direction * NOMINAL_LSB_MV, FIRST_WINDOW_MV
                    else:
                        guess, window = 2 * previous - values[code - 2 * direction], WINDOW_MV
                    monitor.set_threshold(code)
                    values[code] = refine(monitor, guess, window, 3 if abs(code) == 1 else 1)
                    code += direction
            log.write(f"{monitor.runs} transients\n")
        finally:
            spice.close()

    zero = values[0]
    points = [(code, values[code] - zero) for code in CODES]
    with open(workdir / "grid_threshold.csv", "w") as handle:
        handle.write("code,threshold_mv,relative_mv\n")
        for code in CODES:
            handle.write(f"{code},{values[code]:.4f},{values[code] - zero:.4f}\n")
    result = summary(points)
    return {
        "thr_low_mv": result["low"],
        "thr_high_mv": result["high"],
        "thr_step_max_mv": result["step_max"],
        "thr_step_min_mv": result["step_min"],
        "thr_code0_mv": zero,
    }


if __name__ == "__main__":
    header, netlist, workdir = sys.argv[1:4]
    for name, value in measure(header, netlist, workdir).items():
        print(f"{name} = {value:.4g}")
