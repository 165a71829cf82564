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

# bisection, one decision a transient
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
# the last decision is read 0.1 ns after the last full period
TAIL = 0.1e-9

# ctle output level and impedance seen by the monitor
SOURCE_OHMS = 400
LINE_VCM = 1.1
Q_LOAD = "8f"
QB_LOAD = "3f"


# starting guesses only: without them the bandgap's operating point at ff passes
# through a failed gmin step that overflows a resistor expression
NODESET = ".nodeset v(vbn)=0.9 v(vref)=1.2 v(xbias.nb)=1.2 v(xbias.nb1)=0.9"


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
        NODESET,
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
        # A 25 ps step limit alone moved the thresholds by up to 1 mV from one transient to the
        # next at ff and put the input-referred step 9 % low. A tight truncation error limit keeps
        # every code within 1.3 % of a run at 2.5 ps and costs less than a finer step limit.
        ".option trtol=1",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'monitor.spice'}",
        "vdd vdd 0 {vdd}",
        "xbias vbn vref 0 vdd 0 rx_bias",
        NODESET,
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
        self.cycles = 0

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

    def run(self, levels_mv):
        """One transient with one clock cycle at each differential input level; its decisions."""
        points = {"p": [], "n": []}
        for index, level in enumerate(levels_mv):
            # change the input in the reset phase, well away from the rising edge
            change = index * PERIOD + CHANGE_AT
            for side, sign in (("p", 1), ("n", -1)):
                value = self.common_mode + sign * level / 2000
                if index == 0:
                    points[side].append((0.0, value))
                else:
                    points[side].append((change, points[side][-1][1]))
                    points[side].append((change + EDGE, value))
        stop = len(levels_mv) * PERIOD + TAIL
        for side in ("p", "n"):
            values = " ".join(f"{t:.6g} {v:.9f}" for t, v in points[side])
            self.spice.command(f"alter @vin{side}[pwl] = [ {values} ]")

        self.runs += 1
        self.cycles += len(levels_mv)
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
        if len(rises) != len(levels_mv):
            raise GridError(f"saw {len(rises)} clock edges for {len(levels_mv)} levels")
        return [int(np.interp(time[rise] + SAMPLE_DELAY, time, q) > swing / 2) for rise in rises]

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


def walk(measure_code):
    """Threshold of every code, walking out from code 0 with the last step as the guess.

    measure_code(code, guess_mv, window_mv) returns the threshold in mV.
    """
    values = {0: measure_code(0, 0.0, FIRST_WINDOW_MV)}
    for direction in (1, -1):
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
                return sum(monitor.decide([0.0] * TRIM_COUNT))

            trim = search(ones, TRIM_COUNT)
            if trim.failed:
                raise GridError(f"monitor trim search ran out of range at {trim.code}")
            monitor.set_trim(trim.code)
            log.write(f"monitor trim code {trim.code}\n")

            def measure_code(code, guess, window):
                monitor.set_threshold(code)
                return locate(lambda level: monitor.decide([level])[0], guess, window)

            values = walk(measure_code)

            # decision memory at code 0: the threshold after a one, and a run held between both
            monitor.set_threshold(0)
            after_one = locate(lambda level: monitor.decide([level], after=1)[0], values[0], WINDOW_MV)
            held = 0.5 * (values[0] + after_one)
            pattern = monitor.run([held - PRESET_MV] + [held] * MEMORY_CYCLES)[1:]
            log.write(f"code 0 threshold {values[0]:.3f} mV after a zero, {after_one:.3f} mV after a one; "
                      f"held at {held:.3f} mV it decided {''.join(map(str, pattern))}\n")
            log.write(f"{monitor.runs} transients, {monitor.cycles} clock cycles\n")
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
        "thr_memory_mv": after_one - zero,
    }


if __name__ == "__main__":
    header, netlist, workdir = sys.argv[1:4]
    for name, value in measure(header, netlist, workdir).items():
        print(f"{name} = {value:.4g}")
