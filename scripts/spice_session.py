"""ngspice held open in pipe mode, batch runs of small decks, and their output tables."""

import re
import subprocess
from pathlib import Path

import numpy as np

MARKER = "@@spice-session-done"
PROMPT = re.compile(r"^ngspice \d+ ->")

# lowered substrings that void a run
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no such command",
            "fatal", "doanalyses", "simulation interrupted", "no circuit", "cannot open",
            "could not find")
# A stop at a breakpoint ends the analysis with "doAnalyses: <last message>" and "simulation
# interrupted". The last message can be a Newton failure that the transient had already
# recovered from by cutting its step, so both lines pass once the stop condition was met.
PAUSE_LINES = ("doanalyses:", "tran simulation interrupted", "simulation interrupted")

# A Newton step of an operating point can overflow a poly resistor's body expression ("out of
# range for ^"). ngspice then falls back to gmin or source stepping, and after those to a
# transient from zero, so the message passes when such a fallback completes later in the same
# output.
RETRIED = "out of range for"
RECOVERED = ("stepping completed", "transient op finished successfully")

START_COMMANDS = ("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8")


class SpiceError(RuntimeError):
    pass


def failures(text, tolerate=(), paused=False):
    """Lines of ngspice output that void a run.

    Warnings pass. Our own commands, echoed after the prompt, are skipped.
    """
    bad = []
    stopped = paused and "condition met: stop" in text.lower()
    recovered = max(text.lower().rfind(mark) for mark in RECOVERED)
    position = 0
    for line in text.splitlines(keepends=True):
        start, position = position, position + len(line)
        lowered = line.strip().lower()
        if RETRIED in lowered and start < recovered:
            continue
        if not lowered or PROMPT.match(lowered) or lowered.startswith("warning"):
            continue
        if stopped and lowered.startswith(PAUSE_LINES) and "timestep too small" not in lowered:
            continue
        if any(t.lower() in lowered for t in tolerate):
            continue
        if any(word in lowered for word in FAILURES):
            bad.append(line.strip())
    return bad


def number(value):
    """A value as ngspice reads it; strings pass unchanged."""
    if isinstance(value, str):
        return value
    return f"{float(value):.9g}"


def read_table(path, columns=None, min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lowered name."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no simulation output {path}")
    with open(path) as handle:
        names = handle.readline().lower().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable values: {error}") from error
    if len(names) < 2 or len(set(names)) != len(names):
        raise SpiceError(f"{path}: header {names} is not a scale and named columns")
    if data.shape[1] != len(names) or data.shape[0] < min_rows:
        raise SpiceError(f"{path}: {data.shape} values under {len(names)} names")
    if not np.isfinite(data).all():
        raise SpiceError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SpiceError(f"{path}: {names[0]} falls")
    table = {name: data[:, j] for j, name in enumerate(names)}
    if columns is not None:
        missing = [c for c in columns if c.lower() not in table]
        if missing:
            raise SpiceError(f"{path}: no column {', '.join(missing)}")
    return table


def write_deck(deck, workdir, name):
    """Deck text, lines or an existing path; returns the path ngspice reads."""
    if isinstance(deck, Path):
        if not deck.exists():
            raise SpiceError(f"no deck {deck}")
        return deck
    text = "\n".join(deck) if isinstance(deck, (list, tuple)) else str(deck)
    if not text.rstrip().lower().endswith(".end"):
        raise SpiceError(f"deck {name} does not end with .end")
    path = Path(workdir) / f"{name}.sp"
    path.write_text(text.rstrip() + "\n")
    return path


def spiceinit(workdir):
    """One thread a run, even before the first command reaches ngspice."""
    path = Path(workdir) / ".spiceinit"
    if not path.exists():
        path.write_text("set num_threads=1\nset ng_nomodcheck\n")


class Session:
    """One ngspice process in pipe mode, so a loaded circuit and its mismatch serve many runs."""

    def __init__(self, deck, workdir, name="session", log=None, tolerate=()):
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.tolerate = tuple(tolerate)
        self.paused = False
        self.runs = 0
        self.own_log = log is None
        self.log = open(self.workdir / f"{name}.out", "w") if log is None else log
        spiceinit(self.workdir)
        path = write_deck(deck, self.workdir, name)
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(path)], cwd=self.workdir,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        try:
            self.command(*START_COMMANDS)
        except SpiceError:
            self.kill()
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, *rest):
        if kind is None:
            self.close()
        else:
            self.kill()

    def command(self, *lines, paused=False):
        """Send lines, read to the marker, and raise on any failure line."""
        if self.process is None:
            raise SpiceError(f"{self.name}: session closed")
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.write(f"echo {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SpiceError(f"{self.name}: ngspice has exited") from error
        text = []
        for line in self.process.stdout:
            if line.strip() == MARKER:
                break
            text.append(line)
        else:
            raise SpiceError(f"{self.name}: ngspice ended during {lines[:3]}")
        output = "".join(text)
        self.log.write(output)
        self.log.flush()
        bad = failures(output, self.tolerate, paused)
        if bad:
            raise SpiceError(f"{self.name}: " + "; ".join(bad[:3]))
        return output

    def alter(self, device, value, parameter=None):
        """DC value of a source, value of a resistor or capacitor, or one named parameter."""
        if parameter is not None:
            self.command(f"alter @{device}[{parameter}] = {number(value)}")
        elif device[0].lower() in "vi":
            self.command(f"alter {device} dc = {number(value)}")
        else:
            self.command(f"alter {device} = {number(value)}")

    def set_sources(self, levels):
        """DC value of many sources in one exchange."""
        self.command(*(f"alter {source} dc = {number(value)}" for source, value in levels.items()))

    def set_pwl(self, source, points):
        """Replace a PWL source's points, given as (time in s, value) pairs."""
        times = [t for t, _ in points]
        if len(points) < 2 or any(b < a for a, b in zip(times, times[1:])):
            raise SpiceError(f"{source}: PWL times must not fall")
        text = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
        self.command(f"alter @{source}[pwl] = [ {text} ]")

    def tran(self, step, stop, max_step=None, probes=(), output="tran.dat", pause=None):
        """Transient from a fresh operating point, keeping only the probes.

        With pause set the run stops at that time and resume() carries it on. The table holds
        time and every probe by its lowered name.
        """
        if not probes:
            raise SpiceError("a transient must name its probes")
        self.probes = list(probes)
        self.output = self.workdir / output
        self.command("destroy all", "delete all", "save " + " ".join(self.probes))
        limit = f" 0 {number(max_step)}" if max_step else ""
        run = f"tran {number(step)} {number(stop)}{limit}"
        self.runs += 1
        self.paused = False
        self.stop = float(stop)
        return self.advance(run, pause)

    def resume(self, pause=None):
        """Carry a paused transient on to the next pause or its end."""
        if not self.paused:
            raise SpiceError(f"{self.name}: no paused transient to resume")
        return self.advance("resume", pause)

    def advance(self, run, pause):
        lines = ["delete all"] if self.paused else []
        if pause is not None:
            lines.append(f"stop when time > {number(pause)}")
        self.command(*lines, run, paused=pause is not None)
        self.paused = pause is not None
        if self.output.exists():
            self.output.unlink()
        self.command(f"wrdata {self.output} " + " ".join(self.probes))
        table = read_table(self.output, self.probes)
        end = float(pause if pause is not None else self.stop)
        last = table[next(iter(table))][-1]
        if last < end * (1 - 1e-6):
            raise SpiceError(f"{self.name}: transient ended at {last:.4g} s, before {end:.4g} s")
        return table

    def kill(self):
        """End ngspice at once, as after a failure."""
        if self.process is not None:
            self.process.kill()
            self.process.wait()
            self.process = None
        if self.own_log and not self.log.closed:
            self.log.close()

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()
        self.process = None
        if self.own_log:
            self.log.close()


def run(deck, workdir, name="run", output=None, columns=None, tolerate=()):
    """One batch ngspice run; returns its printed text and, with output set, its wrdata table."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    path = write_deck(deck, workdir, name)
    if output is not None and (workdir / output).exists():
        (workdir / output).unlink()
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    (workdir / f"{name}.out").write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {result.returncode}")
    bad = failures(result.stdout, tolerate)
    if bad:
        raise SpiceError(f"{name}: " + "; ".join(bad[:3]))
    table = None if output is None else read_table(workdir / output, columns)
    return result.stdout, table


def figures(text):
    """Values printed as "name = number", last one of each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return found


# front end deck

ROOT = Path(__file__).resolve().parents[1]
FRONT_END_LEVELS = tuple(ROOT / "spice" / name for name in ("slicer.spice", "monitor.spice", "front_end.spice"))
SLICERS = ("de", "do", "ee", "eo", "mon")

# From ngspice's own first guess, the operating point at ff and -40 C with some mismatch draws
# ends in gmin stepping that "completes" on a point no circuit can hold (xfe.xbias.nb at
# -1100 V). Seeding the bandgap with nodesets moved that point around without curing it, so
# the offset and kickback decks skip gmin stepping for source stepping, which raises the
# sources as a power-up does, and check the bias nets against the rails in every run.
OPERATING_POINT = ".option gminsteps=0"
BIAS_PROBES = ("v(xfe.xbias.nb)", "v(xfe.xbias.nr)", "v(vref)")


def check_rails(table, names, vdd, margin=0.2):
    """Raises when a listed node starts outside the rails, the mark of a broken operating point."""
    for name in names:
        if name not in table or len(table[name]) == 0:
            raise SpiceError(f"no {name} in the run's table")
        value = float(table[name][0])
        if not -margin <= value <= vdd + margin:
            raise SpiceError(f"operating point off the rails: {name} = {value:.4g} V")


def front_end_includes():
    """Include lines for the front end's levels above the cells."""
    missing = [str(path) for path in FRONT_END_LEVELS if not path.exists()]
    if missing:
        raise SpiceError(f"missing {', '.join(missing)}")
    return [f".include {path}" for path in FRONT_END_LEVELS]


def front_end_instance(name="xfe", padp="padp", padn="padn", long="long", cal="cal", vss="0"):
    """front_end with fixed net names: clocks ck_X, trims t_X_B, threshold h_B, decisions q_X."""
    nets = [padp, padn, long, cal, *(f"ck_{s}" for s in SLICERS)]
    for slicer in SLICERS:
        nets += [f"t_{slicer}_{bit}" for bit in range(5, -1, -1)]
    nets += [f"h_{bit}" for bit in range(5, -1, -1)]
    nets += [f"q_{s}" for s in SLICERS] + ["outp", "outn", "vbn", "vref", "vdd", vss]
    return f"{name} " + " ".join(nets) + " front_end"
