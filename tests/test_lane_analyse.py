import io
from pathlib import Path

import numpy as np
import pytest

import lane
import model_params
import prbs

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
STEP = 2e-12
EYE_DELAY = 3.1e-9
SHIFT = 20
# block currents, amperes, summing to the slice's 10 mA
BLOCKS = (0.004, 0.003, 0.002, 0.001)


def square(time, first_rise, period, high_for, edge=20e-12):
    """Clock of given period whose rising edge crosses vdd/2 at first_rise."""
    phase = (time - first_rise + edge / 2) % period
    level = np.clip(phase / edge, 0, 1) - np.clip((phase - high_for) / edge, 0, 1)
    return VDD * level


def synthetic(odd_late=180e-12, edge_gap=240e-12, walk_jump=0.0, flips=()):
    """A lane run with ideal parts around the victim's bits.

    Even bits are sampled at the eye centre and odd ones odd_late after it.
    clk_e follows clk_d by edge_gap, and clk_d moves by walk_jump during the
    walk. Received bits listed in flips are wrong.
    """
    victim = prbs.prbs(*lane.VICTIM[:1], count=int(np.ceil((lane.run_stop() - lane.TX_START) / lane.UI)),
                       seed=lane.VICTIM[1])
    time = np.arange(0, lane.run_stop(), STEP)

    # CTLE output: +-150 mV with 100 ps ramps centred on the bit boundaries
    symbols = 2.0 * victim - 1.0
    index = np.clip(np.floor((time - EYE_DELAY) / lane.UI).astype(int), 0, victim.size - 1)
    into = (time - EYE_DELAY) - index * lane.UI
    previous = symbols[np.maximum(index - 1, 0)]
    level = np.where(into < 50e-12, previous + (symbols[index] - previous) * (into + 50e-12) / 100e-12,
                     symbols[index])
    ahead = into > lane.UI - 50e-12
    following = symbols[np.minimum(index + 1, victim.size - 1)]
    level = np.where(ahead, symbols[index] + (following - symbols[index]) * (into - lane.UI + 50e-12) / 100e-12,
                     level)
    diff = 0.15 * level

    # data clocks: clk_d rises at the centre of even bits
    centre = EYE_DELAY + lane.UI / 2
    clk_d = square(time, centre, lane.PERIOD, lane.UI)
    walking = (time > lane.RUN_END + 2e-9) & (time < lane.walk_end() - 2e-9)
    clk_d = np.where(walking, square(time, centre + walk_jump, lane.PERIOD, lane.UI), clk_d)
    clk_db = square(time, centre + lane.UI + odd_late, lane.PERIOD, lane.UI)
    clk_e = square(time, centre + edge_gap, lane.PERIOD, lane.UI)
    clk_eb = square(time, centre + lane.UI + odd_late + 250e-12, lane.PERIOD, lane.UI)
    clk250 = square(time, 2.3e-9, 4e-9, 2e-9)

    # words loaded at clk250: received bit i is sent bit i + SHIFT
    table = {"time": time, f"v({lane.CTLE_P})": 1.3 + diff / 2, f"v({lane.CTLE_N})": 1.3 - diff / 2,
             "v(clk250)": clk250, "i(vdd_slice)": np.full(time.size, -0.01),
             **{probe: np.full(time.size, current) for probe, current in zip(lane.BLOCK_SUPPLIES.values(), BLOCKS)},
             "v(xlane.clk_d)": clk_d, "v(xlane.clk_db)": clk_db, "v(xlane.clk_e)": clk_e,
             "v(xlane.clk_eb)": clk_eb}
    loads = np.arange(2.3e-9, lane.run_stop(), 4e-9)
    words = np.searchsorted(loads[loads > lane.SETTLE], time + 1e-9, side="right") - 1
    received = victim[SHIFT:].copy()
    received[list(flips)] ^= 1
    even = received[0::2]
    monitor = np.concatenate([[0], even[:-1]])
    for j in range(8):
        table[f"v(d{j})"] = VDD * received[np.clip(8 * words + j, 0, received.size - 1)].astype(float)
    for j in range(4):
        table[f"v(m{j})"] = VDD * monitor[np.clip(4 * words + j, 0, monitor.size - 1)].astype(float)
    return table, victim


@pytest.fixture(autouse=True)
def quiet_log(monkeypatch):
    monkeypatch.setattr(lane, "LOG", io.StringIO(), raising=False)


def test_clean_run():
    table, victim = synthetic()
    figures = lane.analyse(table, victim, VDD)
    assert figures["errors"] == 0 and figures["bits"] >= 254
    assert figures["mon_disagreements"] == 0
    assert figures["eye_height_mv"] == pytest.approx(300, abs=2)
    # odd bits sampled 180 ps late: the window ends 15 ps before a 100 ps ramp's middle
    assert figures["eye_height_55ps_clock_even_mv"] == pytest.approx(300, abs=3)
    assert figures["eye_height_55ps_clock_odd_mv"] == pytest.approx(90, abs=4)
    assert figures["eye_height_55ps_clock_mv"] == pytest.approx(90, abs=4)
    assert "eye_height_55ps_mv" not in figures
    assert figures["eye_inner_top_mv"] == pytest.approx(150, abs=2)
    assert figures["eye_inner_bottom_mv"] == pytest.approx(-150, abs=2)
    assert figures["edge_spacing_rise_ps"] == pytest.approx(240, abs=1)
    assert figures["edge_spacing_fall_ps"] == pytest.approx(250, abs=1)
    assert figures["edge_spacing_ps"] == pytest.approx(240, abs=1)
    assert figures["roam_clk_d_shift_ps"] == pytest.approx(0, abs=0.5)
    assert figures["roam_de_errors"] == 0 and figures["roam_de_bits"] >= 39
    assert figures["energy_pj_per_bit"] == pytest.approx(1e12 * VDD * 0.01 / lane.RATE, rel=1e-3)
    assert figures["energy_front_pj_per_bit"] == pytest.approx(1e12 * VDD * BLOCKS[0] / lane.RATE, rel=1e-3)
    assert figures["energy_deser_pj_per_bit"] == pytest.approx(1e12 * VDD * BLOCKS[3] / lane.RATE, rel=1e-3)
    # bit 0 reaches the CTLE output 2.1 ns after it leaves, and its centre half a UI later
    assert figures["eye_centre_ps"] == pytest.approx(1e12 * (EYE_DELAY - lane.TX_START + lane.UI / 2), abs=3)
    assert figures["sample_offset_even_ps"] == pytest.approx(0, abs=3)


def test_odd_early_and_even_late_swap_the_worse():
    table, victim = synthetic(odd_late=0.0)
    figures = lane.analyse(table, victim, VDD)
    assert figures["eye_height_55ps_clock_odd_mv"] == pytest.approx(300, abs=3)
    assert figures["eye_height_55ps_clock_mv"] == pytest.approx(300, abs=3)


def test_walk_moves_clk_d_and_errors_land_in_their_window():
    walk_start = int(np.ceil((lane.RUN_END - lane.TX_START) / lane.UI)) - SHIFT
    table, victim = synthetic(walk_jump=-6e-12, flips=(40, walk_start + 30))
    figures = lane.analyse(table, victim, VDD)
    assert figures["roam_clk_d_shift_ps"] == pytest.approx(6, abs=0.5)
    assert figures["errors"] == 1
    assert figures["roam_de_errors"] == 1


def test_garbled_word_fails():
    table, victim = synthetic()
    table["v(d3)"] = table["v(d3)"] * 0.5
    with pytest.raises(ValueError):
        lane.analyse(table, victim, VDD)


def test_missing_clock_fails():
    table, victim = synthetic()
    del table["v(xlane.clk_db)"]
    with pytest.raises(lane.SimulationError):
        lane.analyse(table, victim, VDD)


def test_sampling_against_the_model():
    figures = {"eye_centre_ps": 3310.0, "sample_offset_even_ps": -12.0, "sample_offset_odd_ps": 245.0}
    model = {"aperture_ps": 16.0, "sample_offset_even_ps": -2.5, "sample_offset_odd_ps": 1.0, "phase_offset_ui": -0.03}
    result = lane.sampling_against_model(figures, {"delay": 3.05e-9, "centre": 0.25e-9}, model)
    assert result["model_eye_centre_ps"] == pytest.approx(3300.0)
    # the model's eye centre is 10 ps before the transistors'
    assert result["model_eye_centre_error_ps"] == pytest.approx(-10.0)
    assert result["decision_offset_even_ps"] == pytest.approx(4.0)
    # 261 ps after the centre is 239 ps before the next one
    assert result["decision_offset_odd_ps"] == pytest.approx(-239.0)
    assert result["model_aperture_ps"] == 16.0 and result["model_sample_offset_even_ps"] == -2.5
    with pytest.raises(KeyError):
        lane.sampling_against_model({"eye_centre_ps": 3310.0}, {"delay": 3.05e-9, "centre": 0.25e-9}, model)


def decision(aperture):
    return {"aperture": aperture, "parameters": model_params.read(CASES / "model_params_simple.txt"),
            "rj_ps": 2.0}


def test_window_around_the_decision_instant():
    # the window is 15.6 + 10 + 20 + 14 = 59.6 ps; odd decisions 150 ps after the centre reach
    # 9.6 ps into a 6 mV/ps closing, while +-55 ps around the clock edges stays open
    table, victim = synthetic(odd_late=20e-12)
    figures = lane.analyse(table, victim, VDD, decision(130e-12))
    assert figures["duty_spacing_ps"] == pytest.approx(520, abs=1)
    assert figures["budget_sum_ps"] == pytest.approx(59.6, abs=0.5)
    assert figures["eye_window_ps"] == pytest.approx(59.6, abs=0.5)
    assert figures["decision_delay_ps"] == pytest.approx(130)
    assert figures["eye_height_55ps_even_mv"] == pytest.approx(300, abs=3)
    assert figures["eye_height_55ps_odd_mv"] == pytest.approx(242, abs=5)
    assert figures["eye_height_55ps_mv"] == pytest.approx(242, abs=5)
    assert figures["eye_height_55ps_clock_mv"] == pytest.approx(300, abs=3)

    # decisions ahead of the edge look into the open side instead
    figures = lane.analyse(table, victim, VDD, decision(-130e-12))
    assert figures["eye_height_55ps_mv"] == pytest.approx(300, abs=3)


def test_window_never_narrower_than_55ps():
    table, victim = synthetic(odd_late=0.0, edge_gap=250e-12)
    figures = lane.analyse(table, victim, VDD, decision(16e-12))
    assert figures["budget_sum_ps"] == pytest.approx(29.6, abs=0.5)
    assert figures["eye_window_ps"] == pytest.approx(55)
    assert figures["eye_height_55ps_mv"] == pytest.approx(300, abs=3)
