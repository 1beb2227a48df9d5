"""Figures computed from ngspice waveforms: true RMS, mean, ripple, error, phase margin."""
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def read_table(path, columns):
    """Read an ngspice wrdata file into a dict of arrays.

    wrdata writes a time (or frequency) column before every vector, so a file
    of N vectors has 2N columns. The first x column is returned as 'x'.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {"x": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def _window(t, y, t0, t1):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise MeasureError("time and value arrays differ in shape")
    if not t1 > t0:
        raise MeasureError(f"empty window {t0} to {t1}")
    slack = 1e-6 * (t1 - t0)
    if t[0] > t0 + slack or t[-1] < t1 - slack:
        raise MeasureError(f"window {t0} to {t1} lies outside the waveform ({t[0]} to {t[-1]})")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")

    # exact window ends by interpolation, so whole periods stay whole
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return tw, yw


def mean(t, y, t0, t1):
    """Time average of y over [t0, t1] (trapezoidal)."""
    tw, yw = _window(t, y, t0, t1)
    return float(np.trapezoid(yw, tw) / (t1 - t0))


def rms(t, y, t0, t1):
    """True RMS of y over [t0, t1]; use a whole number of periods."""
    tw, yw = _window(t, y, t0, t1)
    return float(math.sqrt(np.trapezoid(yw * yw, tw) / (t1 - t0)))


def ripple_pct(t, y, t0, t1):
    """Largest deviation from the mean over [t0, t1], in percent of the mean."""
    tw, yw = _window(t, y, t0, t1)
    average = float(np.trapezoid(yw, tw) / (t1 - t0))
    if average <= 0:
        raise MeasureError(f"mean {average} is not positive")
    return float(100.0 * np.max(np.abs(yw - average)) / average)


def error_pct(true, measured):
    """Relative error |true - measured| / true in percent."""
    if not true > 0 or not math.isfinite(measured):
        raise MeasureError(f"bad values true={true} measured={measured}")
    return 100.0 * abs(true - measured) / true


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    if any(not math.isfinite(v) for v in values):
        raise MeasureError("non-finite value")
    return max(values, key=abs)


def settled(means):
    """Final value of a first-order settling seen as three equally spaced window means.

    Aitken's extrapolation of m1, m2, m3. Falls back to m3 when the windows
    do not converge geometrically (already settled, or noise).
    """
    if len(means) != 3:
        raise MeasureError("three window means are needed")
    m1, m2, m3 = (float(m) for m in means)
    first = m2 - m1
    second = m3 - m2
    denominator = second - first
    if first == 0 or denominator == 0 or second / first <= 0 or abs(second / first) >= 0.9:
        return m3
    return m3 - second * second / denominator


def phase_margin(freq, return_ratio):
    """Phase margin in degrees from the loop's return ratio T(jf).

    T is the return ratio of Tian's method, positive and real at low
    frequency for negative feedback, so the margin is 180 + angle(T) where
    |T| first falls through one.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(return_ratio, dtype=complex)
    if freq.shape != gain.shape or freq.size < 2:
        raise MeasureError("frequency and return ratio arrays differ or are too short")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("return ratio is below unity at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"return ratio starts at {phase[0]:.0f} degrees, not near 0: wrong sign")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("return ratio never crosses unity")
    k = crossings[0]

    # interpolate the crossing on log magnitude
    a = math.log(magnitude[k])
    b = math.log(magnitude[k + 1])
    fraction = a / (a - b)
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180.0 + phase_at)
