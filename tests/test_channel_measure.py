import math
from pathlib import Path

import numpy as np
import pytest

import channel_post
from channel_measure import (MeasureError, coupling_db, fext_picks, insertion_loss_db,
                             read_wrdata, transfer)

CASES = Path(__file__).parent / "cases"


# known answers
def test_loss_of_known_response():
    frequency = np.array([0.5e9, 1.0e9, 1.5e9])
    # received differential voltage for a 1 V source behind a 14.2 dB channel, turned 50 degrees
    received = 0.5 * 10 ** (-14.2 / 20) * np.exp(1j * np.radians(50)) * np.ones(3)
    loss = insertion_loss_db(frequency, transfer(received, 1.0), 1e9)
    assert loss == pytest.approx(14.2, abs=1e-9)


def test_loss_catches_missing_factor_two():
    frequency = np.array([0.5e9, 1.0e9, 1.5e9])
    received = 0.5 * 10 ** (-14.2 / 20) * np.ones(3)
    assert insertion_loss_db(frequency, received, 1e9) == pytest.approx(14.2 + 6.02, abs=0.01)
    assert insertion_loss_db(frequency, transfer(received, 2.0), 1e9) == pytest.approx(14.2 + 6.02, abs=0.01)


def test_loss_is_voltage_decibels():
    frequency = np.array([0.5e9, 1.0e9, 1.5e9])
    response = np.full(3, 0.1)
    assert insertion_loss_db(frequency, response, 1e9) == pytest.approx(20.0, abs=1e-9)


def test_loss_interpolates_between_points():
    frequency = np.array([0.8e9, 1.2e9])
    response = 10 ** (np.array([-12.0, -16.0]) / 20)
    assert insertion_loss_db(frequency, response, 1e9) == pytest.approx(14.0, abs=1e-9)
    assert insertion_loss_db(frequency, response, 0.9e9) == pytest.approx(13.0, abs=1e-9)


def test_coupling_sign():
    frequency = np.array([0.5e9, 1.5e9])
    response = np.full(2, 10 ** (-34.5 / 20) * 1j)
    assert coupling_db(frequency, response, 1e9) == pytest.approx(-34.5, abs=1e-9)


# worst and best picks
@pytest.mark.parametrize("levels", [{"a1": -34.2, "a2": -34.8}, {"a1": -34.8, "a2": -34.2}])
def test_fext_picks_both_orders(levels):
    weakest, strongest = fext_picks(levels)
    assert weakest == -34.8
    assert strongest == -34.2


def test_post_on_known_file():
    figures = channel_post.figures(CASES / "channel_ac_known.txt")
    assert figures["loss_long_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["loss_short_db"] == pytest.approx(4.2, abs=1e-6)
    assert figures["fext_weakest_db"] == pytest.approx(-34.8, abs=1e-6)
    assert figures["fext_strongest_db"] == pytest.approx(-34.2, abs=1e-6)


def test_post_with_aggressors_swapped():
    figures = channel_post.figures(CASES / "channel_ac_swapped.txt")
    assert figures["fext_weakest_db"] == pytest.approx(-34.8, abs=1e-6)
    assert figures["fext_strongest_db"] == pytest.approx(-34.2, abs=1e-6)


def test_read_keeps_complex_values():
    frequency, vectors = read_wrdata(CASES / "channel_ac_known.txt")
    assert list(frequency) == [0.9e9, 1.0e9, 1.1e9]
    value = vectors["thru_long"][1]
    assert abs(value) == pytest.approx(0.5 * 10 ** (-14.0 / 20), rel=1e-6)
    assert math.degrees(np.angle(value)) == pytest.approx(80.0, abs=1e-4)


# bad input
@pytest.mark.parametrize("name", ["channel_ac_garbled.txt", "channel_ac_unpaired.txt",
                                  "channel_ac_truncated.txt"])
def test_bad_file_raises(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        channel_post.figures(CASES / "channel_ac_absent.txt")


def test_missing_vector_raises(tmp_path):
    text = (CASES / "channel_ac_known.txt").read_text().replace("fext_a2", "fext_a3")
    (tmp_path / "channel_ac.txt").write_text(text)
    with pytest.raises(SystemExit):
        channel_post.figures(tmp_path / "channel_ac.txt")


def test_frequency_outside_grid_raises():
    with pytest.raises(MeasureError):
        insertion_loss_db(np.array([1.1e9, 1.2e9]), np.array([0.1, 0.1]), 1e9)


def test_bad_arrays_raise():
    with pytest.raises(MeasureError):
        insertion_loss_db(np.array([1.2e9, 0.8e9]), np.array([0.1, 0.1]), 1e9)
    with pytest.raises(MeasureError):
        insertion_loss_db(np.array([0.8e9, 1.2e9]), np.array([0.1, np.nan]), 1e9)
    with pytest.raises(MeasureError):
        insertion_loss_db(np.array([0.8e9, 1.2e9]), np.array([0.1]), 1e9)


@pytest.mark.parametrize("levels", [{"a1": -34.2}, [], [-34.2, float("nan")], [-34.2, None]])
def test_fext_picks_bad_input(levels):
    with pytest.raises(MeasureError):
        fext_picks(levels)
