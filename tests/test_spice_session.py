import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import numpy as np
import pytest

from spice_session import Session, SpiceError, check_rails, failures, figures, read_table, run

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-9
STEP_AT = 1e-9


def rc_answer(t):
    return np.where(t > STEP_AT, 1 - np.exp(-(t - STEP_AT) / TAU), 0.0)


# session

def test_rc_step_matches_its_time_constant(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        table = session.tran(10e-12, 4e-9, 10e-12, ["v(out)"])
    assert set(table) == {"time", "v(out)"}
    at = np.array([1.5e-9, 2e-9, 3e-9])
    assert np.interp(at, table["time"], table["v(out)"]) == pytest.approx(rc_answer(at), abs=2e-3)


def test_altered_resistor_doubles_the_time_constant(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        session.alter("rser", 2000)
        table = session.tran(10e-12, 4e-9, 10e-12, ["v(out)"])
    level = np.interp(STEP_AT + 2 * TAU, table["time"], table["v(out)"])
    assert level == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_source_level_and_pwl_are_set(tmp_path):
    deck = "* divider\nvin in 0 1\nr1 in out 1k\nr2 out 0 1k\nvramp ramp 0 pwl(0 0 1n 0)\nrr ramp 0 1k\n.end\n"
    with Session(deck, tmp_path, "divider") as session:
        session.set_sources({"vin": 1.6})
        session.set_pwl("vramp", [(0, 0), (1e-9, 0), (2e-9, 0.5)])
        table = session.tran(10e-12, 2e-9, 10e-12, ["v(out)", "v(ramp)"])
    assert table["v(out)"][-1] == pytest.approx(0.8, abs=1e-6)
    assert table["v(ramp)"][-1] == pytest.approx(0.5, abs=1e-6)
    assert np.interp(1.5e-9, table["time"], table["v(ramp)"]) == pytest.approx(0.25, abs=1e-3)


def test_pause_and_resume_continue_one_transient(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        first = session.tran(10e-12, 4e-9, 10e-12, ["v(out)"], pause=2e-9)
        second = session.resume()
    assert first["time"][-1] == pytest.approx(2e-9, abs=20e-12)
    assert second["time"][-1] == pytest.approx(4e-9, rel=1e-6)
    assert second["time"][0] == 0
    assert np.interp(3e-9, second["time"], second["v(out)"]) == pytest.approx(rc_answer(3e-9), abs=2e-3)


def test_resume_without_a_pause_raises(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        session.tran(10e-12, 2e-9, 10e-12, ["v(out)"])
        with pytest.raises(SpiceError):
            session.resume()


def test_unknown_subcircuit_raises_at_start(tmp_path):
    with pytest.raises(SpiceError, match="unknown subckt"):
        Session(CASES / "session_unknown_subckt.sp", tmp_path, "bad")


def test_unknown_command_raises(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        with pytest.raises(SpiceError):
            session.command("nosuchcommand 1 2")


def test_probe_not_saved_raises(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        with pytest.raises(SpiceError):
            session.tran(10e-12, 2e-9, 10e-12, ["v(nosuchnet)"])


def test_transient_needs_probes(tmp_path):
    with Session(CASES / "session_rc.sp", tmp_path, "rc") as session:
        with pytest.raises(SpiceError):
            session.tran(10e-12, 2e-9)


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SpiceError):
        Session(tmp_path / "nothing.sp", tmp_path, "none")


# batch run

def test_batch_run_returns_table_and_measures(tmp_path):
    text, table = run(Path(CASES / "session_rc_batch.sp"), tmp_path, "batch", output="rc.dat",
                      columns=["v(out)"])
    assert figures(text)["settled"] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert np.interp(3e-9, table["time"], table["v(out)"]) == pytest.approx(rc_answer(3e-9), abs=2e-3)


def test_batch_run_of_a_bad_deck_raises(tmp_path):
    with pytest.raises(SpiceError):
        run(Path(CASES / "session_unknown_subckt.sp"), tmp_path, "bad")


def test_deck_text_without_end_raises(tmp_path):
    with pytest.raises(SpiceError):
        run("* title\nr1 a 0 1k\n", tmp_path, "noend")


# output checks

def test_failures_pick_errors_and_pass_warnings_and_prompts():
    text = ("Warning: singular matrix: check node x\nngspice 3 -> alter verror dc = 1\n"
            "Error: no such vector in\ntimestep too small; time = 1e-9\n")
    assert failures(text) == ["Error: no such vector in", "timestep too small; time = 1e-9"]


def test_pause_lines_pass_only_at_a_met_stop():
    text = ("5 : condition met: stop  when time > 7.8e-09\n"
            "doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n")
    assert failures(text, paused=True) == []
    assert len(failures(text)) == 2
    assert len(failures(text.split("\n", 1)[1], paused=True)) == 2


def test_too_small_step_fails_even_at_a_stop():
    text = "1 : condition met: stop  when time > 1e-09\ndoAnalyses: TRAN:  Timestep too small\n"
    assert failures(text, paused=True)


def test_tolerated_text_passes():
    assert failures("Error: out of range for ^", tolerate=("out of range for",)) == []


def test_figures_reads_the_last_value_of_each_name():
    assert figures("a = 1\nb = -2.5e-3\na = 3\nnot a figure\n") == {"a": 3.0, "b": -2.5e-3}


@pytest.mark.parametrize("name", ["session_table_garbled.txt", "session_table_short_rows.txt",
                                  "session_table_backwards.txt"])
def test_bad_tables_raise(name):
    with pytest.raises(SpiceError):
        read_table(CASES / name)


def test_missing_table_and_column_raise(tmp_path):
    with pytest.raises(SpiceError):
        read_table(tmp_path / "absent.dat")
    path = tmp_path / "one.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert read_table(path)["v(a)"] == pytest.approx([1, 2])
    with pytest.raises(SpiceError):
        read_table(path, ["v(b)"])


def test_overflow_passes_only_before_a_completed_fallback():
    overflow = "Error: 5.1e+230, 2 out of range for ^\n    in line b.x.brbody\n"
    done = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert failures(overflow + done) == []
    assert failures(overflow) == ["Error: 5.1e+230, 2 out of range for ^"]
    assert failures(done + overflow) == ["Error: 5.1e+230, 2 out of range for ^"]


def test_overflow_passes_before_a_completed_transient_op():
    overflow = "Error: 5.19e+171, 2 out of range for ^\n    in line b.x.brbody\n"
    stepping = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    assert failures(stepping.replace("Warning: source stepping failed\n", "") + overflow
                    + "Warning: source stepping failed\nNote: Transient op started\n"
                    + "Note: Transient op finished successfully\n") == []
    assert failures(overflow + stepping + "Error: Transient op failed, timestep too small\n") == [
        "Error: 5.19e+171, 2 out of range for ^", "Error: Transient op failed, timestep too small"]
    assert failures("Note: Transient op finished successfully\n" + overflow) == [
        "Error: 5.19e+171, 2 out of range for ^"]


def test_check_rails_passes_a_sound_point():
    table = {"v(xfe.xbias.nb)": np.array([1.26, 1.25]), "v(vref)": np.array([1.26, 1.26])}
    check_rails(table, ("v(xfe.xbias.nb)", "v(vref)"), 1.89)


def test_check_rails_catches_a_broken_point():
    # the operating point gmin stepping left at ff, sample 5, first run on the drawn CTLE
    table = {"v(xfe.xbias.nb)": np.array([-1100.82]), "v(vref)": np.array([1.778])}
    with pytest.raises(SpiceError):
        check_rails(table, ("v(xfe.xbias.nb)", "v(vref)"), 1.89)
    above = {"v(xfe.xbias.nb)": np.array([1.26]), "v(vref)": np.array([12.6])}
    with pytest.raises(SpiceError):
        check_rails(above, ("v(xfe.xbias.nb)", "v(vref)"), 1.89)


def test_check_rails_missing_node():
    with pytest.raises(SpiceError):
        check_rails({"v(vref)": np.array([1.2])}, ("v(xfe.xbias.nb)", "v(vref)"), 1.89)
    with pytest.raises(SpiceError):
        check_rails({"v(vref)": np.array([])}, ("v(vref)",), 1.89)
