# ============================================================================
# measure.py   lock, step, leakage and centring extractors
# ============================================================================

import math

import numpy as np

DRIFT_WINDOW_S = 200e-9
DRIFT_SPAN_S = 1.2e-6
DRIFT_RUN_S = 1.5e-6
SOURCE_OHMS = 50.0


class MeasureError(ValueError):
    """A waveform or search record that cannot give a figure."""


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed sample line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_record(path):
    """name = number lines, as the decks echo them."""
    record = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        try:
            record[name.strip()] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: unparsed value in {line!r}") from error
    return record


# ----------------------------------------------------------------------------
# Crossings and tone phase
# ----------------------------------------------------------------------------

def rising_crossings(time, signal, level=0.0):
    """Times where signal rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(signal, dtype=float) - level
    below = shifted[:-1] < 0
    above = shifted[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def tone_cycles(time, f_start, step_hz=0.0, step_time=math.inf, ramp_s=0.0):
    """Phase in cycles of a tone whose frequency steps by step_hz with a linear ramp."""
    time = np.asarray(time, dtype=float)
    cycles = f_start * time
    if step_hz == 0.0 or not math.isfinite(step_time):
        return cycles
    late = np.clip(time - step_time, 0.0, None)
    if ramp_s > 0.0:
        inside = np.minimum(late, ramp_s)
        cycles = cycles + step_hz * inside**2 / (2 * ramp_s)
        cycles = cycles + step_hz * np.clip(late - ramp_s, 0.0, None)
    else:
        cycles = cycles + step_hz * late
    return cycles


# ----------------------------------------------------------------------------
# Lock drift
# ----------------------------------------------------------------------------

def phase_error_cycles(crossings, reference_cycles):
    """Divider phase less half the input phase, in divider cycles, at each crossing."""
    crossings = np.asarray(crossings, dtype=float)
    count = np.arange(len(crossings), dtype=float)
    error = count - 0.5 * np.asarray(reference_cycles, dtype=float)
    return error - error[0]


def worst_window_drift(times, values, window_s=DRIFT_WINDOW_S):
    """Largest spread of values within any window of window_s."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    worst = 0.0
    end = 0
    for start in range(len(times)):
        while end < len(times) and times[end] - times[start] <= window_s:
            end += 1
        span = values[start:end]
        worst = max(worst, float(span.max() - span.min()))
    return worst


def drift_cycles(time, divider, tone, level=0.0,
                 span_s=DRIFT_SPAN_S, window_s=DRIFT_WINDOW_S, run_s=DRIFT_RUN_S):
    """Worst drift over any window in the last span of the run, in divider cycles.

    tone maps time to the input's phase in cycles.
    """
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < run_s * (1 - 1e-9):
        raise MeasureError(f"run of {time[-1] * 1e9:.0f} ns is shorter than {run_s * 1e9:.0f} ns")
    crossings = rising_crossings(time, divider, level)
    late = crossings[crossings >= time[-1] - span_s]
    period = (late[-1] - late[0]) / max(len(late) - 1, 1) if len(late) > 1 else math.inf
    if len(late) < 2 or period * 8 > window_s:
        raise MeasureError(f"only {len(late)} divider edges in the last {span_s * 1e9:.0f} ns")
    gaps = np.diff(np.concatenate(([time[-1] - span_s], late, [time[-1]])))
    if gaps.max() > 3 * period:
        raise MeasureError(f"the divider stops for {gaps.max() * 1e9:.1f} ns in the last span")
    error = phase_error_cycles(late, tone(late))
    return worst_window_drift(late, error, window_s)


def lock_time(time, divider, tone, until, level=0.0, tolerance=0.025, settled_s=DRIFT_WINDOW_S):
    """Time after which the divider's phase error stays within tolerance of its value near until.

    The reference is the mean phase error over the settled_s before until.
    """
    crossings = rising_crossings(time, divider, level)
    crossings = crossings[crossings <= until]
    if len(crossings) < 8 or crossings[-1] < until - settled_s:
        raise MeasureError(f"the divider has too few edges before {until * 1e9:.0f} ns")
    error = phase_error_cycles(crossings, tone(crossings))
    reference = error[crossings >= until - settled_s].mean()
    outside = np.nonzero(np.abs(error - reference) > tolerance)[0]
    if len(outside) == 0:
        return float(crossings[0])
    if outside[-1] == len(crossings) - 1:
        return float(until)
    return float(crossings[outside[-1] + 1])


def slip_time(time, divider, tone, start, threshold=0.25, level=0.0, settled_s=DRIFT_WINDOW_S):
    """First time after start at which the divider's phase error has left its locked value.

    The locked value is the mean phase error over the settled_s before start, which must
    itself hold within 0.05 cycles. threshold is in divider cycles: 0.25 is half a slip.
    """
    crossings = rising_crossings(time, divider, level)
    if len(crossings) < 8 or crossings[0] > start - settled_s:
        raise MeasureError(f"the divider has too few edges before {start * 1e9:.0f} ns")
    error = phase_error_cycles(crossings, tone(crossings))
    before = (crossings >= start - settled_s) & (crossings <= start)
    if np.ptp(error[before]) > 0.05:
        raise MeasureError(f"the divider is not locked in the {settled_s * 1e9:.0f} ns before the sweep")
    reference = error[before].mean()
    moved = np.nonzero((crossings > start) & (np.abs(error - reference) > threshold))[0]
    if len(moved) == 0:
        raise MeasureError("the divider holds lock to the end of the sweep")
    return float(crossings[moved[0]])


def tone_frequency(time, f_start, step_hz=0.0, step_time=math.inf, ramp_s=0.0):
    """Instantaneous frequency of the tone that tone_cycles integrates."""
    if step_hz == 0.0 or not math.isfinite(step_time) or time <= step_time:
        return f_start
    if ramp_s <= 0.0:
        return f_start + step_hz
    return f_start + step_hz * min((time - step_time) / ramp_s, 1.0)


# ----------------------------------------------------------------------------
# Baseband step
# ----------------------------------------------------------------------------

def window_mean(time, signal, start, stop):
    """Time average of signal over start to stop, trapezoidal."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.0f} to {stop * 1e9:.0f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def settled_mean(time, signal, start, stop):
    """Final value of a signal settling exponentially, from three equal windows.

    Aitken's extrapolation of the three window means removes a single
    exponential tail; a signal already settled returns its last mean.
    """
    third = (stop - start) / 3
    means = [window_mean(time, signal, start + index * third, start + (index + 1) * third) for index in range(3)]
    first, second = means[1] - means[0], means[2] - means[1]
    if first == second or abs(second) >= abs(first):
        return means[2]
    return means[2] - second * second / (second - first)


def settling_pct(time, signal, before, step):
    """Tail left in the mean of the window before the step, in percent of the step.

    The tail is the window's mean less its extrapolated final value, so a single
    exponential still settling from start-up is read exactly.
    """
    if step == 0 or not math.isfinite(step):
        raise MeasureError("settling needs a finite step other than zero")
    tail = window_mean(time, signal, *before) - settled_mean(time, signal, *before)
    return 100 * abs(tail / step)


def baseband_step(time, signal, before, after):
    """Mean over the window after the step less the mean over the window before it."""
    if before[1] > after[0]:
        raise MeasureError("the window before the step ends after the window after it starts")
    return window_mean(time, signal, *after) - window_mean(time, signal, *before)


# ----------------------------------------------------------------------------
# Tone amplitude and leakage
# ----------------------------------------------------------------------------

def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the component at frequency over a whole number of its cycles."""
    if frequency <= 0:
        raise MeasureError("tone frequency must be positive")
    cycles = math.floor((stop - start) * frequency)
    if cycles < 4:
        raise MeasureError(f"only {cycles} cycles of {frequency / 1e6:.1f} MHz in the window")
    stop = start + cycles / frequency
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("tone window lies outside the run")
    samples = max(64 * cycles, 4096)
    grid = np.linspace(start, stop, samples, endpoint=False)
    values = np.interp(grid, time, np.asarray(signal, dtype=float))
    values = values - values.mean()
    turn = np.exp(-2j * math.pi * frequency * (grid - start))
    return float(2 * abs(np.mean(values * turn)))


def dbm_into(amplitude_v, ohms=SOURCE_OHMS):
    """Power of a sine of peak amplitude_v across ohms, in dBm."""
    if amplitude_v <= 0:
        return -math.inf
    return 10 * math.log10(amplitude_v**2 / (2 * ohms) / 1e-3)


def ring_frequency(time, signal, start, stop, level=0.0):
    """Mean frequency from rising crossings between start and stop."""
    crossings = rising_crossings(time, signal, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 4:
        raise MeasureError(f"only {len(crossings)} edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

def lsb_hz(f2_low_hz, f2_high_hz, codes=128):
    """Mean step of twice the free-running frequency per code."""
    return abs(f2_high_hz - f2_low_hz) / (codes - 1)


def check_centring(code, f2_code_hz, f2_low_hz, f2_high_hz, target_hz, codes=128):
    """Centring error in Hz of the chosen code, or MeasureError where the search failed.

    The search fails where the code sits at either end or twice the free-running
    frequency lies more than one LSB from the target.
    """
    for name, value in (("code", code), ("f2_code", f2_code_hz), ("f2_low", f2_low_hz), ("f2_high", f2_high_hz)):
        if not math.isfinite(value):
            raise MeasureError(f"search record has no {name}")
    if code != int(code) or not 0 <= code < codes:
        raise MeasureError(f"code {code} is not a code of the DAC")
    if code in (0, codes - 1):
        raise MeasureError(f"code search stopped at the end code {int(code)}")
    lsb = lsb_hz(f2_low_hz, f2_high_hz, codes)
    error = f2_code_hz - target_hz
    if lsb == 0 or abs(error) > lsb:
        raise MeasureError(f"code {int(code)} leaves {error / 1e6:+.2f} MHz against an LSB of {lsb / 1e6:.2f} MHz")
    return error
