import numpy as np
import pytest

import clocks
from pi_code import decode

PERIOD = 1e-9


def test_spacing_of_quadrature_edges():
    lead = np.arange(10) * PERIOD + 0.1e-9
    lag = lead + 250e-12
    mean, least, largest = clocks.spacing(lead, lag, PERIOD)
    assert mean == pytest.approx(250e-12)
    assert least == pytest.approx(250e-12) and largest == pytest.approx(250e-12)
    # swapped clocks give the other three quarters
    assert clocks.spacing(lag, lead, PERIOD)[0] == pytest.approx(750e-12)


def test_spacing_spread():
    lead = np.arange(6) * PERIOD
    lag = lead + np.array([240, 250, 260, 250, 250, 250]) * 1e-12
    mean, least, largest = clocks.spacing(lead, lag, PERIOD)
    assert mean == pytest.approx(250e-12)
    assert least == pytest.approx(240e-12) and largest == pytest.approx(260e-12)


@pytest.mark.parametrize("values", [(240e-12, 262e-12), (262e-12, 240e-12)])
def test_worst_spacing_in_both_orders(values):
    assert clocks.worst_spacing(values, 250e-12) == pytest.approx(262e-12)


@pytest.mark.parametrize("shifts", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_movement_in_both_orders(shifts):
    reference = np.arange(20) * PERIOD + 0.999e-9
    moved = np.arange(30, 32) * PERIOD + 0.999e-9 + np.array(shifts)
    assert clocks.movement(moved, reference, PERIOD) == pytest.approx(7e-12, abs=1e-15)


def test_phase_is_circular():
    assert clocks.phase([0.3e-9, 1.3e-9, 2.3e-9], PERIOD) == pytest.approx(0.3e-9)
    assert abs(clocks.wrap(clocks.phase([0.99e-9, 2.01e-9], PERIOD), PERIOD)) < 1e-13


def test_walk_covers_the_roam_one_code_a_step():
    codes = clocks.walk(8, -16, 16)
    assert codes[0] == 8 and max(codes) == 16 and codes[-1] == -16
    assert set(codes) == set(range(-16, 17))
    assert all(abs(b - a) == 1 for a, b in zip(codes, codes[1:]))
    with pytest.raises(ValueError):
        clocks.walk(20, -16, 16)


def test_schedule_holds_each_code_after_its_update():
    codes = [30, 31, 32, 33, 34]
    points = clocks.schedule(codes, 10e-9, 1e-9, 50e-12, 1.8)
    for j, code in enumerate(codes):
        when = 10e-9 + j * 1e-9 + 0.5e-9
        levels = [np.interp(when, *zip(*line)) / 1.8 for line in points]
        word = decode(code)
        assert levels == word.bits() + [word.si, word.sq]


@pytest.mark.parametrize("case", ["empty", "backwards", "nan", "no_lag"])
def test_bad_edges_raise(case):
    lead = np.arange(5) * PERIOD
    lag = lead + 250e-12
    if case == "empty":
        lead = lead[:0]
    elif case == "backwards":
        lead = lead[::-1]
    elif case == "nan":
        lag = lag.copy()
        lag[2] = np.nan
    elif case == "no_lag":
        lag = lag - 10 * PERIOD
    with pytest.raises(ValueError):
        clocks.spacing(lead, lag, PERIOD)
