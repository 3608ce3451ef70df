"""Power, efficiency, PAE and 1 dB compression of the rf benches."""

import numpy as np

from .waves import MeasurementError, harmonic, mean


def dbm(watts):
    """Power in dBm."""
    if watts <= 0:
        raise MeasurementError(f"power {watts} W has no dBm value")
    return 10.0 * np.log10(watts / 1e-3)


def load_power(time, voltage, grid, frequency, load_ohm, order=1):
    """Power of one harmonic delivered to a resistive load, in watts."""
    amplitude = abs(harmonic(time, voltage, grid, frequency, order))
    return amplitude ** 2 / (2.0 * load_ohm)


def available_power(source_peak_volts, source_ohm):
    """Available power of a sine source of open-circuit peak amplitude."""
    return source_peak_volts ** 2 / (8.0 * source_ohm)


def supply_power(time, grid, supplies):
    """Mean power drawn from supplies given as (volts, current into the circuit) pairs."""
    total = 0.0
    for volts, current in supplies:
        total += volts * mean(time, current, grid)
    if total <= 0:
        raise MeasurementError(f"supply power {total} W is not positive")
    return total


def efficiency(output_watts, supply_watts):
    """Drain efficiency in percent: output power over supply power."""
    return 100.0 * output_watts / supply_watts


def pae(output_watts, input_watts, supply_watts):
    """Power-added efficiency in percent."""
    return 100.0 * (output_watts - input_watts) / supply_watts


def p1db(input_dbm, output_dbm, small_signal_gain_db):
    """Input and output power where the gain has fallen 1 dB below its small-signal value.

    The sweep must rise in input power and must start less than 1 dB compressed
    and end more than 1 dB compressed. The crossing is interpolated linearly in dB.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.size < 2 or input_dbm.size != output_dbm.size:
        raise MeasurementError("a compression sweep needs two or more equal-length points")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("the compression sweep must rise in input power")
    compression = small_signal_gain_db - (output_dbm - input_dbm)
    if compression[0] >= 1.0:
        raise MeasurementError(f"sweep starts {compression[0]:.2f} dB compressed")
    beyond = np.nonzero(compression >= 1.0)[0]
    if beyond.size == 0:
        raise MeasurementError(f"sweep ends {compression[-1]:.2f} dB compressed, short of 1 dB")
    upper = beyond[0]
    lower = upper - 1
    share = (1.0 - compression[lower]) / (compression[upper] - compression[lower])
    input_at = input_dbm[lower] + share * (input_dbm[upper] - input_dbm[lower])
    output_at = output_dbm[lower] + share * (output_dbm[upper] - output_dbm[lower])
    return float(input_at), float(output_at)


def interpolate_at(x, y, x_at):
    """Linear interpolation that refuses to extrapolate."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise MeasurementError("interpolation abscissa must rise")
    if x_at < x[0] or x_at > x[-1]:
        raise MeasurementError(f"{x_at:.3f} lies outside {x[0]:.3f} to {x[-1]:.3f}")
    return float(np.interp(x_at, x, y))
