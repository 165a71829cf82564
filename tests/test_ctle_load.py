import numpy as np
import pytest

import ctle_load
import lane
import prbs
from crossings import crossings, paired_shift
from spice_session import SpiceError

UI = ctle_load.UI


def nrz(time, delay, edge=60e-12):
    """PRBS7 victim as a smooth differential wave, bit 0 starting at delay."""
    bits = prbs.prbs(lane.VICTIM[0], ctle_load.BITS, seed=lane.VICTIM[1])
    levels = 2.0 * bits - 1.0
    value = np.full_like(time, levels[0] * 0.1)
    for j in range(1, bits.size):
        if levels[j] != levels[j - 1]:
            value += 0.1 * (levels[j] - levels[j - 1]) / 2 * (1 + np.tanh((time - delay - j * UI) / (edge / 4)))
    return value


def write(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, data, fmt="%.9e")


def case(folder, shift, clock_offset, held_delay=4.0e-9):
    time = np.arange(0.0, ctle_load.STOP + 10e-12, 2e-12)
    held = nrz(time, held_delay)
    clocked = nrz(time, held_delay + shift)
    write(folder / "held.dat", time, {"v(outp)": 0.9 + held / 2, "v(outn)": 0.9 - held / 2})
    centre = held_delay + shift + UI / 2
    clock = 0.9 + 0.9 * np.tanh(np.sin(2 * np.pi * (time - centre - clock_offset) / 1e-9) * 20)
    write(folder / "clocked.dat", time, {"v(outp)": 0.9 + clocked / 2, "v(outn)": 0.9 - clocked / 2,
                                         "v(ck_de)": clock})


def test_known_shift_both_orders():
    time = np.arange(0.0, 20e-9, 1e-12)
    early = crossings(time, nrz(time, 2e-9), 0.0)
    late = crossings(time, nrz(time, 2e-9 + 7e-12), 0.0)
    inside = (early > 4.2e-9) & (early < 17.8e-9)
    mean, least, largest = paired_shift(early[inside], late, UI / 4)
    assert mean == pytest.approx(7e-12, abs=0.05e-12)
    assert least <= mean <= largest
    inside = (late > 4.2e-9) & (late < 17.8e-9)
    assert paired_shift(late[inside], early, UI / 4)[0] == pytest.approx(-7e-12, abs=0.05e-12)


def test_unequal_shifts_give_least_and_largest():
    lead = np.array([1e-9, 2e-9, 3e-9])
    lag = lead + np.array([3e-12, -2e-12, 10e-12])
    mean, least, largest = paired_shift(lead, lag, UI / 4)
    assert (least, largest) == pytest.approx((-2e-12, 10e-12))
    assert mean == pytest.approx(11e-12 / 3)


@pytest.mark.parametrize("lead, lag", [
    ([1e-9, 2e-9, 3e-9], [1e-9, 3e-9]),
    ([1e-9, 2e-9], [1e-9, 1.5e-9, 2e-9]),
    ([1e-9, 2e-9], [1e-9, 2.2e-9]),
    ([1e-9, np.nan], [1e-9, 2e-9]),
    ([2e-9, 1e-9], [1e-9, 2e-9]),
    ([], [1e-9]),
])
def test_lost_extra_far_or_garbled_crossings_fail(lead, lag):
    with pytest.raises(ValueError):
        paired_shift(lead, lag, UI / 4)


def test_analyse_known_runs(tmp_path):
    case(tmp_path, 7e-12, -18e-12)
    figures = ctle_load.analyse(tmp_path, 1.8)
    assert figures["crossing_shift_ps"] == pytest.approx(7.0, abs=0.1)
    assert figures["eye_centre_shift_ps"] == pytest.approx(7.0, abs=2.5)
    assert figures["sample_offset_even_ps"] == pytest.approx(-18.0, abs=2.5)


def test_analyse_sign_follows_the_clocked_run(tmp_path):
    case(tmp_path, -9e-12, 10e-12)
    figures = ctle_load.analyse(tmp_path, 1.8)
    assert figures["crossing_shift_ps"] == pytest.approx(-9.0, abs=0.1)
    assert figures["sample_offset_even_ps"] == pytest.approx(10.0, abs=2.5)


def test_analyse_missing_run_fails(tmp_path):
    case(tmp_path, 7e-12, 0.0)
    (tmp_path / "clocked.dat").unlink()
    with pytest.raises(SpiceError):
        ctle_load.analyse(tmp_path, 1.8)


def test_analyse_garbled_or_short_run_fails(tmp_path):
    case(tmp_path, 7e-12, 0.0)
    lines = (tmp_path / "held.dat").read_text().splitlines()
    (tmp_path / "held.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        ctle_load.analyse(tmp_path, 1.8)
    (tmp_path / "held.dat").write_text("\n".join(lines[:3] + ["1e-9 nan x"] + lines[4:]) + "\n")
    with pytest.raises(SpiceError):
        ctle_load.analyse(tmp_path, 1.8)
