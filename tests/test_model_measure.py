import math

import numpy as np
import pytest

import model_measure as measure
from model_measure import MeasureError, ScanError


# pulse responses

def triangle(time, start, rise, height):
    return np.interp(time, [start, start + rise, start + 2 * rise], [0.0, height, 0.0])


def test_pulse_response_known_shape_and_level():
    time = np.arange(0, 5e-9, 1e-12)
    value = 0.3 + triangle(time, 2e-9, 400e-12, -0.12)
    pulse = measure.pulse_response(time, value, 1.5e-9, 100e-12, 20)
    expected = triangle(1.5e-9 + 100e-12 * np.arange(20), 2e-9, 400e-12, -0.12)
    assert np.allclose(pulse, expected, atol=1e-9)
    peak, at = measure.pulse_peak(pulse, 100e-12)
    assert peak == pytest.approx(-0.12)
    assert at == pytest.approx(900e-12)


def test_pulse_response_needs_the_whole_window():
    time = np.arange(0, 2e-9, 1e-12)
    value = np.zeros_like(time)
    with pytest.raises(MeasureError, match="ends"):
        measure.pulse_response(time, value, 0.5e-9, 10e-12, 200)
    with pytest.raises(MeasureError, match="baseline"):
        measure.pulse_response(time, value, 0.05e-9, 10e-12, 20)


def test_pulse_response_garbled_input():
    time = np.arange(0, 2e-9, 1e-12)
    value = np.zeros_like(time)
    value[700] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.pulse_response(time, value, 0.5e-9, 10e-12, 20)
    with pytest.raises(MeasureError, match="increase"):
        measure.pulse_response(time[::-1], np.zeros_like(time), 0.5e-9, 10e-12, 20)


# pole-zero fit

FREQUENCY = np.logspace(6, np.log10(2e10), 87)


def test_fit_recovers_known_poles_zeros_and_delay():
    response = measure.pole_zero_response(FREQUENCY, 0.5, [150e6, 400e6], [1.2e9, 2.5e9, 4e9, 6e9], 35e-12)
    fit = measure.fit_pole_zero(FREQUENCY, response)
    assert fit["dc_gain"] == pytest.approx(0.5, rel=1e-3)
    assert fit["zeros_hz"] == pytest.approx([150e6, 400e6], rel=1e-2)
    assert fit["poles_hz"] == pytest.approx([1.2e9, 2.5e9, 4e9, 6e9], rel=1e-2)
    assert fit["delay_s"] == pytest.approx(35e-12, abs=0.2e-12)
    assert fit["rms_db"] < 0.01


def test_fit_keeps_the_measured_group_delay():
    # a far pole that the fit has no room for: the delay takes up its 8 ps
    response = measure.pole_zero_response(FREQUENCY, 1.2, [300e6, 500e6], [1.5e9, 2e9, 3e9, 7e9, 20e9], 10e-12)
    fit = measure.fit_pole_zero(FREQUENCY, response, delay_band=(FREQUENCY[0], 2e9))
    model = measure.pole_zero_response(FREQUENCY, fit["dc_gain"], fit["zeros_hz"], fit["poles_hz"], fit["delay_s"])
    band = FREQUENCY < 2e9
    left = np.degrees(np.angle(response[band] / model[band]))
    assert np.max(np.abs(left)) < 3.0
    assert 10e-12 < fit["delay_s"] < 10e-12 + 2 / (2 * np.pi * 20e9)


def test_fit_sign_of_gain():
    response = measure.pole_zero_response(FREQUENCY, -0.8, [800e6, 3e9], [1e9, 3.5e9, 5e9, 8e9], 20e-12)
    fit = measure.fit_pole_zero(FREQUENCY, response)
    assert fit["dc_gain"] == pytest.approx(-0.8, rel=1e-3)
    assert fit["delay_s"] == pytest.approx(20e-12, abs=0.2e-12)


def test_fit_garbled_input():
    response = measure.pole_zero_response(FREQUENCY, 1.0, [1e9], [2e9, 4e9])
    with pytest.raises(MeasureError):
        measure.fit_pole_zero(FREQUENCY[:-1], response)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.fit_pole_zero(FREQUENCY, broken)
    with pytest.raises(MeasureError, match="rise"):
        measure.fit_pole_zero(FREQUENCY[::-1], response)


def test_compression_known_vsat():
    v_in = np.linspace(-0.6, 0.6, 121)
    v_out = 0.3 * np.tanh(0.9 * v_in / 0.3)
    assert measure.compression(v_in, v_out, 0.9) == pytest.approx(0.3, rel=1e-3)


def test_compression_needs_a_bend():
    v_in = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(MeasureError, match="no compression"):
        measure.compression(v_in, 0.9 * v_in, 0.9)
    with pytest.raises(MeasureError):
        measure.compression(v_in, np.full_like(v_in, np.nan), 0.9)


# error-rate estimate

def test_error_rate_known_margin_over_sigma():
    rate = measure.error_rate([7e-3] * 10, [0.0] * 10, 1e-3, 2e-12)
    assert rate == pytest.approx(1.2798e-12, rel=1e-3)


def test_error_rate_jitter_times_slope():
    # 2 ps rms on a 1 mV/ps slope is 2 mV; with 1.5 mV of noise sigma is 2.5 mV
    rate = measure.error_rate([15e-3], [1e9], 1.5e-3, 2e-12)
    assert rate == pytest.approx(measure.q_function(6.0), rel=1e-6)
    falling = measure.error_rate([15e-3], [-1e9], 1.5e-3, 2e-12)
    assert falling == pytest.approx(rate)


def test_error_rate_is_the_mean_of_every_decision():
    rate = measure.error_rate([3e-3, 6e-3], [0.0, 0.0], 1e-3, 0.0)
    assert rate == pytest.approx(0.5 * (measure.q_function(3) + measure.q_function(6)), rel=1e-9)
    wrong = measure.error_rate([-3e-3], [0.0], 1e-3, 0.0)
    assert wrong == pytest.approx(1 - measure.q_function(3), rel=1e-9)


def test_error_rate_garbled_input():
    with pytest.raises(MeasureError):
        measure.error_rate([1e-3, 2e-3], [0.0], 1e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.error_rate([], [], 1e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.error_rate([1e-3], [0.0], -1e-3, 0.0)
    with pytest.raises(MeasureError):
        measure.error_rate([float("nan")], [0.0], 1e-3, 0.0)


def test_largest_passing_stops_at_the_first_failure():
    amplitudes = [0.1, 0.2, 0.3, 0.4]
    assert measure.largest_passing(amplitudes, [1e-15, 1e-13, 5e-12, 1e-20]) == 0.2
    assert measure.largest_passing(amplitudes, [1e-15, 1e-13, 1e-12, 0.0]) == 0.4
    assert measure.largest_passing(amplitudes, [2e-12, 0, 0, 0]) == 0.0
    with pytest.raises(MeasureError):
        measure.largest_passing([0.2, 0.1], [0, 0])
    with pytest.raises(MeasureError):
        measure.largest_passing([0.1, 0.2], [0, float("nan")])


def test_lock_range_needs_both_signs():
    assert measure.lock_range({300: True, -300: True}) == 300
    assert measure.lock_range({300: True, -300: False}) == 0
    assert measure.lock_range({300: False, -300: True}) == 0
    assert measure.lock_range({300: True, -300: True, 600: True, -600: False}) == 300
    assert measure.lock_range({300: True, -300: True, 600: False, -600: True}) == 300
    assert measure.lock_range({300: True, -300: True, 600: True}) == 300
    with pytest.raises(MeasureError):
        measure.lock_range({})


# eye scans

PHASES = np.arange(-16, 17)
THRESHOLDS = 5.0 * np.arange(-32, 32)


def eye_map(half_height, half_width, centre=0.0):
    counts = np.full((PHASES.size, THRESHOLDS.size), 7)
    inside = (np.abs(PHASES[:, None]) < half_width) & (np.abs(THRESHOLDS[None, :] - centre) < half_height)
    counts[inside] = 0
    return counts


def test_scan_extent_known_eye():
    result = measure.scan_extent(eye_map(50, 10), PHASES, THRESHOLDS)
    assert result["height"] == pytest.approx(95.0)
    assert result["width"] == pytest.approx(19.0)
    assert result["threshold"] == pytest.approx(0.0)
    shifted = measure.scan_extent(eye_map(30, 6, centre=40), PHASES, THRESHOLDS)
    assert shifted["height"] == pytest.approx(55.0)
    assert shifted["threshold"] == pytest.approx(40.0)
    assert shifted["width"] == pytest.approx(11.0)


def test_scan_takes_the_tallest_column_in_either_order():
    counts = eye_map(50, 10)
    counts[5, :] = 3
    counts[5, 20:44] = 0
    counts[25, :] = 3
    counts[25, 30:34] = 0
    for order in (slice(None), slice(None, None, -1)):
        result = measure.scan_extent(counts[order], PHASES, THRESHOLDS)
        assert result["height"] == pytest.approx(120.0)


def test_scan_that_does_not_close_fails():
    with pytest.raises(ScanError, match="threshold grid"):
        measure.scan_extent(eye_map(400, 10), PHASES, THRESHOLDS)
    with pytest.raises(ScanError, match="phase grid"):
        measure.scan_extent(eye_map(50, 40), PHASES, THRESHOLDS)
    with pytest.raises(ScanError, match="no point"):
        measure.scan_extent(eye_map(0, 0), PHASES, THRESHOLDS)


def test_scan_garbled_input():
    counts = eye_map(50, 10)
    with pytest.raises(ScanError, match="shape"):
        measure.scan_extent(counts.T, PHASES, THRESHOLDS)
    broken = counts.astype(float)
    broken[0, 0] = -1
    with pytest.raises(ScanError, match="negative"):
        measure.scan_extent(broken, PHASES, THRESHOLDS)
    with pytest.raises(ScanError, match="rise"):
        measure.scan_extent(counts, PHASES[::-1], THRESHOLDS)


def test_agreement_is_relative_to_the_transistor_figure():
    assert measure.agreement_pct(90, 100) == pytest.approx(10.0)
    assert measure.agreement_pct(110, 100) == pytest.approx(10.0)
    assert measure.agreement_pct(100, 90) == pytest.approx(100 / 9)
    with pytest.raises(MeasureError):
        measure.agreement_pct(100, 0)
    with pytest.raises(MeasureError):
        measure.agreement_pct(math.nan, 100)
