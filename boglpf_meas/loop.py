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


def combined_loop_gain(t_voltage, t_current):
    """Loop gain from a voltage and a current injection at one break point.

    t_voltage is -v(ret)/v(fwd) with the voltage source in series, and
    t_current is i(ret)/i(fwd) with the current source into the joined node.
    Either alone carries an error set by the impedance ratio at the break.
    """
    t_voltage = np.asarray(t_voltage, dtype=complex)
    t_current = np.asarray(t_current, dtype=complex)
    if t_voltage.shape != t_current.shape:
        raise MeasurementError(f"voltage and current injections have {t_voltage.size} and "
                               f"{t_current.size} points")
    denominator = t_voltage + t_current + 2
    if (denominator == 0).any():
        raise MeasurementError("the two injections give a loop gain of exactly -1")
    return (t_voltage * t_current - 1) / denominator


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
