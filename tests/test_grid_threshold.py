import pytest

import grid_threshold as grid


class FakeMonitor:
    """Comparator with a fixed threshold; counts its decisions."""

    def __init__(self, threshold_mv, invert=False):
        self.threshold_mv = threshold_mv
        self.invert = invert
        self.levels = []

    def decide(self, level):
        self.levels.append(level)
        return int((level > self.threshold_mv) != self.invert)


@pytest.mark.parametrize("true_mv", [0.0, 12.34, -158.2, 3.3])
def test_threshold_found_within_resolution(true_mv):
    monitor = FakeMonitor(true_mv)
    found = grid.locate(monitor.decide, true_mv + 0.6, grid.WINDOW_MV)
    assert found == pytest.approx(true_mv, abs=grid.RESOLUTION_MV / 2)


def test_final_bracket_has_both_ends_decided():
    monitor = FakeMonitor(0.1)
    found = grid.locate(monitor.decide, 0.0, grid.WINDOW_MV)
    low, high = found - grid.RESOLUTION_MV / 2, found + grid.RESOLUTION_MV / 2
    assert low < 0.1 < high
    assert low in monitor.levels and high in monitor.levels


def test_first_code_from_a_wide_window():
    monitor = FakeMonitor(-2.71)
    found = grid.locate(monitor.decide, 0.0, grid.FIRST_WINDOW_MV)
    assert found == pytest.approx(-2.71, abs=grid.RESOLUTION_MV / 2)


@pytest.mark.parametrize("true_mv", [6.0, -6.0])
def test_guess_off_the_window_moves_it(true_mv):
    monitor = FakeMonitor(true_mv)
    found = grid.locate(monitor.decide, 0.0, grid.WINDOW_MV)
    assert found == pytest.approx(true_mv, abs=grid.RESOLUTION_MV / 2)
    assert len(monitor.levels) > 4


def test_guess_far_off_runs_out_of_decisions():
    with pytest.raises(grid.GridError):
        grid.locate(FakeMonitor(400.0).decide, 0.0, grid.WINDOW_MV)


def test_inverted_decisions_raise():
    with pytest.raises(grid.GridError):
        grid.locate(FakeMonitor(1.0, invert=True).decide, 0.0, grid.FIRST_WINDOW_MV)


def test_garbled_decision_raises():
    with pytest.raises(grid.GridError):
        grid.locate(lambda level: 2, 0.0, grid.WINDOW_MV)


def test_walk_follows_the_steps_in_both_directions():
    # steps alternate 5.0 and 5.4 mV, offset 1.2 mV at code 0
    def threshold(code):
        return 1.2 + 5.2 * code + (0.2 if code % 2 else 0.0)

    calls = []

    def measure_code(code, guess, window):
        calls.append(code)
        return grid.locate(FakeMonitor(threshold(code)).decide, guess, window)

    values = grid.walk(measure_code)
    assert sorted(values) == list(grid.CODES)
    assert calls[:3] == [0, 1, 2] and calls[32] == -1
    for code in grid.CODES:
        assert values[code] == pytest.approx(threshold(code), abs=grid.RESOLUTION_MV / 2)


@pytest.mark.parametrize("direction", [1, -1])
def test_walk_one_side_gives_code_0_and_that_side(direction):
    def threshold(code):
        return -0.7 + 5.3 * code + (0.3 if code % 2 else 0.0)

    values = grid.walk(lambda code, guess, window: grid.locate(
        FakeMonitor(threshold(code)).decide, guess, window), (direction,))
    side = [code for code in grid.CODES if code * direction >= 0]
    assert sorted(values) == side
    for code in side:
        assert values[code] == pytest.approx(threshold(code), abs=grid.RESOLUTION_MV / 2)


@pytest.mark.parametrize("directions", [(), (2,), (1, 0)])
def test_walk_refuses_other_directions(directions):
    with pytest.raises(grid.GridError):
        grid.walk(lambda code, guess, window: 0.0, directions)


def test_supply_voltage(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 105\n.param vdd=1.71\n")
    assert grid.supply_voltage(header) == pytest.approx(1.71)
    header.write_text("* corner\n.temp 105\n")
    with pytest.raises(grid.GridError):
        grid.supply_voltage(header)


class FakeSession:
    def __init__(self):
        self.sources = {}

    def set_sources(self, levels):
        self.sources.update(levels)


def test_output_level_between_the_drives_that_were_run():
    monitor = grid.Monitor(FakeSession(), 1.8, grid.LINE_VCM, read_output=True)
    # code 3 read 0.6 mV lower at the same drives; code 2's reads must not mix in
    monitor.transfer = {2: {10.0: 9.0, 11.0: 9.9, -5.0: -4.5}, 3: {10.0: 8.4, 11.0: 9.3}}
    assert monitor.at_output(10.5, 2) == pytest.approx(9.45)
    assert monitor.at_output(-5.0, 2) == pytest.approx(-4.5)
    assert monitor.at_output(10.5, 3) == pytest.approx(8.85)
    with pytest.raises(grid.GridError):
        monitor.at_output(12.0, 2)
    with pytest.raises(grid.GridError):
        monitor.at_output(0.0, 3)
    with pytest.raises(grid.GridError):
        monitor.at_output(10.5, 4)
    with pytest.raises(grid.GridError):
        grid.Monitor(FakeSession(), 1.8, grid.LINE_VCM).at_output(0.0, 0)


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0, 0]), (-32, [1, 0, 0, 0, 0, 0]),
                                        (31, [0, 1, 1, 1, 1, 1]), (-1, [1, 1, 1, 1, 1, 1])])
def test_threshold_code_is_twos_complement(code, bits):
    session = FakeSession()
    grid.Monitor(session, 1.8, grid.LINE_VCM).set_threshold(code)
    assert [session.sources[f"vh_{bit}"] for bit in range(5, -1, -1)] == [1.8 * b for b in bits]
    with pytest.raises(grid.GridError):
        grid.Monitor(session, 1.8, grid.LINE_VCM).set_threshold(32)


def test_front_end_clocks_rise_at_their_phases():
    lines = [line for line in grid.front_end_deck("h.spice", "n.spice").splitlines() if line.startswith("vclock_")]
    delays = {line.split()[0][len("vclock_"):]: float(line.split("(")[1].split()[2]) for line in lines}
    assert sorted(delays) == sorted(grid.FRONT_END_CLOCKS)
    assert delays["de"] == pytest.approx(0.48e-9)
    assert delays["do"] == pytest.approx(0.98e-9)
    assert delays["eo"] == pytest.approx(0.23e-9)
