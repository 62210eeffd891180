# ============================================================================
# test_settle.py  settling time and peak on known transients
# ============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from boglpf_meas.errors import MeasurementError
from boglpf_meas.settle import peak, settle_time


def _uneven_time(t_end, mean_step, seed):
    steps = mean_step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * t_end / mean_step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_end], t_end)


# ============================================================================
# Settling
# ============================================================================

def test_exponential():
    t0, tau, level = 0.2e-6, 0.15e-6, 0.9
    t_reference = 2.9e-6
    t = _uneven_time(6e-6, 5e-9, seed=11)

    # first-order rise from the edge, then a step to another level at 3 us
    x = np.where(t > t0, level * (1 - np.exp(-(t - t0) / tau)), 0.0)
    x = np.where(t > 3e-6, 1.1, x)

    tail = math.exp(-(t_reference - t0) / tau)
    expected = -tau * math.log(0.01 * (1 - tail) + tail)
    assert expected == pytest.approx(tau * math.log(100), rel=1e-4)

    measured = settle_time(t, x, t0, band_rel=0.01, t_end=t_reference)
    assert measured == pytest.approx(expected, rel=0.002)


def test_ringing_with_overshoot():
    t0, tau, f, band = 10e-9, 5e-9, 300e6, 0.02
    t_end = 100e-9
    w = 2 * math.pi * f

    def response(s):
        return 1 - np.exp(-s / tau) * np.cos(w * s)

    t = _uneven_time(t_end, 0.05e-9, seed=12)
    x = np.where(t > t0, response(t - t0), 0.0)
    assert x.max() > 1.5

    # last exit from the band, found on the analytic response
    final = response(t_end - t0)

    def excess(s):
        return abs(response(s) - final) - band

    s = np.linspace(0, t_end - t0, 200001)
    outside = np.nonzero(np.abs(response(s) - final) > band)[0]
    expected = brentq(excess, s[outside[-1]], s[outside[-1] + 1])
    assert 15e-9 < expected < 25e-9

    assert settle_time(t, x, t0, band_abs=band) == pytest.approx(expected, abs=0.02e-9)


def test_already_settled():
    t = np.linspace(0, 10e-9, 101)
    x = 0.6 + 1e-4 * np.sin(t * 1e9)
    assert settle_time(t, x, 2e-9, band_abs=2e-3) == 0.0


def test_never_settles():
    t = np.linspace(0, 100e-9, 101)
    x = np.sin(2 * math.pi * 25e6 * t)
    with pytest.raises(MeasurementError, match="does not settle"):
        settle_time(t, x, 10e-9, band_abs=0.01)


def test_zero_band():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="band"):
        settle_time(t, np.zeros_like(t), 1e-9, band_rel=0.01)


def test_start_outside_run():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="outside"):
        settle_time(t, np.ones_like(t), 12e-9, band_rel=0.01)


# ============================================================================
# Peak
# ============================================================================

@pytest.mark.parametrize("values, expected", [
    ([0.0, 1.3, 0.2, 1.1, 0.4], 1.3),
    ([0.4, 1.1, 0.2, 1.3, 0.0], 1.3),
], ids=["higher_first", "higher_last"])
def test_peak_both_orders(values, expected):
    t = np.arange(5) * 1e-6
    assert peak(t, np.array(values)) == expected


def test_peak_window():
    t = np.arange(5) * 1e-6
    x = np.array([0.0, 1.3, 0.2, 1.1, 0.4])
    assert peak(t, x, t_start=2e-6) == pytest.approx(1.1)

    # window end between points, on the rise to 1.3
    assert peak(t, x, t_end=0.75e-6) == pytest.approx(0.975)
