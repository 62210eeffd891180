# ============================================================================
# test_loop.py  phase margin on loops with known answers
# ============================================================================

import math

import numpy as np
import pytest

from boglpf_meas.errors import MeasurementError
from boglpf_meas.loop import combined_loop_gain, phase_margin

FREQ = np.logspace(0, 9, 451)


def _two_pole(freq, gain, pole_1, pole_2):
    s = 1j * freq
    return gain / ((1 + s / pole_1) * (1 + s / pole_2))


def test_two_pole_loop():
    gain, pole_1, pole_2 = 1000.0, 1e3, 1e6

    # |t| = 1 solves a quadratic in f^2
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole_1) + math.atan(crossover / pole_2))
    assert 45 < margin < 60

    measured = phase_margin(FREQ, _two_pole(FREQ, gain, pole_1, pole_2))
    assert measured.pm_deg == pytest.approx(margin, abs=0.2)
    assert measured.crossover_hz == pytest.approx(crossover, rel=0.005)


def test_margin_below_zero():
    # three equal poles a decade apart from the crossover give a negative margin
    s = 1j * FREQ
    t = 1e4 / (1 + s / 1e3) ** 3
    measured = phase_margin(FREQ, t)
    assert measured.pm_deg < -30


# ============================================================================
# Several crossings
# ============================================================================

def _three_crossings(phase_at_first, phase_at_last):
    """|t| crosses 1 down at 1e4, up at 1e5 and down at 1e6 Hz, with a chosen phase."""
    x = np.log10(FREQ)
    level_db = -10 * (x - 4) * (x - 5) * (x - 6)
    phase_deg = np.interp(x, [0, 4, 6, 9], [0, phase_at_first, phase_at_last, -270])
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))


@pytest.mark.parametrize("phase_at_first, phase_at_last, margin, crossover", [
    (-150, -120, 30, 1e4),
    (-120, -150, 30, 1e6),
], ids=["worst_first", "worst_last"])
def test_worst_of_several_crossings(phase_at_first, phase_at_last, margin, crossover):
    measured = phase_margin(FREQ, _three_crossings(phase_at_first, phase_at_last))
    assert measured.pm_deg == pytest.approx(margin, abs=0.01)
    assert measured.crossover_hz == pytest.approx(crossover, rel=1e-3)


# ============================================================================
# Loops that can't be measured
# ============================================================================

def test_positive_feedback():
    with pytest.raises(MeasurementError, match="not near 0"):
        phase_margin(FREQ, -_two_pole(FREQ, 1000.0, 1e3, 1e6))


def test_below_unity_at_start():
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin(FREQ, _two_pole(FREQ, 0.5, 1e3, 1e6))


def test_never_crosses():
    with pytest.raises(MeasurementError, match="never crosses"):
        phase_margin(FREQ, _two_pole(FREQ, 1000.0, 1e8, 1e12))


def test_combined_injections():
    # source and load impedances that cross over inside the sweep, in both orders
    t = _two_pole(FREQ, 1000.0, 1e3, 1e6)
    for ratio in (3e-9j * FREQ, 1 / (3e-9j * FREQ)):
        t_voltage = t * (1 + ratio) + ratio
        t_current = t * (1 + 1 / ratio) + 1 / ratio
        assert np.allclose(combined_loop_gain(t_voltage, t_current), t, rtol=1e-9)
        assert not np.allclose(t_voltage, t, rtol=0.01)


def test_combined_injections_unequal_lengths():
    with pytest.raises(MeasurementError):
        combined_loop_gain(np.ones(3), np.ones(4))
