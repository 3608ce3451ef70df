"""Figures of the rf bench from the waveforms that its deck writes."""

import os
import sys

import numpy as np

from . import rf
from .waves import MeasurementError, read_spliced, steps, window

FREQUENCY = 2.45e9
LOAD_OHM = 50.0
SOURCE_OHM = 50.0
MEASURED_CYCLES = 10
SMALL_SIGNAL_CYCLES = 49
BACKOFF_DB = 9.0


def read_marks(path):
    """Bounds of the small-signal step and the three sweeps, from the deck."""
    try:
        with open(path) as handle:
            marks = [float(word) for word in handle.read().split()]
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(marks) != 5 or any(later <= earlier for earlier, later in zip(marks, marks[1:])):
        raise MeasurementError(f"{path}: expected five rising times, read {marks}")
    return marks


def read_ac_gain(path):
    """The deck's AC gain in dB at the carrier, at the operating point of the small-signal step."""
    try:
        with open(path) as handle:
            words = handle.read().split()
        if len(words) != 1:
            raise ValueError(f"{len(words)} words")
        value = float(words[0])
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read the AC gain from {path}: {error}") from error
    if not np.isfinite(value):
        raise MeasurementError(f"{path}: AC gain {value}")
    return value


def part(waves, start, stop):
    """The samples of a run between two times."""
    keep = (waves["time"] >= start) & (waves["time"] <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"no samples between {start:.4g} s and {stop:.4g} s")
    return {name: values[keep] for name, values in waves.items()}


def step_table(waves, cycles=MEASURED_CYCLES):
    """Input, output, harmonic and supply figures of every step of a run.

    The steps are found from the open-circuit source voltage, whose fundamental also gives the
    available input power. Columns: input dBm, output dBm, second harmonic dBc, drain
    efficiency and PAE in percent.
    """
    rows = []
    for start, end, amplitude in steps(waves["time"], waves["source"], FREQUENCY):
        grid = window(waves["time"], start, end, FREQUENCY, cycles=cycles)
        output = rf.load_power(waves["time"], waves["out"], grid, FREQUENCY, LOAD_OHM)
        second = rf.load_power(waves["time"], waves["out"], grid, FREQUENCY, LOAD_OHM, order=2)
        supply = rf.mean(waves["time"], waves["psupply"], grid)
        if supply <= 0:
            raise MeasurementError(f"supply power {supply} W in the step from {start:.4g} s")
        source = rf.available_power(amplitude, SOURCE_OHM)
        rows.append((rf.dbm(source), rf.dbm(output), 10 * np.log10(second / output),
                     rf.efficiency(output, supply), rf.pae(output, source, supply)))
    return np.array(rows)


def by_output(table):
    """Rows sorted by output power, for interpolation at an output level."""
    return table[np.argsort(table[:, 1])]


def by_input(table):
    """Rows sorted by input power; the compression sweep runs downwards."""
    return table[np.argsort(table[:, 0])]


def figures(directory):
    """All figures of the rf bench, as (name, value) pairs."""
    waves = read_spliced(os.path.join(directory, "rf_sweeps.txt"),
                         os.path.join(directory, "rf_small.txt"), ["out", "psupply", "source"])
    start, small_end, sweep_end, four_end, two_end = read_marks(
        os.path.join(directory, "rf_marks.txt"))
    small = step_table(part(waves, start, small_end), cycles=SMALL_SIGNAL_CYCLES)
    sweep = step_table(part(waves, small_end, sweep_end))
    if len(small) != 1 or len(sweep) < 3:
        raise MeasurementError(f"{len(small)} small-signal and {len(sweep)} sweep steps found")
    four = step_table(part(waves, sweep_end, four_end))
    two = step_table(part(waves, four_end, two_end))
    sweep = by_input(sweep)

    small_signal_gain = small[0, 1] - small[0, 0]
    ac_gain = read_ac_gain(os.path.join(directory, "rf_ac.txt"))
    input_p1db, output_p1db = rf.p1db(sweep[:, 0], sweep[:, 1], small_signal_gain)
    at_p1db = [rf.interpolate_at(sweep[:, 0], sweep[:, column], input_p1db) for column in (2, 3, 4)]

    results = [
        ("gain_db", small_signal_gain),
        ("gain_ac_gap_db", abs(small_signal_gain - ac_gain)),
        ("p1db_input_dbm", input_p1db),
        ("p1db_dbm", output_p1db),
        ("hd2_p1db_dbc", at_p1db[0]),
        ("de_p1db_pct", at_p1db[1]),
        ("pae_p1db_pct", at_p1db[2]),
    ]

    # Each setting must bracket the back-off output with its own settled steps; when one does
    # not, the ratio is left out and the reason printed, so that its row fails as not measured.
    target = output_p1db - BACKOFF_DB
    results.append(("backoff_output_dbm", target))
    try:
        if len(four) < 2 or len(two) < 2:
            raise MeasurementError(f"{len(four)} four-segment and {len(two)} two-segment back-off steps")
        four, two = by_output(four), by_output(two)
        gain_four = rf.interpolate_at(four[:, 1], four[:, 1] - four[:, 0], target)
        gain_two = rf.interpolate_at(two[:, 1], two[:, 1] - two[:, 0], target)
        pae_four = rf.interpolate_at(four[:, 1], four[:, 4], target)
        pae_two = rf.interpolate_at(two[:, 1], two[:, 4], target)
        if pae_four <= 0:
            raise MeasurementError(f"four-segment PAE {pae_four:.3f}% at back-off is not positive")
    except MeasurementError as error:
        print(f"rf bench: no PAE ratio: {error}", file=sys.stderr)
        return results
    results += [
        ("gain_backoff_four_db", gain_four),
        ("gain_backoff_two_db", gain_two),
        ("pae_backoff_four_pct", pae_four),
        ("pae_backoff_two_pct", pae_two),
        ("pae_ratio", pae_two / pae_four),
    ]
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(directory)
    except MeasurementError as error:
        print(f"rf bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
