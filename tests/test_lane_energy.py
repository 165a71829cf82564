import io

import numpy as np
import pytest

import lane

VDD = 1.8
STEP = 1e-12
# front, slicers, clock, deser: unequal so that a swapped column shows
CURRENTS = (0.0040, 0.0025, 0.0030, 0.0005)


@pytest.fixture(autouse=True)
def quiet_log(monkeypatch):
    monkeypatch.setattr(lane, "LOG", io.StringIO(), raising=False)


def supply_table(currents=CURRENTS, total=None):
    time = np.arange(0, 40e-9, STEP)
    table = {"time": time}
    for probe, current in zip(lane.BLOCK_SUPPLIES.values(), currents):
        table[probe] = np.full(time.size, current)
    table[lane.SUPPLY] = np.full(time.size, -(sum(currents) if total is None else total))
    return table


def window(table, start=10e-9, stop=30e-9):
    return (table["time"] >= start) & (table["time"] <= stop)


def per_bit(current):
    return 1e12 * VDD * current / lane.RATE


def test_known_currents_give_known_energies():
    table = supply_table()
    figures = lane.energy(table, window(table), VDD)
    assert figures["energy_pj_per_bit"] == pytest.approx(per_bit(sum(CURRENTS)), rel=1e-9)
    # 10 mA at 1.8 V and 2 Gb/s is 9 pJ a bit
    assert figures["energy_pj_per_bit"] == pytest.approx(9.0, rel=1e-9)
    for name, current in zip(lane.BLOCK_SUPPLIES, CURRENTS):
        assert figures[f"energy_{name}_pj_per_bit"] == pytest.approx(per_bit(current), rel=1e-9)


def test_only_the_window_counts():
    table = supply_table()
    outside = table["time"] < 10e-9 - 2 * STEP
    for probe in [lane.SUPPLY, *lane.BLOCK_SUPPLIES.values()]:
        table[probe] = np.where(outside, 2 * table[probe], table[probe])
    figures = lane.energy(table, window(table), VDD)
    assert figures["energy_pj_per_bit"] == pytest.approx(9.0, rel=1e-9)
    assert figures["energy_front_pj_per_bit"] == pytest.approx(per_bit(CURRENTS[0]), rel=1e-9)


def test_pulsed_current_averages_over_the_window():
    # the deserialiser draws 2 mA for a quarter of every 4 ns word, 0.5 mA on average
    table = supply_table()
    deser = lane.BLOCK_SUPPLIES["deser"]
    pulsed = np.where((table["time"] % 4e-9) < 1e-9, 0.002, 0.0)
    table[lane.SUPPLY] = table[lane.SUPPLY] + table[deser] - pulsed
    table[deser] = pulsed
    figures = lane.energy(table, window(table, 8e-9, 32e-9), VDD)
    assert figures["energy_deser_pj_per_bit"] == pytest.approx(per_bit(0.0005), rel=2e-3)


def test_a_block_counted_twice_fails():
    doubled = list(CURRENTS)
    doubled[1] *= 2
    table = supply_table(doubled, total=sum(CURRENTS))
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table), VDD)


def test_a_supply_read_at_twice_its_current_fails():
    table = supply_table(total=2 * sum(CURRENTS))
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table), VDD)


def test_the_parts_may_miss_the_total_by_half_a_percent_only():
    table = supply_table(total=sum(CURRENTS) * 1.004)
    lane.energy(table, window(table), VDD)
    table = supply_table(total=sum(CURRENTS) * 1.006)
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table), VDD)
    table = supply_table(total=sum(CURRENTS) * 0.994)
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table), VDD)


def test_a_supply_with_the_wrong_sign_fails():
    table = supply_table()
    table[lane.SUPPLY] = -table[lane.SUPPLY]
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table), VDD)


@pytest.mark.parametrize("probe", [lane.SUPPLY, *lane.BLOCK_SUPPLIES.values()])
def test_a_missing_column_fails(probe):
    table = supply_table()
    del table[probe]
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table), VDD)


def test_an_empty_window_fails():
    table = supply_table()
    with pytest.raises(lane.SimulationError):
        lane.energy(table, window(table, 50e-9, 60e-9), VDD)
