import numpy as np
import pytest

import clock_path
from clock_path import CODES, PERIOD, BenchError

VDD = 1.8
RAMP = 20e-12


def square(time, rises, falls):
    """A full-swing clock whose edges cross half supply at the given times."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    points = [(0.0, 0.0 if edges[0][1] else VDD)]
    for when, high in edges:
        before = VDD * (1 - high)
        points += [(when - RAMP / 2, before), (when + RAMP / 2, VDD * high)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def clock_table(shift=None, stop=None):
    """clk_d at 0.6 ns into each period, the others at their nominal places.

    shift maps (clock, edge number) to a move of that rising edge.
    """
    count = len(clock_path.plan()[0])
    stop = stop or clock_path.change_time(count)
    time = np.arange(0.0, stop, 2e-12)
    base = np.arange(0.6e-9, stop - PERIOD, PERIOD)
    places = {"clk_d": 0.0, "clk_db": 0.5e-9, "clk_e": 0.25e-9, "clk_eb": 0.75e-9, "clk_m": 0.0}
    table = {"time": time}
    for name, place in places.items():
        rises = base + place
        for (clock, number), move in (shift or {}).items():
            if clock == name:
                rises[number] += move
        table[f"v({name})"] = square(time, rises, rises + PERIOD / 2)
    table["i(vdd_cdr)"] = np.full(time.size, -4e-3)
    table["i(vdd_mon)"] = np.full(time.size, -2.5e-3)
    return table


def edge_number(time):
    return int(round((time - 0.6e-9) / PERIOD))


def test_plan_walks_both_then_the_monitor_alone():
    cdr, monitor = clock_path.plan(8)
    assert len(cdr) == len(monitor) == 2 * CODES + 1
    assert cdr[1:CODES + 1] == monitor[1:CODES + 1]
    assert sorted(cdr[1:CODES + 1]) == list(range(CODES))
    assert set(cdr[CODES + 1:]) == {8}
    assert sorted(monitor[CODES + 1:]) == list(range(CODES))
    assert all((b - a) % CODES == 1 for a, b in zip(monitor, monitor[1:]))


def test_code_sources_hold_each_code_in_its_step():
    cdr, _ = clock_path.plan()
    lines = clock_path.code_sources("c", cdr, VDD)
    assert len(lines) == 18
    assert lines[0].startswith("vwc15 wc15 0 pwl(") and lines[-1].startswith("vsqc sqc 0 pwl(")


def test_step_edges_first_and_last():
    edges = np.arange(10) * PERIOD + 0.6e-9
    assert clock_path.step_edges(edges, 2.3e-9, 7.3e-9) == pytest.approx((2.6e-9, 6.6e-9))
    with pytest.raises(BenchError):
        clock_path.step_edges(edges, 2.3e-9, 4.3e-9)


@pytest.mark.parametrize("outlier", [0, 5])
def test_pull_in_both_orders(outlier):
    settled = np.arange(6) * PERIOD + 0.6e-9 + np.array([1, -1, 1, -1, 1, -1]) * 0.5e-12
    first = settled.copy()
    first[outlier] += 7e-12
    base = 0.5e-12 if outlier % 2 == 0 else -0.5e-12
    held, moved = clock_path.pull(first, settled)
    assert held == pytest.approx(0.5e-12, abs=1e-15)
    assert moved == pytest.approx(base + 7e-12, abs=1e-15)
    # a first edge moved early reads as far
    first[outlier] -= 14e-12
    assert clock_path.pull(first, settled)[1] == pytest.approx(7e-12 - base, abs=1e-15)


def test_lag_sign_and_wrap():
    lead = np.array([0.6e-9, 1.6e-9, 2.99e-9])
    lagging = lead + np.array([12e-12, 12e-12, 20e-12])
    assert clock_path.lag(lead, lagging) == pytest.approx([12e-12, 12e-12, 20e-12], abs=1e-16)
    assert clock_path.lag(lagging, lead) == pytest.approx([-12e-12, -12e-12, -20e-12], abs=1e-16)
    with pytest.raises(BenchError):
        clock_path.lag(lead, lagging[:2])


def test_quality_known_answer():
    base = np.arange(8) * PERIOD + 0.6e-9
    rises = {"clk_d": base, "clk_db": base + 0.5e-9 - 4e-12, "clk_e": base + 0.25e-9 + 2e-12,
             "clk_eb": base + 0.75e-9 - 13e-12}
    falls = {"clk_d": base + 0.5e-9 + 3e-12}
    found = clock_path.quality(rises, falls, 1.3e-9, 6.3e-9)
    assert found["high"] == pytest.approx(3e-12, abs=1e-16)
    assert found["odd"] == pytest.approx(-4e-12, abs=1e-16)
    assert found["even_spacing"] == pytest.approx(252e-12, abs=1e-16)
    assert found["odd_spacing"] == pytest.approx(241e-12, abs=1e-16)
    # the edge clocks swapped put the odd pair three quarters late
    swapped = dict(rises, clk_e=rises["clk_eb"], clk_eb=rises["clk_e"])
    assert clock_path.quality(swapped, falls, 1.3e-9, 6.3e-9)["even_spacing"] == pytest.approx(737e-12)
    with pytest.raises(BenchError):
        clock_path.quality(dict(rises, clk_eb=rises["clk_eb"][:1]), falls, 1.3e-9, 6.3e-9)


@pytest.fixture(scope="module")
def walked():
    count = len(clock_path.plan()[0])
    steps = clock_path.windows(count)
    # monitor walk: one first edge 6 ps late, one settled edge 2 ps early
    first = clock_path.step_edges(np.arange(0.6e-9, 1e-6, PERIOD), *steps[CODES + 10])[0]
    settled = clock_path.step_edges(np.arange(0.6e-9, 1e-6, PERIOD), *steps[CODES + 40])[1]
    # both together: clk_m 9 ps late at one code and 3 ps early at another, clk_db 7 ps early at one
    late = clock_path.step_edges(np.arange(0.6e-9, 1e-6, PERIOD), *steps[20])[1]
    early = clock_path.step_edges(np.arange(0.6e-9, 1e-6, PERIOD), *steps[30])[1]
    shift = {("clk_d", edge_number(first)): 6e-12, ("clk_d", edge_number(settled)): -2e-12,
             ("clk_m", edge_number(late)): 9e-12, ("clk_m", edge_number(early)): -3e-12,
             ("clk_db", edge_number(early) - 1): -7e-12}
    return clock_path.analyse(clock_table(shift), VDD, count)


def test_walk_figures(walked):
    assert walked["clk_d_move_first_ps"] == pytest.approx(6.0, abs=0.1)
    assert walked["clk_d_move_settled_ps"] == pytest.approx(2.0, abs=0.1)
    assert walked["clk_e_move_first_ps"] == pytest.approx(0.0, abs=0.05)
    assert walked["clk_m_lag_max_ps"] == pytest.approx(9.0, abs=0.05)
    assert walked["clk_m_lag_min_ps"] == pytest.approx(-3.0, abs=0.05)


def test_quality_figures(walked):
    assert walked["clk_db_error_ps"] == pytest.approx(7.0, abs=0.05)
    assert walked["clk_d_high_error_ps"] == pytest.approx(0.0, abs=0.05)
    assert walked["duty_error_ps"] == pytest.approx(7.0, abs=0.05)
    # clk_eb keeps its place, so the odd pair opens to 257 ps where clk_db came early
    assert walked["edge_spacing_max_ps"] == pytest.approx(257.0, abs=0.05)
    assert walked["edge_spacing_min_ps"] == pytest.approx(250.0, abs=0.05)
    assert walked["pi_cdr_ma"] == pytest.approx(4.0)
    assert walked["pi_mon_ma"] == pytest.approx(2.5)


def test_without_the_walk():
    count = len(clock_path.plan(walk=False)[0])
    assert count == CODES + 1
    figures = clock_path.analyse(clock_table(stop=clock_path.change_time(count)), VDD, count, walk=False)
    assert "clk_d_move_settled_ps" not in figures
    assert figures["edge_spacing_min_ps"] == pytest.approx(250.0, abs=0.05)
    assert figures["clk_m_lag_max_ps"] == pytest.approx(0.0, abs=0.05)
    # a walk's worth of steps is not what the plan without one holds
    with pytest.raises(BenchError):
        clock_path.analyse(clock_table(), VDD, 2 * CODES + 1, walk=False)


def test_missing_or_dead_clock_fails():
    count = len(clock_path.plan()[0])
    table = clock_table()
    del table["v(clk_m)"]
    with pytest.raises(KeyError):
        clock_path.analyse(table, VDD, count)
    table = clock_table()
    table["v(clk_e)"] = np.full(table["time"].size, 0.9)
    with pytest.raises(BenchError):
        clock_path.analyse(table, VDD, count)


def test_short_run_fails():
    count = len(clock_path.plan()[0])
    table = clock_table(stop=clock_path.change_time(count - 3))
    with pytest.raises(BenchError):
        clock_path.analyse(table, VDD, count)


def test_plan_walk_holds_the_cdr_and_moves_the_monitor_once_round():
    cdr, monitor = clock_path.plan_walk(8)
    assert len(cdr) == len(monitor) == CODES + 1
    assert set(cdr) == {8} and monitor[0] == 8
    assert sorted(monitor[1:]) == list(range(CODES))
    assert all((b - a) % CODES == 1 for a, b in zip(monitor, monitor[1:]))
    # the same steps as the walk that follows the circle in plan()
    assert monitor[1:] == clock_path.plan(True, 8)[1][CODES + 1:]


@pytest.mark.parametrize("arguments", [["--walk"], ["--no-walk", "--walk-only"]])
def test_unknown_or_clashing_options_fail(monkeypatch, arguments):
    monkeypatch.setattr(clock_path.sys, "argv", ["clock_path.py", *arguments])
    with pytest.raises(BenchError):
        clock_path.main()


def test_walk_parts_are_the_walk_cut_in_halves():
    parts = clock_path.plan_walk_parts()
    whole_cdr, whole_monitor = clock_path.plan_walk()
    assert len(parts) == 2
    steps = []
    for cdr, monitor in parts:
        assert len(cdr) == len(monitor) == CODES // 2 + 1
        assert set(cdr) == {whole_cdr[0]}
        steps += monitor[1:]
    assert steps == whole_monitor[1:]
    # each part starts on the code before its first step
    assert [monitor[0] for _, monitor in parts] == [whole_monitor[0], whole_monitor[CODES // 2]]
    with pytest.raises(BenchError):
        clock_path.plan_walk_parts(3)


def test_walk_parts_known_answer_in_both_orders():
    count = CODES // 2 + 1
    steps = clock_path.windows(count)
    edges = np.arange(0.6e-9, 1e-6, PERIOD)
    stop = clock_path.change_time(count)
    # the first part holds a first edge 4 ps late, the second a settled edge 2.5 ps early
    first = clock_path.step_edges(edges, *steps[5])[0]
    settled = clock_path.step_edges(edges, *steps[20])[1]
    one = clock_table({("clk_d", edge_number(first)): 4e-12}, stop=stop)
    two = clock_table({("clk_d", edge_number(settled)): -2.5e-12, ("clk_e", edge_number(settled)): 1e-12},
                      stop=stop)
    for tables in ([one, two], [two, one]):
        figures = clock_path.walk_parts_figures(tables, VDD)
        assert figures["clk_d_move_first_ps"] == pytest.approx(4.0, abs=0.1)
        assert figures["clk_d_move_settled_ps"] == pytest.approx(2.5, abs=0.1)
        assert figures["clk_e_move_settled_ps"] == pytest.approx(1.0, abs=0.1)
    with pytest.raises(BenchError):
        clock_path.walk_parts_figures([one], VDD)
    with pytest.raises(BenchError):
        clock_path.walk_parts_figures([one, clock_table(stop=clock_path.change_time(count - 3))], VDD)
