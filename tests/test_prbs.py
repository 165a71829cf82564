import numpy as np
import pytest

import prbs


@pytest.mark.parametrize("order", [7, 9, 11])
def test_period_and_patterns(order):
    period = (1 << order) - 1
    bits = prbs.prbs(order, 2 * period, seed=5)
    assert np.array_equal(bits[:period], bits[period:])
    assert int(bits[:period].sum()) == 1 << (order - 1)

    # every non-zero word of `order` bits appears once a period
    ring = np.concatenate([bits[:period], bits[:order - 1]])
    words = {tuple(ring[i:i + order]) for i in range(period)}
    assert len(words) == period
    assert tuple([0] * order) not in words


def test_prbs7_recurrence_and_start():
    bits = prbs.prbs(7, 300, seed=0x7F)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))
    # from an all-ones register the first new bits are six zeros and a one
    assert bits[:14].tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs31_recurrence():
    bits = prbs.prbs(31, 200, seed=0x1234567)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 200))


def test_seeds_differ_and_repeat():
    first = prbs.prbs(9, 200, seed=3)
    assert np.array_equal(first, prbs.prbs(9, 200, seed=3))
    assert not np.array_equal(first, prbs.prbs(9, 200, seed=4))


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 128), (8, 1), (9, -1)])
def test_bad_order_or_seed(order, seed):
    with pytest.raises(ValueError):
        prbs.prbs(order, 10, seed=seed)


def test_pwl_levels_and_edges():
    times, values = prbs.nrz_pwl([1, 1, 0], 500e-12, 40e-12, 1.3, 0.5, 0.9, 1e-9)
    assert times[:3] == pytest.approx([0, 1e-9 - 20e-12, 1e-9 + 20e-12])
    assert values[:3] == [0.9, 0.9, 1.3]
    # falling edge centred on the third bit's boundary
    assert times[3:] == pytest.approx([2e-9 - 20e-12, 2e-9 + 20e-12])
    assert values[3:] == [1.3, 0.5]


def test_pwl_garbled_bits():
    with pytest.raises(ValueError):
        prbs.nrz_pwl([0, 2, 1], 500e-12, 40e-12, 1, 0, 0.5, 0)
    with pytest.raises(ValueError):
        prbs.nrz_pwl([], 500e-12, 40e-12, 1, 0, 0.5, 0)
    with pytest.raises(ValueError):
        prbs.nrz_pwl([0, 1], 500e-12, 500e-12, 1, 0, 0.5, 0)


def test_differential_file(tmp_path):
    path = prbs.write_differential(tmp_path / "tx.sp", [1, 0], "vtxp", "vtxn", common=0.9)
    text = path.read_text()
    assert "rtxp txp_src vtxp 50" in text
    assert "rtxn txn_src vtxn 50" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    volts = [float(v) for _, _, v in lines]
    # open circuit: 0.4 V a line either side of the common mode, idle at the common mode
    assert max(volts) == pytest.approx(1.3)
    assert min(volts) == pytest.approx(0.5)
    assert volts[0] == pytest.approx(0.9)
    assert volts[2] == pytest.approx(1.3)
