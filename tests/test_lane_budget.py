from pathlib import Path

import numpy as np
import pytest

import clocks
import lane
import model_params

CASES = Path(__file__).resolve().parent / "cases"
STEP_PS = 15.625


def ideal():
    return 400 + STEP_PS * np.arange(64)


def simple():
    return model_params.read(CASES / "model_params_simple.txt")


def lane_figures(edge_spacing=240.0, pull=3.0, duty_spacing=507.0):
    return {"edge_spacing_ps": edge_spacing, "roam_clk_d_shift_ps": pull, "duty_spacing_ps": duty_spacing}


def test_largest_step_of_one_long_code():
    delays = ideal()
    delays[20] += 6
    assert clocks.largest_step(delays, 1000) == pytest.approx(21.625)
    delays = ideal()
    delays[20] -= 6
    assert clocks.largest_step(delays, 1000) == pytest.approx(21.625)
    assert clocks.largest_step(ideal(), 1000) == pytest.approx(STEP_PS)


def test_largest_step_takes_the_wrap():
    delays = ideal()
    delays[-1] -= 8
    assert clocks.largest_step(delays, 1000) == pytest.approx(23.625)


def test_largest_step_refuses_garbled_delays():
    with pytest.raises(ValueError):
        clocks.largest_step([400.0], 1000)
    with pytest.raises(ValueError):
        clocks.largest_step(np.append(ideal()[:-1], np.nan), 1000)
    # a table not unwrapped, or another period's
    with pytest.raises(ValueError):
        clocks.largest_step(ideal()[::-1], 1000)
    with pytest.raises(ValueError):
        clocks.largest_step(ideal(), 500)


def test_pair_error_takes_the_worst_code_of_either_sign():
    lead = ideal()
    lag = lead + 250
    lag[5] += 12
    lag[9] -= 20
    assert clocks.pair_error(lead, lag, 250) == pytest.approx(20)
    lag = lead + 250
    lag[5] -= 20
    lag[9] += 12
    assert clocks.pair_error(lead, lag, 250) == pytest.approx(20)
    with pytest.raises(ValueError):
        clocks.pair_error(lead, lag[:-1], 250)


def test_budget_at_its_floor():
    terms = lane.horizontal_budget(simple(), lane_figures(), 2.0)
    assert terms["budget_cdr_step_ps"] == pytest.approx(STEP_PS, abs=0.01)
    assert terms["budget_pi_spacing_ps"] == pytest.approx(10, abs=0.01)
    assert terms["budget_interpolator_ps"] == pytest.approx(13, abs=0.01)
    assert terms["budget_duty_ps"] == pytest.approx(7, abs=0.01)
    assert terms["budget_rj_ps"] == pytest.approx(14)
    assert terms["budget_sum_ps"] == pytest.approx(49.625, abs=0.02)
    assert terms["eye_window_ps"] == pytest.approx(55)


def test_budget_from_a_long_code_and_a_wide_duty_error():
    parameters = simple()
    parameters["pi_cdr_data_rise_ps"][20] += 6
    terms = lane.horizontal_budget(parameters, lane_figures(), 2.0)
    # the lane's clocks give 10 ps of spacing error and 7 ps of duty error, the table 6 ps
    assert terms["budget_cdr_step_ps"] == pytest.approx(21.625, abs=0.01)
    assert terms["budget_pi_spacing_ps"] == pytest.approx(10, abs=0.01)
    assert terms["budget_duty_ps"] == pytest.approx(7, abs=0.01)
    assert terms["eye_window_ps"] == pytest.approx(55.625, abs=0.02)

    parameters["pi_cdr_edge_fall_ps"][40] += 16
    terms = lane.horizontal_budget(parameters, lane_figures(edge_spacing=260.0, duty_spacing=480.0), 2.0)
    assert terms["budget_pi_spacing_ps"] == pytest.approx(16, abs=0.01)
    assert terms["budget_duty_ps"] == pytest.approx(20, abs=0.01)
    assert terms["budget_sum_ps"] == pytest.approx(21.625 + 16 + 3 + 20 + 14, abs=0.02)
    assert terms["eye_window_ps"] == pytest.approx(terms["budget_sum_ps"])


def test_budget_refuses_missing_or_negative_inputs():
    figures = lane_figures()
    del figures["duty_spacing_ps"]
    with pytest.raises(KeyError):
        lane.horizontal_budget(simple(), figures, 2.0)
    with pytest.raises(ValueError):
        lane.horizontal_budget(simple(), lane_figures(pull=-1.0), 2.0)
    parameters = simple()
    del parameters["pi_cdr_edge_rise_ps"]
    with pytest.raises(KeyError):
        lane.horizontal_budget(parameters, lane_figures(), 2.0)
