import pytest

from steps import steps, summary


def ramp(start, step, count, first_code=0):
    return [(first_code + i, start + step * i) for i in range(count)]


def test_uniform_threshold_ramp():
    points = ramp(-32 * 5.1, 5.1, 64, first_code=-32)
    result = summary(points)
    assert result["step_min"] == pytest.approx(5.1)
    assert result["step_max"] == pytest.approx(5.1)
    assert result["low"] == pytest.approx(-163.2)
    assert result["high"] == pytest.approx(158.1)


def test_factor_of_two_is_seen():
    result = summary(ramp(0.0, 10.2, 64))
    assert result["step_max"] == pytest.approx(10.2)
    assert result["step_max"] > 6.0


def test_swapped_sign_gives_negative_steps():
    points = [(code, -value) for code, value in ramp(-163.2, 5.1, 64, first_code=-32)]
    result = summary(points)
    assert result["step_min"] == pytest.approx(-5.1)
    assert result["step_max"] == pytest.approx(-5.1)
    assert result["low"] == pytest.approx(163.2)


def test_worst_step_found_in_both_orders():
    values = [0.0, 5.0, 11.0, 13.0, 18.0]
    forward = [(i, v) for i, v in enumerate(values)]
    result = summary(forward)
    assert result["step_max"] == pytest.approx(6.0)
    assert result["step_min"] == pytest.approx(2.0)

    mirrored = [0.0, 5.0, 7.0, 13.0, 18.0]
    result = summary([(i, v) for i, v in enumerate(mirrored)])
    assert result["step_max"] == pytest.approx(6.0)
    assert result["step_min"] == pytest.approx(2.0)


def test_non_monotonic_step_is_negative():
    values = [0.0, 5.0, 4.0, 9.0]
    assert summary([(i, v) for i, v in enumerate(values)])["step_min"] == pytest.approx(-1.0)
    values = [0.0, -1.0, 4.0, 9.0]
    assert summary([(i, v) for i, v in enumerate(values)])["step_min"] == pytest.approx(-1.0)


def test_wrap_adds_closing_step():
    # 64 codes of 15.625 ps with one late code, over a 1000 ps period
    points = ramp(0.0, 15.625, 64)
    result = summary(points, wrap=True, period=1000.0)
    assert result["step_min"] == pytest.approx(15.625)
    assert result["step_max"] == pytest.approx(15.625)

    points[-1] = (63, points[-1][1] + 10.0)
    found = steps(points, wrap=True, period=1000.0)
    assert len(found) == 64
    assert found[-2] == pytest.approx(25.625)
    assert found[-1] == pytest.approx(5.625)


def test_wrap_catches_a_short_period():
    points = ramp(0.0, 15.625, 64)
    result = summary(points, wrap=True, period=500.0)
    assert result["step_min"] == pytest.approx(500.0 - 63 * 15.625)


def test_without_wrap_no_closing_step():
    assert len(steps(ramp(0.0, 1.0, 64))) == 63


@pytest.mark.parametrize("points", [
    None,
    [],
    [(0, 1.0)],
    [(0, 1.0), (2, 2.0)],
    [(1, 1.0), (0, 2.0)],
    [(0, 1.0), (1, "garbled")],
    [(0, 1.0), (1, float("nan"))],
    [(0, 1.0), (1.5, 2.0)],
    [(0, 1.0), (1,)],
    [(0, 1.0), 7],
])
def test_bad_input_raises(points):
    with pytest.raises(ValueError):
        summary(points)


def test_wrap_needs_period():
    with pytest.raises(ValueError):
        steps(ramp(0.0, 1.0, 4), wrap=True)
    with pytest.raises(ValueError):
        steps(ramp(0.0, 1.0, 4), wrap=True, period=-5.0)
    with pytest.raises(ValueError):
        steps(ramp(0.0, 1.0, 4), period=10.0)
