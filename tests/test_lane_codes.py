import numpy as np
import pytest

import clocks
import lane


def linear_phases(offset, codes=(0, 16, 32, 48)):
    return {code: (offset + code * lane.CODE_STEP) % lane.PERIOD for code in codes}


def test_cdr_code_lands_on_the_eye_centre():
    # code c rises at 200 ps + c * 15.625 ps; a centre at 450 ps wants code 16
    assert lane.cdr_code(linear_phases(200e-12), 450e-12) == 16
    # a centre a UI later is the same sampling phase, the nearest code of the two wins
    assert lane.cdr_code(linear_phases(200e-12), 950e-12) in (16, 48)


def test_cdr_code_across_the_period_wrap():
    phases = linear_phases(900e-12)
    code = lane.cdr_code(phases, 120e-12)
    rise = (900e-12 + code * lane.CODE_STEP) % lane.UI
    assert abs(lane.wrap(rise - 120e-12, lane.UI)) <= lane.CODE_STEP / 2


def test_cdr_code_keeps_the_better_neighbour_in_both_orders():
    # the delay curve bends, so the fitted code differs from a straight line
    phases = {0: 100e-12, 16: 300e-12, 32: 600e-12, 48: 850e-12}
    # 780 ps is 280 ps within a UI: code 14 is 5 ps off, code 44 is 7.5 ps off
    forward = lane.cdr_code(phases, 780e-12)
    backward = lane.cdr_code(dict(reversed(list(phases.items()))), 780e-12)
    assert forward == backward == 14


def test_phase_is_circular():
    assert lane.phase([0.99e-9, 2.01e-9], 1e-9) == pytest.approx(0.0, abs=1e-13) or \
        lane.phase([0.99e-9, 2.01e-9], 1e-9) == pytest.approx(1e-9, abs=1e-13)
    assert lane.phase([0.3e-9, 1.3e-9, 2.3e-9], 1e-9) == pytest.approx(0.3e-9)


def test_code_words():
    codes = {"long": 1, "cal": 0, "trim": {"de": -3, "do": 0, "ee": 5, "eo": 31, "mon": -31},
             "threshold": 5, "cdr": 0, "monitor": 8}
    levels = lane.code_levels(codes)
    assert [levels[f"tde{j}"] for j in (5, 4, 3, 2, 1, 0)] == [1, 0, 0, 0, 1, 1]
    assert [levels[f"h{j}"] for j in (5, 4, 3, 2, 1, 0)] == [0, 0, 0, 1, 0, 1]
    assert lane.threshold_word(-1) == [1, 1, 1, 1, 1, 1]
    assert sum(levels[f"wc{j}"] for j in range(16)) == 16
    assert sum(levels[f"wm{j}"] for j in range(16)) == 8
    assert set(levels) == set(lane.control_nets())
    with pytest.raises(ValueError):
        lane.threshold_word(32)


def test_bench_clock_edges():
    time = np.arange(0, 2e-9, 0.1e-12)
    rising = clocks.clock_wave(time, 0.0, 1)
    assert rising.max() == pytest.approx(1.4, abs=1e-3) and rising.min() == pytest.approx(1.0, abs=1e-3)
    first = time < 0.25e-9
    ten = time[first][np.argmax(rising[first] > 1.04)]
    ninety = time[first][np.argmax(rising[first] > 1.36)]
    assert ninety - ten == pytest.approx(40e-12, abs=1e-12)
    assert np.interp(1.2, rising[first], time[first]) == pytest.approx(20e-12, abs=0.2e-12)
    # the complement and the quadrature phase
    assert clocks.clock_wave(time, 0.0, -1) == pytest.approx(2.4 - rising)
    quadrature = clocks.clock_wave(time, 250e-12, 1)
    assert np.interp(0.27e-9, time, quadrature) == pytest.approx(1.2, abs=1e-3)


def test_bench_clock_lines_match_the_wave():
    lines = [line for line in clocks.bench_clocks() if line.startswith("b")]
    assert [line.split()[0] for line in lines] == ["bckip", "bckin", "bckqp", "bckqn"]
    assert "1.2 - 0.2" in lines[1] and "(time - 2.7e-10)" in lines[2]
    assert f"tanh({clocks.CLOCK_SHARPNESS:.4f} " in lines[0]


def test_transmitter_levels(tmp_path):
    pattern = np.array([0, 1, 1, 0, 1])
    path = lane.transmitter(tmp_path / "tx.sp", pattern, "vtxp", "vtxn", "tx")
    text = path.read_text()
    assert "rtxp txp_src vtxp 50" in text and "rtxn txn_src vtxn 50" in text
    legs = text.split("btxn")
    points = [np.array([[float(x) for x in line[1:].strip(" ,)").split(",")]
                        for line in leg.splitlines() if line.startswith("+")]) for leg in legs]
    plus, minus = points
    # idle at the common mode, then 0.4 V either side open circuit, p and n opposite
    assert plus[0, 1] == pytest.approx(lane.TX_COMMON)
    assert plus[:, 1].max() == pytest.approx(lane.TX_COMMON + 0.4)
    assert plus[:, 1].min() == pytest.approx(lane.TX_COMMON - 0.4)
    assert plus[:, 1] + minus[:, 1] == pytest.approx(2 * lane.TX_COMMON)
    first_edge = plus[1:3, 0]
    assert first_edge == pytest.approx([lane.TX_START - 20e-12, lane.TX_START + 20e-12])
    assert plus[-1, 0] == 1.0


def test_walk_bits_cover_the_walk_on_de_only():
    count = 500
    during = lane.walk_bits(0.3e-9, 10, count)
    starts = 0.3e-9 + (10 + np.flatnonzero(during)) * lane.UI
    assert starts.min() >= lane.RUN_END and starts.max() + lane.UI <= lane.walk_end()
    assert np.all(np.flatnonzero(during) % 2 == 0)
    expected = (lane.walk_end() - lane.RUN_END) / lane.UI / 2
    assert abs(during.sum() - expected) <= 1


@pytest.mark.parametrize("model, transistor, percent", [(90.0, 100.0, 10.0), (110.0, 100.0, 10.0),
                                                        (0.5, 0.4, 25.0), (0.4, 0.5, 20.0)])
def test_agreement_is_taken_against_the_transistor(model, transistor, percent):
    assert lane.agreement(model, transistor) == pytest.approx(percent)


@pytest.mark.parametrize("model, transistor", [(10.0, 0.0), (10.0, -5.0), (float("nan"), 1.0)])
def test_agreement_without_a_transistor_figure_fails(model, transistor):
    with pytest.raises(ValueError):
        lane.agreement(model, transistor)


def test_process_usage_of_a_busy_process():
    import os
    import time

    cpu_before, _ = lane.process_usage(os.getpid())
    stop = time.process_time() + 0.3
    while time.process_time() < stop:
        pass
    cpu_after, peak = lane.process_usage(os.getpid())
    assert 0.2 < cpu_after - cpu_before < 1.0
    assert 5 < peak < 5000


def test_process_usage_of_no_process_fails():
    with pytest.raises(OSError):
        lane.process_usage(2 ** 22 + 12345)
