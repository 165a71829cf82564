import os
from pathlib import Path

import numpy as np
import pytest

import kickback
from spice_session import SpiceError, failures
from kickback import (BenchError, contenders, decisions_from_wave, edges, line_gain,
                      monitor_clock, next_level, threshold_bits, worst_shift)


# threshold code bits

@pytest.mark.parametrize("code, bits", [
    (-32, [1, 0, 0, 0, 0, 0]),
    (31, [0, 1, 1, 1, 1, 1]),
    (-1, [1, 1, 1, 1, 1, 1]),
    (5, [0, 0, 0, 1, 0, 1]),
])
def test_threshold_bits_twos_complement(code, bits):
    assert threshold_bits(code) == bits


@pytest.mark.parametrize("code", [32, -33, 1.5, True, "3"])
def test_threshold_bits_rejects_bad_codes(code):
    with pytest.raises(BenchError):
        threshold_bits(code)


# monitor clock

def pwl_points(text):
    values = text.split()
    times = [float(v.rstrip("p")) for v in values[0::2]]
    return np.array(times), np.array([float(v) for v in values[1::2]])


def test_monitor_clock_edges_follow_the_roam():
    times, levels = pwl_points(monitor_clock([None, -16, 4], 1.8))
    start = kickback.START_NS * 1e3
    rises = times[1:][(levels[1:] == 0) & (np.roll(levels, -1)[1:] > 0)]
    assert rises == pytest.approx([start + 1000 - 250, start + 2000 + 62.5])
    assert levels.max() == pytest.approx(1.8)


def test_monitor_clock_idle_cycle_has_no_pulse():
    times, levels = pwl_points(monitor_clock([None, None], 1.8))
    assert np.all(levels == 0)


def test_monitor_clock_falling_roam_order_raises():
    with pytest.raises(BenchError):
        monitor_clock([16, -16], 1.8)


def test_monitor_clock_roam_outside_window_raises():
    with pytest.raises(BenchError):
        monitor_clock([17], 1.8)


# decisions

def square(bits, vdd=1.8, settle_ns=0.3):
    t = np.arange(0, (kickback.START_NS + len(bits) + 0.2) * 1e-9, 5e-12)
    q = np.zeros_like(t)
    for cycle, bit in enumerate(bits):
        edge = (kickback.START_NS + cycle + settle_ns) * 1e-9
        q[t >= edge] = bit * vdd
    return t, q


def test_decisions_read_each_cycle():
    t, q = square([1, 0, 0, 1, 1])
    assert list(decisions_from_wave(t, q, 5, 1.8)) == [1, 0, 0, 1, 1]


def test_decisions_mid_rail_level_is_undecided():
    t, q = square([1, 0, 1])
    q[t > (kickback.START_NS + 1.2) * 1e-9] = 0.9
    assert list(decisions_from_wave(t, q, 3, 1.8)) == [1, kickback.UNDECIDED, kickback.UNDECIDED]


def test_decisions_are_read_after_a_slow_regeneration():
    t, q = square([1, 0, 1], settle_ns=kickback.SAMPLE_NS - 0.05)
    assert list(decisions_from_wave(t, q, 3, 1.8)) == [1, 0, 1]
    t, q = square([1, 0, 1], settle_ns=kickback.SAMPLE_NS + 0.05)
    assert list(decisions_from_wave(t, q, 3, 1.8)) == [0, 1, 0]


# edges and the search

def clean(lo, hi):
    return ((lo, hi), (lo, hi))


def test_edges_known_answer():
    assert edges([-4, 4, 0, 2], [0, 1, 0, 1]) == clean(0, 2)
    assert edges([-4, -2], [0, 0]) == ((None, None), (-2, None))
    assert edges([1, 3], [1, 1]) == ((None, 1), (None, None))


def test_edges_enclose_mixed_decisions():
    levels = [-6.75, -6.25, -5.75, -5.0, -4.0, -3.0]
    bits = [0, 1, 0, 0, 1, 1]
    assert edges(levels, bits) == ((-6.75, -6.25), (-5.0, -4.0))


@pytest.mark.parametrize("levels, bits", [([-4, 4], [0]), ([], []), ([1, 2], [0, 2])])
def test_edges_garbled_input_raises(levels, bits):
    with pytest.raises(BenchError):
        edges(levels, bits)


def test_next_level_resolves_idle_first():
    points = {None: clean(-4.0, 4.0), 3: clean(-4.0, 4.0)}
    assert next_level(points, None, 0.4) == pytest.approx(0.0)


def test_next_level_expands_an_open_side():
    up = edges([-4.0, 4.0], [0, 0])
    down = edges([-4.0, 4.0], [1, 1])
    assert next_level({None: clean(-4.0, 4.0), 3: up}, None, 0.4) == pytest.approx(4.0 + kickback.EXPAND_MV)
    assert next_level({None: clean(-4.0, 4.0), 3: down}, None, 0.4) == pytest.approx(-4.0 - kickback.EXPAND_MV)


@pytest.mark.parametrize("order", [1, -1])
def test_next_level_refines_the_worst_point(order):
    roams = [-2, 4][::order]
    points = {None: clean(-0.1, 0.1), roams[0]: clean(6.0, 10.0), roams[1]: clean(-1.2, -1.0)}
    assert next_level(points, None, 0.4) == pytest.approx(8.0)


def test_next_level_refines_the_far_edge_of_a_mixed_point():
    points = {None: clean(-0.1, 0.1), 0: ((-8.0, -6.0), (-5.0, -4.8))}
    assert next_level(points, None, 0.4) == pytest.approx(-7.0)
    points = {None: clean(-0.1, 0.1), 0: ((4.8, 5.0), (6.0, 8.0))}
    assert next_level(points, None, 0.4) == pytest.approx(7.0)


def test_next_level_done_when_worst_is_narrow():
    points = {None: clean(-0.1, 0.1), -2: clean(6.0, 6.2), 4: clean(-1.5, -0.5)}
    assert next_level(points, None, 0.4) is None


def test_next_level_uses_a_known_idle():
    points = {-2: clean(1.0, 3.0), 4: clean(-0.2, 0.0)}
    assert next_level(points, 0.0, 0.4) == pytest.approx(2.0)


def test_contenders_drop_points_that_cannot_be_worst():
    points = {None: clean(-0.1, 0.1), -2: clean(6.0, 6.4), 4: clean(-1.5, -0.5), 8: clean(-7.0, 1.0)}
    assert contenders(points, 0.0) == {-2, 8}


def test_shifts_of_reports_the_far_edge():
    points = {None: clean(0.9, 1.1), 0: ((-8.0, -7.6), (-5.0, -4.8)), 2: clean(1.4, 1.8)}
    shifts, spans = kickback.shifts_of(points, 1.0)
    assert shifts[0] == pytest.approx(-8.8)
    assert spans[0] == (pytest.approx(-9.0), pytest.approx(-8.6))
    assert shifts[2] == pytest.approx(0.6)
    assert None not in shifts


def test_worst_shift_both_orders():
    assert worst_shift({(31, -2): 1.0, (-32, 0): -2.5}) == ((-32, 0), -2.5)
    assert worst_shift({(-32, 0): -2.5, (31, -2): 1.0}) == ((-32, 0), -2.5)
    assert worst_shift({(31, 4): 0.3, (31, -4): 0.9}) == ((31, -4), 0.9)
    assert worst_shift({(31, -4): 0.9, (31, 4): 0.3}) == ((31, -4), 0.9)


def test_worst_shift_empty_raises():
    with pytest.raises(BenchError):
        worst_shift({})


def test_line_gain_known_slope():
    levels = [-4.0, 4.0, 0.0, 2.0]
    assert line_gain(levels, [0.25 * x + 0.1 for x in levels]) == pytest.approx(0.25)


def test_line_gain_needs_two_levels():
    with pytest.raises(BenchError):
        line_gain([1.0, 1.0], [0.2, 0.2])


def test_line_gain_inverted_raises():
    with pytest.raises(BenchError):
        line_gain([-1.0, 1.0], [0.2, -0.2])


# deck and environment

def test_deck_drives_the_front_end_through_the_pads():
    text = kickback.deck_text("/h.spice", "/n.spice")
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "front_end.spice" in text
    assert "rsp srcp padp 50" in text and "rsn srcn padn 50" in text
    assert "vcal cal 0 0" in text
    instance = [line for line in text.splitlines() if line.endswith(" front_end")]
    assert len(instance) == 1
    nets = instance[0].split()
    assert nets[1:10] == ["padp", "padn", "long", "cal", "ck_de", "ck_do", "ck_ee", "ck_eo", "ck_mon"]
    for name in ("de", "do", "ee", "eo", "mon"):
        assert f"rck_{name} cks_{name} cka_{name} 50" in text


@pytest.mark.parametrize("target", ["de", "do", "ee", "eo"])
def test_other_slicers_sit_firm_while_one_is_searched(target):
    for name in ("de", "do", "ee", "eo", "mon"):
        code = [kickback.trim_level(name, bit, target) for bit in range(5, -1, -1)]
        expected = [0] * 6 if name in (target, "mon") else [0, 1, 1, 1, 1, 1]
        assert code == expected, name


def test_unknown_target_raises():
    with pytest.raises(BenchError):
        kickback.trim_level("de", 0, "mon")


def test_main_without_environment_raises(monkeypatch):
    monkeypatch.setattr(kickback.sys, "argv", ["kickback.py"])
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(BenchError, match="is not set"):
        kickback.main()


def test_targets_every_slicer_or_a_list_with_de():
    assert kickback.targets([]) == ["de", "do", "ee", "eo"]
    assert kickback.targets(["--slicers", "de"]) == ["de"]
    assert kickback.targets(["--slicers", "eo,de"]) == ["de", "eo"]


@pytest.mark.parametrize("arguments", [["--slicers", "do"], ["--slicers", "de,de"], ["--slicers", "de,mon"],
                                       ["--slicers"], ["de"], ["--slicers", "de", "do"]])
def test_targets_refuse_other_lists(arguments):
    with pytest.raises(BenchError):
        kickback.targets(arguments)


def test_contenders_with_an_open_side():
    points = {-2: edges([-4.0, 9.0], [0, 0]), 4: clean(-1.5, -0.5), 8: edges([-10.0, 4.0], [1, 1])}
    assert contenders(points, 0.0) == {-2, 8}
    points = {-2: edges([2.0], [0]), 4: clean(-1.5, -0.5)}
    assert contenders(points, 0.0) == {-2}


def test_contenders_keep_an_overlapping_point():
    points = {-2: clean(6.0, 6.4), 4: clean(-1.5, -0.5), 8: clean(-7.0, 1.0)}
    assert contenders(points, 0.0) == {-2, 8}


def test_neighbourhood_fills_the_coarse_gaps():
    coarse = (-16, -8, -4, -2, 0, 2, 8, 16)
    assert kickback.neighbourhood(0, coarse) == [-1, 1]
    assert kickback.neighbourhood(-4, coarse) == [-7, -6, -5, -3]
    assert kickback.neighbourhood(16, coarse) == [13, 14, 15]
    assert kickback.neighbourhood(-16, coarse) == [-15, -14, -13]


def test_neighbourhood_of_an_unknown_roam_raises():
    with pytest.raises(BenchError):
        kickback.neighbourhood(5, (-16, 0, 16))


def test_contenders_drop_a_point_that_can_only_tie():
    points = {0: edges([-6.0, 6.0], [1, 1]), 4: clean(-6.0, 6.0)}
    assert contenders(points, 0.0) == {0}


def test_summary_scales_by_the_ctle_gain():
    shifts = {(31, 0): -8.0, (-32, -2): 4.0, (31, 8): 0.5}
    assert kickback.summary(shifts, 0.6, 0.25) == {
        "shift_mv": pytest.approx(2.0), "roam": 0, "thr_code": 31,
        "idle_threshold_mv": pytest.approx(0.15)}
    swapped = {(31, 0): 4.0, (-32, -2): -8.0}
    result = kickback.summary(swapped, 0.0, 0.5)
    assert (result["roam"], result["thr_code"]) == (-2, -32)
    assert result["shift_mv"] == pytest.approx(4.0)


def result(shift, roam, code):
    return {"shift_mv": shift, "roam": roam, "thr_code": code, "idle_threshold_mv": 0.1}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_keep_the_even_slicer_names_and_pick_the_worst_slicer(order):
    results = dict(list({"de": result(1.2, 4, 31), "do": result(0.4, 0, -32),
                         "ee": result(2.5, 16, -32), "eo": result(0.9, -16, 31)}.items())[::order])
    out = kickback.figures(results)
    assert (out["data_shift_mv"], out["worst_roam"], out["worst_thr_code"]) == (1.2, 4, 31)
    assert out["shift_ee_mv"] == 2.5 and out["roam_eo"] == -16 and out["thr_code_do"] == -32
    assert (out["worst_any_shift_mv"], out["worst_any_roam"], out["worst_any_thr_code"]) == (2.5, 16, -32)
    assert out["worst_any_slicer"] == kickback.SLICERS.index("ee")


def test_figures_without_the_even_slicer_raise():
    with pytest.raises(KeyError):
        kickback.figures({"do": result(0.4, 0, -32)})


def test_contenders_against_a_known_worst():
    points = {-1: clean(-2.0, -1.0), 1: clean(1.0, 9.0)}
    assert contenders(points, 0.0, floor=8.0) == {1}
    assert contenders(points, 0.0, floor=10.0) == set()


def test_retried_operating_point_passes():
    text = ("Error: 1.1562e+236, 2 out of range for ^\n    in line b.x.brbody\n"
            "Note: Source stepping completed\n")
    assert failures(text) == []


@pytest.mark.parametrize("text", ["doAnalyses: TRAN:  Timestep too small", "Error: no circuit loaded",
                                  "tran simulation(s) aborted", "Error on line 3"])
def test_other_failures_still_count(text):
    assert failures("Circuit: * kickback bench\n" + text + "\n")


def test_expand_schedule_repeats_each_roam():
    cycles, picks = kickback.expand_schedule([None, -4, 2])
    warm = [None] * kickback.WARMUP
    assert cycles == warm + [None] * kickback.REPEAT + [-4] * kickback.REPEAT + [2] * kickback.REPEAT
    assert [cycles[i] for i in picks] == [None, -4, 2]
    assert picks[-1] == len(cycles) - 1


def test_late_slicers_read_the_first_cycle_of_each_point():
    cycles, picks = kickback.expand_schedule([-16, 16], 0.75)
    assert [cycles[i] for i in picks] == [-16, 16]
    assert picks[-1] == len(cycles) - kickback.REPEAT
    assert cycles[picks[0] + 1] == -16


def test_decisions_follow_the_slicer_phase():
    t, q = square([1, 0, 1, 0], settle_ns=0.3 + 0.75)
    assert list(decisions_from_wave(t, q, 3, 1.8, 0.75)) == [1, 0, 1]
    assert list(decisions_from_wave(t, q, 3, 1.8, 0.0)) == [0, 1, 0]


def test_failed_simulation_exits_non_zero(tmp_path):
    import os
    import subprocess
    import sys
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "missing_header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "missing_netlist.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.8")
    script = Path(__file__).resolve().parents[1] / "scripts" / "kickback.py"
    result = subprocess.run([sys.executable, str(script)],
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""


# bench steps against a stand-in session

class FakeSession:
    """Answers a transient with a slicer that decides one above the line level 0."""

    def __init__(self, target, bias=1.2):
        self.target = target
        self.level = 0.0
        self.bias = bias
        self.commands = []

    def command(self, *lines):
        self.commands += lines
        for line in lines:
            if line.startswith("alter vsrcp dc ="):
                self.level = float(line.split("=")[1]) - kickback.LINE_LEVEL

    def tran(self, step, stop, max_step, probes, output):
        assert probes[0] == f"v(q_{self.target})"
        t = np.arange(0, stop + 1e-12, 5e-12)
        bit = 1.8 if self.level > 0 else 0.0
        q = np.where(t > (kickback.START_NS + 0.2) * 1e-9, bit, 1.8 - bit)
        table = {"time": t, probes[0]: q, "v(outp)": 0.3 * self.level + 0 * t, "v(outn)": 0 * t}
        table.update({name: self.bias + 0 * t for name in probes[3:]})
        return table


@pytest.mark.parametrize("target", ["de", "eo"])
@pytest.mark.parametrize("level, bit", [(2.0, 1), (-2.0, 0)])
def test_bench_run_returns_one_decision_a_point(target, level, bit):
    session = FakeSession(target)
    bench = kickback.Bench(session, 1.8, open(os.devnull, "w"))
    bench.target = target
    bits = bench.run([None, 4, -4], level)
    assert list(bits) == [bit] * 3
    assert bench.outputs[-1] == pytest.approx(1e3 * 0.3 * level * 5e-4, rel=1e-6)


def test_bench_run_refuses_a_broken_operating_point():
    session = FakeSession("de", bias=-1100.0)
    bench = kickback.Bench(session, 1.8, open(os.devnull, "w"))
    bench.target = "de"
    with pytest.raises(SpiceError):
        bench.run([None, 4, -4], 2.0)


def test_set_target_makes_the_others_firm():
    session = FakeSession("do")
    bench = kickback.Bench(session, 1.8, open(os.devnull, "w"))
    bench.set_target("do")
    assert "alter vt_do_4 dc = 0.0" in session.commands
    assert "alter vt_de_4 dc = 1.8" in session.commands
    assert "alter vt_de_5 dc = 0.0" in session.commands


class MetastableSession(FakeSession):
    """A slicer whose output is still mid-rail at retiming within band mV of the line level 0."""

    def __init__(self, target, band):
        super().__init__(target)
        self.band = band

    def tran(self, step, stop, max_step, probes, output):
        table = super().tran(step, stop, max_step, probes, output)
        if abs(self.level) * 2e3 <= self.band:
            table[probes[0]] = np.where(table["time"] > (kickback.START_NS + 0.2) * 1e-9, 0.9,
                                        table[probes[0]])
        return table


def test_search_steps_off_an_undecided_level():
    bench = kickback.Bench(MetastableSession("de", band=0.01), 1.8, open(os.devnull, "w"))
    bench.target = "de"
    points = bench.search([], (-6.0, 6.0))
    (below, lowest_one), (highest_zero, above) = points[None]
    assert (below, lowest_one) == pytest.approx((-kickback.NUDGE_MV, kickback.NUDGE_MV))
    assert (highest_zero, above) == pytest.approx((-kickback.NUDGE_MV, kickback.NUDGE_MV))
    assert bench.undecided == [(0.0, [None])]


def test_search_refuses_a_slicer_undecided_beside_its_threshold():
    bench = kickback.Bench(MetastableSession("de", band=2 * kickback.NUDGE_MV), 1.8, open(os.devnull, "w"))
    bench.target = "de"
    with pytest.raises(BenchError):
        bench.search([], (-6.0, 6.0))
