# ============================================================================
# checks.py  input checks shared by the measurements
# ============================================================================

import math

import numpy as np

from .errors import MeasurementError


def print_figures(figures):
    """Print each (name, value) as "name = value" once every value is finite.

    Nothing is printed when one value is not, so that a failed measurement
    leaves no partial output.
    """
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def frequency_axis(freq, values, what):
    """A rising, positive frequency in Hz and its values, both checked."""
    freq = np.asarray(freq)
    values = np.asarray(values)

    if freq.ndim != 1 or values.shape != freq.shape:
        raise MeasurementError(f"frequency and {what} must be 1-D of one length, "
                               f"not {freq.shape} and {values.shape}")
    if freq.size < 2:
        raise MeasurementError("a sweep needs at least two points")
    if np.iscomplexobj(freq):
        if freq.imag.any():
            raise MeasurementError("frequency has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)

    if not (np.isfinite(freq).all() and np.isfinite(values).all()):
        raise MeasurementError("sweep holds NaN or infinity")
    if freq[0] <= 0 or (np.diff(freq) <= 0).any():
        raise MeasurementError("frequency must be positive and rising")
    return freq, values


def sweep(freq, h):
    """Frequency in Hz and the magnitude of H in dB, both checked."""
    freq, h = frequency_axis(freq, h, "H")
    magnitude = np.abs(h)
    if (magnitude == 0).any():
        raise MeasurementError(f"|H| is zero at {freq[np.argmin(magnitude)]:.6g} Hz")
    return freq, 20 * np.log10(magnitude)


def trace(t, x):
    """Time and a real signal, both checked."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)

    if t.ndim != 1 or x.shape != t.shape:
        raise MeasurementError(f"time and signal must be 1-D of one length, "
                               f"not {t.shape} and {x.shape}")
    if t.size < 2:
        raise MeasurementError("a trace needs at least two points")
    if np.iscomplexobj(x):
        raise MeasurementError("a transient signal must be real")
    x = x.astype(float)

    if not (np.isfinite(t).all() and np.isfinite(x).all()):
        raise MeasurementError("trace holds NaN or infinity")
    if (np.diff(t) < 0).any() or t[-1] <= t[0]:
        raise MeasurementError("time must not fall and must span an interval")
    return t, x


def inside(value, low, high, what):
    """Raise unless low <= value <= high, allowing for rounding."""
    slack = 1e-9 * (high - low)
    if not (low - slack <= value <= high + slack):
        raise MeasurementError(f"{what} {value:.6g} lies outside the data, "
                               f"{low:.6g} to {high:.6g}")
    return min(max(value, low), high)
