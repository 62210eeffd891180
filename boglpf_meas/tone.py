# ============================================================================
# tone.py  tone amplitude, HD3 and mean power of a transient
# ============================================================================

import math

import numpy as np

from .checks import inside, trace
from .errors import MeasurementError

MIN_POINTS_PER_PERIOD = 64


def tone_phasor(t, x, f, periods):
    """Complex amplitude of the tone at f over the last whole periods."""
    samples, bins = _window(t, x, f, periods)
    return _bin(samples, bins)


def tone_amplitude(t, x, f, periods):
    """Peak amplitude of the tone at f over the last whole periods."""
    return float(abs(tone_phasor(t, x, f, periods)))


def hd3_dbc(t, x, f0, periods):
    """Third harmonic against the fundamental at f0, in dBc."""
    samples, bins = _window(t, x, f0, periods)
    fundamental = abs(_bin(samples, bins))
    third = abs(_bin(samples, 3 * bins))

    if fundamental <= _floor(samples):
        raise MeasurementError(f"no fundamental at {f0:.6g} Hz")
    if third == 0:
        raise MeasurementError(f"third harmonic of {f0:.6g} Hz is exactly zero")
    return float(20 * np.log10(third / fundamental))


def tone_gain_db(t, x_out, x_in, f, periods):
    """Gain in dB from x_in to x_out of the tone at f."""
    samples_in, bins = _window(t, x_in, f, periods)
    samples_out, _ = _window(t, x_out, f, periods)
    tone_in = abs(_bin(samples_in, bins))
    tone_out = abs(_bin(samples_out, bins))

    if tone_in <= _floor(samples_in):
        raise MeasurementError(f"input holds no tone at {f:.6g} Hz")
    if tone_out == 0:
        raise MeasurementError(f"output tone at {f:.6g} Hz is exactly zero")
    return float(20 * np.log10(tone_out / tone_in))


def mean_power(t, v, i, t_start):
    """Time-weighted mean of -v x i from t_start to the end, in W."""
    t, i = trace(t, i)
    v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
    if not np.isfinite(v).all():
        raise MeasurementError("supply voltage holds NaN or infinity")
    if not t_start < t[-1]:
        raise MeasurementError(f"power window starts at {t_start:.6g} s, "
                               f"not before the end of the run")
    t_start = inside(t_start, t[0], t[-1], "power window start")

    power = -v * i
    within = t > t_start
    times = np.concatenate([[t_start], t[within]])
    values = np.concatenate([[np.interp(t_start, t, power)], power[within]])
    return float(np.trapezoid(values, times) / (t[-1] - t_start))


# ----------------------------------------------------------------------------
# Uniform window and one DFT bin
# ----------------------------------------------------------------------------

def _window(t, x, f, periods):
    t, x = trace(t, x)
    if not (f > 0 and math.isfinite(f)):
        raise MeasurementError(f"tone frequency {f!r} is not positive")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods!r}")
    periods = int(periods)

    t_end = t[-1]
    t_start = inside(t_end - periods / f, t[0], t_end, "window start")

    # Resample at least as densely as the simulator stepped, so that nothing above
    # 32 times the tone folds back onto the bins.
    in_window = np.count_nonzero(t >= t_start)
    per_period = max(MIN_POINTS_PER_PERIOD, math.ceil(in_window / periods))
    count = periods * per_period

    uniform = t_start + (t_end - t_start) * np.arange(count) / count
    return np.interp(uniform, t, x), periods


def _floor(samples):
    return 1e-9 * np.abs(samples).max()


def _bin(samples, k):
    n = np.arange(samples.size)
    return 2 * np.sum(samples * np.exp(-2j * np.pi * k * n / samples.size)) / samples.size
