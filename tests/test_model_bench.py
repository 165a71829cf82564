import math

import numpy as np
import pytest

import model_bench
import prbs


def test_figures_are_read_from_name_equals_number_lines():
    text = "model: start\nlocked = 1\nlock_us = 0.141\nnote = fast\n- Verilog $finish\na b = 3\n"
    assert model_bench.parse_figures(text) == {"locked": 1.0, "lock_us": 0.141}


def eye_result(height, width_ui):
    return {"height": height, "width_ui": width_ui}


def test_pick_missed_in_both_orders():
    wide_long = {"long": eye_result(0.3, 0.8), "short": eye_result(0.03, 0.2)}
    assert not model_bench.pick_missed(1, wide_long)
    assert model_bench.pick_missed(0, wide_long)
    wide_short = {"long": eye_result(0.3, 0.8), "short": eye_result(0.5, 0.9)}
    assert model_bench.pick_missed(1, wide_short)
    assert not model_bench.pick_missed(0, wide_short)


def test_pick_counts_a_closed_eye_as_no_area():
    eyes = {"long": eye_result(-0.05, 0.0), "short": eye_result(0.01, 0.05)}
    assert model_bench.pick_missed(1, eyes)
    with pytest.raises(model_bench.BenchError):
        model_bench.pick_missed(None, eyes)


def write_eye(folder, bits, height, delay_ps):
    """A noise-free NRZ waveform of +-height/2 with 100 ps ramps, as the model prints it."""
    time = np.arange(0, (len(bits) + 20) * 500, 500 / 32)
    symbols = 2.0 * np.asarray(bits) - 1.0
    edges = delay_ps + 500 * np.arange(len(bits))
    value = np.interp(time, np.repeat(edges, 2) + np.tile([-50, 50], len(bits)),
                      np.repeat(symbols, 2) * height / 2)
    for setting in ("long", "short"):
        np.savetxt(folder / f"eye_{setting}.txt", np.column_stack([time, value]), header="time_ps volts")
    np.savetxt(folder / "eye_bits.txt", bits, fmt="%d", header="bit")


def test_model_eye_of_a_known_waveform(tmp_path):
    bits = prbs.prbs(7, 306, seed=0x5A)
    write_eye(tmp_path, bits, 0.3, 1234.0)
    result = model_bench.model_eye(tmp_path, "long")
    assert result["height"] == pytest.approx(0.3, abs=2e-3)
    assert result["width_ui"] == pytest.approx(1.0, abs=0.01)
    write_eye(tmp_path, bits, 0.12, 777.0)
    assert model_bench.model_eye(tmp_path, "short")["height"] == pytest.approx(0.12, abs=1e-3)


def test_model_eye_garbled_or_missing(tmp_path):
    bits = prbs.prbs(7, 306, seed=0x5A)
    write_eye(tmp_path, bits, 0.3, 1234.0)
    (tmp_path / "eye_short.txt").write_text("# time_ps volts\n0 0.1\n15.6 nan\n31.2 0.1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.model_eye(tmp_path, "short")
    (tmp_path / "eye_long.txt").unlink()
    with pytest.raises(model_bench.BenchError, match="no model output"):
        model_bench.model_eye(tmp_path, "long")


def test_jitter_rate_from_margins(tmp_path):
    # 7 mV margins on a flat waveform with 1 mV of noise: Q(7) a decision
    rows = np.column_stack([np.arange(10), np.zeros(10), np.zeros(10), np.full(10, 7.0), np.zeros(10)])
    np.savetxt(tmp_path / "margins.txt", rows, header="ui stream offset_ps margin_mv slope_mv_per_ps")
    rate, count = model_bench.jitter_rate(tmp_path, 1.0)
    assert count == 10
    assert rate == pytest.approx(1.2798e-12, rel=1e-3)
    # a 1 mV/ps slope adds 2 ps x 1 mV/ps = 2 mV in quadrature: sigma = sqrt(5) mV
    rows[:, 4] = 1.0
    np.savetxt(tmp_path / "margins.txt", rows, header="ui stream offset_ps margin_mv slope_mv_per_ps")
    rate, _ = model_bench.jitter_rate(tmp_path, 1.0)
    assert rate == pytest.approx(0.5 * math.erfc(7 / math.sqrt(5) / math.sqrt(2)), rel=1e-6)


def test_jitter_rate_garbled_margins(tmp_path):
    (tmp_path / "margins.txt").write_text("# ui stream offset_ps margin_mv slope_mv_per_ps\n1 0 3.5 7.0\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.jitter_rate(tmp_path, 1.0)


def trace(codes, states):
    return {"cdr_code": np.asarray(codes), "state": np.asarray(states)}


TRAFFIC = 10


def test_traffic_code_is_the_mean_in_traffic_only():
    # the lock before traffic sat far off and must not count
    codes = [20] * 30 + [54, 55] * 20 + [55] * 10
    states = [9] * 30 + [TRAFFIC] * 50
    assert model_bench.traffic_code(trace(codes, states)) == 55
    codes = [20] * 30 + [54, 55] * 20 + [54] * 10
    assert model_bench.traffic_code(trace(codes, states)) == 54


def test_traffic_code_averages_across_the_wrap():
    codes = [63, 0, 1, 62, 0] * 4
    assert model_bench.traffic_code(trace(codes, [TRAFFIC] * 20)) == 0
    codes = [62, 63, 63, 0] * 4
    assert model_bench.traffic_code(trace(codes, [TRAFFIC] * 16)) == 63


def test_traffic_code_needs_traffic_and_a_steady_loop():
    with pytest.raises(model_bench.BenchError):
        model_bench.traffic_code(trace([5] * 40, [9] * 30 + [TRAFFIC] * 10))
    with pytest.raises(model_bench.BenchError):
        model_bench.traffic_code(trace([0, 16, 32, 48] * 8, [TRAFFIC] * 32))
