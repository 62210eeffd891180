# ============================================================================
# loop.py  phase margin of a loop gain
# ============================================================================

from typing import NamedTuple

import numpy as np

from .checks import sweep
from .errors import MeasurementError

START_PHASE_LIMIT_DEG = 90.0


class Margin(NamedTuple):
    pm_deg: float
    crossover_hz: float


def phase_margin(freq, t):
    """Worst phase margin over the unity crossings of the loop gain t."""
    freq, level_db = sweep(freq, t)
    phase_deg = np.degrees(np.unwrap(np.angle(np.asarray(t))))

    # Negative feedback makes t positive real at low frequency. A start outside the
    # right half plane means a sign error or a sweep that begins too high.
    if abs(phase_deg[0]) >= START_PHASE_LIMIT_DEG:
        raise MeasurementError(f"loop gain phase at {freq[0]:.6g} Hz is {phase_deg[0]:.1f} deg, "
                               f"not near 0 deg")
    if level_db[0] < 0:
        raise MeasurementError(f"|t| is below 1 at the lowest frequency, {freq[0]:.6g} Hz")

    above = level_db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasurementError(f"|t| never crosses 1 up to {freq[-1]:.6g} Hz")

    log_freq = np.log10(freq)
    margins = []
    for k in crossings:
        fraction = level_db[k] / (level_db[k] - level_db[k + 1])
        crossover = 10 ** (log_freq[k] + fraction * (log_freq[k + 1] - log_freq[k]))
        phase = phase_deg[k] + fraction * (phase_deg[k + 1] - phase_deg[k])
        margins.append(Margin(float(180.0 + phase), float(crossover)))
    return min(margins)
