import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BINARY = ROOT / "build" / "model" / "saascan_model"
SIMPLE = CASES / "model_params_simple.txt"
UI = 500.0
TAU = 100.0
POLE_HZ = 1e12 / (2 * math.pi * TAU)


@pytest.fixture(scope="module")
def runner():
    build = subprocess.run(["make", "-s", "model-sim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    return BINARY


def run(binary, out, params, scenario, *plusargs):
    out.mkdir(parents=True, exist_ok=True)
    command = [str(binary), f"+params={params}", f"+scenario={scenario}", f"+out={out}", *plusargs]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def edited(tmp_path, changes, name="params.txt", drop=()):
    """The simple case with some keys replaced or removed."""
    lines = []
    for line in SIMPLE.read_text().splitlines():
        key = line.split(" ", 1)[0]
        if key in drop:
            continue
        lines.append(f"{key} {changes[key]}" if key in changes else line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def waveform(out, setting="long"):
    time, volts = np.loadtxt(out / f"eye_{setting}.txt", unpack=True)
    bits = np.loadtxt(out / "eye_bits.txt", dtype=int)
    return time, volts, bits


# A CTLE whose only pole and zero coincide passes the pulse unchanged
FLAT = {"ctle_long_dc_gain": "1", "ctle_long_zeros_hz": "1 1e15", "ctle_long_poles_hz": "1 1e15",
        "ctle_long_delay_ps": "0", "ctle_vsat_mv": "1e6",
        "pulse_long_fext1": "2 0 0", "pulse_long_fext2": "2 0 0"}


def test_single_sample_pulse_gives_the_bits(runner, tmp_path):
    params = edited(tmp_path, {**FLAT, "pulse_dt_ps": "500", "pulse_long_through": "2 0.1 0"})
    result = run(runner, tmp_path / "out", params, "eye", "+eye_bits=60")
    assert result.returncode == 0, result.stdout + result.stderr

    time, volts, bits = waveform(tmp_path / "out")
    assert list(bits) == list(prbs(7, 60, seed=0x5A))
    levels = 0.1 * (2 * bits - 1)
    at_start = np.isclose(time % UI, 0) & (time < 60 * UI)
    assert np.allclose(volts[at_start], levels, atol=1e-6)

    # the pulse falls linearly to zero over one UI
    middle = np.isclose(time % UI, UI / 2)
    assert np.allclose(volts[middle], levels / 2, atol=1e-6)


def test_ctle_delay_shifts_the_waveform(runner, tmp_path):
    params = edited(tmp_path, {**FLAT, "pulse_dt_ps": "500", "pulse_long_through": "2 0.1 0",
                               "ctle_long_delay_ps": "125"})
    result = run(runner, tmp_path / "out", params, "eye", "+eye_bits=40")
    assert result.returncode == 0, result.stdout + result.stderr

    time, volts, bits = waveform(tmp_path / "out")
    shifted = np.isclose(time % UI, 125) & (time < 39 * UI)
    assert np.allclose(volts[shifted], 0.1 * (2 * bits[: shifted.sum()] - 1), atol=1e-6)


def step_case(tmp_path, zeros, poles):
    changes = {**FLAT, "pulse_dt_ps": "1", "pulse_long_through": "600 " + " ".join(["0.1"] * 600),
               "ctle_long_zeros_hz": zeros, "ctle_long_poles_hz": poles}
    return edited(tmp_path, changes)


def sample(out, t_ps):
    time, volts, _ = waveform(out)
    return float(np.interp(t_ps, time, volts))


def test_one_pole_step_response_at_tau(runner, tmp_path):
    # the first bit is a one; later bits start at 500 ps, so only the first is seen
    params = step_case(tmp_path, "1 1e15", f"2 1e15 {POLE_HZ}")
    result = run(runner, tmp_path / "out", params, "eye", "+eye_bits=4", "+phases=100")
    assert result.returncode == 0, result.stdout + result.stderr
    assert sample(tmp_path / "out", TAU) == pytest.approx(0.1 * (1 - math.exp(-1)), rel=0.01)
    assert sample(tmp_path / "out", 2 * TAU) == pytest.approx(0.1 * (1 - math.exp(-2)), rel=0.01)


def test_zero_below_pole_peaks_the_step(runner, tmp_path):
    # (1 + s/wz) / (1 + s/wp) with wp = 2 wz steps to 2, then settles to 1 with the pole's tau
    params = step_case(tmp_path, f"1 {POLE_HZ / 2}", f"1 {POLE_HZ}")
    result = run(runner, tmp_path / "out", params, "eye", "+eye_bits=4", "+phases=100")
    assert result.returncode == 0, result.stdout + result.stderr
    assert sample(tmp_path / "out", TAU) == pytest.approx(0.1 * (1 + math.exp(-1)), rel=0.01)
    assert sample(tmp_path / "out", 4 * TAU) == pytest.approx(0.1 * (1 + math.exp(-4)), rel=0.01)


def test_output_compression(runner, tmp_path):
    params = edited(tmp_path, {**FLAT, "pulse_dt_ps": "500", "pulse_long_through": "2 0.1 0",
                               "ctle_vsat_mv": "50"})
    result = run(runner, tmp_path / "out", params, "eye", "+eye_bits=20")
    assert result.returncode == 0, result.stdout + result.stderr
    time, volts, bits = waveform(tmp_path / "out")
    at_start = np.isclose(time % UI, 0) & (time < 20 * UI)
    assert np.allclose(volts[at_start], 0.05 * math.tanh(2) * (2 * bits - 1), atol=1e-6)


@pytest.mark.parametrize("case, message", [
    ("garbled", "slicer_noise_mv: '1.5mV' is not a number"),
])
def test_garbled_file_stops_the_model(runner, tmp_path, case, message):
    result = run(runner, tmp_path / "out", CASES / f"model_params_{case}.txt", "eye")
    assert result.returncode != 0
    assert message in result.stdout


def test_missing_key_stops_the_model(runner, tmp_path):
    params = edited(tmp_path, {}, drop=("thr_mv",))
    result = run(runner, tmp_path / "out", params, "eye")
    assert result.returncode != 0
    assert "missing key thr_mv" in result.stdout


def test_count_that_disagrees_stops_the_model(runner, tmp_path):
    params = edited(tmp_path, {"pulse_long_fext1": "5 0 0.001 0.002 0"})
    result = run(runner, tmp_path / "out", params, "eye")
    assert result.returncode != 0
    assert "pulse_long_fext1: count does not match" in result.stdout


def test_fixed_table_with_a_count_stops_the_model(runner, tmp_path):
    values = " ".join(str(5 * code) for code in range(-32, 32))
    params = edited(tmp_path, {"thr_mv": f"64 {values}"})
    result = run(runner, tmp_path / "out", params, "eye")
    assert result.returncode != 0
    assert "thr_mv: 65 values, expected 64" in result.stdout


def test_missing_parameter_file_stops_the_model(runner, tmp_path):
    result = run(runner, tmp_path / "out", tmp_path / "none.txt", "eye")
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout


def test_powerup_reaches_traffic_without_errors(runner, tmp_path):
    result = run(runner, tmp_path / "out", SIMPLE, "powerup", "+bits=40000")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["traffic"] == 1
    assert found["assertion_failures"] == 0
    assert found["prbs_bits"] >= 40000
    assert found["prbs_errors"] == 0
    assert found["ui_per_cpu_second"] > 0

    # the trace follows the sequencer into traffic (state 10)
    trace = np.loadtxt(tmp_path / "out" / "trace.txt", ndmin=2)
    assert trace[-1, 2] == 10 and trace[0, 2] != 10


@pytest.mark.parametrize("channel, chosen", [("long", 1), ("short", 0)])
def test_powerup_keeps_the_larger_eye(runner, tmp_path, channel, chosen):
    # the hand-made case's long setting has the taller eye on the long trace only
    result = run(runner, tmp_path / "out", SIMPLE, "powerup", f"+channel={channel}", "+bits=10000")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["ctle_long_chosen"] == chosen
    assert (found["area_long"] > found["area_short"]) == bool(chosen)

    heights = {}
    for setting in ("long", "short"):
        time, volts, bits = waveform(tmp_path / "out", setting)
        ones = bits[20:300] == 1
        heights[setting] = max(
            (folded[ones].min(axis=0) - folded[~ones].max(axis=0)).max()
            for folded in (volts[(20 + lag) * 32:(300 + lag) * 32].reshape(-1, 32) for lag in range(3)))
    assert (heights["long"] > heights["short"]) == bool(chosen)


@pytest.mark.parametrize("ppm", [300, -300])
def test_lock_from_frequency_offset(runner, tmp_path, ppm):
    result = run(runner, tmp_path / "out", SIMPLE, "lock", f"+ppm={ppm}", "+code=16", "+bits=100000")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["locked"] == 1
    assert found["errors_after_lock"] == 0 and found["bits_after_lock"] > 50000


def test_fixed_code_drifts_at_frequency_offset(runner, tmp_path):
    # with the CDR held, 1000 ppm walks the sample through the eye within 50,000 UI
    result = run(runner, tmp_path / "out", SIMPLE, "lock", "+ppm=1000", "+cdr=0", "+bits=50000")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result)["locked"] == 0


def test_monitor_pairs_with_its_own_even_bit(runner, tmp_path):
    # at roam 0 and threshold code 0 the monitor repeats the even data decision
    result = run(runner, tmp_path / "out", SIMPLE, "scan", "+roam_first=0", "+roam_last=0",
                 "+thr_first=0", "+thr_last=0", "+scan_bits=2000")
    assert result.returncode == 0, result.stdout + result.stderr
    scan = np.loadtxt(tmp_path / "out" / "scan.txt", ndmin=2)
    assert scan.shape[0] == 1
    assert scan[0, 3] == 0 and scan[0, 4] == 2000


def test_jitter_window_writes_margins(runner, tmp_path):
    result = run(runner, tmp_path / "out", SIMPLE, "jtol", "+sj_uipp=0.3", "+bits=20000")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    margins = np.loadtxt(tmp_path / "out" / "margins.txt", ndmin=2)
    assert margins.shape[0] == found["margin_decisions"] >= 20000
    assert margins[:, 3].min() == pytest.approx(found["margin_min_mv"], abs=1e-3)
    assert set(margins[:, 1]) == {0, 1}
    assert found["errors_in_window"] == 0


def held_offsets(runner, out, *plusargs):
    result = run(runner, out, SIMPLE, "jtol", "+cdr=0", "+bits=20000", *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    margins = np.loadtxt(out / "margins.txt", ndmin=2)
    even = margins[margins[:, 1] == 0]
    return even[:, 0], even[:, 2]


def test_sinusoidal_jitter_amplitude(runner, tmp_path):
    # with the CDR held, 0.3 UIpp at 10 MHz swings the sample by 150 ps peak to peak
    _, offset = held_offsets(runner, tmp_path / "out", "+sj_uipp=0.3", "+sj_mhz=10")
    assert offset.max() - offset.min() == pytest.approx(150, abs=3)


def test_frequency_offset_sign_and_size(runner, tmp_path):
    # a transmitter 10 ppm fast brings each bit 0.005 ps earlier a UI, so the sample moves later
    ui, offset = held_offsets(runner, tmp_path / "out", "+ppm=10")
    slope = np.polyfit(ui, offset, 1)[0]
    assert slope == pytest.approx(500 * 10e-6, rel=0.02)


def test_transmitter_delay_moves_the_bits_later(runner, tmp_path):
    _, early = held_offsets(runner, tmp_path / "early")
    _, late = held_offsets(runner, tmp_path / "late", "+tx_delay_ps=100")
    assert np.ptp(early) < 1 and np.ptp(late) < 1
    assert late.mean() - early.mean() == pytest.approx(-100, abs=0.5)


def test_transmitter_delay_beyond_a_bit_keeps_the_decided_bit(runner, tmp_path):
    # the lane's transmitters start 980 ps after the ckip crossing, almost two bits
    _, early = held_offsets(runner, tmp_path / "early")
    result = run(runner, tmp_path / "late", SIMPLE, "jtol", "+cdr=0", "+bits=20000", "+tx_delay_ps=980")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    # a bit searched for around the wrong cursor disagrees half the time; the few
    # errors left come from the decisions before the first bit arrives, as without the delay
    assert found["model_decisions"] > 10000
    assert found["model_decision_errors"] < 1e-3 * found["model_decisions"]
    margins = np.loadtxt(tmp_path / "late" / "margins.txt", ndmin=2)
    late = margins[margins[:, 1] == 0][:, 2]
    # 980 ps later is 20 ps earlier on the fold
    assert np.ptp(late) < 1
    assert late.mean() - early.mean() == pytest.approx(20, abs=0.5)
    assert abs(found["phase_offset_ui"] - (early.mean() + 20) / UI) < 0.01


def test_wrapped_interpolator_table_reads_as_unwrapped(runner, tmp_path):
    # delays of codes 40 and up written one period lower; at 1000 ppm the CDR
    # turns through the wrap every 1,000 UI, and a wrong step there slips bits;
    # the six-stage loop takes about 26,000 bits to lock from there
    table = [400 + 15.625 * code - (1000 if code >= 40 else 0) for code in range(64)]
    params = edited(tmp_path, {"pi_cdr_data_rise_ps": " ".join(f"{d:g}" for d in table)})
    result = run(runner, tmp_path / "out", params, "lock", "+ppm=1000", "+bits=80000")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result)
    assert found["locked"] == 1 and found["bits_after_lock"] > 40000
    assert found["errors_after_lock"] == 0
