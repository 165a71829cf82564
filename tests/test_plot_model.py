import math
from pathlib import Path

import numpy as np
import pytest

import plot_model
import plots
from plot_model import PlotInputError

CASES = Path(__file__).resolve().parent / "cases"


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# training trace

def test_trace_known_file():
    trace = plot_model.read_trace(CASES / "plot_trace_known.txt")
    assert list(trace["ui"]) == [1024, 2048, 3072, 4096, 5120, 6144]
    assert list(trace["cdr_code"]) == [0, 0, 5, 63, 62, 52]
    assert list(trace["roam"]) == [0, 0, 0, -16, -12, 0]
    assert list(trace["threshold"]) == [0, 0, 0, -28, -20, 0]
    spans = plot_model.state_spans(trace["ui"], trace["state"])
    assert spans == [(1, 1024, 3072), (2, 3072, 4096), (5, 4096, 6144), (10, 6144, 6144)]
    assert [plot_model.STATES[state] for state, _, _ in spans] == ["SETTLE", "CALIBRATE", "SHORT_SCAN", "TRAFFIC"]


def test_state_spans_in_both_orders():
    ui = [0, 10, 20, 30]
    assert plot_model.state_spans(ui, [5, 5, 7, 7]) == [(5, 0, 20), (7, 20, 30)]
    assert plot_model.state_spans(ui, [7, 7, 5, 5]) == [(7, 0, 20), (5, 20, 30)]


@pytest.mark.parametrize("name, message", [
    ("plot_trace_garbled.txt", "fields"),
    ("plot_trace_bad_state.txt", "state"),
    ("plot_trace_wrong_header.txt", "header"),
    ("no_such_trace.txt", "no model output"),
])
def test_trace_garbled_fails(name, message):
    with pytest.raises(PlotInputError, match=message):
        plot_model.read_trace(CASES / name)


def test_trace_time_must_rise(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("# ui cdr_code state roam threshold prbs_errors\n2048 0 1 0 0 0\n1024 0 1 0 0 0\n")
    with pytest.raises(PlotInputError, match="rise"):
        plot_model.read_trace(path)


# scan map

def test_scan_known_map():
    scan = plot_model.read_scan(CASES / "plot_scan_known.txt")
    assert list(scan["roam"]) == [-2, -1, 0, 1, 2]
    assert list(scan["threshold_mv"]) == [-30, -20, -10, 0, 10, 20, 30]
    assert scan["counts"].shape == (5, 7)
    assert scan["counts"][0, 0] == 80 and scan["counts"][4, 6] == 80
    assert scan["counts"][1, 2] == 0 and scan["counts"][3, 5] == 0
    assert np.all(scan["bits"] == 256)

    found = plot_model.scan_eye(scan)
    assert found["height_mv"] == pytest.approx(40.0)
    assert found["threshold_mv"] == pytest.approx(5.0)
    assert found["width_ui"] == pytest.approx(3 / 32)


@pytest.mark.parametrize("name, message", [
    ("plot_scan_missing_point.txt", "missing"),
    ("plot_scan_twice.txt", "twice"),
    ("plot_trace_known.txt", "header"),
])
def test_scan_garbled_fails(name, message):
    with pytest.raises(PlotInputError, match=message):
        plot_model.read_scan(CASES / name)


def test_scan_count_above_bits_fails(tmp_path):
    text = (CASES / "plot_scan_known.txt").read_text().replace("\n1 -3 -30.000 75 256\n", "\n1 -3 -30.000 300 256\n")
    path = tmp_path / "scan.txt"
    path.write_text(text)
    with pytest.raises(PlotInputError, match="count"):
        plot_model.read_scan(path)


def test_scan_that_does_not_close_fails(tmp_path):
    lines = ["# roam threshold_code threshold_mv count bits"]
    lines += [f"{roam} {code} {10.0 * code} 0 256" for roam in (-1, 0, 1) for code in (-1, 0, 1)]
    path = tmp_path / "scan.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotInputError, match="edge"):
        plot_model.scan_eye(plot_model.read_scan(path))


# sampling instants on the fold

def test_sampling_phases_known():
    params = {"pi_cdr_data_rise_ps": [400.0, 650.0], "pi_cdr_data_fall_ps": [1050.0, 150.0]}
    folded = {"delay": 100e-12, "centre": 250e-12}
    phases = plot_model.sampling_phases(params, 0, folded, 0.0)
    assert phases["even"] == pytest.approx(0.1)
    assert phases["odd"] == pytest.approx(0.4)
    phases = plot_model.sampling_phases(params, 1, folded, 0.0)
    assert phases["even"] == pytest.approx(-0.4)
    assert phases["odd"] == pytest.approx(-0.4)
    with pytest.raises(PlotInputError, match="outside"):
        plot_model.sampling_phases(params, 2, folded, 0.0)


def test_sampling_phases_follow_the_transmitter_start():
    # bits that start 980 ps after the ckip crossing arrive 20 ps earlier on the fold
    params = {"pi_cdr_data_rise_ps": [400.0, 650.0], "pi_cdr_data_fall_ps": [1050.0, 150.0]}
    folded = {"delay": 100e-12, "centre": 250e-12}
    phases = plot_model.sampling_phases(params, 0, folded, 980.0)
    assert phases["even"] == pytest.approx(0.14)
    assert phases["odd"] == pytest.approx(0.44)
    assert plot_model.sampling_phases(params, 0, folded, -20.0)["even"] == pytest.approx(0.14)
    assert plot_model.sampling_phases(params, 0, folded, 20.0)["even"] == pytest.approx(0.06)


# bathtub

def flat_eye(height, phases=5):
    levels = np.array([1, 0, 1, 1, 0, 1])
    traces = np.where(levels[:, None] == 1, height, -height) * np.ones((1, phases))
    return traces, levels


def test_bathtub_flat_eye_known_rate():
    traces, levels = flat_eye(7e-3)
    rates = plot_model.bathtub(traces, levels, 10e-12, 0.0, 1e-3, 0.0)
    assert rates == pytest.approx([q(7.0)] * 5, rel=1e-6)


def test_bathtub_threshold_sign():
    traces, levels = flat_eye(7e-3)
    # four ones and two zeros, so a threshold of the wrong sign gives another rate
    raised = plot_model.bathtub(traces, levels, 10e-12, 2e-3, 1e-3, 0.0)
    lowered = plot_model.bathtub(traces, levels, 10e-12, -2e-3, 1e-3, 0.0)
    assert raised[2] == pytest.approx((4 * q(5.0) + 2 * q(9.0)) / 6, rel=1e-6)
    assert lowered[2] == pytest.approx((4 * q(9.0) + 2 * q(5.0)) / 6, rel=1e-6)


def test_bathtub_jitter_on_the_slope():
    # ones rise and zeros fall at 1 mV/ps, so 1 ps rms of jitter spreads each margin by 1 mV
    levels = np.array([1, 0])
    time = np.arange(5) * 1e-12
    traces = np.vstack([4e-3 + 1e9 * time, -4e-3 - 1e9 * time])
    rates = plot_model.bathtub(traces, levels, 1e-12, 0.0, 0.0, 1e-12)
    assert rates == pytest.approx([q(4.0 + k) for k in range(5)], rel=1e-6)


def test_bathtub_garbled_fails():
    traces, levels = flat_eye(7e-3)
    with pytest.raises(PlotInputError, match="both levels"):
        plot_model.bathtub(traces, np.ones(6, dtype=int), 10e-12, 0.0, 1e-3, 0.0)
    with pytest.raises(PlotInputError, match="one trace"):
        plot_model.bathtub(traces[:4], levels, 10e-12, 0.0, 1e-3, 0.0)
    traces[2, 3] = np.nan
    with pytest.raises(PlotInputError, match="finite"):
        plot_model.bathtub(traces, levels, 10e-12, 0.0, 1e-3, 0.0)


def test_bathtub_width_known():
    phases = [-2.0, -1.0, 0.0, 1.0, 2.0]
    rates = 10.0 ** np.array([-6, -18, -30, -24, -8])
    assert plot_model.bathtub_width(phases, rates) == pytest.approx(3.25)
    assert plot_model.bathtub_width(phases, rates[::-1]) == pytest.approx(3.25)
    assert plot_model.bathtub_width(phases, rates, limit=1e-20) == pytest.approx(2.0 + 1.0 / 12)


def test_bathtub_width_closed_and_open_ends():
    phases = [-1.0, 0.0, 1.0]
    assert plot_model.bathtub_width(phases, [0.5, 1e-3, 0.5]) == 0.0
    with pytest.raises(PlotInputError, match="end"):
        plot_model.bathtub_width(phases, [1e-20, 1e-30, 1e-3])
    with pytest.raises(PlotInputError, match="rise"):
        plot_model.bathtub_width([0.0, -1.0, 1.0], [0.5, 1e-20, 0.5])
    with pytest.raises(PlotInputError, match="rise"):
        plot_model.bathtub_width(phases, [0.5, float("nan"), 0.5])


# the script itself

def test_plots_fail_on_a_missing_model_run(tmp_path, capsys):
    output = tmp_path / "plots"
    code = plots.main(["training", "scan", "bathtub", "--model-run", str(tmp_path / "none"),
                       "--output", str(output), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "model_params.txt" in capsys.readouterr().err
    assert not output.exists()


def test_plots_fail_on_a_missing_lane_run(tmp_path, capsys):
    output = tmp_path / "plots"
    code = plots.main(["eye", "--lane-run", str(tmp_path / "none"), "--output", str(output)])
    assert code == 1
    assert "prbs.dat" in capsys.readouterr().err
    assert not output.exists()


def test_plots_name_every_missing_corner_of_a_signoff_run(tmp_path, capsys):
    run = tmp_path / "saascan"
    (run / "spec" / "lane" / "tt").mkdir(parents=True)
    (run / "spec" / "lane" / "tt" / "prbs.dat").write_text("")
    output = tmp_path / "plots"
    assert plots.main(["eye", "--signoff", str(run), "--output", str(output)]) == 1
    error = capsys.readouterr().err
    assert "lane/ss/prbs.dat" in error and "lane/ff/prbs.dat" in error and "lane/tt/" not in error
    assert not output.exists()


def test_plots_refuse_an_unknown_plot():
    with pytest.raises(SystemExit):
        plots.main(["eyes"])


def characterisation(run, name, corner):
    folder = run / "characterisation" / name
    folder.mkdir(parents=True)
    text = (CASES / "model_params_simple.txt").read_text().replace("corner simple", f"corner {corner}")
    (folder / "model_params.txt").write_text(text)
    return folder


def test_signoff_run_takes_the_tt_characterisation(tmp_path):
    run = tmp_path / "saascan"
    characterisation(run, "a1", "ss")
    typical = characterisation(run, "b2", "tt")
    characterisation(run, "c3", "ff")
    assert plots.signoff_model_run(run) == typical


@pytest.mark.parametrize("corners", [["ss", "ff"], ["tt", "tt"]])
def test_signoff_run_without_one_tt_characterisation_fails(tmp_path, corners):
    run = tmp_path / "saascan"
    for number, corner in enumerate(corners):
        characterisation(run, f"run{number}", corner)
    with pytest.raises(PlotInputError, match="characterisations at tt"):
        plots.signoff_model_run(run)
