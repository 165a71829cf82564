import numpy as np
import pytest

import front_eye
import prbs
from spice_session import SpiceError

UI = front_eye.UI


def nrz(bits, amplitude, offset=0.0, delay=3e-9, step=5e-12):
    """Differential NRZ with 100 ps linear edges, bit k starting at delay + k UI."""
    t = np.arange(0, delay + (len(bits) + 1) * UI, step)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    index = np.clip(((t - delay) // UI).astype(int), 0, len(bits) - 1)
    value = levels[index]
    previous = levels[np.clip(index - 1, 0, None)]
    into = (t - delay) - index * UI
    ramp = into < 100e-12
    value = np.where(ramp & (index > 0), previous + (value - previous) * into / 100e-12, value)
    return t, value + offset


@pytest.mark.parametrize("offset", [0.0, 0.02, -0.03])
def test_inner_edges_of_a_clean_eye(offset):
    bits = prbs.prbs(7, 110, seed=0x5A)
    t, diff = nrz(bits, 0.12, offset)
    figures = front_eye.analyse(t, diff, 1.3 + 0 * t, bits, t[-1])
    assert figures["eye_height_mv"] == pytest.approx(240, abs=1)
    assert figures["edge_top_mv"] == pytest.approx(120 + 1e3 * offset, abs=1)
    assert figures["edge_bottom_mv"] == pytest.approx(-120 + 1e3 * offset, abs=1)
    assert figures["edge_top_reach_mv"] >= figures["edge_top_mv"]
    assert figures["edge_bottom_reach_mv"] <= figures["edge_bottom_mv"]
    assert figures["ctle_vcm_v"] == pytest.approx(1.3)


def test_half_the_swing_halves_the_edges():
    bits = prbs.prbs(7, 110, seed=0x5A)
    t, diff = nrz(bits, 0.06)
    figures = front_eye.analyse(t, diff, 0 * t, bits, t[-1])
    assert figures["edge_top_mv"] == pytest.approx(60, abs=1)
    assert figures["eye_height_55ps_mv"] == pytest.approx(120, abs=1)


def test_inverted_waveform_gives_no_eye():
    bits = prbs.prbs(7, 110, seed=0x5A)
    t, diff = nrz(bits, 0.12)
    figures = front_eye.analyse(t, -diff, 0 * t, bits, t[-1])
    assert figures["eye_height_mv"] < 0
    assert figures["edge_top_mv"] == pytest.approx(-120, abs=1)


def test_short_run_raises():
    bits = prbs.prbs(7, 110, seed=0x5A)
    t, diff = nrz(bits, 0.12)
    with pytest.raises(SpiceError):
        front_eye.analyse(t, diff, 0 * t, bits, t[-1] + 1e-9)


def test_main_without_environment_raises(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SpiceError):
        front_eye.main([])
