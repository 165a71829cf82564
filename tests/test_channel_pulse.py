import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from channel_measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "channel_pulse.sp"

# pulse of the deck's sources (1 V differential)
START, WIDTH, EDGE = 1e-9, 500e-12, 40e-12

# tolerances
PEAK_VALUE_REL = 0.005
PEAK_TIME_S = 2e-12
SHAPE_REL = 0.01


def pulse_spectrum(frequency):
    # a trapezoid is a 500 ps rectangle convolved with a 40 ps edge, centred 270 ps after START
    centre = START + EDGE / 2 + WIDTH / 2
    return WIDTH * np.sinc(frequency * WIDTH) * np.sinc(frequency * EDGE) \
        * np.exp(-2j * np.pi * frequency * centre)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("channel_pulse")
    deck = folder / "pulse.sp"
    deck.write_text(DECK.read_text().replace("$ROOT", str(ROOT)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    (folder / "pulse.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed, see {folder / 'pulse.log'}")

    frequency, vectors = read_wrdata(folder / "pulse_ac.txt")
    table = np.loadtxt(folder / "pulse_tran.txt", skiprows=1)
    return frequency, vectors["through"], table[:, 0], table[:, 1]


def pulse_from_s21(frequency, through, points=2 ** 17):
    step = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), step) or not np.isclose(frequency[0], step):
        raise ValueError("AC grid must be uniform from one step above zero")

    # The coupling capacitors' corner (16 kHz) is far below the first step, and the 100 ns
    # record sees them as shorts, so the DC bin takes the first point's magnitude.
    grid = np.concatenate([[0.0], frequency])
    response = np.concatenate([[abs(through[0])], through])

    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:grid.size] = pulse_spectrum(grid) * response
    dt = 1.0 / (points * step)
    return np.arange(points) * dt, np.fft.irfft(spectrum, points) / dt


def test_pulse_response_matches_fft_of_s21(runs):
    frequency, through, time, transient = runs
    assert frequency[-1] >= 40e9
    fft_time, fft_pulse = pulse_from_s21(frequency, through)

    peak_tran = np.argmax(transient)
    peak_fft = np.argmax(fft_pulse)
    assert fft_pulse[peak_fft] == pytest.approx(transient[peak_tran], rel=PEAK_VALUE_REL)
    assert abs(fft_time[peak_fft] - time[peak_tran]) <= PEAK_TIME_S

    # the long trace leaves a little under half of the 0.5 V a matched through delivers
    assert 0.15 < transient[peak_tran] < 0.3
    assert 4.5e-9 < time[peak_tran] < 6.5e-9

    shape = np.interp(time, fft_time, fft_pulse)
    assert np.max(np.abs(shape - transient)) <= SHAPE_REL * transient[peak_tran]
