import math
from pathlib import Path

import numpy as np
import pytest

from slicer_noise import (BenchError, coarse_estimate, count_decisions, ctle_noise_figure, crossing, decision_at, fit_scurve, input_stage,
                          leg_sigma, line_points, metastable_halfwidth, noise_points, read_scurve,
                          regeneration_tau, SAMPLE, WINDOW, edge)

CASES = Path(__file__).resolve().parent / "cases"


# S-curve fit

def test_known_scurve_gives_its_sigma_and_centre():
    centre, sigma = fit_scurve(*read_scurve(CASES / "slicer_scurve_known.txt"))
    assert sigma == pytest.approx(0.8, rel=0.03)
    assert centre == pytest.approx(0.3, abs=0.02)


def test_sigma_scales_with_the_levels():
    levels, ones, totals = read_scurve(CASES / "slicer_scurve_known.txt")
    _, sigma = fit_scurve(2 * levels, ones, totals)
    assert sigma == pytest.approx(1.6, rel=0.03)


def test_falling_scurve_fails():
    with pytest.raises(BenchError):
        fit_scurve(*read_scurve(CASES / "slicer_scurve_falling.txt"))


@pytest.mark.parametrize("name", ["slicer_scurve_garbled.txt", "slicer_scurve_short_row.txt", "no_such_scurve.txt"])
def test_garbled_or_missing_scurve_fails(name):
    with pytest.raises(BenchError):
        fit_scurve(*read_scurve(CASES / name))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "scurve.txt"
    path.write_text("level ones decisions\n0 1 2\n")
    with pytest.raises(BenchError):
        read_scurve(path)


def test_step_without_width_fails():
    levels = np.linspace(-2, 2, 9)
    with pytest.raises(BenchError):
        fit_scurve(levels, (levels > 0) * 10, np.full(9, 10))


def test_curve_that_never_reaches_one_fails():
    levels = np.linspace(-2, 2, 9)
    with pytest.raises(BenchError):
        fit_scurve(levels, np.full(9, 5), np.full(9, 10))


def test_seeded_decisions_give_their_sigma():
    rng = np.random.default_rng(7)
    sigma = 0.6e-3
    levels = np.repeat(np.linspace(-1.8e-3, 1.8e-3, 13), 40)
    decisions = (levels + sigma * rng.standard_normal(levels.size) > 0.1e-3).astype(int)
    centre, fitted = fit_scurve(*count_decisions(levels, decisions))
    assert fitted == pytest.approx(sigma, rel=0.15)
    assert centre == pytest.approx(0.1e-3, abs=0.1e-3)


def test_count_decisions():
    levels, ones, totals = count_decisions([2.0, 1.0, 2.0, 1.0, 2.0], [1, 0, 1, 1, 0])
    assert list(levels) == [1.0, 2.0]
    assert list(ones) == [1, 2]
    assert list(totals) == [2, 3]
    with pytest.raises(BenchError):
        count_decisions([1.0, 2.0], [1, 2])


# metastability

def test_halfwidth_is_the_smallest_amplitude_with_every_probe_complete():
    amplitudes = [1e-3, 1e-3, 1e-4, 1e-4, 1e-5, 1e-5]
    assert metastable_halfwidth(amplitudes, [True] * 6) == 1e-5
    assert metastable_halfwidth(amplitudes, [True, True, True, True, True, False]) == 1e-4
    assert metastable_halfwidth(amplitudes, [True, True, True, True, False, True]) == 1e-4


def test_halfwidth_takes_the_worse_direction_in_either_order():
    amplitudes = [1e-3, 1e-3, 1e-4, 1e-4, 1e-5, 1e-5]
    rising_late = [True, True, False, True, True, True]
    falling_late = [True, True, True, False, True, True]
    assert metastable_halfwidth(amplitudes, rising_late) == 1e-3
    assert metastable_halfwidth(amplitudes, falling_late) == 1e-3


def test_halfwidth_fails_when_the_largest_probe_is_late():
    with pytest.raises(BenchError):
        metastable_halfwidth([1e-3, 1e-4], [False, True])
    with pytest.raises(BenchError):
        metastable_halfwidth([], [])


def test_regeneration_tau():
    amplitudes = np.array([1e-3, 1e-4, 1e-5, 1e-6])
    delays = 150e-12 - 12e-12 * np.log(amplitudes / 1e-3)
    assert regeneration_tau(amplitudes, delays) == pytest.approx(12e-12, rel=1e-6)
    with pytest.raises(BenchError):
        regeneration_tau(amplitudes, delays[::-1])


# waveform reading

def test_decision_reading():
    t = np.array([0.0, 1e-9, 2e-9])
    q = np.array([0.0, 0.9, 1.8])
    assert decision_at(t, q, 0.1e-9, 1.8) == 0
    assert decision_at(t, q, 1.95e-9, 1.8) == 1
    assert decision_at(t, q, 1e-9, 1.8, unresolved=True) is None
    with pytest.raises(BenchError):
        decision_at(t, q, 1e-9, 1.8)


def test_crossing_direction():
    t = np.linspace(0, 4e-9, 401)
    v = np.sin(2 * np.pi * t / 2e-9)
    assert crossing(t, v, 0.5, 0.0, True) == pytest.approx(2e-9 / 12, rel=1e-3)
    assert crossing(t, v, 0.5, 0.0, False) == pytest.approx(5 * 2e-9 / 12, rel=1e-3)
    assert crossing(t, v, 2.0, 0.0, True) is None


# noise sizing

def test_leg_samples_make_the_density():
    density = 2e-17
    sigma = leg_sigma(density)
    assert sigma == pytest.approx(math.sqrt(density / 4 / SAMPLE))

    # two legs of straight lines between seeded samples: their difference has the density at low frequency
    rng = np.random.default_rng(3)
    count = 2 ** 16
    fine = 8
    legs = [np.interp(np.arange(count * fine) / fine, np.arange(count), sigma * rng.standard_normal(count))
            for _ in range(2)]
    difference = (legs[0] - legs[1]).reshape(64, -1)
    step = SAMPLE / fine
    spectrum = np.abs(np.fft.rfft(difference, axis=1)) ** 2
    one_sided = 2 * step / difference.shape[1] * spectrum.mean(axis=0)
    frequency = np.fft.rfftfreq(difference.shape[1], step)
    low = (frequency > 0) & (frequency < 0.05 / SAMPLE)
    assert one_sided[low].mean() == pytest.approx(density, rel=0.1)


def test_noise_windows_sit_around_each_edge():
    points = noise_points(3, 1e-3, np.random.default_rng(1))
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    assert np.all(np.diff(times) > 0)
    for cycle in range(3):
        inside = (times >= edge(cycle) + WINDOW[0] - 1e-15) & (times <= edge(cycle) + WINDOW[1] + 1e-15)
        assert np.sum(inside) == round((WINDOW[1] - WINDOW[0]) / SAMPLE) + 1
        assert np.std(values[inside]) > 0
    assert values[0] == 0.0


def test_line_points_change_once_a_cycle():
    points = line_points([1e-3, -2e-3, 3e-3])
    assert points[0] == (0.0, 1e-3)
    assert [v for _, v in points[1:]] == [1e-3, -2e-3, -2e-3, 3e-3]
    assert points[1][0] > edge(0) and points[3][0] > edge(1)


# input stage

def test_input_stage_keeps_the_devices_off_the_outputs():
    lines = input_stage(CASES / "slicer_strongarm_stage.spice")
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["XM0", "XM1", "XM2", "XM9", "XM10", "XM11", "XM12"]
    assert "mult=8" in lines[2]


def test_input_stage_needs_a_strongarm():
    with pytest.raises(BenchError):
        input_stage(CASES / "slicer_no_strongarm.spice")


# coarse pass

def test_coarse_estimate_of_a_bare_step():
    levels = np.linspace(-3e-3, 3e-3, 13)
    centre, sigma = coarse_estimate(levels, (levels > 0.2e-3) * 3, np.full(13, 3))
    assert centre == pytest.approx(0.25e-3)
    assert sigma == pytest.approx(0.25e-3)


def test_coarse_estimate_rejects_a_falling_or_broken_step():
    levels = np.linspace(-3e-3, 3e-3, 13)
    with pytest.raises(BenchError):
        coarse_estimate(levels, (levels < 0) * 3, np.full(13, 3))
    with pytest.raises(BenchError):
        coarse_estimate(levels, ((levels > 0) ^ (np.abs(levels - 2e-3) < 1e-6)) * 3, np.full(13, 3))


def test_coarse_estimate_fits_a_curve_with_width():
    levels, ones, totals = read_scurve(CASES / "slicer_scurve_known.txt")
    _, sigma = coarse_estimate(levels, ones, totals)
    assert sigma == pytest.approx(0.8, rel=0.03)


# CTLE noise run

def test_ctle_noise_figure():
    values = {"ctle_common_v": 1.31, "vref_v": 1.2, "ctle_noise_v": 7.5e-4}
    assert ctle_noise_figure(values, 1.8) == 7.5e-4


@pytest.mark.parametrize("change", [
    {"ctle_noise_v": None},
    {"vref_v": None},
    {"vref_v": -1100.0},
    {"ctle_common_v": 1.85},
    {"ctle_noise_v": 0.0},
    {"ctle_noise_v": float("nan")},
])
def test_ctle_noise_figure_rejects_a_bad_run(change):
    values = {"ctle_common_v": 1.31, "vref_v": 1.2, "ctle_noise_v": 7.5e-4}
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(BenchError):
        ctle_noise_figure(values, 1.8)
