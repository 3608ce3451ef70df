"""Figures of the rf bench from the waveforms that its deck writes."""

import os
import sys

import numpy as np

from . import rf
from .waves import MeasurementError, harmonic, read_wrdata, window

FREQUENCY = 2.45e9
LOAD_OHM = 50.0
SOURCE_OHM = 50.0
MEASURED_CYCLES = 10
BACKOFF_DB = 9.0


def read_plan(path):
    """Step start times and open-circuit source amplitudes, one pair a line."""
    try:
        plan = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if plan.shape[0] < 1 or plan.shape[1] != 2:
        raise MeasurementError(f"{path}: expected two columns, start time and amplitude")
    if np.any(np.diff(plan[:, 0]) <= 0):
        raise MeasurementError(f"{path}: step start times must rise")
    return plan[:, 0], plan[:, 1]


def step_table(waves, starts, amplitudes, stop):
    """Input, output, harmonic and supply figures of every step of a run."""
    ends = np.append(starts[1:], stop)
    rows = []
    for start, end, amplitude in zip(starts, ends, amplitudes):
        grid = window(waves["time"], start, end, FREQUENCY, cycles=MEASURED_CYCLES)
        output = rf.load_power(waves["time"], waves["out"], grid, FREQUENCY, LOAD_OHM)
        second = rf.load_power(waves["time"], waves["out"], grid, FREQUENCY, LOAD_OHM, order=2)
        supply = rf.mean(waves["time"], waves["psupply"], grid)
        if supply <= 0:
            raise MeasurementError(f"supply power {supply} W in the step from {start:.4g} s")
        source = rf.available_power(amplitude, SOURCE_OHM)
        rows.append((rf.dbm(source), rf.dbm(output), 10 * np.log10(second / output),
                     rf.efficiency(output, supply), rf.pae(output, source, supply)))
    return np.array(rows)


def figures(directory):
    """All figures of the rf bench, as (name, value) pairs."""
    names = ["out", "psupply"]
    four = read_wrdata(os.path.join(directory, "rf_four.txt"), names)
    two = read_wrdata(os.path.join(directory, "rf_two.txt"), names)
    starts4, amplitudes4 = read_plan(os.path.join(directory, "rf_four_plan.txt"))
    starts2, amplitudes2 = read_plan(os.path.join(directory, "rf_two_plan.txt"))
    table4 = step_table(four, starts4, amplitudes4, four["time"][-1])
    table2 = step_table(two, starts2, amplitudes2, two["time"][-1])

    small_signal_gain = table4[0, 1] - table4[0, 0]
    sweep = table4[1:]
    input_p1db, output_p1db = rf.p1db(sweep[:, 0], sweep[:, 1], small_signal_gain)
    at_p1db = [rf.interpolate_at(sweep[:, 0], sweep[:, column], input_p1db) for column in (2, 3, 4)]

    target = output_p1db - BACKOFF_DB
    pae_four = rf.interpolate_at(sweep[:, 1], sweep[:, 4], target)
    pae_two = rf.interpolate_at(table2[:, 1], table2[:, 4], target)
    if pae_four <= 0:
        raise MeasurementError(f"four-segment PAE {pae_four:.3f}% at back-off is not positive")

    return [
        ("rf.gain_db", small_signal_gain),
        ("rf.p1db_input_dbm", input_p1db),
        ("rf.p1db_dbm", output_p1db),
        ("rf.hd2_p1db_dbc", at_p1db[0]),
        ("rf.de_p1db_pct", at_p1db[1]),
        ("rf.pae_p1db_pct", at_p1db[2]),
        ("rf.backoff_output_dbm", target),
        ("rf.pae_backoff_four_pct", pae_four),
        ("rf.pae_backoff_two_pct", pae_two),
        ("rf.pae_ratio", pae_two / pae_four),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(directory)
    except MeasurementError as error:
        print(f"rf bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name.split(".", 1)[1]} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
