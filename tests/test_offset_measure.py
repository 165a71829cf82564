import numpy as np
import pytest

import offset
from offset import BenchError, threshold


def test_threshold_between_last_zero_and_first_one():
    levels = np.arange(-5.0, 5.5, 1.0)
    bits = (levels > 1.2).astype(int)
    assert threshold(levels, bits) == pytest.approx(1.5)


def test_threshold_ignores_a_lone_flip():
    levels = np.arange(10.0)
    bits = [0, 0, 1, 0, 0, 0, 1, 1, 1, 1]
    assert threshold(levels, bits) == pytest.approx(5.5)


@pytest.mark.parametrize("bits", [[0] * 8, [1] * 8])
def test_threshold_without_a_change_raises(bits):
    with pytest.raises(BenchError):
        threshold(np.arange(8.0), bits)


def test_threshold_short_input_raises():
    with pytest.raises(BenchError):
        threshold([0.0, 1.0], [0, 1])


def ramp_record(thresholds_mv, gain=0.5, zero_mv=2.0):
    """Synthetic ramp: line input, CTLE output, and each slicer's q."""
    offset.VDD = 1.8
    t = np.arange(0, (offset.RAMP_START_NS + offset.RAMP_NS + 1) * 1e-9, 2e-12)
    start, length = offset.RAMP_START_NS * 1e-9, offset.RAMP_NS * 1e-9
    line = np.clip((t - start) / length, 0, 1) * offset.RAMP_MV * 1e-3 - offset.RAMP_MV * 0.5e-3
    out = gain * line + zero_mv * 1e-3
    q = np.zeros((len(t), len(thresholds_mv)))
    for i, (name, th) in enumerate(thresholds_mv.items()):
        for edge in np.arange(0.2 + offset.PHASE_NS[name], t[-1] * 1e9, 1.0) * 1e-9:
            level = np.interp(edge + 60e-12, t, out)
            q[(t >= edge + 0.3e-9) & (t < edge + 1.3e-9), i] = 1.8 * (level > th * 1e-3)
    return t, line, out, q


def test_residual_known_thresholds_in_both_orders():
    wanted = {"de": 5.0, "mon": -3.0}       # residuals in mV, relative to the 2 mV zero
    t, line, out, q = ramp_record({n: 2.0 + r for n, r in wanted.items()})
    result, gain = offset.residuals(t, line, out, q, list(wanted))
    assert gain == pytest.approx(0.5, rel=1e-3)
    step = 0.5 * offset.RAMP_MV / offset.RAMP_NS     # mV a decision at the slicer
    for name, r in wanted.items():
        assert 1000 * result[name] == pytest.approx(r, abs=step)
    worst = max(result, key=lambda n: abs(result[n]))
    assert worst == "de"


def test_residual_falling_ramp_raises():
    t, line, out, q = ramp_record({"de": 2.0})
    with pytest.raises(BenchError):
        offset.residuals(t, -line, -out, q, ["de"])
