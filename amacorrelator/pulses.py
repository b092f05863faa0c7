"""Gaussian-derivative pulses and their ideal correlations."""

import numpy as np

SIGMA5 = 51e-12
SIGMA7 = 65e-12
PERIOD = 50e-9


def fifth(t, sigma=SIGMA5):
    """Fifth derivative of the Gaussian, unit peak."""
    x = np.asarray(t, dtype=float) / sigma
    shape = (-x**5 + 10 * x**3 - 15 * x) * np.exp(-x**2 / 2)
    return shape / _peak(lambda y: (-y**5 + 10 * y**3 - 15 * y) * np.exp(-y**2 / 2))


def seventh(t, sigma=SIGMA7):
    """Seventh derivative of the Gaussian, unit peak, sign reversed to correlate positive with the fifth."""
    x = np.asarray(t, dtype=float) / sigma
    shape = -(-x**7 + 21 * x**5 - 105 * x**3 + 105 * x) * np.exp(-x**2 / 2)
    return shape / _peak(lambda y: (-y**7 + 21 * y**5 - 105 * y**3 + 105 * y) * np.exp(-y**2 / 2))


def _peak(shape):
    grid = np.linspace(-8, 8, 16001)
    return float(np.max(np.abs(shape(grid))))


ECHOES = {"fifth": fifth, "seventh": seventh}


def ideal_correlation(delays, echo="fifth", step=0.5e-12, span=0.8e-9):
    """Integral of template(t) times echo(t - delay), for each delay."""
    if echo not in ECHOES:
        raise ValueError(f"unknown echo shape {echo!r}")
    t = np.arange(-span, span, step)
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    product = fifth(t)[None, :] * ECHOES[echo](t[None, :] - delays[:, None])
    return product.sum(axis=1) * step
