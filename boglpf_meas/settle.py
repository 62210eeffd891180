# ============================================================================
# settle.py  settling time and peak of a transient
# ============================================================================

import numpy as np

from .checks import inside, trace
from .errors import MeasurementError


def settle_time(t, x, t0, band_rel=None, band_abs=None, t_end=None):
    """Time from t0 until x stays within the band around its value at t_end."""
    t, x = trace(t, x)
    if (band_rel is None) == (band_abs is None):
        raise TypeError("settle_time needs exactly one of band_rel and band_abs")

    t_end = t[-1] if t_end is None else inside(t_end, t[0], t[-1], "settling reference")
    t0 = inside(t0, t[0], t[-1], "settling start")
    if not t0 < t_end:
        raise MeasurementError(f"settling start {t0:.6g} s is not before the reference "
                               f"{t_end:.6g} s")

    times, values = _span(t, x, t0, t_end)
    final = values[-1]
    band = band_rel * abs(final) if band_abs is None else band_abs
    if not band > 0:
        raise MeasurementError(f"settling band is {band:.6g} around a final value of "
                               f"{final:.6g}")

    deviation = values - final
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return 0.0

    # A trace that is still outside the band at its last point before t_end has only
    # met its own reference value, which is no evidence that it settled.
    k = outside[-1]
    if k >= times.size - 2:
        raise MeasurementError(f"signal does not settle within {band:.6g} of {final:.6g} "
                               f"before {t_end:.6g} s")

    edge = np.copysign(band, deviation[k])
    fraction = (deviation[k] - edge) / (deviation[k] - deviation[k + 1])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - t0)


def peak(t, x, t_start=None, t_end=None):
    """Largest value of x over [t_start, t_end]."""
    t, x = trace(t, x)
    t_start = t[0] if t_start is None else inside(t_start, t[0], t[-1], "peak window start")
    t_end = t[-1] if t_end is None else inside(t_end, t[0], t[-1], "peak window end")
    if not t_start < t_end:
        raise MeasurementError(f"peak window {t_start:.6g} to {t_end:.6g} s is empty")

    _, values = _span(t, x, t_start, t_end)
    return float(values.max())


def _span(t, x, t_start, t_end):
    within = (t > t_start) & (t < t_end)
    times = np.concatenate([[t_start], t[within], [t_end]])
    values = np.concatenate([[np.interp(t_start, t, x)], x[within], [np.interp(t_end, t, x)]])
    return times, values

