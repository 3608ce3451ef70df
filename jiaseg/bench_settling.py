"""The settling bench: cycles until the output holds within 0.05 dB after a jump and after a fall."""

import os
import sys

import numpy as np

from .envelope import FREQUENCY, load_dbm
from .waves import MeasurementError, harmonic, read_wrdata, steps

COLUMNS = ["drive", "bus", "out", "vg"]
TOLERANCE_DB = 0.05
FINAL_CYCLES = 10
POINTS_PER_CYCLE = 64


def cycle_output_dbm(waves, start, end):
    """Output power of every whole cycle of a step, in dBm."""
    period = 1.0 / FREQUENCY
    count = int(np.floor((end - start) / period + 1e-6))
    offsets = np.arange(POINTS_PER_CYCLE) * (period / POINTS_PER_CYCLE)
    peaks = np.array([abs(harmonic(waves["time"], waves["out"], start + cycle * period + offsets, FREQUENCY))
                      for cycle in range(count)])
    if np.any(peaks <= 0):
        raise MeasurementError(f"no output in a cycle of the step from {start:.4g} s")
    return np.array([load_dbm(peak) for peak in peaks])


def settle_cycles(levels, tolerance=TOLERANCE_DB, final_cycles=FINAL_CYCLES):
    """Cycles from a step's start until every later cycle lies within tolerance of its last cycles'
    mean. The step's last half must already hold, or it has not settled at all."""
    if levels.size < 2 * final_cycles:
        raise MeasurementError(f"a step of {levels.size} cycles is too short to judge")
    final = float(np.mean(levels[-final_cycles:]))
    outside = np.nonzero(np.abs(levels - final) > tolerance)[0]
    if outside.size == 0:
        return 0, final
    if outside[-1] >= levels.size // 2:
        raise MeasurementError(f"still {levels[outside[-1]] - final:+.3f} dB off at cycle {outside[-1]} of {levels.size}")
    return int(outside[-1]) + 1, final


def figures(waves):
    found = steps(waves["time"], waves["drive"], FREQUENCY)
    if len(found) != 3:
        raise MeasurementError(f"{len(found)} steps in the settling run, expected three")
    jump, jump_dbm = settle_cycles(cycle_output_dbm(waves, *found[1][:2]))
    fall, fall_dbm = settle_cycles(cycle_output_dbm(waves, *found[2][:2]))
    return [
        ("jump_settle_cycles", jump),
        ("jump_output_dbm", jump_dbm),
        ("fall_settle_cycles", fall),
        ("fall_output_dbm", fall_dbm),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(read_wrdata(os.path.join(directory, "settling.txt"), COLUMNS))
    except MeasurementError as error:
        print(f"settling bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
