import pytest

import grid_threshold as grid


class FakeMonitor:
    def __init__(self, threshold_mv, invert=False):
        self.threshold_mv = threshold_mv
        self.invert = invert
        self.calls = 0

    def decide(self, levels):
        self.calls += 1
        return [int((level > self.threshold_mv) != self.invert) for level in levels]


@pytest.mark.parametrize("true_mv", [0.0, 12.34, -158.2, 3.3])
def test_threshold_found_within_resolution(true_mv):
    monitor = FakeMonitor(true_mv)
    found = grid.refine(monitor, 0.0, grid.FIRST_WINDOW_MV, 3)
    assert found == pytest.approx(true_mv, abs=0.1)


def test_guess_far_off_still_converges():
    monitor = FakeMonitor(40.0)
    low, high = grid.enclose(monitor, 0.0, 0.25)
    assert low < 40.0 <= high
    assert monitor.calls > 1


def test_inverted_decisions_raise():
    with pytest.raises(grid.GridError):
        grid.enclose(FakeMonitor(1.0, invert=True), 0.0, 4.0)


def test_bracket_both_orders():
    assert grid.bracket([1.0, 2.0, 3.0], [0, 0, 1]) == (2.0, 3.0)
    assert grid.bracket([1.0, 2.0, 3.0], [0, 1, 1]) == (1.0, 2.0)
    assert grid.bracket([1.0, 2.0], [1, 1]) == (None, 1.0)
    assert grid.bracket([1.0, 2.0], [0, 0]) == (2.0, None)


def test_bracket_rejects_garbled_decisions():
    with pytest.raises(grid.GridError):
        grid.bracket([1.0, 2.0, 3.0], [0, 1, 0])
    with pytest.raises(grid.GridError):
        grid.bracket([1.0, 2.0, 3.0], [0, 1])


def test_supply_voltage(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 105\n.param vdd=1.71\n")
    assert grid.supply_voltage(header) == pytest.approx(1.71)
    header.write_text("* corner\n.temp 105\n")
    with pytest.raises(grid.GridError):
        grid.supply_voltage(header)


def test_missing_or_short_table_raises(tmp_path):
    with pytest.raises(grid.GridError):
        grid.read_wrdata(tmp_path / "absent.dat", 2)
    short = tmp_path / "short.dat"
    short.write_text("0 0 0 1\n")
    with pytest.raises(grid.GridError):
        grid.read_wrdata(short, 2)
