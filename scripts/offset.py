#!/usr/bin/env python3
"""Offset bench: trim search with the CTLE in cal, then residual offset at the found trims."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from trim_search import code_bits, search_many

ROOT = Path(__file__).resolve().parents[1]

SLICERS = ["de", "do", "ee", "eo", "mon"]
# clock phase of each slicer in ns, as in the lane at roam 0
PHASE_NS = {"de": 0.0, "mon": 0.0, "ee": 0.25, "do": 0.5, "eo": 0.75}
PERIOD_NS = 1.0
COUNT = 4
WARMUP = 1

# residual ramp on the line, differential
RAMP_START_NS = 4.0
RAMP_NS = 24.0
RAMP_MV = 48.0

Q_LOAD = "8f"     # deserialiser flip-flop input plus wire
QB_LOAD = "3f"    # wire only


class BenchError(RuntimeError):
    pass


def deck_text(header, netlist):
    lines = [
        "* offset bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'slicer.spice'}",
        f".include {ROOT / 'spice' / 'monitor.spice'}",
        "",
        "vdd vdd 0 {vdd}",
        "xbias vbn vref 0 vdd 0 rx_bias",
        "vlong long 0 {vdd}",
        "vcal cal 0 {vdd}",
    ]

    # line drive, 50 ohm a side at the termination's common mode
    # rx_pad is left out because with it ahead of rx_term every time point took about 20 Newton
    # iterations, and its diodes and 200 fF do not move a DC offset.
    ramp_end = RAMP_START_NS + RAMP_NS
    half = RAMP_MV / 2000
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"vsrc{side} src{side} 0 pwl(0 1.1 1n 1.1 {RAMP_START_NS - 1}n {1.1 - sign * half} "
                     f"{ramp_end}n {1.1 + sign * half})")
        lines.append(f"rs{side} src{side} rx{side} 50")
    lines += [
        "xterm rxp rxn vcm vdd 0 rx_term",
        "xctle rxp rxn vcm outp outn long cal vbn vref vdd 0 ctle",
    ]

    # clocks, 40 ps edges, each through its own clock buffer
    for name in SLICERS:
        delay = PHASE_NS[name] + 0.2
        lines.append(f"vck_{name} cka_{name} 0 pulse(0 {{vdd}} {delay}n 40p 40p 460p {PERIOD_NS}n)")
        lines.append(f"xck_{name} cka_{name} ck_{name} vdd 0 clkbuf")

    # trim and threshold bits
    for name in SLICERS:
        for bit in range(6):
            lines.append(f"vt_{name}_{bit} t_{name}_{bit} 0 dc 0")
    for bit in range(6):
        lines.append(f"vh_{bit} h_{bit} 0 dc 0")

    # slicers, loaded by the deserialiser's first flip-flop
    trims = lambda name: " ".join(f"t_{name}_{bit}" for bit in range(5, -1, -1))
    for name in SLICERS[:4]:
        lines.append(f"x{name} outp outn ck_{name} {trims(name)} q_{name} qb_{name} vbn vdd 0 slicer")
    thr = " ".join(f"h_{bit}" for bit in range(5, -1, -1))
    lines.append(f"xmon outp outn ck_mon {trims('mon')} {thr} q_mon qb_mon vbn vref vdd 0 monitor")
    for name in SLICERS:
        lines.append(f"cq_{name} q_{name} 0 {Q_LOAD}")
        lines.append(f"cqb_{name} qb_{name} 0 {QB_LOAD}")
    lines.append(".nodeset " + " ".join(f"v(q_{n})={{vdd}} v(qb_{n})=0" for n in SLICERS))
    lines += [".end", ""]
    return "\n".join(lines)


class Session:
    """One ngspice process for the whole sample, so every step sees the same mismatch."""

    def __init__(self, deck, workdir, log):
        self.workdir = workdir
        self.log = log
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, *commands):
        for c in commands:
            self.proc.stdin.write(c + "\n")
        self.proc.stdin.write("echo @@end\n")
        self.proc.stdin.flush()
        text = []
        for line in self.proc.stdout:
            if line.strip() == "@@end":
                break
            text.append(line)
        else:
            raise BenchError("ngspice ended early")
        output = "".join(text)
        self.log.write(output)
        lowered = output.lower()
        if "error" in lowered and "no error" not in lowered or "aborted" in lowered:
            raise BenchError("ngspice reported an error:\n" + output[-2000:])
        return output

    def close(self):
        self.proc.stdin.write("quit\n")
        self.proc.stdin.flush()
        self.proc.wait(timeout=60)


def read_wrdata(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or len(data) < 10:
        raise BenchError(f"unexpected data in {path}: shape {data.shape}")
    return data[:, 0], data[:, 1::2]


def sample_times(name, cycles):
    # q is read 0.8 ns after each evaluating edge, well past clock-to-Q and before the next one
    return np.array([0.2 + PHASE_NS[name] + k * PERIOD_NS + 0.8 for k in range(cycles)]) * 1e-9


def set_codes(codes):
    return [f"alter vt_{name}_{bit} dc = {value * VDD}"
            for name, code in codes.items() for bit, value in zip(range(5, -1, -1), code_bits(code))]


def decisions(session, codes, workdir):
    session.command(*set_codes(codes))
    cycles = WARMUP + COUNT
    stop = (cycles + 1.2) * PERIOD_NS
    out = workdir / "search.dat"
    if out.exists():
        out.unlink()
    session.command(f"tran 10p {stop}n", "wrdata search.dat " + " ".join(f"v(q_{n})" for n in codes))
    t, v = read_wrdata(out, len(codes))
    ones = {}
    for i, name in enumerate(codes):
        level = np.interp(sample_times(name, cycles)[WARMUP:], t, v[:, i])
        if np.any((level > 0.2 * VDD) & (level < 0.8 * VDD)):
            raise BenchError(f"slicer {name} output not settled at a sampling point: {level}")
        ones[name] = int(np.sum(level > VDD / 2))
    return ones


def threshold(levels, bits):
    """Input level that best separates zeros (below) from ones (above) along a rising ramp."""
    levels = np.asarray(levels, float)
    bits = np.asarray(bits, int)
    if len(levels) != len(bits) or len(levels) < 4:
        raise BenchError("too few ramp decisions")
    errors = [np.sum(bits[:k] == 1) + np.sum(bits[k:] == 0) for k in range(len(bits) + 1)]
    best = np.flatnonzero(errors == np.min(errors))
    k = int(best[len(best) // 2])
    if k == 0 or k == len(bits):
        raise BenchError("the slicer did not change its decision over the ramp")
    return 0.5 * (levels[k - 1] + levels[k])


def residuals(t, signal_in, signal_out, q, names):
    """Residual offset of each slicer at its input, in volts, from one rising ramp.

    The CTLE output is taken from a straight-line fit over the ramp, so the kickback that
    rides on it at each sampling instant counts towards the slicer's own threshold. The
    zero is the fitted output where the line input crosses zero.
    """
    start = (RAMP_START_NS + 2) * 1e-9
    stop = (RAMP_START_NS + RAMP_NS - 1) * 1e-9
    window = (t > start) & (t < stop)
    slope, intercept = np.polyfit(t[window], signal_out[window], 1)
    in_slope, in_intercept = np.polyfit(t[window], signal_in[window], 1)
    if slope <= 0 or in_slope <= 0:
        raise BenchError(f"ramp not rising (output {slope:.3g} V/s, input {in_slope:.3g} V/s)")
    zero = slope * (-in_intercept / in_slope) + intercept
    result = {}
    for i, name in enumerate(names):
        edges = np.arange(0.2 + PHASE_NS[name], stop * 1e9, PERIOD_NS) * 1e-9
        edges = edges[edges > start]
        level = slope * (edges + 60e-12) + intercept
        bits = (np.interp(edges + 0.8e-9, t, q[:, i]) > VDD / 2).astype(int)
        result[name] = threshold(level, bits) - zero
    return result, slope / in_slope


def main():
    global VDD
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
    VDD = float(os.environ["SIGNOFF_VDD"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "offset.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    with open(workdir / "offset.log", "w") as log:
        session = Session(deck, workdir, log)

        # trim search, CTLE in cal
        steps = []
        def measure(codes):
            ones = decisions(session, codes, workdir)
            steps.append((dict(codes), dict(ones)))
            log.write(f"step codes {codes} ones {ones}\n")
            return ones
        searches = search_many(measure, SLICERS, COUNT)

        # residual with cal off and the trims applied
        session.command(*set_codes({name: searches[name].code for name in SLICERS}), "alter vcal dc = 0")
        stop = RAMP_START_NS + RAMP_NS + 1
        out = workdir / "ramp.dat"
        session.command(f"tran 10p {stop}n", "wrdata ramp.dat v(rxp,rxn) v(outp,outn) "
                        + " ".join(f"v(q_{n})" for n in SLICERS))
        session.close()
        t, v = read_wrdata(out, 2 + len(SLICERS))
        offsets, gain = residuals(t, v[:, 0], v[:, 1], v[:, 2:], SLICERS)
        log.write(f"ctle dc gain in ramp {gain:.3f}\n")

    worst = max(abs(o) for o in offsets.values())
    print(f"residual_mv = {1000 * worst:.3f}")
    for name in SLICERS:
        print(f"residual_{name}_mv = {1000 * offsets[name]:.3f}")
    for name in SLICERS:
        print(f"trim_{name} = {searches[name].code}")
    print(f"trim_failures = {sum(s.failed for s in searches.values())}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
