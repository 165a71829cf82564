import math

import pytest

from trim_search import (FULL_SCALE, TrimError, bits_code, code_bits, search, search_many)

LSB_MV = 1.3
COUNT = 16


def comparator(offset_mv, polarity=1, noise_mv=0.0):
    """Ones count of a slicer whose input sits offset_mv above its untrimmed threshold."""
    def measure(code):
        margin = offset_mv - polarity * code * LSB_MV
        if noise_mv == 0.0:
            return COUNT if margin > 0 else 0
        density = 0.5 * (1 + math.erf(margin / (noise_mv * math.sqrt(2))))
        return round(COUNT * density)
    return measure


# known answers
@pytest.mark.parametrize("offset_mv, expected", [
    (10.0, 7),       # 9.1 mV below, 10.4 mV above
    (-20.0, -15),    # 19.5 mV and 20.8 mV
    (0.5, 0),
    (-0.5, 0),
    (39.0, 29),
    (-1.4, -1),
])
def test_known_offset(offset_mv, expected):
    result = search(comparator(offset_mv), COUNT)
    assert result.code == expected
    assert not result.failed
    assert abs(offset_mv - result.code * LSB_MV) < LSB_MV


def test_trials_msb_first():
    result = search(comparator(10.0), COUNT)
    assert [code for code, _ in result.trials] == [0, 16, 8, 4, 6, 7]
    assert result.bits == [0, 0, 0, 1, 1, 1]


def test_noisy_density_lands_on_offset():
    result = search(comparator(-12.0, noise_mv=1.5), COUNT)
    assert abs(result.code - (-12.0 / LSB_MV)) <= 1.5
    assert not result.failed


def test_swapped_sign_is_caught():
    result = search(comparator(10.0, polarity=-1), COUNT)
    assert result.failed
    assert result.code == FULL_SCALE


@pytest.mark.parametrize("offset_mv, code", [(60.0, FULL_SCALE), (-60.0, -FULL_SCALE)])
def test_out_of_range_reports_failure(offset_mv, code):
    result = search(comparator(offset_mv), COUNT)
    assert result.failed
    assert result.code == code


def test_balanced_at_zero_stops():
    result = search(lambda code: COUNT // 2, COUNT)
    assert result.code == 0 and not result.failed and len(result.trials) == 1


def test_many_slicers_in_step():
    offsets = {"de": 10.0, "do": -20.0, "mon": 60.0}
    calls = []

    def measure(codes):
        calls.append(dict(codes))
        return {name: comparator(offsets[name])(code) for name, code in codes.items()}

    results = search_many(measure, ["mon", "de", "do"], COUNT)
    assert (results["de"].code, results["do"].code, results["mon"].code) == (7, -15, FULL_SCALE)
    assert [results[n].failed for n in ("de", "do", "mon")] == [False, False, True]
    assert len(calls) == 6


def test_code_bits_round_trip():
    assert code_bits(-15) == [1, 0, 1, 1, 1, 1]
    assert code_bits(7) == [0, 0, 0, 1, 1, 1]
    for code in range(-FULL_SCALE, FULL_SCALE + 1):
        assert bits_code(code_bits(code)) == code


# bad input
@pytest.mark.parametrize("count", [0, -4, 2.5, None, True])
def test_bad_count_raises(count):
    with pytest.raises(TrimError):
        search(comparator(1.0), count)


@pytest.mark.parametrize("ones", [COUNT + 1, -1, 3.0, None, "8"])
def test_bad_ones_raises(ones):
    with pytest.raises(TrimError):
        search(lambda code: ones, COUNT)


def test_missing_slicer_in_measure_raises():
    with pytest.raises(TrimError):
        search_many(lambda codes: {"de": COUNT}, ["de", "do"], COUNT)


@pytest.mark.parametrize("code", [32, -32, 1.0])
def test_bad_code_raises(code):
    with pytest.raises(TrimError):
        code_bits(code)


def test_bad_bits_raise():
    with pytest.raises(TrimError):
        bits_code([0, 1, 2, 0, 0, 0])
    with pytest.raises(TrimError):
        bits_code([0, 1])
