"""Gain, drain efficiency and PAE of every settled step of the curves bench."""

import csv
import os
import sys

import numpy as np

from . import rf
from .bench_rf import SMALL_SIGNAL_CYCLES, part, step_table
from .waves import MeasurementError, read_spliced, read_wrdata

SETTINGS = {"four": 4, "two": 2, "one": 1}
TABLE = "curves.csv"
SUMMARY = "curves_summary.csv"
COLUMNS = ["segments", "input_dbm", "output_dbm", "gain_db", "drain_efficiency_pct", "pae_pct"]
SUMMARY_COLUMNS = ["segments", "small_signal_gain_db", "p1db_dbm", "de_p1db_pct", "pae_p1db_pct"]


def read_marks(path):
    """Small-signal end, sweep start and sweep end of each setting, from the deck."""
    marks = {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    for words in lines:
        if len(words) != 5 or words[0] not in SETTINGS or words[0] in marks:
            raise MeasurementError(f"{path}: unexpected line {' '.join(words)!r}")
        try:
            times = [float(word) for word in words[1:]]
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        start, small_end, sweep_start, sweep_end = times
        if not start < small_end <= sweep_start < sweep_end:
            raise MeasurementError(f"{path}: times of {words[0]} out of order: {times}")
        marks[words[0]] = times
    if set(marks) != set(SETTINGS):
        raise MeasurementError(f"{path}: settings {sorted(marks)}, expected {sorted(SETTINGS)}")
    return marks


def setting_curve(directory, setting, marks):
    """Small-signal gain and the sweep's rows by rising input, for one setting."""
    waves = read_spliced(os.path.join(directory, f"curves_{setting}.txt"),
                         os.path.join(directory, f"curves_{setting}_small.txt"),
                         ["out", "psupply", "source"])
    start, small_end, sweep_start, sweep_end = marks
    small = step_table(part(waves, start, small_end), cycles=SMALL_SIGNAL_CYCLES)
    sweep = step_table(part(waves, sweep_start, sweep_end))
    if len(small) != 1 or len(sweep) < 3:
        raise MeasurementError(f"{setting}: {len(small)} small-signal and {len(sweep)} sweep steps")
    sweep = sweep[np.argsort(sweep[:, 0])]
    return small[0, 1] - small[0, 0], sweep


def write_table(path, curves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for setting, (_, sweep) in curves.items():
            for input_dbm, output_dbm, _, drain_efficiency, pae in sweep:
                writer.writerow([SETTINGS[setting], f"{input_dbm:.3f}", f"{output_dbm:.3f}",
                                 f"{output_dbm - input_dbm:.3f}", f"{drain_efficiency:.3f}",
                                 f"{pae:.3f}"])


def figures(directory):
    """Writes both tables into the run folder and returns the figures of every setting."""
    marks = read_marks(os.path.join(directory, "curves_marks.txt"))
    curves = {setting: setting_curve(directory, setting, marks[setting]) for setting in SETTINGS}
    write_table(os.path.join(directory, TABLE), curves)

    # A setting whose sweep does not bracket 1 dB of compression keeps its steps in the table and
    # "none" in the summary, and the post then fails, so that the run does not pass unnoticed.
    results = []
    summary = []
    short = []
    for setting, (small_signal_gain, sweep) in curves.items():
        results += [(f"gain_{setting}_db", small_signal_gain), (f"steps_{setting}", float(len(sweep)))]
        try:
            input_p1db, output_p1db = rf.p1db(sweep[:, 0], sweep[:, 1], small_signal_gain)
        except MeasurementError as error:
            short.append(f"{setting}: {error}")
            summary.append([SETTINGS[setting], f"{small_signal_gain:.3f}", "none", "none", "none"])
            continue
        de_at_p1db, pae_at_p1db = [rf.interpolate_at(sweep[:, 0], sweep[:, column], input_p1db)
                                   for column in (3, 4)]
        summary.append([SETTINGS[setting]] + [f"{value:.3f}" for value in
                                              (small_signal_gain, output_p1db, de_at_p1db, pae_at_p1db)])
        results += [
            (f"p1db_{setting}_dbm", output_p1db),
            (f"de_p1db_{setting}_pct", de_at_p1db),
            (f"pae_p1db_{setting}_pct", pae_at_p1db),
        ]
    with open(os.path.join(directory, SUMMARY), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SUMMARY_COLUMNS)
        writer.writerows(summary)
    if short:
        raise MeasurementError("no P1dB for " + "; ".join(short))
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(directory)
    except MeasurementError as error:
        print(f"curves bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
