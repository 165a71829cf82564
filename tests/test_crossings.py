import numpy as np
import pytest

from crossings import crossings, first_after


def pulse():
    # rises through 0.5 at 1.25, falls through it at 3.5
    time = np.array([0.0, 1.0, 1.5, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    return time, value


def test_rising_and_falling_known_times():
    time, value = pulse()
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.25])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.5])
    assert crossings(time, value, 0.5) == pytest.approx([1.25, 3.5])


def test_level_moves_the_interpolated_time():
    time, value = pulse()
    assert crossings(time, value, 0.25, "rise") == pytest.approx([1.125])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([3.75])


def test_inverted_wave_swaps_edges():
    time, value = pulse()
    assert crossings(time, 1.0 - value, 0.5, "rise") == pytest.approx([3.5])
    assert crossings(time, 1.0 - value, 0.5, "fall") == pytest.approx([1.25])


def test_sine_crossings():
    time = np.linspace(0.0, 2e-9, 4001)
    value = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rising = crossings(time, value, 0.0, "rise")
    falling = crossings(time, value, 0.0, "fall")
    expected = 0.3 / (2 * np.pi * 1e9)
    assert rising == pytest.approx([expected, expected + 1e-9], abs=1e-14)
    assert falling == pytest.approx([expected + 0.5e-9, expected + 1.5e-9], abs=1e-14)


def test_sample_on_the_level_counts_once():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.5, 1.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert crossings(time, value[::-1], 0.5, "fall") == pytest.approx([1.0])


def test_no_crossing_gives_empty():
    assert crossings([0.0, 1.0], [0.0, 0.2], 0.5).size == 0


def test_first_after():
    times = np.array([1.0, 2.0, 3.0])
    assert first_after(times, 1.5) == 2.0
    assert first_after(times, 2.0) == 2.0
    with pytest.raises(ValueError):
        first_after(times, 3.5)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, 1.0, 2.0], ["0", "x", "1"]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_bad_waveform_raises(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


def test_bad_edge_or_level_raises():
    time, value = pulse()
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, "rising")
    with pytest.raises(ValueError):
        crossings(time, value, float("nan"))
