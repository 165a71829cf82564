from pathlib import Path

import numpy as np
import pytest

import grid_pi
from grid_pi import PERIOD, SUMMING, SUPPLIES, analyse, harmonic_db, read_table, rise_time, unwrap

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EDGE = 20e-12


def clock(time, first_rise, high):
    """Full-swing clock with 20 ps ramps, rising at first_rise plus whole periods."""
    points, levels = [time[0]], [0.0]
    start = first_rise - PERIOD * np.ceil((first_rise - time[0]) / PERIOD + 1)
    while start < time[-1] + PERIOD:
        for at, level in ((start - EDGE / 2, 0.0), (start + EDGE / 2, VDD),
                          (start + high - EDGE / 2, VDD), (start + high + EDGE / 2, 0.0)):
            if time[0] < at < time[-1]:
                points.append(at)
                levels.append(level)
        start += PERIOD
    points.append(time[-1])
    levels.append(levels[-1])
    order = np.argsort(points)
    return np.interp(time, np.array(points)[order], np.array(levels)[order])


def synthetic(code, monitor, data, edge_offset=250e-12, high=0.5e-9, third=None):
    time = np.arange(0.0, grid_pi.STOP, 2e-12)
    omega = 2 * np.pi / PERIOD
    bench = 0.2 * np.sin(omega * time)
    table = {"time": time, "v(ckip)": 1.2 + bench, "v(ckin)": 1.2 - bench}
    table["v(clk_m)"] = clock(time, monitor, 0.5e-9)
    table["v(clk_d)"] = clock(time, data, high)
    table["v(clk_e)"] = clock(time, data + edge_offset, 0.5e-9)
    for index, (plus, minus) in enumerate(SUMMING):
        wave = 0.1 * np.sin(omega * time)
        if third is not None and third[0] == index:
            wave += 0.1 * third[1] * np.sin(3 * omega * time)
        table[f"v({plus})"] = 1.4 + wave
        table[f"v({minus})"] = 1.4 - wave
    for number, name in enumerate(SUPPLIES):
        table[f"i(v{name})"] = np.full(time.size, -(number + 1) * 1e-3)
    return table


def sweep(monitor_steps, data_steps, **options):
    monitor, data = 0.6e-9, 0.8e-9
    tables = []
    for code in range(64):
        tables.append(synthetic(code, monitor % PERIOD, data % PERIOD, **options))
        monitor += monitor_steps[code]
        data += data_steps[code]
    return tables


def uniform():
    return [PERIOD / 64] * 64


def test_uniform_sweep_figures():
    figures = analyse(sweep(uniform(), uniform()))
    assert figures[0]["pi_step_min_ps"] == pytest.approx(15.625, abs=0.05)
    assert figures[0]["pi_step_max_ps"] == pytest.approx(15.625, abs=0.05)
    assert figures[0]["cdr_edge_offset_ps"] == pytest.approx(250.0, abs=0.05)
    assert figures[0]["dcd_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures[0]["inbuf_rise_ps"] == pytest.approx(295.2, abs=1.0)
    assert figures[0]["inbuf_ma"] == pytest.approx(1.0)
    assert figures[0]["pi_cdr_ma"] == pytest.approx(2.0)
    assert figures[0]["pi_mon_ma"] == pytest.approx(3.0)


@pytest.mark.parametrize("late", [9, 40])
def test_one_late_code_is_found_on_its_own_interpolator(late):
    monitor = uniform()
    monitor[late - 1] += 10e-12
    monitor[late] -= 10e-12
    figures, delays = analyse(sweep(monitor, uniform()))
    assert figures["pi_step_max_ps"] == pytest.approx(25.625, abs=0.05)
    assert figures["pi_step_min_ps"] == pytest.approx(5.625, abs=0.05)
    assert figures["cdr_step_max_ps"] == pytest.approx(15.625, abs=0.05)
    assert delays["monitor_ps"][late] - delays["monitor_ps"][late - 1] == pytest.approx(25.625, abs=0.05)


def test_wrap_step_counts():
    data = uniform()
    data[62] += 8e-12
    figures = analyse(sweep(uniform(), data))[0]
    assert figures["cdr_step_max_ps"] == pytest.approx(23.625, abs=0.05)
    assert figures["cdr_step_min_ps"] == pytest.approx(7.625, abs=0.05)


def test_duty_and_edge_offset():
    figures = analyse(sweep(uniform(), uniform(), edge_offset=240e-12, high=0.52e-9))[0]
    assert figures["dcd_ps"] == pytest.approx(20.0, abs=0.1)
    assert figures["cdr_edge_offset_ps"] == pytest.approx(240.0, abs=0.1)
    figures = analyse(sweep(uniform(), uniform(), high=0.47e-9))[0]
    assert figures["dcd_ps"] == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("node", [0, 2])
def test_worst_third_harmonic_on_any_mixer(node):
    figures = analyse(sweep(uniform(), uniform(), third=(node, 0.1)))[0]
    assert figures["inbuf_h3_db"] == pytest.approx(20.0, abs=0.05)


def test_sine_rise_time_and_harmonic():
    time = np.arange(0.0, 3e-9, 1e-12)
    sine = np.sin(2 * np.pi * 1e9 * time)
    assert rise_time(time, sine) * 1e12 == pytest.approx(295.2, abs=0.5)
    square = sum(np.sin(2 * np.pi * n * 1e9 * time) / n for n in (1, 3, 5, 7, 9, 11, 13))
    assert harmonic_db(time, square, 1e-9) == pytest.approx(20 * np.log10(3), abs=0.01)
    assert rise_time(time, square) * 1e12 < 150


def test_unwrap_across_the_period():
    delays = [0.9e-9, 0.95e-9, 0.01e-9, 0.06e-9]
    assert unwrap(delays) == pytest.approx([0.9e-9, 0.95e-9, 1.01e-9, 1.06e-9])
    assert unwrap(delays[::-1]) == pytest.approx([0.06e-9, 0.01e-9, -0.05e-9, -0.1e-9])


def test_read_table_known():
    table = read_table(CASES / "pi_wrdata_known.txt")
    assert list(table) == ["time", "v(clk_m)", "v(xmon.mix_p)"]
    assert table["v(clk_m)"] == pytest.approx([0.0, 0.9, 1.8])
    assert table["time"][1] == pytest.approx(1e-11)


@pytest.mark.parametrize("name", ["pi_wrdata_garbled.txt", "pi_wrdata_truncated.txt", "pi_wrdata_missing.txt"])
def test_read_table_bad_file_raises(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_table(CASES / name)


def test_wrong_code_count_raises():
    tables = sweep(uniform(), uniform())
    with pytest.raises(ValueError):
        analyse(tables[:63])


def test_missing_clock_column_raises():
    tables = sweep(uniform(), uniform())
    del tables[5]["v(clk_e)"]
    with pytest.raises(KeyError):
        analyse(tables)


def test_slow_path_raises():
    tables = sweep(uniform(), uniform())
    late = [synthetic(0, 1.6e-9 % PERIOD, 1.7e-9 % PERIOD)] + tables[1:]
    late[0]["v(clk_m)"] = np.zeros(late[0]["time"].size)
    with pytest.raises(ValueError):
        analyse(late)


def test_dead_clock_raises():
    tables = sweep(uniform(), uniform())
    tables[7]["v(clk_m)"] = np.zeros(tables[7]["time"].size)
    with pytest.raises(ValueError):
        analyse(tables)
