"""Edwards-Sinsky mu-factor of a two-port from its S-parameters."""

import numpy as np
import skrf

from .waves import MeasurementError


def mu_factor(s):
    """mu of each frequency point of an array of 2x2 S matrices, shape (n, 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters of shape {s.shape}, expected (n, 2, 2)")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def network(frequency, s, z0=50.0):
    """A scikit-rf network of the S-parameters, for plots and Touchstone files."""
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def least_mu(runs):
    """Smallest mu over several settings, with the setting and frequency where it falls.

    runs maps a setting name to (frequency, S array). Returns (mu, setting, frequency).
    """
    if not runs:
        raise MeasurementError("no S-parameter runs to judge")
    worst = None
    for setting, (frequency, s) in runs.items():
        mu = mu_factor(s)
        if not np.all(np.isfinite(mu)):
            raise MeasurementError(f"{setting}: mu is not finite at some frequency")
        index = int(np.argmin(mu))
        if worst is None or mu[index] < worst[0]:
            worst = (float(mu[index]), setting, float(frequency[index]))
    return worst
