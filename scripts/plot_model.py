"""Readers and measurements behind the model's plots."""

import math
from pathlib import Path

import numpy as np

import model_measure

UI_PS = 500.0
CODES_PER_UI = 32

TRACE_COLUMNS = ("ui", "cdr_code", "state", "roam", "threshold", "prbs_errors")
SCAN_COLUMNS = ("roam", "threshold_code", "threshold_mv", "count", "bits")

STATES = ("IDLE", "SETTLE", "CALIBRATE", "LOCK", "SHORT_LOCK", "SHORT_SCAN", "LONG_LOCK",
          "LONG_SCAN", "RECALIBRATE", "RELOCK", "TRAFFIC", "ERROR")


class PlotInputError(ValueError):
    pass


def read_table(path, columns):
    """Rows of a model output file whose header line names exactly `columns`."""
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"no model output {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("#").split() != list(columns) or not lines[0].startswith("#"):
        raise PlotInputError(f"{path}: header is not '# {' '.join(columns)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise PlotInputError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotInputError(f"{path} line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotInputError(f"{path} line {number}: a field is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise PlotInputError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(columns)}


def _integers(path, name, values, low, high):
    if np.any(values != np.round(values)) or values.min() < low or values.max() > high:
        raise PlotInputError(f"{path}: {name} must be whole numbers in {low}..{high}")
    return values.astype(int)


def read_trace(path):
    """The training trace, with its codes and states checked."""
    trace = read_table(path, TRACE_COLUMNS)
    if np.any(np.diff(trace["ui"]) <= 0):
        raise PlotInputError(f"{path}: ui must rise strictly")
    trace["cdr_code"] = _integers(path, "cdr_code", trace["cdr_code"], 0, 63)
    trace["state"] = _integers(path, "state", trace["state"], 0, len(STATES) - 1)
    trace["roam"] = _integers(path, "roam", trace["roam"], -32, 31)
    trace["threshold"] = _integers(path, "threshold", trace["threshold"], -32, 31)
    return trace


def state_spans(ui, state):
    """Runs of one state as (state, first ui, end ui), each ending where the next begins.

    The trace is sampled, so a state is known to start no later than its
    first sample. The last run ends at the last sample.
    """
    ui = np.asarray(ui, dtype=float)
    state = np.asarray(state)
    if ui.ndim != 1 or ui.shape != state.shape or ui.size < 2:
        raise PlotInputError("one state is needed for every sample, at least two")
    if np.any(np.diff(ui) <= 0):
        raise PlotInputError("ui must rise strictly")
    starts = np.concatenate([[0], np.nonzero(np.diff(state) != 0)[0] + 1])
    ends = np.concatenate([starts[1:], [ui.size - 1]])
    return [(int(state[s]), float(ui[s]), float(ui[e])) for s, e in zip(starts, ends)]


def read_scan(path):
    """A host-paced scan as a map: counts[roam index, threshold index] over a full grid."""
    table = read_table(path, SCAN_COLUMNS)
    roam = _integers(path, "roam", table["roam"], -16, 16)
    code = _integers(path, "threshold_code", table["threshold_code"], -32, 31)
    count, bits = table["count"], table["bits"]
    if np.any(count != np.round(count)) or np.any(bits != np.round(bits)):
        raise PlotInputError(f"{path}: counts and bits must be whole numbers")
    if np.any(bits <= 0) or np.any(count < 0) or np.any(count > bits):
        raise PlotInputError(f"{path}: every point needs 0 <= count <= bits and bits > 0")

    roams, codes = np.unique(roam), np.unique(code)
    if roams.size < 3 or codes.size < 3:
        raise PlotInputError(f"{path}: a map needs at least three roams and three thresholds")
    counts = np.full((roams.size, codes.size), -1.0)
    compared = np.zeros_like(counts)
    millivolts = np.full(codes.size, np.nan)
    for r, c, mv, n, b in zip(roam, code, table["threshold_mv"], count, bits):
        i, j = np.searchsorted(roams, r), np.searchsorted(codes, c)
        if counts[i, j] >= 0:
            raise PlotInputError(f"{path}: point roam {r}, threshold {c} appears twice")
        if not np.isnan(millivolts[j]) and abs(millivolts[j] - mv) > 1e-6:
            raise PlotInputError(f"{path}: threshold {c} reads {millivolts[j]} and {mv} mV")
        counts[i, j], compared[i, j], millivolts[j] = n, b, mv
    if np.any(counts < 0):
        raise PlotInputError(f"{path}: the grid has {int(np.sum(counts < 0))} points missing")
    if np.any(np.diff(millivolts) <= 0):
        raise PlotInputError(f"{path}: threshold_mv does not rise with the code")
    return {"roam": roams, "threshold_code": codes, "threshold_mv": millivolts,
            "counts": counts, "bits": compared}


def scan_eye(scan):
    """Height (mV) and width (UI) of the scan's open region, and where its middle sits."""
    try:
        extent = model_measure.scan_extent(scan["counts"], scan["roam"], scan["threshold_mv"])
    except model_measure.ScanError as error:
        raise PlotInputError(f"scan map: {error}") from None
    return {"height_mv": extent["height"], "width_ui": extent["width"] / CODES_PER_UI,
            "roam": extent["phase"], "threshold_mv": extent["threshold"]}


def sampling_phases(params, code, eye_result, tx_delay_ps):
    """Where the even and odd data samples fall on the folded eye, in UI from its centre.

    The interpolator delays count from a ckip crossing and the victim's first
    bit starts `tx_delay_ps` after it, so a code's delay less that start,
    modulo one UI, is its place on the fold.
    """
    ui = UI_PS * 1e-12
    if not 0 <= code < len(params["pi_cdr_data_rise_ps"]):
        raise PlotInputError(f"CDR code {code} is outside the interpolator table")
    phases = {}
    for name, key in (("even", "pi_cdr_data_rise_ps"), ("odd", "pi_cdr_data_fall_ps")):
        instant = params[key][code] * 1e-12
        folded = (instant - tx_delay_ps * 1e-12 - eye_result["delay"]) % ui
        phases[name] = ((folded - eye_result["centre"] + ui / 2) % ui - ui / 2) / ui
    return phases


def bathtub(traces, levels, step, threshold, noise, jitter):
    """Gaussian error-rate estimate at every phase of a folded, noise-free eye.

    traces[k, j] is bit k's waveform (V) at phase j, `step` apart (s), and
    levels[k] the bit sent. Each bit's margin over `threshold` and its slope
    go through model_measure.error_rate with the stated noise (V rms) and
    random jitter (s rms). Returns one estimate a phase.
    """
    traces = np.asarray(traces, dtype=float)
    levels = np.asarray(levels)
    if traces.ndim != 2 or traces.shape[0] != levels.size or traces.shape[1] < 3:
        raise PlotInputError("one trace of at least three phases is needed for every bit")
    if not np.isin(levels, (0, 1)).all() or levels.min() == levels.max():
        raise PlotInputError("bits must be 0 or 1 and hold both levels")
    if not (step > 0 and math.isfinite(threshold)):
        raise PlotInputError("the phase step must be positive and the threshold finite")
    sign = np.where(levels == 1, 1.0, -1.0)[:, None]
    margins = sign * (traces - threshold)
    slopes = sign * np.gradient(traces, step, axis=1)
    try:
        return np.array([model_measure.error_rate(margins[:, j], slopes[:, j], noise, jitter)
                         for j in range(traces.shape[1])])
    except model_measure.MeasureError as error:
        raise PlotInputError(f"bathtub: {error}") from None


def bathtub_width(phases, rates, limit=1e-12):
    """Width of the run of phases around the lowest rate where the rate is within `limit`.

    Each edge is interpolated in log rate between its neighbours. A run
    that reaches either end of the phases has not closed, and fails.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.ndim != 1 or phases.shape != rates.shape or phases.size < 3:
        raise PlotInputError("one rate is needed for every phase, at least three")
    if np.any(np.diff(phases) <= 0) or not np.isfinite(rates).all() or np.any(rates < 0):
        raise PlotInputError("phases must rise and rates be finite and not negative")
    best = int(np.argmin(rates))
    if rates[best] > limit:
        return 0.0
    left = best
    while left > 0 and rates[left - 1] <= limit:
        left -= 1
    right = best
    while right < rates.size - 1 and rates[right + 1] <= limit:
        right += 1
    if left == 0 or right == rates.size - 1:
        raise PlotInputError("the open run reaches the end of the phases")

    logs = np.log10(np.maximum(rates, 1e-300))
    edge = math.log10(limit)

    def crossing(i, j):
        return phases[i] + (phases[j] - phases[i]) * (edge - logs[i]) / (logs[j] - logs[i])

    return float(crossing(right, right + 1) - crossing(left - 1, left))
