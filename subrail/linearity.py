# ============================================================================
# linearity.py             polynomial fit and HD3 of a triode pair
# ============================================================================
"""Fits the differential current of a resistor pair and predicts its HD3."""

import math

import numpy as np

# odd order, so the fifth and seventh terms do not leak into g3
ORDER = 7
SHORTEST = 21


class SweepError(ValueError):
    """The sweep cannot carry a fit: too short, uneven or not finite."""


def fit(voltage, current, order=ORDER):
    """Coefficients g0 .. g_order of current = sum g_n * voltage**n, by least squares."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise SweepError("voltage and current must be vectors of one length")
    if len(voltage) < max(SHORTEST, 3 * (order + 1)):
        raise SweepError(f"{len(voltage)} points are too few for an order-{order} fit")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise SweepError("the sweep holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise SweepError("the sweep voltage must rise at every point")

    # fit on a unit span, then scale back, to keep the matrix well conditioned
    span = np.max(np.abs(voltage))
    if span == 0:
        raise SweepError("the sweep has no span")
    basis = np.vander(voltage / span, order + 1, increasing=True)
    scaled, _, _, _ = np.linalg.lstsq(basis, current, rcond=None)
    coefficients = scaled / span ** np.arange(order + 1)

    residual = current - np.vander(voltage, order + 1, increasing=True) @ coefficients
    if np.max(np.abs(residual)) > 1e-4 * np.max(np.abs(current)):
        raise SweepError("the polynomial does not follow the sweep")
    return coefficients


def ratios(coefficients):
    """k2 = g2/g1 and k3 = g3/g1, in 1/V and 1/V^2."""
    g1, g2, g3 = coefficients[1], coefficients[2], coefficients[3]
    if not g1 > 0:
        raise SweepError(f"the linear conductance {g1} is not positive")
    return g2 / g1, g3 / g1


def hd3_dbc(k3, amplitude):
    """Third harmonic in dBc for a sine of the given peak amplitude."""
    if k3 == 0:
        return -math.inf
    return 20 * math.log10(abs(k3) * amplitude ** 2 / 4)
