import numpy as np
import pytest

import lane


def linear_phases(offset, codes=(0, 16, 32, 48)):
    return {code: (offset + code * lane.CODE_STEP) % lane.PERIOD for code in codes}


def test_cdr_code_lands_on_the_eye_centre():
    # code c rises at 200 ps + c * 15.625 ps; a centre at 450 ps wants code 16
    assert lane.cdr_code(linear_phases(200e-12), 450e-12) == 16
    # a centre a UI later is the same sampling phase, the nearest code of the two wins
    assert lane.cdr_code(linear_phases(200e-12), 950e-12) in (16, 48)


def test_cdr_code_across_the_period_wrap():
    phases = linear_phases(900e-12)
    code = lane.cdr_code(phases, 120e-12)
    rise = (900e-12 + code * lane.CODE_STEP) % lane.UI
    assert abs(lane.wrap(rise - 120e-12, lane.UI)) <= lane.CODE_STEP / 2


def test_cdr_code_keeps_the_better_neighbour_in_both_orders():
    # the delay curve bends, so the fitted code differs from a straight line
    phases = {0: 100e-12, 16: 300e-12, 32: 600e-12, 48: 850e-12}
    # 780 ps is 280 ps within a UI: code 14 is 5 ps off, code 44 is 7.5 ps off
    forward = lane.cdr_code(phases, 780e-12)
    backward = lane.cdr_code(dict(reversed(list(phases.items()))), 780e-12)
    assert forward == backward == 14


def test_phase_is_circular():
    assert lane.phase([0.99e-9, 2.01e-9], 1e-9) == pytest.approx(0.0, abs=1e-13) or \
        lane.phase([0.99e-9, 2.01e-9], 1e-9) == pytest.approx(1e-9, abs=1e-13)
    assert lane.phase([0.3e-9, 1.3e-9, 2.3e-9], 1e-9) == pytest.approx(0.3e-9)


def test_code_words():
    codes = {"long": 1, "cal": 0, "trim": {"de": -3, "do": 0, "ee": 5, "eo": 31, "mon": -31},
             "threshold": 5, "cdr": 0, "monitor": 8}
    levels = lane.code_levels(codes)
    assert [levels[f"tde{j}"] for j in (5, 4, 3, 2, 1, 0)] == [1, 0, 0, 0, 1, 1]
    assert [levels[f"h{j}"] for j in (5, 4, 3, 2, 1, 0)] == [0, 0, 0, 1, 0, 1]
    assert lane.threshold_word(-1) == [1, 1, 1, 1, 1, 1]
    assert sum(levels[f"wc{j}"] for j in range(16)) == 16
    assert sum(levels[f"wm{j}"] for j in range(16)) == 8
    assert set(levels) == set(lane.control_nets())
    with pytest.raises(ValueError):
        lane.threshold_word(32)
