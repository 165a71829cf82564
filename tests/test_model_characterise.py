from pathlib import Path

import numpy as np
import pytest

import characterise
from model_measure import MeasureError


def test_best_split_finds_the_threshold_between_decisions():
    levels = np.arange(-20e-3, 20e-3, 2e-3)
    decisions = (levels > 3.1e-3).astype(int)
    assert characterise.best_split(levels, decisions) == pytest.approx(3e-3)
    # a decision that dithers next to the threshold moves it by at most one step
    decisions[13] = 0
    assert abs(characterise.best_split(levels, decisions) - 3e-3) <= 2e-3


def test_best_split_rejects_a_ramp_the_wrong_way_and_no_crossing():
    levels = np.arange(-20e-3, 20e-3, 2e-3)
    with pytest.raises(MeasureError, match="disagree"):
        characterise.best_split(levels, (levels < 3.1e-3).astype(int))
    with pytest.raises(MeasureError, match="did not cross"):
        characterise.best_split(levels, np.ones(levels.size, dtype=int))
    with pytest.raises(MeasureError):
        characterise.best_split(levels[::-1], (levels > 0).astype(int))


def vernier(true_aperture, cycles=characterise.APERTURE_CYCLES, first=characterise.APERTURE_FIRST,
            step=characterise.APERTURE_STEP):
    """Decisions of an ideal sampler at clock edge + aperture on the walking input edges."""
    clock = 1e-9 + 1e-9 * np.arange(cycles)
    first_edge = clock[0] - first
    decisions = []
    for k in range(cycles):
        edge = first_edge + k * (1e-9 - step)
        new = 1 if k % 2 == 0 else 0
        decisions.append(new if edge < clock[k] + true_aperture else 1 - new)
    return np.array(decisions), clock, first_edge


def test_aperture_of_an_ideal_sampler():
    for true in (12e-12, 41e-12):
        decisions, clock, first_edge = vernier(true)
        assert characterise.aperture(decisions, clock, first_edge) == pytest.approx(true, abs=2.6e-12)


def test_aperture_rejects_inverted_decisions_and_no_crossing():
    decisions, clock, first_edge = vernier(41e-12)
    with pytest.raises(MeasureError):
        characterise.aperture(1 - decisions, clock, first_edge)
    decisions, clock, first_edge = vernier(500e-12)
    with pytest.raises(MeasureError, match="never cross"):
        characterise.aperture(decisions, clock, first_edge)
    with pytest.raises(MeasureError):
        characterise.aperture(decisions[:-1], clock, first_edge)


def clock_run(delay_of_code, settle_error=0.0):
    """Edges one ckip period apart; each code's delay applies from its change on. The first
    period after a change carries settle_error on top, and the first two at a quadrant's
    first code, where a sign changes."""
    changes = [characterise.code_change(code) for code in range(65)]
    reference = np.arange(0, changes[-1] + 2e-9, 1e-9)
    edges = []
    for t in reference:
        code = max(0, int(np.searchsorted(changes, t, side="right")) - 1)
        fresh = code < 64 and t - changes[code] < (1.5e-9 if code % 16 == 0 else 0.5e-9)
        edges.append(t + delay_of_code(min(code, 63)) + (settle_error if fresh else 0.0))
    return reference, np.array(sorted(edges))


def test_code_delays_follow_codes_and_unwrap():
    reference, edges = clock_run(lambda code: (0.3e-9 + code * 15.6e-12) % 1e-9)
    delays = characterise.code_delays(reference, edges)
    assert delays[0] == pytest.approx(0.3e-9, abs=1e-15)
    assert np.allclose(np.diff(delays), 15.6e-12, atol=1e-15)
    assert delays[63] == pytest.approx(0.3e-9 + 63 * 15.6e-12, abs=1e-15)


def test_code_delays_read_the_settled_edge():
    # an error in the first period after each change must not reach the delays
    reference, edges = clock_run(lambda code: (0.3e-9 + code * 15.6e-12) % 1e-9, settle_error=20e-12)
    delays = characterise.code_delays(reference, edges)
    assert np.allclose(np.diff(delays), 15.6e-12, atol=1e-15)


def test_quadrant_codes_dwell_longer():
    dwell = [characterise.code_change(k + 1) - characterise.code_change(k) for k in range(64)]
    assert dwell[16] == pytest.approx(characterise.PI_QUADRANT_DWELL)
    assert dwell[15] == pytest.approx(characterise.PI_DWELL)
    with pytest.raises(characterise.CharacterisationError):
        characterise.code_change(65)


def test_code_delays_need_an_edge_in_every_window():
    reference, edges = clock_run(lambda code: 0.3e-9)
    end = characterise.code_change(11)
    edges = edges[(edges < end - 1.2e-9) | (edges >= end)]
    with pytest.raises(characterise.CharacterisationError, match="code 10"):
        characterise.code_delays(reference, edges)


def test_trim_table_scales_dac_outputs_between_measured_codes():
    outputs = 5.3e-3 * np.arange(-31, 32)
    points = {-31: -0.25 * 5.3e-3 * 31 - 1e-3, 0: -1e-3, 31: 0.25 * 5.3e-3 * 31 - 1e-3}
    table = characterise.trim_table(outputs, points)
    assert table[31] == pytest.approx(0.0)
    assert np.allclose(table, 0.25 * outputs)
    with pytest.raises(characterise.CharacterisationError, match="monotonic"):
        characterise.trim_table(-outputs, points)


def test_threshold_table_is_relative_to_code_zero():
    outputs = 4.6e-3 * np.arange(-32, 32)
    points = {-32: -1.2 * 4.6e-3 * 32, 0: 0.0, 31: 1.2 * 4.6e-3 * 31}
    table = characterise.threshold_table(outputs, points)
    assert table[32] == pytest.approx(0.0)
    assert table[0] == pytest.approx(-1.2 * 4.6e-3 * 32)
    assert np.all(np.diff(table) > 0)
    with pytest.raises(characterise.CharacterisationError):
        characterise.threshold_table(outputs, {-32: 0.1, 0: 0.0, 31: -0.1})


def shared_environment(monkeypatch, tmp_path, bench, netlist_text="x1 a b cell\n"):
    run = tmp_path / "build" / "signoff" / "saascan" / "spec" / bench / "tt"
    run.mkdir(parents=True)
    header = run / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    netlist = run / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n{netlist_text}")
    for key, value in (("SIGNOFF_DIR", run), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                       ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(key, str(value))
    return run


def fake_characterisation(calls):
    def characterise_corner(workdir, log=None):
        calls.append(Path(workdir))
        Path(workdir).mkdir(parents=True, exist_ok=True)
        path = Path(workdir) / "model_params.txt"
        path.write_text("corner tt\n")
        return path, {"clocks": 226.0}, {"noise_mv": 1.5, "meta_mv": 0.1}
    return characterise_corner


def test_shared_characterisation_runs_once_for_equal_inputs(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(characterise, "characterise_corner", fake_characterisation(calls))
    shared_environment(monkeypatch, tmp_path, "model")
    first = characterise.characterise_shared(tmp_path / "model_work", log=lambda text: None)
    # the lane's netlist differs only in signoff's comment line
    shared_environment(monkeypatch, tmp_path, "lane")
    second = characterise.characterise_shared(tmp_path / "lane_work", log=lambda text: None)
    assert len(calls) == 1
    assert first[0] == second[0] and second[0].read_text() == "corner tt\n"
    assert second[1] == {"clocks": 226.0} and second[2]["noise_mv"] == 1.5
    assert calls[0].parent == tmp_path / "build" / "signoff" / "saascan" / "characterisation"


def test_shared_characterisation_reruns_for_another_netlist(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(characterise, "characterise_corner", fake_characterisation(calls))
    shared_environment(monkeypatch, tmp_path, "model")
    characterise.characterise_shared(tmp_path / "a", log=lambda text: None)
    shared_environment(monkeypatch, tmp_path, "lane", netlist_text="x1 a c cell\n")
    characterise.characterise_shared(tmp_path / "b", log=lambda text: None)
    assert len(calls) == 2 and calls[0] != calls[1]


def test_shared_characterisation_outside_a_signoff_run_stays_in_its_folder(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(characterise, "characterise_corner", fake_characterisation(calls))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "hand_run"))
    characterise.characterise_shared(tmp_path / "work", log=lambda text: None)
    assert calls == [tmp_path / "work"]


def test_inputs_key_follows_corner_and_content(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* one bench\nx1 a b cell\n")
    key = characterise.inputs_key([netlist], "tt", "1.8")
    netlist.write_text("* another bench\nx1 a b cell\n")
    assert characterise.inputs_key([netlist], "tt", "1.8") == key
    assert characterise.inputs_key([netlist], "ss", "1.71") != key
    netlist.write_text("* another bench\nx1 a b other\n")
    assert characterise.inputs_key([netlist], "tt", "1.8") != key
    with pytest.raises(characterise.CharacterisationError):
        characterise.inputs_key([tmp_path / "missing.spice"], "tt", "1.8")


# ngspice logs

OVERFLOW = """Note: Starting dynamic gmin stepping

Error: 1.25953e+253, 2 out of range for ^
    in line b.xbias.xr4.brbody

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_log_passes_an_overflow_that_stepping_recovers(tmp_path):
    (tmp_path / "clocks.log").write_text(OVERFLOW + "Note: No compatibility mode selected!\n")
    assert "completed" in characterise.check_log(tmp_path, "clocks", 0)


@pytest.mark.parametrize("text", [
    OVERFLOW.replace("Note: True gmin stepping completed\n", "Warning: True gmin stepping failed\n"),
    "Note: True gmin stepping completed\nError: 1.25953e+253, 2 out of range for ^\n",
    OVERFLOW + "Error: no such vector v(clk_d)\n",
    OVERFLOW + "doAnalyses: TRAN:  Timestep too small\n",
])
def test_log_fails_an_error_left_standing(tmp_path, text):
    (tmp_path / "clocks.log").write_text(text)
    with pytest.raises(characterise.CharacterisationError):
        characterise.check_log(tmp_path, "clocks", 0)


def test_log_fails_a_nonzero_exit(tmp_path):
    (tmp_path / "clocks.log").write_text(OVERFLOW)
    with pytest.raises(characterise.CharacterisationError):
        characterise.check_log(tmp_path, "clocks", 1)
