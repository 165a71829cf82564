"""Insertion loss and far-end crosstalk from AC data of the board channel."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file of complex vectors (wr_vecnames, wr_singlescale).

    Returns the frequency array and a dict of complex arrays by vector name.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")

    header, rows = lines[0], lines[1:]
    if header[0] != "frequency":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not frequency")
    names = header[1:]
    if len(names) == 0 or len(names) % 2:
        raise MeasureError(f"{path}: expected a real and an imaginary column per vector")
    pairs = names[0::2]
    if pairs != names[1::2]:
        raise MeasureError(f"{path}: columns do not come in pairs: {names}")

    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, header has {len(header)}")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")

    frequency = table[:, 0]
    vectors = {}
    for index, name in enumerate(pairs):
        vectors[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return frequency, vectors


def transfer(received, drive):
    """Sdd21-style ratio: received differential voltage over what a matched through delivers.

    A matched through puts half the source voltage on the load, hence the factor of 2.
    """
    return 2.0 * np.asarray(received) / drive


def magnitude_at(frequency, response, at):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise MeasureError("frequency and response must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("non-finite frequency or response")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise strictly")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")

    # interpolate in dB so a coarse grid on a falling response stays close
    level = 20.0 * np.log10(np.maximum(np.abs(response), 1e-300))
    return float(np.interp(at, frequency, level))


def insertion_loss_db(frequency, response, at):
    """Positive loss in dB of a through response at one frequency."""
    return -magnitude_at(frequency, response, at)


def coupling_db(frequency, response, at):
    """Crosstalk in dB (negative) of a coupling response at one frequency."""
    return magnitude_at(frequency, response, at)


def fext_picks(levels):
    """Return (weakest, strongest) of the aggressors' FEXT levels in dB."""
    values = list(levels.values()) if isinstance(levels, dict) else list(levels)
    if len(values) < 2:
        raise MeasureError("need the FEXT of at least two aggressors")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"bad FEXT value {value!r}")
    return min(values), max(values)
