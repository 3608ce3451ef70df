"""The driver bench: gain into the four-segment stage and the gate-bus swing at the maximum input power."""

import os
import sys

import numpy as np

from .envelope import FREQUENCY, load_dbm, source_dbm
from .waves import MeasurementError, harmonic, mean, read_spliced, steps, window

COLUMNS = ["drive", "bus", "out", "drain", "driver_current"]
SMALL_SIGNAL_CYCLES = 20
MEASURED_CYCLES = 10


def step_figures(waves, start, end, cycles):
    """Source, bus and output fundamentals, drain mean and driver current of one step."""
    grid = window(waves["time"], start, end, FREQUENCY, cycles=cycles)
    figures = {name: abs(harmonic(waves["time"], waves[name], grid, FREQUENCY)) for name in ("drive", "bus", "out")}
    if min(figures.values()) <= 0:
        raise MeasurementError(f"no fundamental in the step from {start:.4g} s")
    figures["drain"] = mean(waves["time"], waves["drain"], grid)
    figures["driver_current"] = mean(waves["time"], waves["driver_current"], grid)
    return figures


def figures(waves):
    """(name, value) pairs of the small-signal step and the full-drive step."""
    found = steps(waves["time"], waves["drive"], FREQUENCY)
    if len(found) != 2:
        raise MeasurementError(f"{len(found)} steps in the driver run, expected two")
    small = step_figures(waves, found[0][0], found[0][1], SMALL_SIGNAL_CYCLES)
    full = step_figures(waves, found[1][0], found[1][1], MEASURED_CYCLES)
    if full["drive"] <= small["drive"]:
        raise MeasurementError("the second step of the driver run is not the larger")
    return [
        ("driver_gain_db", 20.0 * np.log10(2.0 * small["bus"] / small["drive"])),
        ("chain_gain_db", load_dbm(small["out"]) - source_dbm(small["drive"])),
        ("full_input_dbm", source_dbm(full["drive"])),
        ("full_output_dbm", load_dbm(full["out"])),
        ("bus_peak_v", full["bus"]),
        ("driver_drain_mean_v", full["drain"]),
        ("driver_current_ma", 1e3 * full["driver_current"]),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(read_spliced(os.path.join(directory, "driver_steps.txt"),
                                       os.path.join(directory, "driver_small.txt"), COLUMNS))
    except MeasurementError as error:
        print(f"driver bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
