# ============================================================================
# test_tone.py  tone amplitude, HD3 and supply power on known signals
# ============================================================================

import math

import numpy as np
import pytest

from boglpf_meas.errors import MeasurementError
from boglpf_meas.tone import hd3_dbc, mean_power, tone_amplitude, tone_gain_db


def _uneven_time(t_end, mean_step, seed):
    """Time points with steps from a half to one and a half of mean_step."""
    steps = mean_step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * t_end / mean_step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t < t_end]
    return np.append(t, t_end)


# ============================================================================
# HD3
# ============================================================================

F0      = 80e6
PERIODS = 4


def _distorted(t, hd3_db, t_window):
    w = 2 * math.pi * F0
    fundamental = np.where(t < t_window, 0.4, 0.15)
    return (0.9 + fundamental * np.sin(w * t + 0.3)
            + 0.15 * 10 ** (-30 / 20) * np.sin(2 * w * t + 2.0)
            + 0.15 * 10 ** (hd3_db / 20) * np.sin(3 * w * t + 1.1))


@pytest.mark.parametrize("hd3_db", [-40.0, -55.0])
def test_hd3_known(hd3_db):
    t_end = 120e-9
    t = _uneven_time(t_end, 1 / F0 / 200, seed=3)
    t_window = t_end - PERIODS / F0
    x = _distorted(t, hd3_db, t_window)

    assert hd3_dbc(t, x, F0, PERIODS) == pytest.approx(hd3_db, abs=0.1)
    assert tone_amplitude(t, x, F0, PERIODS) == pytest.approx(0.15, rel=0.002)


def test_hd3_without_fundamental():
    t = np.linspace(0, 100e-9, 2001)
    with pytest.raises(MeasurementError, match="no fundamental"):
        hd3_dbc(t, np.full_like(t, 0.9), F0, PERIODS)


# ============================================================================
# Tone amplitude
# ============================================================================

def test_tone_with_second_tone():
    f1, f2 = 100e6, 1e9
    t_end = 40e-9
    t = _uneven_time(t_end, 1 / f2 / 50, seed=5)
    x = (0.15 * np.sin(2 * math.pi * f1 * t + 0.7)
         + 0.02 * np.sin(2 * math.pi * f2 * t - 0.4)
         + 0.5 * np.exp(-t / 2e-9))

    assert tone_amplitude(t, x, f1, 1) == pytest.approx(0.15, rel=0.002)
    assert tone_amplitude(t, x, f2, 10) == pytest.approx(0.02, rel=0.005)


def test_tone_gain():
    f1, f2 = 100e6, 1e9
    t = _uneven_time(30e-9, 1 / f2 / 50, seed=6)
    source = 0.1 * np.sin(2 * math.pi * f1 * t) + 0.1 * np.sin(2 * math.pi * f2 * t)
    output = 0.2 * np.sin(2 * math.pi * f1 * t - 1.0) + 0.01 * np.sin(2 * math.pi * f2 * t + 2.0)

    assert tone_gain_db(t, output, source, f1, 1) == pytest.approx(20 * math.log10(2), abs=0.02)
    assert tone_gain_db(t, output, source, f2, 10) == pytest.approx(-20.0, abs=0.05)
    with pytest.raises(MeasurementError, match="input holds no tone"):
        tone_gain_db(t, output, 0 * t + 0.9, f1, 1)


def test_window_longer_than_run():
    t = np.linspace(0, 30e-9, 3001)
    x = np.sin(2 * math.pi * F0 * t)
    with pytest.raises(MeasurementError, match="window start"):
        tone_amplitude(t, x, F0, PERIODS)


def test_fractional_periods():
    t = np.linspace(0, 100e-9, 3001)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_amplitude(t, np.sin(2 * math.pi * F0 * t), F0, 2.5)


# ============================================================================
# Supply power
# ============================================================================

def test_power_delivered_is_positive():
    t = np.linspace(0, 100e-9, 101)
    current = np.full_like(t, -10e-3)
    assert mean_power(t, 3.3, current, 40e-9) == pytest.approx(33e-3, rel=1e-12)
    assert mean_power(t, 3.3, -current, 40e-9) == pytest.approx(-33e-3, rel=1e-12)


def test_power_is_time_weighted():
    # 10 mA on many points, then 20 mA on few, and 50 mA before the window
    t = np.concatenate([np.linspace(0, 15e-9, 4), np.linspace(20e-9, 60e-9, 400),
                        np.linspace(60.1e-9, 100e-9, 4)])
    current = np.select([t < 20e-9, t < 60.05e-9], [-50e-3, -10e-3], -20e-3)
    voltage = np.full_like(t, 3.0)

    charge = 10e-3 * 40e-9 + 15e-3 * 0.1e-9 + 20e-3 * 39.9e-9
    assert mean_power(t, voltage, current, 20e-9) == pytest.approx(3.0 * charge / 80e-9, rel=1e-9)
