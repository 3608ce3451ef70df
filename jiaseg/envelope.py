"""Fit of the jiaseg_pa envelope model to block runs, and the model's P1dB."""

import numpy as np
from scipy.optimize import least_squares

from . import rf
from .waves import MeasurementError, harmonic, mean, steps, window

FREQUENCY = 2.45e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
SMALL_SIGNAL_CYCLES = 20
MEASURED_CYCLES = 10
SMALL_SIGNAL_DBM = -25.0
SETTINGS = (1, 2, 4)


def rapp(amplitude, gain, saturation, smoothness, expansion=0.0):
    """Rapp compression of an expanding gain: x / (1 + (x / A_sat)^(2p))^(1/(2p)),
    with x = G A (1 + e A^2)."""
    amplitude = np.asarray(amplitude, dtype=float)
    linear = gain * amplitude * (1.0 + expansion * amplitude ** 2)
    return linear / (1.0 + (linear / saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness))


def source_dbm(peak):
    """Available power of a 50 ohm source of open-circuit peak volts, in dBm."""
    return rf.dbm(rf.available_power(peak, SOURCE_OHM))


def source_peak(level_dbm):
    """Open-circuit peak volts of a 50 ohm source of available power level_dbm."""
    return float(np.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (level_dbm / 10.0)))


def load_dbm(peak):
    """Power of a peak voltage on the 50 ohm load, in dBm."""
    return rf.dbm(peak ** 2 / (2.0 * LOAD_OHM))


# BLOCK RUNS

def block_steps(waves):
    """Settled figures of each step of a block run.

    waves holds 'time', 'drive' (the stepped source), 'reference' (the node the phase is taken
    against), 'out' and 'current' (supply current into the block). The first step is the
    small-signal one and is read over its last 20 cycles, the others over their last 10. Columns:
    reference peak, output peak, output phase against the reference in degrees, mean current.
    """
    found = steps(waves["time"], waves["drive"], FREQUENCY)
    if len(found) < 5:
        raise MeasurementError(f"{len(found)} steps in a block run, expected five or more")
    rows = []
    for index, (start, end, _) in enumerate(found):
        cycles = SMALL_SIGNAL_CYCLES if index == 0 else MEASURED_CYCLES
        grid = window(waves["time"], start, end, FREQUENCY, cycles=cycles)
        reference = harmonic(waves["time"], waves["reference"], grid, FREQUENCY)
        output = harmonic(waves["time"], waves["out"], grid, FREQUENCY)
        if abs(reference) <= 0 or abs(output) <= 0:
            raise MeasurementError(f"no fundamental in the step from {start:.4g} s")
        phase = np.degrees(np.angle(output / reference))
        rows.append((abs(reference), abs(output), phase, mean(waves["time"], waves["current"], grid)))
    table = np.array(rows)
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError("two steps of a block run have the same drive")
    table[:, 2] = np.degrees(np.unwrap(np.radians(table[:, 2])))
    return table


# FITS

def fit_rapp(amplitude_in, amplitude_out):
    """Gain, saturation, smoothness and expansion of the Rapp curve through the points, and the
    largest error of the fit in dB."""
    amplitude_in = np.asarray(amplitude_in, dtype=float)
    amplitude_out = np.asarray(amplitude_out, dtype=float)
    if amplitude_in.size < 4 or amplitude_in.size != amplitude_out.size:
        raise MeasurementError("a Rapp fit needs four or more equal-length points")
    if np.any(amplitude_in <= 0) or np.any(amplitude_out <= 0) or \
            not np.all(np.isfinite(amplitude_in)) or not np.all(np.isfinite(amplitude_out)):
        raise MeasurementError("a Rapp fit needs positive finite amplitudes")

    # The expansion term is fitted as e times the square of the largest input, so that all
    # four unknowns are of order one.
    scale = amplitude_in.max() ** 2

    def parameters(values):
        gain, saturation, smoothness = np.exp(values[:3])
        return gain, saturation, smoothness, values[3] / scale

    def residual(values):
        return 20.0 * np.log10(rapp(amplitude_in, *parameters(values)) / amplitude_out)

    order = np.argsort(amplitude_in)
    start = np.log([amplitude_out[order[0]] / amplitude_in[order[0]], 1.2 * amplitude_out.max(), 1.0])
    start = np.append(start, 0.0)
    bounds = (np.append(np.log([1e-3, 1e-3, 0.2]), -0.5), np.append(np.log([1e3, 1e3, 20.0]), 2.0))
    result = least_squares(residual, start, bounds=bounds, x_scale="jac")
    if not result.success:
        raise MeasurementError(f"Rapp fit did not converge: {result.message}")
    return tuple(float(value) for value in parameters(result.x)), float(np.max(np.abs(result.fun)))


def fit_polynomial(abscissa, values, degree=2):
    """Coefficients c0, c1, ... of the least-squares polynomial, lowest power first."""
    abscissa = np.asarray(abscissa, dtype=float)
    values = np.asarray(values, dtype=float)
    if abscissa.size <= degree or abscissa.size != values.size or \
            not np.all(np.isfinite(abscissa)) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"a degree-{degree} fit needs {degree + 1} or more finite points")
    return [float(value) for value in np.polynomial.polynomial.polyfit(abscissa, values, degree)]


def fit_setting(driver, stage):
    """Model parameters of one setting from the driver and stage block tables.

    driver: source peak, gate-bus peak, bus phase against the source, driver supply current.
    stage: gate-bus peak, output peak, output phase against the bus, stage supply current.
    The driver fit maps the input amplitude to the bus, the stage fit maps the bus to the
    output; the phase and the current of the chain come from the driver's steps, with the
    stage's figures interpolated at each step's bus amplitude.
    """
    bus = driver[:, 1]
    if bus[0] < stage[0, 0] * 0.999 or bus[-1] > stage[-1, 0] * 1.001:
        raise MeasurementError(
            f"the driver's bus amplitudes {bus[0]:.4g} to {bus[-1]:.4g} V lie outside the stage "
            f"run's {stage[0, 0]:.4g} to {stage[-1, 0]:.4g} V")
    (g_driver, sat_driver, p_driver, e_driver), driver_error = fit_rapp(driver[:, 0], bus)
    (g_stage, sat_stage, p_stage, e_stage), stage_error = fit_rapp(stage[:, 0], stage[:, 1])

    output = rapp(bus, g_stage, sat_stage, p_stage, e_stage)
    phase = driver[:, 2] + np.interp(bus, stage[:, 0], stage[:, 2])
    current = driver[:, 3] + np.interp(bus, stage[:, 0], stage[:, 3])
    phi0, phi1, phi2 = fit_polynomial(driver[:, 0] ** 2, phase)
    i0, k1, k2 = fit_polynomial(output, current)
    parameters = {
        "g_driver": g_driver, "sat_driver": sat_driver, "p_driver": p_driver, "e_driver": e_driver,
        "g_stage": g_stage, "sat_stage": sat_stage, "p_stage": p_stage, "e_stage": e_stage,
        "phi0": phi0, "phi1": phi1, "phi2": phi2,
        "i0": i0, "k1": k1, "k2": k2,
    }
    return parameters, max(driver_error, stage_error)


def model_card(name, fits):
    """The .model line of jiaseg_pa for the fitted settings, {setting: parameters}."""
    words = [f".model {name} jiaseg_pa"]
    for setting in sorted(fits):
        for key, value in fits[setting].items():
            words.append(f"+ {key}_{setting}={value:.9g}")
    return "\n".join(words) + "\n"


# P1DB

def model_p1db(amplitude_in, amplitude_out):
    """Output P1dB in dBm of a model sweep that starts at the small-signal drive."""
    amplitude_in = np.asarray(amplitude_in, dtype=float)
    amplitude_out = np.asarray(amplitude_out, dtype=float)
    if amplitude_in.size < 2 or abs(source_dbm(amplitude_in[0]) - SMALL_SIGNAL_DBM) > 0.01:
        raise MeasurementError("the model sweep must start at the small-signal drive of -25 dBm")
    input_dbm = np.array([source_dbm(value) for value in amplitude_in])
    output_dbm = np.array([load_dbm(value) for value in amplitude_out])
    small_signal_gain = output_dbm[0] - input_dbm[0]
    return rf.p1db(input_dbm, output_dbm, small_signal_gain)[1]


def p1db_error(model_dbm, transistor_dbm):
    """Magnitude of the difference between two P1dB figures in dB."""
    for value in (model_dbm, transistor_dbm):
        if not np.isfinite(value):
            raise MeasurementError(f"P1dB {value} is not a number")
    return abs(float(model_dbm) - float(transistor_dbm))
