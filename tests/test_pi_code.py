import math

import pytest

from pi_code import CODES, UNITS, decode, phasor


@pytest.mark.parametrize("code, wi, si, sq", [
    (0, 0xFFFF, 0, 0),
    (1, 0x7FFF, 0, 0),
    (15, 0x0001, 0, 0),
    (16, 0x0000, 1, 0),
    (17, 0x0001, 1, 0),
    (31, 0x7FFF, 1, 0),
    (32, 0xFFFF, 1, 1),
    (40, 0x00FF, 1, 1),
    (48, 0x0000, 0, 1),
    (63, 0x7FFF, 0, 1),
])
def test_table_rows(code, wi, si, sq):
    word = decode(code)
    assert (word.wi, word.si, word.sq) == (wi, si, sq)


def test_bits_in_port_order():
    word = decode(13)
    assert word.i_weight == 3
    assert word.bits() == [0] * 13 + [1, 1, 1]


def test_weights_always_sum_to_sixteen():
    for code in range(CODES):
        word = decode(code)
        assert word.i_weight + word.q_weight == UNITS


def test_sign_changes_only_on_an_empty_pair():
    for code in range(CODES):
        now, after = decode(code), decode(code + 1)
        assert abs(now.i_weight - after.i_weight) == 1
        if now.si != after.si:
            assert after.i_weight == 0
        if now.sq != after.sq:
            assert after.q_weight == 0


def test_wrap_and_modulo():
    assert decode(64) == decode(0)
    assert decode(-1) == decode(63)
    assert decode(63 + 64 * 5) == decode(63)
    before, after = decode(63), decode(0)
    assert before.sq == 1 and after.sq == 0
    assert after.q_weight == 0


def test_phase_advances_every_code_through_one_turn():
    angles = [math.atan2(*reversed(phasor(code))) for code in range(CODES + 1)]
    turned = 0.0
    for before, after in zip(angles, angles[1:]):
        step = (after - before) % (2 * math.pi)
        assert 0.05 < step < 0.15
        turned += step
    assert turned == pytest.approx(2 * math.pi)


def test_quadrant_phases():
    assert phasor(0) == (16, 0)
    assert phasor(16) == (0, 16)
    assert phasor(32) == (-16, 0)
    assert phasor(48) == (0, -16)
    assert phasor(8) == (8, 8)


@pytest.mark.parametrize("code", [1.0, "3", None, True])
def test_non_integer_code_raises(code):
    with pytest.raises(TypeError):
        decode(code)
