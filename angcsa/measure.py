"""Pulse and step measurements"""

from dataclasses import dataclass

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Peak:
    value: float
    time: float
    peaking_time: float
    baseline: float
    baseline_drift: float


@dataclass(frozen=True)
class Rise:
    rise_time: float
    low_time: float
    high_time: float
    amplitude: float


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise WaveformError("time and value must be 1-D arrays of equal length")
    if time.size < 3:
        raise WaveformError("waveform has fewer than 3 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    return time, value


def baseline(time, value, t0, span=None):
    """Mean before t0, and the drift between the window's first and last quarter."""
    start = -np.inf if span is None else t0 - span
    window = (time < t0) & (time >= start)
    if np.count_nonzero(window) < 4:
        raise WaveformError("fewer than 4 samples before the hit for the baseline")
    samples = value[window]
    quarter = max(1, samples.size // 4)
    drift = float(samples[-quarter:].mean() - samples[:quarter].mean())
    return float(samples.mean()), drift


def _vertex(time, value, index):
    """Parabola through three neighbours, which may be unevenly spaced."""
    span = slice(index - 1, index + 2)
    offset = time[span] - time[index]
    curvature, slope, level = np.polyfit(offset, value[span], 2)
    if curvature == 0:
        return time[index], value[index]
    shift = -slope / (2 * curvature)
    shift = min(max(shift, offset[0]), offset[2])
    return time[index] + shift, level + slope * shift + curvature * shift ** 2


def find_peak(time, value, t0, polarity=0, baseline_span=None, end=None):
    """Largest excursion after t0 from the baseline before t0.

    polarity is +1 or -1 to pick the sign, or 0 for the larger excursion.
    The returned value keeps its sign and is relative to the baseline.
    """
    time, value = check_waveform(time, value)
    if polarity not in (-1, 0, 1):
        raise ValueError("polarity must be -1, 0 or +1")
    level, drift = baseline(time, value, t0, baseline_span)
    stop = np.inf if end is None else end
    indices = np.flatnonzero((time > t0) & (time <= stop))
    if indices.size < 3:
        raise WaveformError("fewer than 3 samples after the hit")

    # Pick the extreme of the chosen sign
    excursion = value[indices] - level
    if polarity == 0:
        polarity = 1 if excursion.max() >= -excursion.min() else -1
    index = indices[np.argmax(polarity * excursion)]
    if index in (indices[0], indices[-1]):
        raise WaveformError("peak lies at the edge of the record")

    # Interpolate for sub-sample accuracy
    peak_time, peak_value = _vertex(time, polarity * (value - level), index)
    peak_value *= polarity
    if peak_value * polarity <= 0:
        raise WaveformError("no excursion of the requested sign after the hit")
    return Peak(float(peak_value), float(peak_time), float(peak_time - t0), level, drift)


def _crossing(time, value, threshold, after):
    """First upward crossing of threshold at or after the sample index 'after'."""
    above = value[after:] >= threshold
    hits = np.flatnonzero(above)
    if hits.size == 0:
        raise WaveformError("waveform never crosses the threshold")
    index = after + hits[0]
    if index == 0:
        return time[0], index
    previous = index - 1
    fraction = (threshold - value[previous]) / (value[index] - value[previous])
    return time[previous] + fraction * (time[index] - time[previous]), index


def rise_time(time, value, t0, low=0.1, high=0.9, top="final", final_span=None):
    """low-to-high rise of a step of either sign that starts after t0.

    top is "final" for the mean of the record's last tenth (or final_span),
    or "peak" for the interpolated extreme, which suits a step that decays.
    """
    time, value = check_waveform(time, value)
    if not 0 < low < high < 1:
        raise ValueError("thresholds must satisfy 0 < low < high < 1")
    level, _ = baseline(time, value, t0)

    # Find the step height
    if top == "final":
        span = final_span if final_span is not None else (time[-1] - t0) / 10
        tail = time >= time[-1] - span
        if np.count_nonzero(tail) < 2 or np.any(time[tail] <= t0):
            raise WaveformError("final window is empty or overlaps the hit")
        amplitude = float(value[tail].mean() - level)
    elif top == "peak":
        amplitude = find_peak(time, value, t0).value
    else:
        raise ValueError("top must be 'final' or 'peak'")
    if amplitude == 0:
        raise WaveformError("step has no amplitude")

    # Time the crossings on the normalised step
    normalised = (value - level) / amplitude
    start = int(np.searchsorted(time, t0, side="right"))
    low_time, index = _crossing(time, normalised, low, start)
    high_time, _ = _crossing(time, normalised, high, index)
    return Rise(float(high_time - low_time), float(low_time), float(high_time), amplitude)
