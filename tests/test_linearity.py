# ============================================================================
# test_linearity.py        known answers for the pair's fit and HD3
# ============================================================================

import math

import numpy as np
import pytest

from subrail.linearity import SweepError, fit, hd3_dbc, ratios


def pair(voltage, g1=1 / 75e3, k2=0.02, k3=-0.004, k5=0.001):
    return g1 * (voltage + k2 * voltage**2 + k3 * voltage**3 + k5 * voltage**5)


def test_fit_recovers_k2_and_k3():
    voltage = np.linspace(-0.5, 0.5, 101)
    k2, k3 = ratios(fit(voltage, pair(voltage)))
    assert k2 == pytest.approx(0.02, rel=1e-6)
    assert k3 == pytest.approx(-0.004, rel=1e-6)


def test_fit_keeps_the_sign_of_k3():
    voltage = np.linspace(-0.5, 0.5, 101)
    _, k3 = ratios(fit(voltage, pair(voltage, k3=0.004)))
    assert k3 == pytest.approx(0.004, rel=1e-6)


def test_reversed_current_is_refused():
    voltage = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(SweepError):
        ratios(fit(voltage, -pair(voltage)))


def test_hd3_of_known_k3():
    assert hd3_dbc(0.004, 0.25) == pytest.approx(-84.08, abs=0.01)
    assert hd3_dbc(-0.004, 0.25) == pytest.approx(-84.08, abs=0.01)
    assert hd3_dbc(0.0, 0.25) == -math.inf


def test_short_sweep_fails():
    voltage = np.linspace(-0.5, 0.5, 9)
    with pytest.raises(SweepError):
        fit(voltage, pair(voltage))


def test_garbled_sweep_fails():
    voltage = np.linspace(-0.5, 0.5, 101)
    current = pair(voltage)
    current[40] = np.nan
    with pytest.raises(SweepError):
        fit(voltage, current)
    with pytest.raises(SweepError):
        fit(voltage[::-1], pair(voltage[::-1]))
    with pytest.raises(SweepError):
        fit(voltage, current[:-1])


def test_noisy_sweep_fails():
    voltage = np.linspace(-0.5, 0.5, 101)
    current = pair(voltage)
    current[::7] *= 1.5
    with pytest.raises(SweepError):
        fit(voltage, current)
