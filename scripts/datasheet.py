#!/usr/bin/env python3
"""Datasheet (doc/datasheet.md) and the README's results table from one sign-off run."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
CONFIGS = ("saascan", "ctle")
MAIN = "saascan"

# clk_word runs at 125 MHz, and SETTLE and TIMEOUT count in units of 1,024 of its cycles
WORD_CYCLE_NS = 8.0
CYCLES_PER_UNIT = 1024

README_BEGIN = "<!-- results table: begin -->"
README_END = "<!-- results table: end -->"

# last words of a row's about text, in parentheses, and what its figure comes from
SOURCES = {
    "channel model": "board model",
    "model": "model",
    "model estimate": "model estimate",
    "model and transistors": "model against schematic",
    "transistors": "schematic",
    "transistors, mismatch": "schematic, mismatch",
    "schematic": "schematic",
    "RTL": "RTL",
    "routed logic": "routed logic",
}

# README table: label, rows shown side by side, and "of" for an error count beside its bits
README_ROWS = [
    ("Channel loss, short trace, 1 GHz", ["channel_loss_short"], None),
    ("Channel loss, long trace, 1 GHz", ["channel_loss_long"], None),
    ("FEXT, weaker / stronger aggressor", ["channel_fext_weakest", "channel_fext_strongest"], None),
    ("PRBS7 errors, long channel, both aggressors, monitor off centre, codes from the logic on the model",
     ["prbs_long_errors"], "prbs_long_bits"),
    ("PRBS7 errors, long channel, typical corner on its own", ["prbs_long_errors_typical"],
     "prbs_long_bits_typical"),
    ("PRBS7 errors, short channel", ["prbs_short_errors"], "prbs_short_bits"),
    ("Eye height at the CTLE output, long channel", ["eye_height"], None),
    ("Eye width at the CTLE output, long channel", ["eye_width"], None),
    ("Eye height across ±55 ps of both data clocks' sampling instants (project row)",
     ["eye_height_at_55ps"], None),
    ("CTLE output mean differential over the compared bits (project row)", ["ctle_output_centred"], None),
    ("Receive energy, slice supply", ["receive_energy", "receive_energy_stretch"], None),
    ("Agreement, model eye height / width", ["agreement_eye_height", "agreement_eye_width"], None),
    ("Agreement, model scan height / width", ["agreement_scan_height", "agreement_scan_width"], None),
    ("CDR lock range", ["cdr_lock_range"], None),
    ("Jitter tolerance at 1 MHz, estimated 1e-12", ["cdr_jitter_tolerance"], None),
    ("Random jitter / slicer noise that the estimate assumes",
     ["cdr_assumed_random_jitter", "cdr_assumed_noise"], None),
    ("CTLE pick misses, long and short channel", ["ctle_choice"], None),
    ("CTLE peaking, long setting", ["ctle_peaking_long"], None),
    ("CTLE peaking, short setting", ["ctle_peaking_short"], None),
    ("CTLE output common mode, long / short (project rows)", ["ctle_output_cm_long", "ctle_output_cm_short"], None),
    ("CTLE output common mode under mismatch at both supply and temperature ends, long / short (project rows)",
     ["bias_ctle_cm_long", "bias_ctle_cm_short"], None),
    ("vref under mismatch at both supply and temperature ends (project row)", ["bias_vref"], None),
    ("Bandgap amplifier's tail headroom (project row)", ["bias_tail_headroom"], None),
    ("Residual offset after trim, 10 mismatch samples", ["offset_residual"], None),
    ("Monitor threshold, lowest / highest, at the CTLE output", ["monitor_threshold_low", "monitor_threshold_high"],
     None),
    ("Monitor threshold step at the CTLE output, largest / smallest",
     ["monitor_threshold_step_max", "monitor_threshold_monotonic"], None),
    ("Monitor threshold step, largest", ["monitor_threshold_step_stretch"], None),
    ("Monitor interpolator step, smallest / largest", ["monitor_pi_step_min", "monitor_pi_step_max"], None),
    ("CDR interpolator step, smallest / largest (project rows)", ["cdr_pi_step_min", "cdr_pi_step_max"], None),
    ("Edge clock after data clock, least / greatest (project rows)",
     ["clock_edge_spacing_min", "clock_edge_spacing_max"], None),
    ("Mixer input 10–90 % / third harmonic (project rows)", ["mixer_input_rise", "mixer_input_third_harmonic"],
     None),
    ("Data clock duty-cycle error (project row)", ["clock_duty_error"], None),
    ("Data clock moved by the monitor's walk, settled / first edge (project rows)",
     ["monitor_pull_settled", "monitor_pull_first_edge"], None),
    ("Monitor clock after data clock at equal codes, earliest / latest (project rows)",
     ["monitor_lag_early", "monitor_lag_late"], None),
    ("Data clock moved by the roam walk in traffic, long / short channel (project rows)",
     ["roam_clk_d_shift", "roam_clk_d_shift_short"], None),
    ("Monitor kickback on the even data slicer (project row)", ["kickback_data_shift"], None),
    ("Slicer noise rms, alone / with the CTLE's output noise (project rows)",
     ["slicer_noise_rms", "slicer_noise_with_ctle"], None),
    ("Slicer metastability half-width at the retiming edge (project row)", ["slicer_metastable_halfwidth"], None),
    ("Deserialiser pairing / latency errors (project rows)", ["deser_pairing", "deser_latency"], "deser_bits"),
    ("Logic bench failures / unknown outputs after reset", ["logic_bench_failures", "logic_reset_unknowns"], None),
    ("Flow setup / hold slack, slow corner", ["flow_setup_slack_slow", "flow_hold_slack_slow"], None),
    ("Flow setup / hold slack, fast corner", ["flow_setup_slack_fast", "flow_hold_slack_fast"], None),
    ("Flow derate", ["flow_derate"], None),
    ("Flow route / antenna violations", ["flow_route_violations", "flow_antenna_violations"], None),
]

# settling in the grid bench's clock-path transient, at every corner
SETTLING = [
    ("thr_settle_ns", "Threshold DAC, to 0.1 LSB after a code change"),
    ("pi_settle_ns", "Interpolator, after one code"),
    ("pi_roam_settle_ns", "Monitor interpolator, after a 32-code roam jump"),
    ("ctle_settle_ns", "CTLE, after a `long` or `cal` change"),
]

# the lane's supply energy by block, at tt
ENERGY = [
    ("energy_front_pj_per_bit", "Pads, termination, bias and CTLE"),
    ("energy_slicers_pj_per_bit", "Five slicers with their DACs"),
    ("energy_clock_pj_per_bit", "Clock input buffer, interpolators and clock buffers"),
    ("energy_deser_pj_per_bit", "Deserialiser"),
]

NOISE = [("noise_rms_mv", "Input-referred slicer noise, rms", "mV"),
         ("combined_noise_rms_mv", "Slicer and CTLE output noise together, rms", "mV"),
         ("metastable_halfwidth_mv", "Metastability half-width", "mV")]

PLOTS = [
    ("channel_loss.png", "Channel loss (board model)"),
    ("eye_long_tt.png", "Eye at the CTLE output, long channel, tt ({lane})"),
    ("eye_long_ss.png", "Eye at the CTLE output, long channel, ss ({lane})"),
    ("eye_long_ff.png", "Eye at the CTLE output, long channel, ff ({lane})"),
    ("training_long_tt.png", "Training on the model, long channel, tt"),
    ("scan_map_long_tt.png", "Monitor scan on the model, long channel, tt"),
    ("bathtub_long_tt.png", "Bathtub on the model, long channel, tt"),
    ("ctle_layout.png", "CTLE layout"),
]
ROUTED_PLOT = ("logic_routed.png", "Routed logic")

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    config: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    corners: tuple
    stretch: bool
    source: str
    values: dict = field(default_factory=dict)
    status: str = ""
    pending: str = ""
    # why a bench simulates no process corner (its no_corners): its one figure is shown apart
    # from tt, ss and ff, with this reason
    cornerless: str = ""


# ---------------------------------------------------------------- inputs

def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no report {shown(path)}: run signoff on that configuration first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"garbled report {shown(path)}: {error}") from None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_config(path, root):
    """A configuration with its includes, included entries first, as signoff reads it."""
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {path}: {error}") from None
    merged = {}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def source_of(about, kind, drawn):
    """What a row's figure comes from; drawn holds the extracted blocks that its bench simulates."""
    if kind == "analog":
        return "extracted layout"
    found = re.search(r"\(([^()]*)\)\s*$", about)
    if not found or found.group(1) not in SOURCES:
        raise DatasheetError(f"row about '{about}' does not end in one of ({'), ('.join(SOURCES)})")
    source = SOURCES[found.group(1)]
    if "schematic" in source and drawn:
        source += ", " + " and ".join(f"`{name}`" for name in drawn) + " extracted"
    return source


def config_rows(name, config):
    corners = [corner["name"] for corner in config.get("corner", [])]
    if sorted(corners) != sorted(CORNERS):
        raise DatasheetError(f"configuration {name} has corners {corners}, not {', '.join(CORNERS)}")
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = []
    for spec in config.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        # a deck names no cells, so it counts as simulating every drawn one
        cells = benches.get(bench, {}).get("cell", drawn)
        used = [name for name in drawn if name in ([cells] if isinstance(cells, str) else cells)]
        rows.append(Row(name=spec["name"], config=name, bench=bench, figure=figure,
                        minimum=spec.get("min"), maximum=spec.get("max"), unit=spec.get("unit", ""),
                        about=spec.get("about", spec["name"]), corners=tuple(spec.get("corners", CORNERS)),
                        stretch=spec.get("stretch", False),
                        source=source_of(spec.get("about", ""), config.get("kind"), used),
                        cornerless=str(benches.get(bench, {}).get("no_corners") or "")))
    return rows


def read_values(path):
    """values.csv: every value a row took, by corner (a mismatch sample counts at its corner)."""
    values = {}
    try:
        with open(path, newline="") as stream:
            table = csv.reader(stream)
            if next(table, None) != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"garbled {shown(path)}: header is not row,where,value,unit,netlist")
            for index, line in enumerate(table, start=2):
                if len(line) != 5:
                    raise DatasheetError(f"garbled {shown(path)} line {index}: {len(line)} fields")
                corner = line[1].split(" ")[0]
                try:
                    value = float(line[2])
                except ValueError:
                    raise DatasheetError(f"garbled {shown(path)} line {index}: value '{line[2]}'") from None
                if corner not in CORNERS or not math.isfinite(value):
                    raise DatasheetError(f"garbled {shown(path)} line {index}: '{line[1]}', {line[2]}")
                values.setdefault(line[0], {}).setdefault(corner, []).append(value)
    except FileNotFoundError:
        raise DatasheetError(f"no {shown(path)}: the run left no values") from None
    return values


def read_table(path):
    """table.md: the status of every row, in the configuration's order."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"no {shown(path)}: the run left no table") from None
    if not lines or lines[0] != "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |":
        raise DatasheetError(f"garbled {shown(path)}: unexpected header")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"garbled {shown(path)} line {index}")
        rows.append((cells[0], cells[7]))
    return rows


def read_printed(folder):
    """Every 'name = number' a bench printed at one corner, from its logs."""
    figures = {}
    for log in ("command.log", "run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if found := PRINTED.match(line):
                    figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return figures


def read_pending(path):
    """signoff/pending as (group, key, reason), a group being the comment line above."""
    rows, group = [], ""
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            group = line.lstrip("# ").strip()
        elif line.strip():
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise DatasheetError(f"pending row {key} has no reason")
            rows.append((group, key, reason.strip()))
    return rows


def check_inputs(report, root, name):
    """The run must be of the files in this tree (built files aside)."""
    changed = []
    for path, digest in report.get("inputs", {}).items():
        if path.startswith("build/"):
            continue
        file = root / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(path)
    if changed:
        raise DatasheetError(f"the {name} run is not of these files, which changed since: {', '.join(changed[:6])}")


@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    config: dict
    rows: list


def read_run(runs, name, root):
    folder = runs / name
    report = load_json(folder / "report.json")
    try:
        verdict = report["verdict"]
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        not_run = report["not_run"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"garbled report {shown(folder / 'report.json')}: no {error}") from None
    if verdict not in ("PASS", "OPEN") or not_run:
        raise DatasheetError(f"{shown(folder / 'report.json')} is of a failed or partial run (verdict {verdict}"
                             + (f", not run: {', '.join(not_run)}" if not_run else "") + ")")
    check_inputs(report, root, name)

    config = read_config(f"signoff/{name}.toml", root)
    rows = config_rows(name, config)
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    if [about for about, _ in table] != [row.about for row in rows]:
        raise DatasheetError(f"{shown(folder / 'spec' / 'table.md')} does not list the rows of "
                             f"signoff/{name}.toml: the run is of another configuration")
    by_name = {item.get("name"): item for item in items}
    for row, (_, status) in zip(rows, table):
        row.values = values.get(row.name, {})
        met = status.startswith("met")
        if not row.stretch:
            item = by_name.get(row.name)
            if item is None:
                raise DatasheetError(f"report of {name} has no spec item {row.name}")
            if (item.get("status") == "pass") != met:
                raise DatasheetError(f"report of {name}: {row.name} is {item.get('status')} but its table says {status}")
            if not met:
                if "pending" not in item:
                    raise DatasheetError(f"{name}: {row.name} failed and is not pending: {item.get('text')}")
                row.pending = item["pending"]
        elif not any(note.startswith(f"stretch row {row.name},") for note in notes):
            raise DatasheetError(f"report of {name} has no note on stretch row {row.name}")
        row.status = "met" if met else "not measured" if status.startswith("not measured") else "unmet"
        if not row.values and not row.pending:
            raise DatasheetError(f"{name}: row {row.name} has no figure ({status})")
        for corner in row.corners:
            if row.values and corner not in row.values:
                raise DatasheetError(f"{name}: row {row.name} has no value at {corner}")
    return Run(name, folder, report, config, rows)


def printed_figure(run, bench, figure, corner):
    folder = run.folder / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"no run folder {shown(folder)} for {bench}.{figure}")
    values = read_printed(folder).get(figure)
    if not values:
        raise DatasheetError(f"{bench} printed no {figure} at {corner} ({shown(folder)})")
    if len(set(values)) > 1:
        raise DatasheetError(f"{bench} printed {figure} {len(values)} times with different values at {corner}")
    return values[0]


def has_bench(run, name):
    return any(bench["name"] == name for bench in run.config.get("bench", []))


# ---------------------------------------------------------------- figures

def margin(row, value):
    """Distance inside the limit, negative outside it; None for a row with no limit."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides) if sides else None


def worst_at(row, corner):
    values = row.values[corner]
    if row.minimum is None and row.maximum is None:
        return values[0] if len(set(values)) == 1 else None
    return min(values, key=lambda value: margin(row, value))


def worst(row):
    """(corner, value, margin) at the corner with the least margin, the first corner on a tie."""
    found = [(corner, worst_at(row, corner)) for corner in CORNERS if corner in row.values]
    if not found or row.minimum is None and row.maximum is None:
        return None
    corner, value = min(found, key=lambda pair: margin(row, pair[1]))
    return corner, value, margin(row, value)


def number(value):
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    text = f"{value:.4g}"
    return text.replace("-", "−") if "e" not in text else text


def signed(value):
    return ("+" if value >= 0 else "") + number(value)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"≥ {number(row.minimum)}{unit}"
    if row.maximum is not None:
        return f"{number(row.maximum)}" if row.maximum == 0 and not row.unit else f"≤ {number(row.maximum)}{unit}"
    return "none"


def corner_cell(row, corner):
    if corner not in row.corners:
        return "–"
    if corner not in row.values:
        return "not measured"
    value = worst_at(row, corner)
    if value is None:
        values = row.values[corner]
        return f"{number(min(values))} to {number(max(values))}"
    return number(value)


def status_text(row):
    text = "met" if row.status == "met" else f"unmet{' (not measured)' if not row.values else ''}"
    if row.stretch:
        text += " (stretch)"
    if row.pending:
        text += f": pending, {row.pending}"
    return text


# ---------------------------------------------------------------- sections

def spec_table(run):
    lines = ["| Row | Limit | tt | ss | ff | Worst | Margin | Figure from | Bench | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in run.rows:
        found = worst(row)
        if found:
            corner, value, room = found
            worst_cell = f"{number(value)} ({row.cornerless})" if row.cornerless else f"{number(value)} at {corner}"
            room_cell = f"{signed(room)} {row.unit}".strip()
        else:
            worst_cell = room_cell = "–"
        about = re.sub(r"\s*\([^()]*\)\s*$", "", row.about)
        # a figure of no process corner stands only in the worst column
        shown_cells = ["–"] * len(CORNERS) if row.cornerless and row.values else \
            [corner_cell(row, corner) for corner in CORNERS]
        lines.append("| " + " | ".join([about, limit_text(row), *shown_cells,
                                        worst_cell, room_cell, row.source, row.bench, status_text(row)]) + " |")
    return "\n".join(lines)


def readme_table(run):
    rows = {row.name: row for row in run.rows}
    listed = {name for _, names, of in README_ROWS for name in names + ([of] if of else [])}
    for name in listed - set(rows):
        raise DatasheetError(f"the README table names row {name}, which signoff/{run.name}.toml lacks")
    for name in set(rows) - listed:
        raise DatasheetError(f"row {name} of signoff/{run.name}.toml has no line in the README table")

    lines = ["| Row | Limit | tt | ss | ff | Status |", "|---|---|---|---|---|---|"]
    for label, names, of in README_ROWS:
        chosen = [rows[name] for name in names]
        cells = []
        for corner in CORNERS:
            parts = [corner_cell(row, corner) for row in chosen]
            if all(part == "–" for part in parts):
                cells.append("–")
                continue
            text = "not measured" if set(parts) == {"not measured"} else " / ".join(parts)
            if of and corner in rows[of].values:
                text += f" of {corner_cell(rows[of], corner)}"
            reasons = {row.cornerless for row in chosen if corner in row.values}
            if reasons and "" not in reasons:
                text += f" ({'; '.join(sorted(reasons))})"
            cells.append(text)
        binding = [row for row in chosen if not row.stretch]
        stretch = [row for row in chosen if row.stretch]
        stated = all(row.minimum is None and row.maximum is None for row in chosen)
        limits = " / ".join(dict.fromkeys(limit_text(row) for row in binding))
        if stretch and not stated:
            words = "stretch " + ", ".join(limit_text(row) for row in stretch)
            limits = f"{limits} ({words})" if limits else words
        states = []
        for row in chosen:
            state = "met" if row.status == "met" else "unmet, pending" if row.pending else "unmet"
            states.append(("stretch " if row.stretch else "") + state)
        status = "stated" if stated else ", ".join(dict.fromkeys(states))
        sources = ", ".join(dict.fromkeys(row.source for row in chosen))
        lines.append(f"| {label} | {limits or '–'} | " + " | ".join(cells) + f" | {status} ({sources}) |")
    return "\n".join(lines)


def rst_table(text, title):
    """The first simple table after a heading of doc/interfaces.rst, as Markdown."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if line.strip() == title and index + 1 < len(lines) and re.fullmatch(r"[~=-]+", lines[index + 1]))
        rule = next(index for index in range(start + 2, len(lines)) if re.fullmatch(r"=+( +=+)+", lines[index]))
    except StopIteration:
        raise DatasheetError(f"doc/interfaces.rst has no table under '{title}'") from None
    spans = [match.span() for match in re.finditer(r"=+", lines[rule])]
    rules = [index for index in range(rule, len(lines)) if lines[index] == lines[rule]][:3]
    if len(rules) < 3:
        raise DatasheetError(f"table under '{title}' in doc/interfaces.rst is not closed")

    def cells(line):
        ends = [span[0] for span in spans[1:]] + [max(len(line), spans[-1][1])]
        return [line[first:end].strip() for (first, _), end in zip(spans, ends)]

    header = cells(lines[rules[0] + 1])
    body = []
    for line in lines[rules[1] + 1:rules[2]]:
        row = cells(line)
        if not row[0] and body:
            body[-1] = [f"{old} {new}".strip() for old, new in zip(body[-1], row)]
        elif line.strip():
            body.append(row)

    def markdown(cell):
        return cell.replace("``", "`").replace("|", r"\|")

    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(markdown(cell) or " " for cell in row) + " |" for row in body]
    return "\n".join(out), body


def register_resets(body):
    resets = {}
    for address, name, access, reset, *_ in body:
        if reset:
            resets[name] = int(reset, 16)
    return resets


def interfaces_parts(root):
    text = (root / "doc" / "interfaces.rst").read_text()
    levels, _ = rst_table(text, "Signal levels")
    levels = levels.replace(" (see below)", "")
    registers, body = rst_table(text, "Register map")
    states, _ = rst_table(text, "Sequencer")
    resets = register_resets(body)
    for name in ("SETTLE", "TIMEOUT", "DISCARD"):
        if name not in resets:
            raise DatasheetError(f"doc/interfaces.rst's register map has no reset value for {name}")
    budget = re.search(r"(\d+) ns of settling", text)
    if not budget:
        raise DatasheetError("doc/interfaces.rst states no settling time that DISCARD covers ('N ns of settling')")
    return {"levels": levels, "registers": registers, "states": states, "resets": resets,
            "settling_budget_ns": float(budget.group(1))}


def pins_table(root, pins_text):
    """The template's pin table, each pin checked against rx_lane's and saascan_logic's ports."""
    lane = (root / "spice" / "rx_lane.spice").read_text()
    found = re.search(r"^\.subckt rx_lane (.*?)\n(?!\+)", lane, re.M | re.S)
    logic = (root / "rtl" / "saascan_logic.sv").read_text()
    module = re.search(r"module saascan_logic \((.*?)\);", logic, re.S)
    if not found or not module:
        raise DatasheetError("no rx_lane subcircuit or saascan_logic module to check the pins against")
    analog = set(re.sub(r"\[\d+\]", "", found.group(1).replace("+", " ")).split())
    ports = {name: (int(high) + 1 if high else 1)
             for high, name in re.findall(r"(?:input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", module.group(1))}
    for line in pins_text.splitlines()[2:]:
        pins = re.findall(r"`([^`]+)`", line.split("|")[1])
        if not pins:
            raise DatasheetError(f"pin table line names no pin: {line}")
        for pin in pins:
            name, _, width = pin.partition("[")
            width = int(width.split(":")[0]) + 1 if width else 1
            if name not in analog and ports.get(name) != width:
                raise DatasheetError(f"pin {pin} of the datasheet is no port of rx_lane or saascan_logic")
    return pins_text


def layout_summary(run):
    """Area, wiring and the drawn checks of a block's own run."""
    try:
        area = run.report["figures"]["ctle.area_um2"]
        wiring = run.report["figures"]["ctle.wiring_fF"]
        checks = {name: run.report["checks"][name] for name in ("drc", "lvs", "pex")}
    except KeyError as error:
        raise DatasheetError(f"report of {run.name} has no {error}") from None
    failed = [name for name, check in checks.items() if check.get("status") != "pass"]
    if failed:
        raise DatasheetError(f"the {run.name} run did not pass {', '.join(failed)}")
    lvs = "; ".join(item["text"] for item in checks["lvs"]["items"])
    return (f"The drawn CTLE covers {number(area)} µm² and carries {number(wiring)} fF of extracted wiring. "
            f"Its run finds no DRC error and LVS reports: {lvs}.")


def power_up(parts):
    resets = parts["resets"]
    unit_us = CYCLES_PER_UNIT * WORD_CYCLE_NS * 1e-3
    return (f"At reset the settle time is {resets['SETTLE']} units ({number(resets['SETTLE'] * unit_us)} µs), every "
            f"wait times out after {resets['TIMEOUT']} units ({number(resets['TIMEOUT'] * unit_us)} µs), and "
            f"{resets['DISCARD']} clk_word cycles ({number(resets['DISCARD'] * WORD_CYCLE_NS)} ns) are discarded "
            f"after every code change. A unit is {CYCLES_PER_UNIT:,} clk_word cycles of {number(WORD_CYCLE_NS)} ns.")


def corner_table(run):
    lines = ["| Corner | Process | Supply | Temperature | Resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in run.config["corner"]:
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} °C | "
                     f"{passives} |")
    return "\n".join(lines)


def training_table(run):
    lines = ["| Channel | tt | ss | ff |", "|---|---|---|---|"]
    for channel in ("long", "short"):
        cells = [number(printed_figure(run, "model", f"{channel}_powerup_us", corner)) for corner in CORNERS]
        lines.append(f"| {channel} | " + " | ".join(f"{cell} µs" for cell in cells) + " |")
    return "\n".join(lines)


def settling_table(run, budget):
    lines = ["| Settling | tt | ss | ff | Worst | Margin to the discard window's " + f"{number(budget)} ns |",
             "|---|---|---|---|---|---|"]
    for figure, label in SETTLING:
        values = {corner: printed_figure(run, "grid", figure, corner) for corner in CORNERS}
        corner = max(CORNERS, key=lambda name: values[name])
        lines.append(f"| {label} | " + " | ".join(f"{number(values[name])} ns" for name in CORNERS)
                     + f" | {number(values[corner])} ns at {corner} | {signed(budget - values[corner])} ns |")
    return "\n".join(lines)


def row_named(run, name):
    for row in run.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"signoff/{run.name}.toml has no row {name}")


def energy_table(run):
    total = row_named(run, "receive_energy").values.get("tt")
    if not total:
        raise DatasheetError("the lane's receive energy at tt was not measured")
    total = total[0]
    lines = ["| Block | pJ/bit at tt | Share |", "|---|---|---|"]
    parts = 0.0
    for figure, label in ENERGY:
        value = printed_figure(run, "lane", figure, "tt")
        parts += value
        lines.append(f"| {label} | {number(value)} | {100 * value / total:.0f} % |")
    lines.append(f"| Sum of the blocks | {number(parts)} | {100 * parts / total:.0f} % |")
    lines.append(f"| Slice supply (`lane.energy_pj_per_bit`) | {number(total)} | 100 % |")
    return "\n".join(lines)


def noise_section(run):
    lines = ["| Figure | tt | ss | ff |", "|---|---|---|---|"]
    for name in ("cdr_lock_range", "cdr_jitter_tolerance", "cdr_assumed_noise", "cdr_assumed_random_jitter"):
        row = row_named(run, name)
        about = re.sub(r"\s*\([^()]*\)\s*$", "", row.about)
        lines.append(f"| {about} ({row.unit}) | " + " | ".join(corner_cell(row, corner) for corner in CORNERS) + " |")
    meta = [number(printed_figure(run, "model", "assumed_meta_mv", corner)) for corner in CORNERS]
    lines.append("| Metastability half-width that the estimate assumes (mV) | " + " | ".join(meta) + " |")
    if has_bench(run, "slicer_noise"):
        for figure, label, unit in NOISE:
            lines.append(f"| {label}, measured by the `slicer_noise` bench ({unit}) | "
                         + " | ".join(number(printed_figure(run, "slicer_noise", figure, corner)) for corner in CORNERS)
                         + " |")
        said = ("The `slicer_noise` bench measures the slicer's own noise and metastability band at each corner, "
                "printed beside the figures the estimate assumes.")
    else:
        said = ("No bench measures the slicer's noise yet, so the estimate rests on the assumed figures above "
                "(`model_slicer_noise` in the pending list).")
    return "\n".join(lines) + "\n\n" + said


def flow_section(run, pending):
    rows = [row for row in run.rows if row.bench == "flow"]
    if not rows:
        raise DatasheetError(f"signoff/{run.name}.toml has no flow rows")
    lines = ["| Row | Limit | Figure | Status |", "|---|---|---|---|"]
    for row in rows:
        about = re.sub(r"\s*\([^()]*\)\s*$", "", row.about)
        lines.append(f"| {about} | {limit_text(row)} | {corner_cell(row, 'tt')} | {status_text(row)} |")
    text = "\n".join(lines)
    if has_bench(run, "flow"):
        text += f"\n\n![{ROUTED_PLOT[1]}](plots/{ROUTED_PLOT[0]})"
    else:
        flow = [reason for _, key, reason in pending if key == "flow"]
        text += "\n\nThe flow is not built yet" + (f": {flow[0]}." if flow else ".")
    return text


def pending_table(pending):
    lines = ["| Group | Item | Reason and best figure |", "|---|---|---|"]
    for group, key, reason in pending:
        lines.append(f"| {group} | `{key}` | {reason.replace('|', '/')} |")
    return "\n".join(lines)


def plots_section(root, run):
    lane = "lane bench, " + row_named(run, "eye_height").source.replace("`", "")
    wanted = list(PLOTS) + ([ROUTED_PLOT] if has_bench(run, "flow") else [])
    lines = []
    for name, label in wanted:
        if not (root / "doc" / "plots" / name).is_file():
            raise DatasheetError(f"no plot doc/plots/{name} (make plots)")
        if name != ROUTED_PLOT[0]:
            lines.append(f"![{label.format(lane=lane)}](plots/{name})")
    return "\n\n".join(lines)


def block_diagram(root):
    found = re.search(r"^```\n(.*?)^```", (root / "README.md").read_text(), re.M | re.S)
    if not found:
        raise DatasheetError("README.md has no block diagram")
    return f"```\n{found.group(1)}```"


def revision(root):
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def run_line(run):
    return (f"`signoff run signoff/{run.name}.toml` (signoff {run.report.get('version', '?')}, "
            f"verdict {run.report['verdict']}, report `{shown(run.folder / 'report.json')}`)")


def fill(template, parts):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    for name in used - set(parts):
        raise DatasheetError(f"template names {{{{{name}}}}}, which the generator does not make")
    for name in set(parts) - used:
        raise DatasheetError(f"template lacks {{{{{name}}}}}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: parts[match.group(1)], template)


def build(runs, root, command):
    read = {name: read_run(runs, name, root) for name in CONFIGS}
    run = read[MAIN]
    interfaces = interfaces_parts(root)
    pending = read_pending(root / "signoff" / "pending")
    template = (root / "doc" / "datasheet" / "template.md").read_text()
    pins = (root / "doc" / "datasheet" / "pins.md").read_text().strip()
    quoted = " and ".join(run_line(one) for one in read.values())
    parts = {
        "block_diagram": block_diagram(root),
        "corners": corner_table(run),
        "pins": pins_table(root, pins),
        "levels": interfaces["levels"],
        "registers": interfaces["registers"],
        "states": interfaces["states"],
        "power_up": power_up(interfaces),
        "training": training_table(run),
        "runs": quoted,
        "spec_main": spec_table(run),
        "spec_ctle": spec_table(read["ctle"]),
        "ctle_layout": layout_summary(read["ctle"]),
        "energy": energy_table(run),
        "cdr": noise_section(run),
        "settling": settling_table(run, interfaces["settling_budget_ns"]),
        "flow": flow_section(run, pending),
        "pending": pending_table(pending),
        "plots": plots_section(root, run),
    }
    first = (f"<!-- Generated by scripts/datasheet.py ({command}) from {quoted}, "
             f"at revision {revision(root)}. Do not edit. -->")
    readme = (f"<!-- Generated by scripts/datasheet.py ({command}) from {run_line(run)}. -->\n\n"
              + readme_table(run))
    return first + "\n" + fill(template, parts), readme


def replace_table(readme, table):
    if readme.count(README_BEGIN) != 1 or readme.count(README_END) != 1:
        raise DatasheetError(f"README.md needs exactly one '{README_BEGIN}' and one '{README_END}'")
    head, rest = readme.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return f"{head}{README_BEGIN}\n{table}\n{README_END}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="?", default=ROOT / "build" / "signoff",
                        help="folder of the sign-off runs, one folder a configuration")
    parser.add_argument("--root", type=Path, default=ROOT, help="project whose files the run must match")
    parser.add_argument("--output", type=Path, help="datasheet (default ROOT/doc/datasheet.md)")
    parser.add_argument("--readme", type=Path, help="README whose results table is rewritten (default ROOT/README.md)")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    output = args.output or root / "doc" / "datasheet.md"
    readme_path = args.readme or root / "README.md"
    command = "make datasheet: python3 scripts/datasheet.py " + shown(args.runs)
    try:
        sheet, table = build(args.runs.resolve(), root, command)
        readme = replace_table(readme_path.read_text(), table)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.write_text(sheet)
    readme_path.write_text(readme)
    print(f"wrote {shown(output)} and the results table of {shown(readme_path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
