# ============================================================================
# response.py  cutoff, ripple and rejection of a frequency response
# ============================================================================

import numpy as np

from .checks import inside, sweep
from .errors import MeasurementError

HALF_POWER_DB = 10 * np.log10(2.0)
F_PASS        = 1e6


def f3db(freq, h):
    """First frequency where |H| falls 3.0103 dB below |H| at the lowest one."""
    freq, level_db = sweep(freq, h)
    target = level_db[0] - HALF_POWER_DB

    below = np.nonzero(level_db[1:] <= target)[0]
    if below.size == 0:
        raise MeasurementError(f"|H| never falls 3 dB below its value at {freq[0]:.6g} Hz "
                               f"up to {freq[-1]:.6g} Hz")

    k = below[0] + 1
    fraction = (level_db[k - 1] - target) / (level_db[k - 1] - level_db[k])
    log_freq = np.log10(freq[k - 1:k + 1])
    return float(10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0])))


def ripple_db(freq, h, f_low=F_PASS, f_high=None):
    """Peak minus valley of |H| in dB over [f_low, f_high]."""
    if f_high is None:
        raise TypeError("ripple_db needs f_high")
    freq, level_db = sweep(freq, h)
    if not f_low < f_high:
        raise MeasurementError(f"ripple band {f_low:.6g} to {f_high:.6g} Hz is empty")

    f_low = inside(f_low, freq[0], freq[-1], "ripple band start")
    f_high = inside(f_high, freq[0], freq[-1], "ripple band end")

    within = (freq > f_low) & (freq < f_high)
    ends = _interpolate_db(freq, level_db, np.array([f_low, f_high]))
    levels = np.concatenate([ends, level_db[within]])
    return float(levels.max() - levels.min())


def gain_db_at(freq, h, f):
    """|H| in dB at f, interpolated linearly in dB over log frequency."""
    freq, level_db = sweep(freq, h)
    f = inside(f, freq[0], freq[-1], "frequency")
    return float(_interpolate_db(freq, level_db, f))


def rejection_db(freq, h, f_nom, f_pass=F_PASS):
    """Gain at f_pass minus gain at twice the nominal cutoff."""
    freq, _ = sweep(freq, h)
    f_stop = 2 * f_nom
    if not freq[0] <= f_stop <= freq[-1]:
        raise MeasurementError(f"twice the nominal cutoff, {f_stop:.6g} Hz, lies outside "
                               f"the sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    return gain_db_at(freq, h, f_pass) - gain_db_at(freq, h, f_stop)


def _interpolate_db(freq, level_db, f):
    return np.interp(np.log10(f), np.log10(freq), level_db)
