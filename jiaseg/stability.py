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


def s_at(frequency, s, f0, points=4):
    """S matrix at f0, a polynomial in log-frequency through the nearest points (a cubic through
    four where the sweep has them) of each entry's real and imaginary parts. f0 must lie inside
    the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    points = min(points, len(frequency))
    if points < 2 or not frequency[0] <= f0 <= frequency[-1]:
        raise MeasurementError(f"{f0:.4g} Hz lies outside the sweep or the sweep is too short")
    nearest = np.sort(np.argsort(abs(np.log(frequency / f0)))[:points])
    x = np.log(frequency[nearest] / f0)
    result = np.empty((2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            y = s[nearest, row, column]
            real = np.polyval(np.polyfit(x, y.real, points - 1), 0.0)
            imag = np.polyval(np.polyfit(x, y.imag, points - 1), 0.0)
            result[row, column] = real + 1j * imag
    return result


def port_figures(s, z0=50.0):
    """Input impedance (the other port in z0), |S11|, |S21| and |S22| in dB of one 2x2 S matrix."""
    s11 = s[0, 0]
    if abs(1 - s11) < 1e-12:
        raise MeasurementError("S11 is 1: the input impedance is unbounded")
    zin = z0 * (1 + s11) / (1 - s11)
    return {
        "zin_re_ohm": zin.real,
        "zin_im_ohm": zin.imag,
        "s11_db": 20 * np.log10(abs(s11)),
        "s21_db": 20 * np.log10(abs(s[1, 0])),
        "s22_db": 20 * np.log10(abs(s[1, 1])),
    }
