"""Flow bench: the logic through the kit's OpenROAD flow, then slack at each corner alone."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
WORK = ROOT / "build" / "flow"
STEM = Path("sky130hd") / "saascan_logic" / "base"
RESULTS = WORK / "results" / STEM
LOGS = WORK / "logs" / STEM
REPORTS = WORK / "reports" / STEM
CORNERS = ["slow", "fast"]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def parse_slack(text, corner):
    """Worst setup and hold slack (ns) over every path group of one corner's session."""
    corners = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if corners != [corner]:
        raise BenchError(f"expected one session at corner {corner}, found {corners}")
    worst = {}
    for check in ("setup", "hold"):
        values = re.findall(rf"^slack {check} \S+ (\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"no {check} slack at corner {corner}")
        worst[check] = min(number(value, f"{check} slack at {corner}") for value in values)
    return worst["setup"], worst["hold"]


def parse_derate(sdc_text):
    """The weaker of the early and late derates (%) that the session held, from its written SDC."""
    early, late = [], []
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        objects = [word for word in words[1:] if not word.startswith("-") and word not in values]
        if len(values) != 1:
            raise BenchError(f"unparsed derate line: {line!r}")
        if objects:
            continue
        factor = number(values[0], "derate")
        if "-early" in words:
            early.append(factor)
        elif "-late" in words:
            late.append(factor)
        else:
            raise BenchError(f"derate line names neither -early nor -late: {line!r}")
    if not early or not late:
        raise BenchError(f"derates found: early {early}, late {late}; both are needed")
    return 100 * min(1 - max(early), min(late) - 1)


def parse_route(log_text, report_text):
    """Detailed-route violations: the router's last count, which its DRC report must agree with."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise BenchError("no 'Number of violations' line in the detailed-route log")
    last = list(re.finditer(r"Number of violations = (\d+)", log_text))[-1]
    if "Complete detail routing" not in log_text[last.end():]:
        raise BenchError("the detailed-route log ends without completing its last routing")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != final:
        raise BenchError(f"router counts {final} violations, its report lists {listed}")
    return final


def parse_antenna(log_text):
    """Antenna violations (nets and pins) found by the last check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log_text)
    if not nets or not pins:
        raise BenchError("no antenna check after detailed routing")
    return max(int(nets[-1]), int(pins[-1]))


def parse_design(metrics):
    """Standard cells and core area (um2) from the flow's final metrics."""
    try:
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__core__area"]
    except KeyError as missing:
        raise BenchError(f"final metrics lack {missing}") from None
    return int(cells), number(str(area), "core area")


def read(path):
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "\n".join(read(log).splitlines()[-20:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{tail}")
    return read(log)


def flow_make(target, cores):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={cores}", target]


def liberty(corner, cores):
    name = f"{corner.upper()}_LIB_FILES"
    text = run(flow_make(f"print-{name}", cores), WORK / f"print_{corner}.log", cwd=WORK)
    found = re.findall(rf"^{name}: (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the flow gives no single {name}")
    return found[0]


def slack_session(corner, cores):
    log = WORK / f"slack_{corner}.log"
    env = dict(os.environ, SLACK_CORNER=corner, SLACK_LIBERTY=liberty(corner, cores),
               SLACK_ODB=str(RESULTS / "6_final.odb"), SLACK_SPEF=str(RESULTS / "6_final.spef"),
               SLACK_SDC=str(WORK / f"slack_{corner}.sdc"), SAASCAN_SDC=str(SDC))
    for key in ("SLACK_ODB", "SLACK_SPEF"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]} is missing")
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(SLACK_TCL)], log, env=env)
    setup, hold = parse_slack(text, corner)
    derate = parse_derate(read(WORK / f"slack_{corner}.sdc"))
    return setup, hold, derate


def main():
    cores = min(os.cpu_count() or 1, 4)
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    start = time.monotonic()
    run(flow_make("finish", cores), WORK / "flow.log", env=dict(os.environ, TMPDIR="/tmp"), cwd=WORK)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    figures = {}
    derates = []
    for corner in CORNERS:
        setup, hold, derate = slack_session(corner, cores)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate)

    route_log = read(LOGS / "5_2_route.log")
    routes = parse_route(route_log, read(REPORTS / "5_route_drc.rpt"))
    antennas = parse_antenna(route_log)
    cells, area = parse_design(json.loads(read(LOGS / "6_report.json")))

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"derate_pct = {min(derates):.2f}")
    print(f"route_violations = {routes}")
    print(f"antenna_violations = {antennas}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
