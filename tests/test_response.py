# ============================================================================
# test_response.py  cutoff, ripple and rejection against known responses
# ============================================================================

import math

import numpy as np
import pytest
import scipy.signal

from boglpf_meas.errors import MeasurementError
from boglpf_meas.response import f3db, gain_db_at, rejection_db, ripple_db

F_EDGE  = 400e6
F_NOM   = 450e6
RIPPLE  = 1.0
EPSILON = math.sqrt(10 ** (RIPPLE / 10) - 1)


def _chebyshev(freq):
    b, a = scipy.signal.cheby1(3, RIPPLE, 2 * math.pi * F_EDGE, analog=True)
    _, h = scipy.signal.freqs(b, a, worN=2 * math.pi * freq)
    return h


def _chebyshev_db(f):
    x = f / F_EDGE
    polynomial = 4 * x ** 3 - 3 * x
    return -10 * math.log10(1 + EPSILON ** 2 * polynomial ** 2)


def _profile(knots_log_freq, knots_db, per_decade=10):
    """Response linear in dB over log frequency between the knots."""
    log_freq = np.linspace(knots_log_freq[0], knots_log_freq[-1],
                           round(per_decade * (knots_log_freq[-1] - knots_log_freq[0])) + 1)
    level_db = np.interp(log_freq, knots_log_freq, knots_db)
    return 10 ** log_freq, 10 ** (level_db / 20) * np.exp(-1j * log_freq)


# ============================================================================
# Chebyshev prototype
# ============================================================================

@pytest.fixture
def chebyshev():
    freq = np.logspace(5, 10, 501)
    return freq, _chebyshev(freq)


def test_chebyshev_cutoff(chebyshev):
    expected = F_EDGE * math.cosh(math.acosh(1 / EPSILON) / 3)
    assert f3db(*chebyshev) == pytest.approx(expected, rel=0.002)


def test_chebyshev_ripple(chebyshev):
    freq, h = chebyshev
    assert ripple_db(freq, h, 1e6, 0.9 * f3db(freq, h)) == pytest.approx(RIPPLE, abs=0.02)


def test_chebyshev_rejection(chebyshev):
    expected = _chebyshev_db(1e6) - _chebyshev_db(2 * F_NOM)
    assert expected > 20
    assert rejection_db(*chebyshev, F_NOM) == pytest.approx(expected, abs=0.02)


def test_chebyshev_gain(chebyshev):
    for f in (123e6, 777e6, 1.3e9):
        assert gain_db_at(*chebyshev, f) == pytest.approx(_chebyshev_db(f), abs=0.02)


def test_rejection_outside_sweep(chebyshev):
    with pytest.raises(MeasurementError, match="twice the nominal cutoff"):
        rejection_db(*chebyshev, 6e9)


# ============================================================================
# Cutoff
# ============================================================================

def test_rc_cutoff_with_gain():
    freq = np.logspace(5, 10, 301)
    corner = 173e6
    h = 2.5 / (1 + 1j * freq / corner)
    assert f3db(freq, h) == pytest.approx(corner, rel=0.002)


def test_first_crossing_is_taken():
    # falls 4 dB, recovers to 0 dB, then falls for good
    freq, h = _profile([6, 7, 7.5, 8, 9], [0, -4, 0, 0, -20])
    assert f3db(freq, h) == pytest.approx(10 ** (6 + 10 * math.log10(2) / 4), rel=1e-6)


def test_cutoff_never_reached():
    freq = np.logspace(6, 8, 50)
    with pytest.raises(MeasurementError, match="never falls"):
        f3db(freq, 1 / (1 + 1j * freq / 1e9))


def test_cutoff_garbled_sweep():
    freq = np.logspace(6, 8, 50)
    h = 1 / (1 + 1j * freq / 1e7)
    with pytest.raises(MeasurementError, match="rising"):
        f3db(freq[::-1], h)
    h[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        f3db(freq, h)


# ============================================================================
# Ripple
# ============================================================================

@pytest.mark.parametrize("knots_db", [
    [0.0, -1.1, 0.7, 0.2, -10.0],
    [0.0, 0.7, -1.1, -0.5, -10.0],
], ids=["valley_first", "peak_first"])
def test_ripple_both_orders(knots_db):
    freq, h = _profile([6, 7, 8, 8.5, 9], knots_db)
    assert ripple_db(freq, h, 1e6, 10 ** 8.5) == pytest.approx(1.8, abs=1e-9)


def test_ripple_interpolated_ends():
    # coarse grid, so the band ends fall between points
    freq, h = _profile([6, 9], [0, -30], per_decade=4)
    low, high = 10 ** 6.1, 10 ** 7.3
    assert ripple_db(freq, h, low, high) == pytest.approx(12.0, abs=1e-9)


def test_ripple_band_outside_sweep():
    freq, h = _profile([6, 9], [0, -30])
    with pytest.raises(MeasurementError, match="outside"):
        ripple_db(freq, h, 1e5, 1e8)
    with pytest.raises(MeasurementError, match="empty"):
        ripple_db(freq, h, 1e8, 1e7)
