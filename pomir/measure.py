"""Measurements on simulated waveforms and spectra."""

import numpy as np


class MeasureError(Exception):
    """Input that a measurement can't use."""


def _pair(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"need two vectors of one length (got {x.shape} and {y.shape})")
    if np.any(np.diff(x) < 0) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("the abscissa must rise and every value must be finite")
    return x, y


def value_at(time, signal, when):
    """signal at time when, interpolated linearly."""
    time, signal = _pair(time, signal)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, signal))


def intervals(time, signal, threshold):
    """[(start, end)] of the spans where signal lies above threshold, ends interpolated."""
    time, signal = _pair(time, signal)
    above = signal > threshold
    edges = np.flatnonzero(np.diff(above.astype(int)))
    crossings = [float(time[i] + (threshold - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])) for i in edges]
    marks = ([float(time[0])] if above[0] else []) + crossings + ([float(time[-1])] if above[-1] else [])
    return list(zip(marks[0::2], marks[1::2]))


def integrated_rms(frequency, density):
    """Root of the integral of density squared over frequency (density per root hertz), trapezoid in log f."""
    frequency, density = _pair(frequency, density)
    if frequency[0] <= 0 or np.any(density < 0):
        raise MeasureError("frequencies must be positive and densities not negative")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def worst_deviation(values, reference):
    """The largest relative deviation of values from reference, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or reference == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("need finite values and a reference that is not zero")
    deviation = values / reference - 1
    return float(deviation[np.argmax(np.abs(deviation))])
