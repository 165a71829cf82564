import numpy as np
import pytest

import bits
import prbs


def test_alignment_found_at_known_shift():
    sent = prbs.prbs(7, 400, seed=11)
    received = sent[37:337]
    assert bits.align(received, sent, range(0, 90)) == (0, 300, 37)


def test_errors_counted_at_the_best_shift():
    sent = prbs.prbs(7, 400, seed=11)
    received = sent[20:320].copy()
    received[[5, 100, 299]] ^= 1
    assert bits.align(received, sent, range(0, 60)) == (3, 300, 20)


def test_best_shift_kept_in_both_orders():
    sent = prbs.prbs(7, 400, seed=11)
    received = sent[10:300].copy()
    received[:4] ^= 1
    # shift 10 has 4 errors; every other shift about half the bits
    assert bits.align(received, sent, [10, 11, 12])[2] == 10
    assert bits.align(received, sent, [12, 11, 10])[2] == 10
    worse = bits.compare(received, sent, 11)[0]
    assert worse > 4


def test_unpack_order():
    words = np.array([[1, 0, 0, 1], [0, 0, 1, 1]])
    assert bits.unpack(words, [3, 2, 1, 0]).tolist() == [1, 0, 0, 1, 1, 1, 0, 0]
    assert bits.unpack(words, [0, 1, 2, 3]).tolist() == [1, 0, 0, 1, 0, 0, 1, 1]


def test_monitor_pairs_with_lag():
    data = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    monitor = np.concatenate([[0], data[:-1]])
    assert bits.disagreements(data, monitor, 1) == (0, 7)
    assert bits.disagreements(data, monitor, 0)[0] == 6
    flipped = monitor.copy()
    flipped[3] ^= 1
    assert bits.disagreements(data, flipped, 1) == (1, 7)


def test_monitor_ones_beside_zeros():
    # strong ones: the monitor decides one on data bits 2 and 6 only, one cycle late
    data = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    monitor = np.array([0, 0, 0, 1, 0, 0, 0, 1])
    assert bits.monitor_ones(data, monitor, 1) == (2, 0)
    # paired without the lag, the last one sits beside a zero
    assert bits.monitor_ones(data, monitor, 0) == (2, 1)
    # one wrong one is counted once
    wrong = monitor.copy()
    wrong[5] = 1
    assert bits.monitor_ones(data, wrong, 1) == (3, 1)
    with pytest.raises(ValueError):
        bits.monitor_ones(data, monitor, -1)
    with pytest.raises(ValueError):
        bits.monitor_ones(data, np.array([0, 2, 1]), 1)
    with pytest.raises(ValueError):
        bits.monitor_ones(data, np.array([1]), 1)


def test_logic_levels():
    assert bits.logic([0.05, 1.75, 1.3], 1.8).tolist() == [0, 1, 1]
    with pytest.raises(ValueError):
        bits.logic([0.05, 0.9], 1.8)
    with pytest.raises(ValueError):
        bits.logic([np.nan], 1.8)
    with pytest.raises(ValueError):
        bits.logic([], 1.8)


@pytest.mark.parametrize("case", ["garbled", "empty", "no_overlap", "bad_order"])
def test_bad_input_raises(case):
    sent = prbs.prbs(7, 50, seed=11)
    with pytest.raises(ValueError):
        if case == "garbled":
            bits.align(np.array([0, 1, 2]), sent, range(5))
        elif case == "empty":
            bits.align(np.array([], dtype=int), sent, range(5))
        elif case == "no_overlap":
            bits.align(sent, sent, [60, 70])
        elif case == "bad_order":
            bits.unpack(np.zeros((2, 4), dtype=int), [0, 1, 1, 3])
