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


def lesser_mu(first, second):
    """mu at each frequency, the lesser of two runs of one setting, each (frequency, S array).

    Returns (frequency, mu). Both runs must share their frequencies.
    """
    if first is None or second is None:
        raise MeasurementError("a run of the pair is missing")
    (frequency, s), (other_frequency, other_s) = first, second
    frequency = np.asarray(frequency, dtype=float)
    other_frequency = np.asarray(other_frequency, dtype=float)
    if frequency.shape != other_frequency.shape or not np.allclose(frequency, other_frequency, rtol=1e-9):
        raise MeasurementError("the two runs of a setting have different frequencies")
    return frequency, np.minimum(mu_factor(s), mu_factor(other_s))


def least_mu(runs, others=None):
    """Smallest mu over several settings, with the setting and frequency where it falls.

    runs maps a setting name to (frequency, S array). With others, the same settings run with a
    second model, mu at each frequency is the lesser of the two. Returns (mu, setting, frequency).
    """
    if not runs:
        raise MeasurementError("no S-parameter runs to judge")
    if others is not None and set(others) != set(runs):
        raise MeasurementError(f"settings {sorted(runs)} and {sorted(others)} differ")
    worst = None
    for setting, run in runs.items():
        if others is None:
            frequency, mu = run[0], mu_factor(run[1])
        else:
            frequency, mu = lesser_mu(run, others[setting])
        if not np.all(np.isfinite(mu)):
            raise MeasurementError(f"{setting}: mu is not finite at some frequency")
        index = int(np.argmin(mu))
        if worst is None or mu[index] < worst[0]:
            worst = (float(mu[index]), setting, float(frequency[index]))
    return worst
