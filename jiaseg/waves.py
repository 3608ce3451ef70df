"""Reading ngspice waveforms and taking harmonics over whole cycles."""

import numpy as np


class MeasurementError(RuntimeError):
    """A waveform or sweep that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors are `names`, in order.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. Returns a dict with 'time' and each name.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
            f"expected {2 * len(names)} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return waves


def read_spliced(path, small_path, names):
    """A stepped run whose first step also ran alone at finer time steps (benches/drive.ngs).

    Both files hold the same vectors from time zero. The run's samples up to the end of the fine
    run are replaced by the fine run's, so that the small-signal step is read from the fine run and
    every later step from the run itself.
    """
    run = read_wrdata(path, names)
    fine = read_wrdata(small_path, names)
    end = fine["time"][-1]
    if abs(fine["time"][0]) > 1e-15 or abs(run["time"][0]) > 1e-15:
        raise MeasurementError(f"{path} or {small_path} does not start at time zero")
    if run["time"][-1] <= end:
        raise MeasurementError(f"{path} ends at {run['time'][-1]:.4g} s, before its fine first step")
    later = run["time"] > end * (1 + 1e-9)
    return {name: np.concatenate([fine[name], run[name][later]]) for name in run}


def window(time, start, stop, frequency, cycles=None, points_per_cycle=64):
    """Uniform time grid over a whole number of cycles inside [start, stop]."""
    period = 1.0 / frequency
    available = int(np.floor((stop - start) / period + 1e-6))
    count = available if cycles is None else cycles
    if count < 1 or count > available:
        raise MeasurementError(
            f"window {start:.4g} s to {stop:.4g} s holds {available} whole cycles, "
            f"{count} asked")
    end = stop
    begin = end - count * period
    if begin < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise MeasurementError(f"window {begin:.4g} s to {end:.4g} s lies outside the run")
    samples = count * points_per_cycle
    return begin + np.arange(samples) * (count * period / samples)


def harmonic(time, values, grid, frequency, order=1):
    """Complex peak amplitude of one harmonic of `values` over the grid."""
    if order < 1:
        raise MeasurementError("harmonic order starts at 1")
    sampled = np.interp(grid, time, values)
    phase = np.exp(-2j * np.pi * order * frequency * grid)
    return 2.0 * np.mean(sampled * phase)


def mean(time, values, grid):
    """Mean of `values` over the grid."""
    return float(np.mean(np.interp(grid, time, values)))


def steps(time, source, frequency, tolerance=1e-3, points_per_cycle=64):
    """Split a stepped-amplitude sine into its steps.

    Each whole cycle from time zero gets the magnitude of its fundamental; a change by more than
    `tolerance` of the larger value starts a new step. Returns (start, stop, peak amplitude) for
    every step, with the amplitude of the step's last cycle.
    """
    period = 1.0 / frequency
    count = int(np.floor((time[-1] - time[0]) / period + 1e-6))
    if count < 2:
        raise MeasurementError("fewer than two whole cycles of source")
    amplitudes = np.empty(count)
    offsets = np.arange(points_per_cycle) * (period / points_per_cycle)
    for cycle in range(count):
        grid = time[0] + cycle * period + offsets
        amplitudes[cycle] = abs(harmonic(time, source, grid, frequency))
    found = []
    first = 0
    for cycle in range(1, count + 1):
        if cycle == count or abs(amplitudes[cycle] - amplitudes[cycle - 1]) > \
                tolerance * max(amplitudes[cycle], amplitudes[cycle - 1]):
            found.append((time[0] + first * period, time[0] + cycle * period,
                          float(amplitudes[cycle - 1])))
            first = cycle
    # a step's first cycle can straddle the change, so it belongs to neither side
    return [step for step in found if step[1] - step[0] > 1.5 * period]
