import json
import re
import shutil
from pathlib import Path

import pytest

import datasheet
from datasheet import DatasheetError, Row

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[1]


def known():
    return datasheet.read_run(CASES / "runs", "saascan", CASES / "root")


def cells(table, label):
    """The cells of the line of a Markdown table that starts with label."""
    for line in table.splitlines():
        parts = [part.strip() for part in line.split("|")[1:-1]]
        if parts and parts[0] == label:
            return parts
    raise AssertionError(f"no line {label}")


def copy_case(tmp_path):
    shutil.copytree(CASES / "runs", tmp_path / "runs")
    return tmp_path / "runs"


def row(minimum=None, maximum=None, values=None):
    return Row(name="r", config="c", bench="b", figure="f", minimum=minimum, maximum=maximum, unit="mV",
               about="r (model)", corners=("tt", "ss", "ff"), stretch=False, source="model", values=values or {})


# known report

def test_known_corners_and_worst():
    table = datasheet.spec_table(known())
    peaking = cells(table, "CTLE peaking at 1 GHz over DC, long setting")
    assert peaking[1:8] == ["≥ 12 dB", "16.62", "17.48", "14.1", "14.1 at ff", "+2.098 dB",
                            "schematic, `ctle` extracted"]
    offset = cells(table, "Worst residual offset after trim")
    assert offset[2:7] == ["3.24", "2.13", "2.97", "3.24 at tt", "+8.76 mV"]
    common = cells(table, "CTLE output common mode, long setting")
    assert common[1:7] == ["1.26 to 1.34 V", "1.316", "1.275", "1.306", "1.275 at ss", "+0.015 V"]
    jitter = cells(table, "Sinusoidal jitter at 1 MHz tolerated at 1e-12")
    assert jitter[2:7] == ["0.8", "0.7", "0.9", "0.7 at ss", "+0.4 UIpp"]
    assert jitter[7] == "model estimate"


def test_known_unmet_pending_row_keeps_its_figure_and_sign():
    table = datasheet.spec_table(known())
    eye = cells(table, "Eye height at the CTLE output, long channel")
    assert eye[2:7] == ["48.5", "202.8", "124.8", "48.5 at tt", "−1.5 mV"]
    assert eye[9] == "unmet: pending, the eye closes at tt by 1.5 mV"
    flow = cells(table, "Worst setup slack at the slow corner")
    assert flow[2:7] == ["not measured", "–", "–", "–", "–"]
    assert flow[9].startswith("unmet (not measured): pending, the logic's OpenROAD flow")


def test_known_one_corner_and_stretch_rows():
    table = datasheet.spec_table(known())
    energy = cells(table, "Receive energy")
    assert energy[2:7] == ["11.67", "–", "–", "11.67 at tt", "+12.33 pJ/bit"]
    noise = cells(table, "Slicer noise that the estimate assumes")
    assert noise[1:7] == ["none", "1.5", "1.5", "1.5", "–", "–"]
    assert noise[9] == "met (stretch)"


@pytest.mark.parametrize("values, corner, value", [
    ({"tt": [60.0], "ss": [52.0], "ff": [55.0]}, "ss", 52.0),
    ({"tt": [60.0], "ss": [55.0], "ff": [52.0]}, "ff", 52.0),
])
def test_worst_of_a_minimum_in_both_orders(values, corner, value):
    assert datasheet.worst(row(minimum=50.0, values=values)) == (corner, value, pytest.approx(value - 50.0))


@pytest.mark.parametrize("values, corner, value", [
    ({"tt": [3.0, 9.0], "ss": [8.0], "ff": [2.0]}, "tt", 9.0),
    ({"tt": [2.0], "ss": [8.0], "ff": [3.0, 9.0]}, "ff", 9.0),
])
def test_worst_of_a_maximum_in_both_orders(values, corner, value):
    assert datasheet.worst(row(maximum=12.0, values=values)) == (corner, value, pytest.approx(12.0 - value))


@pytest.mark.parametrize("values, corner, room", [
    ({"tt": [1.30], "ss": [1.27], "ff": [1.335]}, "ff", 0.005),
    ({"tt": [1.30], "ss": [1.265], "ff": [1.33]}, "ss", 0.005),
])
def test_worst_of_a_window_takes_the_nearer_side(values, corner, room):
    found = datasheet.worst(row(minimum=1.26, maximum=1.34, values=values))
    assert found[0] == corner and found[2] == pytest.approx(room)


def test_figure_of_no_process_corner_is_not_shown_at_tt():
    def slack(cornerless):
        return Row(name="s", config="c", bench="flow", figure="f", minimum=0.0, maximum=None, unit="ns",
                   about="Setup slack (routed logic)", corners=("tt",), stretch=False, source="routed logic",
                   values={"tt": [0.19]}, status="met", cornerless=cornerless)
    run = datasheet.Run("c", Path("."), {}, {}, [slack("own corners")])
    assert cells(datasheet.spec_table(run), "Setup slack")[2:7] == ["–", "–", "–", "0.19 (own corners)", "+0.19 ns"]
    run = datasheet.Run("c", Path("."), {}, {}, [slack("")])
    assert cells(datasheet.spec_table(run), "Setup slack")[2:7] == ["0.19", "–", "–", "0.19 at tt", "+0.19 ns"]


def test_margin_signs():
    assert datasheet.margin(row(minimum=50.0), 48.5) == pytest.approx(-1.5)
    assert datasheet.margin(row(maximum=12.0), 13.0) == pytest.approx(-1.0)
    assert datasheet.margin(row(maximum=12.0), 3.0) == pytest.approx(9.0)


# printed figures

def test_printed_figures():
    run = known()
    assert datasheet.printed_figure(run, "grid", "thr_settle_ns", "ss") == 20.5
    assert datasheet.printed_figure(run, "grid", "pi_roam_settle_ns", "ss") == 3.3
    assert datasheet.printed_figure(run, "grid", "ctle_settle_ns", "ss") == 7.2


@pytest.mark.parametrize("bench, figure, corner, message", [
    ("grid", "thr_step_max_mv", "ss", "printed no thr_step_max_mv"),
    ("grid", "thr_settle_ns", "ff", "no run folder"),
    ("lane", "energy_deser_pj_per_bit", "tt", "different values"),
])
def test_printed_figure_missing_or_doubtful_fails(bench, figure, corner, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.printed_figure(known(), bench, figure, corner)


def test_energy_table_fails_on_a_doubtful_block():
    with pytest.raises(DatasheetError, match="energy_deser_pj_per_bit"):
        datasheet.energy_table(known())


# missing and garbled runs

def test_missing_report_fails(tmp_path):
    runs = copy_case(tmp_path)
    (runs / "saascan" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="no report"):
        datasheet.read_run(runs, "saascan", CASES / "root")


def test_truncated_report_fails(tmp_path):
    runs = copy_case(tmp_path)
    shutil.copy(CASES / "report_truncated.json", runs / "saascan" / "report.json")
    with pytest.raises(DatasheetError, match="garbled report"):
        datasheet.read_run(runs, "saascan", CASES / "root")


def test_garbled_value_fails(tmp_path):
    runs = copy_case(tmp_path)
    shutil.copy(CASES / "values_garbled.csv", runs / "saascan" / "spec" / "values.csv")
    with pytest.raises(DatasheetError, match="line 18"):
        datasheet.read_run(runs, "saascan", CASES / "root")


def test_missing_corner_fails(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "saascan" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("eye_height,ss")))
    with pytest.raises(DatasheetError, match="eye_height has no value at ss"):
        datasheet.read_run(runs, "saascan", CASES / "root")


def test_missing_stretch_figure_fails(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "saascan" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("cdr_assumed_noise")))
    with pytest.raises(DatasheetError, match="cdr_assumed_noise has no figure"):
        datasheet.read_run(runs, "saascan", CASES / "root")


def edit_report(runs, change):
    path = runs / "saascan" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


@pytest.mark.parametrize("change, message", [
    (lambda report: report.update(verdict="PARTIAL"), "failed or partial run"),
    (lambda report: report.update(not_run=["faults"]), "not run: faults"),
    (lambda report: report["checks"]["spec"]["items"][3].pop("pending"), "eye_height failed and is not pending"),
    (lambda report: report["checks"]["spec"]["items"][0].update(status="fail"), "ctle_peaking_long is fail"),
    (lambda report: report["inputs"].update({"signoff/saascan.toml": "0" * 64}), "changed since"),
    (lambda report: report["checks"].pop("spec"), "garbled report"),
])
def test_report_that_cannot_serve_fails(tmp_path, change, message):
    runs = copy_case(tmp_path)
    edit_report(runs, change)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_run(runs, "saascan", CASES / "root")


def test_table_of_another_configuration_fails(tmp_path):
    runs = copy_case(tmp_path)
    path = runs / "saascan" / "spec" / "table.md"
    path.write_text(path.read_text().replace("Receive energy (transistors)", "Receive power (transistors)"))
    with pytest.raises(DatasheetError, match="another configuration"):
        datasheet.read_run(runs, "saascan", CASES / "root")


def test_unknown_source_fails():
    with pytest.raises(DatasheetError, match="does not end in one of"):
        datasheet.source_of("Eye height (simulation)", "models", ["ctle"])
    assert datasheet.source_of("Eye height (transistors)", "models", ["ctle"]) == "schematic, `ctle` extracted"
    assert datasheet.source_of("Eye height (transistors)", "models", []) == "schematic"
    assert datasheet.source_of("Peaking, extracted layout", "analog", ["ctle"]) == "extracted layout"


# the project's own files

def test_readme_table_covers_every_row_of_the_configuration():
    rows = datasheet.config_rows("saascan", datasheet.read_config("signoff/saascan.toml", ROOT))
    listed = {name for _, names, of in datasheet.README_ROWS for name in names + ([of] if of else [])}
    assert listed == {row.name for row in rows}


def test_every_row_of_the_project_names_its_source():
    sources = {}
    for name in ("saascan", "ctle"):
        config = datasheet.read_config(f"signoff/{name}.toml", ROOT)
        sources[name] = {row.name: row.source for row in datasheet.config_rows(name, config)}
    assert sources["saascan"]["eye_height"] == "schematic, `ctle` extracted"
    assert sources["saascan"]["ctle_peaking_long"] == "schematic, `ctle` extracted"
    assert sources["saascan"]["deser_pairing"] == "schematic"
    assert sources["saascan"]["cdr_lock_range"] == "model"
    assert sources["saascan"]["channel_loss_long"] == "board model"
    assert sources["ctle"]["ctle_peaking_short"] == "extracted layout"


def test_interfaces_tables():
    parts = datasheet.interfaces_parts(ROOT)
    control = cells(parts["registers"], "0x00")
    assert control[1] == "CONTROL" and control[3] == "0x0000"
    assert control[4].endswith("[8] prbs_clear")
    assert len(parts["registers"].splitlines()) == 2 + 29
    assert parts["resets"]["SETTLE"] == 0x0D and parts["resets"]["TIMEOUT"] == 0x10
    assert cells(parts["states"], "11")[1] == "ERROR"
    assert parts["settling_budget_ns"] == 40.0
    text = datasheet.power_up(parts)
    assert "13 units (106.5 µs)" in text and "16 units (131.1 µs)" in text and "(96 ns)" in text


def test_pins_are_ports():
    pins = (ROOT / "doc" / "datasheet" / "pins.md").read_text().strip()
    assert datasheet.pins_table(ROOT, pins) == pins
    with pytest.raises(DatasheetError, match="word\\[7:0\\]"):
        datasheet.pins_table(ROOT, pins.replace("`word[15:0]`", "`word[7:0]`"))
    with pytest.raises(DatasheetError, match="clkp"):
        datasheet.pins_table(ROOT, pins.replace("`ckip`", "`clkp`"))


def test_template_placeholders_must_match():
    assert datasheet.fill("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(DatasheetError, match="y"):
        datasheet.fill("a {{x}} {{y}}", {"x": "1"})
    with pytest.raises(DatasheetError, match="lacks"):
        datasheet.fill("a {{x}}", {"x": "1", "z": "2"})


def test_readme_markers():
    readme = f"a\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\nb\n"
    assert datasheet.replace_table(readme, "new") == f"a\n{datasheet.README_BEGIN}\nnew\n{datasheet.README_END}\nb\n"
    with pytest.raises(DatasheetError, match="exactly one"):
        datasheet.replace_table("a\nb\n", "new")


def test_pending_reads_groups_and_reasons():
    rows = datasheet.read_pending(CASES / "pending")
    assert rows == [("The logic's flow: not built yet", "saascan:spec:flow_setup_slack_slow",
                     "the logic's OpenROAD flow is not built yet"),
                    ("Parts not built yet", "flow", "the logic through the kit's stock OpenROAD flow")]
    assert re.search(r"\| `flow` \|", datasheet.pending_table(rows))


# a whole run, every row met halfway inside its limits, the flow pending

def inside(row):
    if row.minimum is not None and row.maximum is not None:
        return 0.5 * (row.minimum + row.maximum)
    if row.minimum is not None:
        return row.minimum + 1.0
    if row.maximum is not None:
        return row.maximum - 1.0 if row.maximum else 0.0
    return 1.5


def whole_run(tmp_path, noise_corners=datasheet.CORNERS):
    root = tmp_path / "root"
    for path in ("signoff/saascan.toml", "signoff/saascan.limits.toml", "signoff/ctle.toml",
                 "signoff/ctle.limits.toml", "signoff/pending", "doc/interfaces.rst", "doc/datasheet/template.md",
                 "doc/datasheet/pins.md", "README.md", "spice/rx_lane.spice", "rtl/saascan_logic.sv"):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, root / path)
    for name, _ in datasheet.PLOTS + [datasheet.ROUTED_PLOT]:
        (root / "doc" / "plots").mkdir(parents=True, exist_ok=True)
        (root / "doc" / "plots" / name).write_bytes(b"")
    runs = tmp_path / "runs"
    for name in datasheet.CONFIGS:
        rows = datasheet.config_rows(name, datasheet.read_config(f"signoff/{name}.toml", root))
        folder = runs / name / "spec"
        folder.mkdir(parents=True)
        values, table, items, notes = ["row,where,value,unit,netlist"], [], [], []
        table += ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
        for one in rows:
            pending = one.bench == "flow"
            if not pending:
                values += [f"{one.name},{corner},{inside(one)},{one.unit},configured" for corner in one.corners]
            table.append(f"| {one.about} | x | | | | | | {'not measured' if pending else 'met'} |")
            if one.stretch:
                notes.append(f"stretch row {one.name}, met: x")
            else:
                items.append({"name": one.name, "status": "fail" if pending else "pass", "text": "x"}
                             | ({"pending": "the flow is not built"} if pending else {}))
        (folder / "values.csv").write_text("\n".join(values) + "\n")
        (folder / "table.md").write_text("\n".join(table) + "\n")
        report = {"version": "test", "verdict": "OPEN", "not_run": [], "inputs": {},
                  "figures": {"ctle.area_um2": 169305.659, "ctle.wiring_fF": 2135.17},
                  "checks": {"spec": {"items": items, "notes": notes},
                             "drc": {"status": "pass", "items": [{"name": "ctle", "text": "no violation"}]},
                             "lvs": {"status": "pass", "items": [{"name": "ctle", "text": "77 devices match"}]},
                             "pex": {"status": "pass", "items": []}}}
        (runs / name / "report.json").write_text(json.dumps(report))
    for corner in datasheet.CORNERS:
        for bench, lines in (("grid", [f"{figure} = 7.5" for figure, _ in datasheet.SETTLING]),
                             ("model", ["long_powerup_us = 70.25", "short_powerup_us = 68.5", "assumed_meta_mv = 0.1"])):
            (runs / "saascan" / "spec" / bench / corner).mkdir(parents=True)
            (runs / "saascan" / "spec" / bench / corner / "command.log").write_text("\n".join(lines) + "\n")
    (runs / "saascan" / "spec" / "lane" / "tt").mkdir(parents=True)
    (runs / "saascan" / "spec" / "lane" / "tt" / "command.log").write_text(
        "\n".join(f"{figure} = 5.75" for figure, _ in datasheet.ENERGY) + "\n")
    for corner in noise_corners:
        folder = runs / "saascan" / "spec" / "slicer_noise" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            "noise_rms_mv = 1.25\ncombined_noise_rms_mv = 1.375\nmetastable_halfwidth_mv = 0.035\n")
    return root, runs


def test_whole_run_fills_the_datasheet_and_the_readme(tmp_path):
    root, runs = whole_run(tmp_path)
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(runs), "--root", str(root), "--output", str(output)]) == 0
    sheet = output.read_text()
    assert sheet.startswith("<!-- Generated by scripts/datasheet.py (make datasheet")
    assert "{{" not in sheet
    assert cells(sheet, "Threshold DAC, to 0.1 LSB after a code change")[1:] == \
        ["7.5 ns", "7.5 ns", "7.5 ns", "7.5 ns at tt", "+32.5 ns"]
    assert cells(sheet, "Deserialiser")[1:] == ["5.75", "25 %"]
    assert cells(sheet, "long")[1:] == ["70.25 µs"] * 3
    assert "![Routed logic](plots/logic_routed.png)" in sheet
    assert "covers 169,306 µm² and carries 2135 fF" in sheet and "LVS reports: 77 devices match." in sheet
    assert cells(sheet, "Metastability half-width that the estimate assumes (mV)")[1:] == ["0.1"] * 3
    readme = (root / "README.md").read_text()
    table = readme.split(datasheet.README_BEGIN)[1].split(datasheet.README_END)[0]
    assert cells(table, "Eye height at the CTLE output, long channel")[1:5] == ["≥ 50 mV", "51", "51", "51"]
    assert cells(table, "PRBS7 errors, short channel")[2:5] == ["0 of 255", "–", "–"]
    assert cells(table, "Flow derate")[2] == "not measured"


def test_whole_run_without_a_plot_fails(tmp_path):
    root, runs = whole_run(tmp_path)
    (root / "doc" / "plots" / "eye_long_ss.png").unlink()
    assert datasheet.main([str(runs), "--root", str(root), "--output", str(tmp_path / "datasheet.md")]) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_whole_run_without_a_block_energy_fails(tmp_path, capsys):
    root, runs = whole_run(tmp_path)
    log = runs / "saascan" / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("energy_clock_pj_per_bit = 5.75\n", ""))
    assert datasheet.main([str(runs), "--root", str(root), "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "printed no energy_clock_pj_per_bit" in capsys.readouterr().err


def test_whole_run_shows_the_measured_slicer_noise(tmp_path):
    root, runs = whole_run(tmp_path)
    output = tmp_path / "datasheet.md"
    assert datasheet.main([str(runs), "--root", str(root), "--output", str(output)]) == 0
    sheet = output.read_text()
    assert cells(sheet, "Input-referred slicer noise, rms, measured by the `slicer_noise` bench (mV)")[1:] == \
        ["1.25"] * 3
    assert cells(sheet, "Slicer and CTLE output noise together, rms, measured by the `slicer_noise` bench (mV)")[1:] \
        == ["1.375"] * 3
    assert cells(sheet, "Metastability half-width, measured by the `slicer_noise` bench (mV)")[1:] == ["0.035"] * 3


def test_whole_run_with_a_noise_bench_missing_a_corner_fails(tmp_path, capsys):
    root, runs = whole_run(tmp_path, noise_corners=["tt", "ss"])
    assert datasheet.main([str(runs), "--root", str(root), "--output", str(tmp_path / "datasheet.md")]) == 1
    assert "slicer_noise/ff" in capsys.readouterr().err
