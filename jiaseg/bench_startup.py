"""Settling time of the startup bench after its supply ramp."""

import os
import sys

import numpy as np

from .waves import MeasurementError, read_wrdata

RAMP_END = 100e-6
TOLERANCE = 0.01
NODES = ["vg", "pbias", "vdrv", "degeneration"]
STARTED_VOLTS = 0.05  # reference current times its rppd, about 0.13 V when running


def settle_time(time, values, after, tolerance=TOLERANCE):
    """Time after `after` from which values stay within `tolerance` of their final value.

    The last tenth of the run must already hold still, or the node has not settled at all.
    """
    final = values[-1]
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasurementError("final value is zero, so no relative band exists")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = time[outside[-1]]
    if last > time[0] + 0.9 * (time[-1] - time[0]):
        raise MeasurementError(f"still moving at {last:.4g} s, near the end of the run")
    return max(0.0, last - after)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(directory, "startup.txt"), NODES)
        if waves["time"][-1] < RAMP_END:
            raise MeasurementError("the run ends before the ramp does")
        if waves["degeneration"][-1] < STARTED_VOLTS:
            # a reference that never starts is flat, so it counts as unsettled for the whole run
            window = waves["time"][-1] - RAMP_END
            times = {node: window for node in NODES}
        else:
            times = {node: settle_time(waves["time"], waves[node], RAMP_END) for node in NODES}
    except MeasurementError as error:
        print(f"startup bench: {error}", file=sys.stderr)
        return 1
    for node in NODES:
        print(f"settle_{node}_us = {1e6 * times[node]:.3f}")
    print(f"settle_us = {1e6 * max(times.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
