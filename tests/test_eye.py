import numpy as np
import pytest

import eye
import prbs

UI = 500e-12


def nrz(bits, amplitude, isi, ramp, jitter, delay=0.0, seed=3):
    """Piecewise-linear NRZ with one-bit ISI and edges moved by +-jitter."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    levels = amplitude * symbols + isi * np.concatenate([[0.0], symbols[:-1]])
    shifts = np.random.default_rng(seed).choice([-jitter, jitter], size=len(bits))
    times, values = [delay - UI], [levels[0]]
    for k in range(1, len(bits)):
        boundary = delay + k * UI + shifts[k]
        times += [boundary - ramp / 2, boundary + ramp / 2]
        values += [levels[k - 1], levels[k]]
    times.append(delay + (len(bits) + 1) * UI)
    values.append(levels[-1])
    dense = np.arange(times[0], times[-1], 1e-12)
    return dense, np.interp(dense, times, values)


def test_clean_eye_with_jitter():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 400e-12, 20e-12, delay=1.23e-9)
    result = eye.eye(time, value, bits, UI, 0, 2e-9, skip=10)
    assert result["height"] == pytest.approx(0.2, abs=2e-3)
    assert result["width_ui"] == pytest.approx(0.92, abs=0.01)
    # ramp of 4A/tr from the crossing at 20 ps: 1.75 A at 195 ps
    assert result["height_margin"] == pytest.approx(0.175, abs=3e-3)
    assert result["delay"] == pytest.approx(1.23e-9, abs=5e-12)


def test_isi_shrinks_height_and_moves_centre():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.03, 400e-12, 0.0, delay=0.4e-9)
    result = eye.eye(time, value, bits, UI, 0, 1e-9, skip=10)
    assert result["height"] == pytest.approx(0.14, abs=2e-3)
    # opening -2B + 4A phase/tr crosses zero 60 ps into the UI, and the far side at the boundary
    assert result["width_ui"] == pytest.approx(0.88, abs=0.01)
    assert result["delay"] + result["centre"] - 0.4e-9 == pytest.approx(280e-12, abs=5e-12)


def test_inverted_waveform_is_closed():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 200e-12, 0.0, delay=0.5e-9)
    result = eye.eye(time, -value, bits, UI, 0.4e-9, 0.6e-9, skip=10)
    assert result["height"] < 0
    assert result["width"] == 0


@pytest.mark.parametrize("where", [20, 280])
def test_one_bad_bit_sets_the_height(where):
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 100e-12, 0.0)
    # shrink one whole bit to a quarter wherever it sits in the run
    inside = (time >= where * UI) & (time < (where + 1) * UI)
    value = value.copy()
    value[inside] *= 0.25
    result = eye.eye(time, value, bits, UI, -0.1e-9, 0.1e-9, skip=5)
    assert result["height"] == pytest.approx(0.1 + 0.025, abs=3e-3)


def test_opening_picks_worst_in_both_orders():
    traces = np.array([[0.3, 0.3], [0.1, 0.2], [-0.2, -0.1], [-0.3, -0.3]])
    forward = eye.opening(traces, [1, 1, 0, 0])
    backward = eye.opening(traces[::-1], [0, 0, 1, 1])
    assert forward.tolist() == pytest.approx([0.3, 0.3])
    assert backward.tolist() == pytest.approx([0.3, 0.3])


def test_settling_prefix_is_skipped():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 100e-12, 0.0)
    value = value.copy()
    value[time < 20 * UI] = 0.0
    assert eye.eye(time, value, bits, UI, -0.1e-9, 0.1e-9, skip=25)["height"] == pytest.approx(0.2, abs=2e-3)
    assert eye.eye(time, value, bits, UI, -0.1e-9, 0.1e-9, skip=0)["height"] <= 0


@pytest.mark.parametrize("case", ["nan", "short", "one_level", "garbled_bits", "backwards", "empty"])
def test_bad_input_raises(case):
    bits = prbs.prbs(7, 100, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 100e-12, 0.0)
    if case == "nan":
        value = value.copy()
        value[500] = np.nan
    elif case == "short":
        time, value = time[:600], value[:600]
    elif case == "one_level":
        bits = np.ones(100, dtype=int)
    elif case == "garbled_bits":
        bits = bits.astype(int) * 3
    elif case == "backwards":
        time = time[::-1]
    elif case == "empty":
        time, value = np.array([]), np.array([])
    with pytest.raises(ValueError):
        eye.eye(time, value, bits, UI, -0.1e-9, 0.1e-9)


def test_ideal_steps_open_the_whole_ui():
    # every delay inside the flat top scores alike; the fold must still land on the eye
    bits = prbs.prbs(7, 200, seed=9)
    time, value = nrz(bits, 0.15, 0.0, 1e-12, 0.0, delay=3.1e-9)
    result = eye.eye(time, value, bits, UI, 0, 5e-9, skip=4)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.02)
    assert result["height"] == pytest.approx(0.3, abs=1e-3)
    assert result["delay"] + result["centre"] - 3.1e-9 == pytest.approx(UI / 2, abs=5e-12)


def levels_by_parity(bits, even_amplitude, odd_amplitude, delay):
    """Square NRZ whose even-indexed bits swing less or more than the odd ones."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    amplitude = np.where(np.arange(len(bits)) % 2 == 0, even_amplitude, odd_amplitude)
    time = delay + np.arange(len(bits) * 500) * 1e-12
    return time, np.repeat(symbols * amplitude, 500)


def test_sampled_eye_at_the_ui_centre():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 400e-12, 0.0, delay=1e-9)
    instants = 1e-9 + (np.arange(20, 280) + 0.5) * UI
    result = eye.sampled(time, value, bits, UI, 1e-9, instants)
    assert result["top"] == pytest.approx(0.1, abs=1e-3)
    assert result["bottom"] == pytest.approx(-0.1, abs=1e-3)
    # 195 ps from the edge of a 400 ps ramp: 0.975 of the level
    assert result["height_margin"] == pytest.approx(0.195, abs=2e-3)
    assert result["bits"] == 260


def test_sampled_eye_follows_the_instants_not_the_fold():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 400e-12, 0.0, delay=1e-9)
    instants = 1e-9 + (np.arange(20, 280) + 0.3) * UI
    result = eye.sampled(time, value, bits, UI, 1e-9, instants)
    folded = eye.eye(time, value, bits, UI, 0.9e-9, 1.1e-9, skip=20)
    # the window reaches 95 ps into the UI, where the ramp stands at 0.475 of the level
    assert result["height_margin"] == pytest.approx(0.095, abs=2e-3)
    assert folded["height_margin"] == pytest.approx(0.195, abs=3e-3)


@pytest.mark.parametrize("amplitudes, worse", [((0.06, 0.1), "even"), ((0.1, 0.06), "odd")])
def test_both_clocks_keep_the_worse(amplitudes, worse):
    bits = prbs.prbs(7, 300, seed=9)
    time, value = levels_by_parity(bits, *amplitudes, delay=2e-9)
    centres = 2e-9 + (np.arange(10, 290) + 0.5) * UI
    result = eye.both_clocks(time, value, bits, UI, 2e-9, centres[::2], centres[1::2])
    assert result["worse"] == worse
    assert result["height_margin"] == pytest.approx(0.12, abs=1e-3)
    assert result["even"]["height"] == pytest.approx(2 * amplitudes[0], abs=1e-3)
    assert result["odd"]["height"] == pytest.approx(2 * amplitudes[1], abs=1e-3)


def test_sampled_eye_of_swapped_labels_is_closed():
    bits = prbs.prbs(7, 300, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 100e-12, 0.0, delay=1e-9)
    instants = 1e-9 + (np.arange(20, 280) + 0.5) * UI
    assert eye.sampled(time, -value, bits, UI, 1e-9, instants)["height"] < 0


@pytest.mark.parametrize("case", ["none", "nan", "outside_waveform", "outside_bits", "even_points"])
def test_sampled_bad_input_raises(case):
    bits = prbs.prbs(7, 100, seed=9)
    time, value = nrz(bits, 0.1, 0.0, 100e-12, 0.0)
    instants = (np.arange(10, 90) + 0.5) * UI
    points = 45
    if case == "none":
        instants = instants[:0]
    elif case == "nan":
        instants = instants.copy()
        instants[3] = np.nan
    elif case == "outside_waveform":
        instants = instants + 60 * UI
    elif case == "outside_bits":
        bits = bits[:50]
    elif case == "even_points":
        points = 44
    with pytest.raises(ValueError):
        eye.sampled(time, value, bits, UI, 0.0, instants, points=points)
