import numpy as np
import pytest

import offset
from offset import BenchError, OutOfRamp, threshold



@pytest.fixture(autouse=True)
def supply():
    offset.VDD = 1.8


# threshold along a rising ramp
def test_threshold_between_last_zero_and_first_one():
    levels = np.arange(-5.0, 5.5, 1.0)
    bits = (levels > 1.2).astype(int)
    assert threshold(levels, bits) == pytest.approx(1.5)


def test_threshold_counts_a_lone_flip():
    levels = np.arange(10.0)
    bits = [0, 0, 1, 0, 0, 0, 1, 1, 1, 1]
    assert threshold(levels, bits) == pytest.approx(4.5)


def test_threshold_centred_on_a_dither_band():
    levels = np.arange(30.0)
    dither = np.resize([3.0, -1.0, 1.0, -3.0], len(levels))
    for wanted in (11.3, 16.8):
        bits = (levels + dither > wanted).astype(int)
        assert threshold(levels, bits) == pytest.approx(wanted, abs=1.0)


@pytest.mark.parametrize("bits", [[0] * 8, [1] * 8])
def test_threshold_outside_the_ramp_raises(bits):
    with pytest.raises(OutOfRamp):
        threshold(np.arange(8.0), bits)


def test_threshold_falling_decisions_raise():
    with pytest.raises(OutOfRamp):
        threshold(np.arange(8.0), [1, 1, 1, 1, 0, 0, 0, 0])


@pytest.mark.parametrize("bits", [[0, 1] * 11, [0, 0, 1, 1] * 5 + [1, 1]])
def test_threshold_scattered_decisions_raise(bits):
    with pytest.raises(BenchError):
        threshold(np.arange(22.0), bits)


def test_threshold_short_or_uneven_input_raises():
    with pytest.raises(BenchError):
        threshold([0.0, 1.0], [0, 1])
    with pytest.raises(BenchError):
        threshold([0.0, 1.0, 3.0, 2.0, 4.0, 5.0], [0, 0, 0, 1, 1, 1])
    with pytest.raises(BenchError):
        threshold([0.0, 1.0, 2.0, 3.5, 4.0, 5.0], [0, 0, 0, 1, 1, 1])


# decisions read from q
def test_edges_of_each_phase():
    edges = offset.edge_times("do", 2e-9, 5e-9)
    assert edges * 1e9 == pytest.approx([2.7, 3.7, 4.7])
    assert len(offset.edge_times("de", 2.2e-9, 3.2e-9)) == 1


def q_record(name, decisions, start_ns=0.0):
    t = np.arange(0, (start_ns + len(decisions) + 1.5) * 1e-9, 5e-12)
    q = np.zeros_like(t)
    for edge, bit in zip(offset.edge_times(name, start_ns * 1e-9, (start_ns + len(decisions)) * 1e-9),
                         decisions):
        q[t >= edge + 0.35e-9] = 1.8 * bit
    return t, q


def test_count_ones_reads_each_decision():
    t, q_ee = q_record("ee", [1, 0, 1, 1, 0, 1])
    _, q_eo = q_record("eo", [0, 0, 0, 1, 1, 1])
    q = np.column_stack([q_ee, q_eo])
    assert offset.count_ones(t, q, ["ee", "eo"], 0.0, 1) == {"ee": 1, "eo": 0}
    assert offset.count_ones(t, q, ["ee", "eo"], 2e-9, 3) == {"ee": 2, "eo": 2}
    assert offset.count_ones(t, q, ["ee", "eo"], 3.3e-9, 2) == {"ee": 1, "eo": 2}


def test_decision_read_past_the_end_raises():
    t, q = q_record("de", [1, 0])
    with pytest.raises(BenchError):
        offset.count_ones(t, q[:, None], ["de"], 2e-9, 2)


def test_unsettled_output_raises():
    t, q = q_record("de", [1, 1, 1])
    q[(t > 1.9e-9) & (t < 2.1e-9)] = 0.9
    with pytest.raises(BenchError):
        offset.count_ones(t, q[:, None], ["de"], 0.0, 3)


# residual from a synthetic ramp
RAMP_MV, RAMP_NS = offset.RAMPS[0]
WIDE_MV, WIDE_NS = offset.RAMPS[-1]


def ramp_record(thresholds_mv, gain=0.5, zero_mv=2.0, lead_ns=0.0, ramp_mv=RAMP_MV, ramp_ns=RAMP_NS):
    """Line input, CTLE output and each slicer's q; the output leads the line by lead_ns."""
    t = np.arange(0, (offset.RAMP_START_NS + ramp_ns + 1.2) * 1e-9, 2e-12)
    half = ramp_mv / 2000
    corners = np.array([0, offset.ZERO_WINDOW_NS[1], offset.RAMP_START_NS,
                        offset.RAMP_START_NS + ramp_ns, 1e3]) * 1e-9
    shape = [0, 0, -half, half, half]
    line = np.interp(t, corners, shape)
    ahead = np.where(t > (offset.RAMP_START_NS + 1) * 1e-9, lead_ns * 1e-9, 0.0)
    out = gain * np.interp(t + ahead, corners, shape) + zero_mv * 1e-3
    q = np.zeros((len(t), len(thresholds_mv)))
    for i, (name, th) in enumerate(thresholds_mv.items()):
        for edge in offset.edge_times(name, 0, t[-1]):
            level = np.interp(edge + offset.APERTURE_NS * 1e-9, t, out)
            q[t >= edge + 0.3e-9, i] = 1.8 * (level > th * 1e-3)
    return t, line, out, q


def step_mv(gain=0.5, ramp_mv=RAMP_MV, ramp_ns=RAMP_NS):
    return gain * ramp_mv / ramp_ns


@pytest.mark.parametrize("wanted", [{"de": 5.0, "mon": -3.0}, {"de": -3.0, "mon": 5.0}])
def test_residual_known_thresholds_in_both_orders(wanted):
    t, line, out, q = ramp_record({n: 2.0 + r for n, r in wanted.items()})
    result, gain, zero, step = offset.residuals(t, line, out, q, list(wanted), RAMP_NS)
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert 1000 * zero == pytest.approx(2.0, abs=0.01)
    assert 1000 * step == pytest.approx(step_mv(), rel=1e-3)
    for name, r in wanted.items():
        assert 1000 * result[name] == pytest.approx(r, abs=0.5 * step_mv())
    assert max(result, key=lambda n: abs(result[n])) == max(wanted, key=lambda n: abs(wanted[n]))


def test_residual_is_at_the_slicer_not_the_line():
    # with a CTLE gain of 0.25, a line-referred answer would read 4 times too large
    t, line, out, q = ramp_record({"ee": 3.0 + 4.0}, gain=0.25, zero_mv=3.0)
    result, gain, _, _ = offset.residuals(t, line, out, q, ["ee"], RAMP_NS)
    assert gain == pytest.approx(0.25, rel=1e-3)
    assert 1000 * result["ee"] == pytest.approx(4.0, abs=0.5 * step_mv(gain=0.25))


def test_residual_ignores_the_ctle_lead_on_a_ramp():
    # a zero taken where the fitted line crosses zero would be off by gain x slope x lead
    lead_ns = 1.0
    t, line, out, q = ramp_record({"eo": 2.0 + 1.0}, lead_ns=lead_ns)
    result, _, zero, _ = offset.residuals(t, line, out, q, ["eo"], RAMP_NS)
    assert 1000 * zero == pytest.approx(2.0, abs=0.01)
    assert 1000 * result["eo"] == pytest.approx(1.0, abs=0.5 * step_mv())


def test_residual_swapped_output_raises():
    t, line, out, q = ramp_record({"do": 3.0})
    with pytest.raises(BenchError):
        offset.residuals(t, line, out, 1.8 - q, ["do"], RAMP_NS)


def test_residual_falling_ramp_raises():
    t, line, out, q = ramp_record({"de": 2.0})
    with pytest.raises(BenchError):
        offset.residuals(t, -line, -out, q, ["de"], RAMP_NS)


def test_residual_beyond_the_ramp_is_reported_as_such():
    t, line, out, q = ramp_record({"de": 2.0, "mon": 2.0 - 30.0})
    with pytest.raises(OutOfRamp, match="mon"):
        offset.residuals(t, line, out, q, ["de", "mon"], RAMP_NS)
    t, line, out, q = ramp_record({"de": 2.0, "mon": 2.0 - 30.0}, ramp_mv=WIDE_MV, ramp_ns=WIDE_NS)
    result, _, _, _ = offset.residuals(t, line, out, q, ["de", "mon"], WIDE_NS)
    assert 1000 * result["mon"] == pytest.approx(-30.0, abs=0.5 * step_mv(ramp_mv=WIDE_MV, ramp_ns=WIDE_NS))


def test_residual_short_record_raises():
    t, line, out, q = ramp_record({"de": 2.0})
    keep = t < 20e-9
    with pytest.raises(BenchError):
        offset.residuals(t[keep], line[keep], out[keep], q[keep], ["de"], RAMP_NS)
