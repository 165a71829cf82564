"""Measurements behind the model: pulse responses, pole-zero fits, error-rate estimates and scans."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be 1-D arrays of the same length, at least 2")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase strictly")
    return time, value


# ---------------------------------------------------------------- pulse responses

def pulse_response(time, value, start, step, count, baseline=100e-12):
    """Samples of a transient's response from `start`, every `step`, less its level before start.

    The level is the mean over the `baseline` before start, when nothing has
    reached the receiver yet.
    """
    time, value = _series(time, value)
    if not (step > 0 and count >= 2 and baseline > 0):
        raise MeasureError("step and baseline must be positive and count at least 2")
    if start - baseline < time[0]:
        raise MeasureError("the waveform does not reach back over the baseline before start")
    stop = start + (count - 1) * step
    if stop > time[-1]:
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before {stop:g} s")
    before = np.linspace(start - baseline, start, 21)
    level = float(np.mean(np.interp(before, time, value)))
    samples = np.interp(start + step * np.arange(count), time, value)
    return samples - level


def pulse_peak(pulse, step):
    """Height and time of the largest excursion of a pulse response."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < 2 or not np.isfinite(pulse).all():
        raise MeasureError("pulse must be a finite 1-D array")
    index = int(np.argmax(np.abs(pulse)))
    return float(pulse[index]), index * step


# ---------------------------------------------------------------- pole-zero fit

def pole_zero_response(frequency, dc_gain, zeros, poles, delay=0.0):
    """Complex response of dc_gain * prod(1 + s/wz) / prod(1 + s/wp) * exp(-s delay)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.full(s.shape, complex(dc_gain))
    for zero in zeros:
        response *= 1 + s / (2 * np.pi * zero)
    for pole in poles:
        response /= 1 + s / (2 * np.pi * pole)
    return response * np.exp(-s * delay)


def _log_magnitude(frequency, parameters, zeros):
    log_gain, corners = parameters[0], 10.0 ** np.clip(parameters[1:], 0.0, 14.0)
    f = frequency[:, None]
    terms = 0.5 * np.log(1 + (f / corners[None, :]) ** 2)
    return log_gain + terms[:, :zeros].sum(axis=1) - terms[:, zeros:].sum(axis=1)


def _levenberg(frequency, target, start, zeros, iterations=80):
    parameters = start.copy()
    residual = _log_magnitude(frequency, parameters, zeros) - target
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((frequency.size, parameters.size))
        for j in range(parameters.size):
            nudged = parameters.copy()
            nudged[j] += 1e-6
            jacobian[:, j] = (_log_magnitude(frequency, nudged, zeros) - target - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        improved = False
        while damping < 1e8:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = parameters + change
            trial_residual = _log_magnitude(frequency, trial, zeros) - target
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                parameters, residual, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(change)) < 1e-7:
            break
    return parameters, cost


def fit_pole_zero(frequency, response, zeros=2, poles=4, delay_band=None):
    """Real poles and zeros of a measured response, with a pure delay.

    The magnitude is fitted by least squares in log magnitude against
    log frequency, from several spreads of starting corners. The delay is the
    least-squares slope of the phase that the fit leaves, so the fitted model
    keeps the measured group delay over `delay_band` (Hz, default the lower
    half of the decades measured). Returns dc_gain (signed), zeros_hz,
    poles_hz, delay_s and rms_db, the magnitude error.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3 * (zeros + poles + 1):
        raise MeasureError("too few points for the number of poles and zeros")
    if not (np.isfinite(frequency).all() and np.isfinite(response).all()):
        raise MeasureError("response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequency must be positive and rise strictly")
    if np.any(np.abs(response) == 0):
        raise MeasureError("response is zero at some frequency")
    if zeros < 0 or poles < 1 or zeros > poles:
        raise MeasureError("need at least one pole and no more zeros than poles")

    target = np.log(np.abs(response))
    low, high = math.log10(frequency[0]), math.log10(frequency[-1])
    best = None
    middle = 0.5 * (low + high)
    starts = []

    # a start from the curve's shape: zeros where it has risen 3 dB, poles from its peak on
    peak = int(np.argmax(target))
    risen = np.nonzero(target[:peak + 1] >= target[0] + math.log(10 ** (3 / 20)))[0]
    if peak > 0 and risen.size:
        zero_at = math.log10(frequency[risen[0]])
        peak_at = math.log10(frequency[peak])
        starts.append(np.concatenate([np.full(zeros, zero_at),
                                      peak_at + np.linspace(0.0, 0.75, poles)]))
    for spread in (0.0, 0.3, -0.3, 0.6):
        zero_start = np.linspace(low + 0.5, middle, zeros) + spread
        pole_start = np.linspace(middle + 0.2, high - 0.2, poles) + spread
        starts.append(np.concatenate([zero_start, pole_start]))
    # then scattered starts from a fixed seed, so the fit is the same on every run
    scatter = np.random.default_rng(1)
    for _ in range(12):
        starts.append(np.concatenate([np.sort(scatter.uniform(low, high, zeros)),
                                      np.sort(scatter.uniform(low, high + 0.5, poles))]))
    best = None
    for corners in starts:
        start = np.concatenate([[target[0]], corners])
        parameters, cost = _levenberg(frequency, target, start, zeros)
        if best is None or cost < best[1]:
            best = parameters, cost
    parameters, cost = best
    corners = 10.0 ** np.clip(parameters[1:], 0.0, 14.0)
    zero_list = sorted(float(value) for value in corners[:zeros])
    pole_list = sorted(float(value) for value in corners[zeros:])

    # sign from the lowest frequency's phase, then the delay from what the fit leaves
    sign = -1.0 if abs(np.angle(response[0])) > math.pi / 2 else 1.0
    dc_gain = sign * float(math.exp(parameters[0]))
    fitted = pole_zero_response(frequency, dc_gain, zero_list, pole_list)
    left = np.unwrap(np.angle(response / fitted))
    if delay_band is None:
        delay_band = (frequency[0], 10.0 ** (0.5 * (low + high)))
    band = (frequency >= delay_band[0]) & (frequency <= delay_band[1])
    if band.sum() < 3:
        raise MeasureError("fewer than three points in the delay band")
    omega = 2 * np.pi * frequency[band]
    # the phase left over is -omega * delay plus a multiple of 2 pi at DC
    offset = 2 * math.pi * round(float(left[band][0]) / (2 * math.pi))
    delay = -float(omega @ (left[band] - offset)) / float(omega @ omega)
    rms_db = 20 / math.log(10) * math.sqrt(cost / frequency.size)
    return {"dc_gain": dc_gain, "zeros_hz": zero_list, "poles_hz": pole_list,
            "delay_s": delay, "rms_db": rms_db}


def group_delay(frequency, response):
    """Group delay -dphi/domega at every point (central differences)."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.unwrap(np.angle(np.asarray(response, dtype=complex)))
    return -np.gradient(phase, 2 * np.pi * frequency)


def compression(v_in, v_out, gain):
    """vsat of v_out = vsat tanh(gain v_in / vsat), by least squares over a bracket of vsat."""
    v_in = np.asarray(v_in, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if v_in.ndim != 1 or v_in.shape != v_out.shape or v_in.size < 5:
        raise MeasureError("need at least five points of a transfer curve")
    if not (np.isfinite(v_in).all() and np.isfinite(v_out).all() and math.isfinite(gain) and gain != 0):
        raise MeasureError("transfer curve or gain is not finite")
    linear = gain * v_in
    peak = float(np.max(np.abs(v_out)))
    if peak <= 0:
        raise MeasureError("the output does not move")

    def cost(vsat):
        return float(np.sum((vsat * np.tanh(linear / vsat) - v_out) ** 2))

    low, high = 0.5 * peak, 20 * peak
    for _ in range(100):
        a = low + 0.382 * (high - low)
        b = low + 0.618 * (high - low)
        if cost(a) < cost(b):
            high = b
        else:
            low = a
    vsat = 0.5 * (low + high)
    if vsat > 19 * peak:
        raise MeasureError("the output shows no compression over the range driven")
    return vsat


# ---------------------------------------------------------------- error-rate estimate

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def error_rate(margins, slopes, noise, jitter):
    """Gaussian error-rate estimate of a run of decisions.

    Each decision's margin (V, positive when the noiseless decision is right)
    is spread by slicer noise and by random jitter times the waveform's slope
    (V/s) at the instant it was taken, so sigma = sqrt(noise^2 +
    (jitter * slope)^2). Returns the mean of Q(margin / sigma) over the
    decisions, the expected errors a decision.
    """
    margins = np.asarray(margins, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if margins.ndim != 1 or margins.shape != slopes.shape or margins.size == 0:
        raise MeasureError("one slope is needed for every margin")
    if not (np.isfinite(margins).all() and np.isfinite(slopes).all()):
        raise MeasureError("a margin or slope is not finite")
    if not (noise >= 0 and jitter >= 0) or noise == jitter == 0:
        raise MeasureError("noise and jitter must not be negative, and not both zero")
    sigma = np.sqrt(noise ** 2 + (jitter * slopes) ** 2)
    if np.any(sigma <= 0):
        raise MeasureError("a decision has no spread")
    probability = 0.5 * np.array([math.erfc(x / math.sqrt(2)) for x in margins / sigma])
    return float(probability.mean())


def largest_passing(amplitudes, rates, limit=1e-12):
    """Largest amplitude of an ascending list up to which every estimated rate is within limit."""
    amplitudes = [float(value) for value in amplitudes]
    rates = [float(value) for value in rates]
    if not amplitudes or len(amplitudes) != len(rates):
        raise MeasureError("one rate is needed for every amplitude")
    if any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
        raise MeasureError("amplitudes must rise")
    if not all(math.isfinite(rate) and rate >= 0 for rate in rates):
        raise MeasureError("a rate is not a finite non-negative number")
    passed = 0.0
    for amplitude, rate in zip(amplitudes, rates):
        if rate > limit:
            break
        passed = amplitude
    return passed


def lock_range(results):
    """Largest offset whose positive and negative both lock, with every smaller one tested.

    `results` maps a signed offset (ppm) to True when the loop locked.
    """
    if not results:
        raise MeasureError("no lock results")
    magnitudes = sorted({abs(float(offset)) for offset in results})
    proved = 0.0
    for magnitude in magnitudes:
        outcomes = [locked for offset, locked in results.items() if abs(float(offset)) == magnitude]
        signs = {math.copysign(1, float(offset)) for offset in results if abs(float(offset)) == magnitude}
        if magnitude > 0 and signs != {1.0, -1.0}:
            break
        if not all(outcomes):
            break
        proved = magnitude
    return proved


# ---------------------------------------------------------------- eye scans

class ScanError(MeasureError):
    pass


def _open_run(row, index):
    """First and last index of the run of open points that holds `index`."""
    if not row[index]:
        return None
    first = index
    while first > 0 and row[first - 1]:
        first -= 1
    last = index
    while last < row.size - 1 and row[last + 1]:
        last += 1
    return first, last


def scan_extent(counts, phases, thresholds):
    """Height and width of the open region of a disagreement map.

    counts[i, j] is the number of disagreements at phases[i] (ascending) and
    thresholds[j] (ascending); a point is open when it has none. The height
    is taken in the phase column with the tallest open run, half a step past
    the outermost open thresholds on each side. The width is the open run of
    phases in the row nearest the middle of that column's run, taken the same
    way. A run that reaches the edge of the grid has not closed, so the scan
    fails rather than report the grid's edge.
    """
    counts = np.asarray(counts, dtype=float)
    phases = np.asarray(phases, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if counts.ndim != 2 or counts.shape != (phases.size, thresholds.size):
        raise ScanError(f"map of shape {counts.shape} does not match {phases.size} phases by {thresholds.size} thresholds")
    if phases.size < 3 or thresholds.size < 3:
        raise ScanError("a scan needs at least three phases and three thresholds")
    if not (np.isfinite(counts).all() and np.isfinite(phases).all() and np.isfinite(thresholds).all()):
        raise ScanError("the scan holds a value that is not finite")
    if np.any(counts < 0):
        raise ScanError("a disagreement count is negative")
    if np.any(np.diff(phases) <= 0) or np.any(np.diff(thresholds) <= 0):
        raise ScanError("phases and thresholds must rise")
    opened = counts == 0
    if not opened.any():
        raise ScanError("no point of the scan is open")

    best = None
    for i in range(phases.size):
        row = opened[i]
        start = 0
        while start < row.size:
            if not row[start]:
                start += 1
                continue
            first, last = _open_run(row, start)
            if best is None or last - first > best[2] - best[1]:
                best = (i, first, last)
            start = last + 1
    column, first, last = best
    if first == 0 or last == thresholds.size - 1:
        raise ScanError("the tallest open column reaches the edge of the threshold grid")
    low = 0.5 * (thresholds[first - 1] + thresholds[first])
    high = 0.5 * (thresholds[last] + thresholds[last + 1])

    middle = int(np.argmin(np.abs(thresholds - 0.5 * (low + high))))
    run = _open_run(opened[:, middle], column)
    if run is None:
        raise ScanError("the middle of the tallest column is closed")
    left, right = run
    if left == 0 or right == phases.size - 1:
        raise ScanError("the open row reaches the edge of the phase grid")
    start = 0.5 * (phases[left - 1] + phases[left])
    stop = 0.5 * (phases[right] + phases[right + 1])
    return {"height": high - low, "width": stop - start, "phase": phases[column],
            "threshold": 0.5 * (low + high)}


def agreement_pct(model, transistor):
    """|model - transistor| / transistor, in percent."""
    model, transistor = float(model), float(transistor)
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise MeasureError("a figure is not finite")
    if transistor <= 0:
        raise MeasureError("the transistor figure must be positive")
    return 100.0 * abs(model - transistor) / transistor
