"""Settling time of the startup bench, counted from the moment every supply is up.

The bench ramps every supply over 100 us. A supply is up once it passes 90% of its final value and
stays above it; the settling time runs from the latest such moment over vdd_pa, vdd and vddd to the
last moment that any bias node is outside 1% of its final value.
"""

import os
import sys

import numpy as np

from .waves import MeasurementError, read_wrdata

TOLERANCE = 0.01
SUPPLY_FRACTION = 0.9
NODES = ["vg", "pbias", "vdrv", "degeneration"]
SUPPLIES = ["vdd_pa", "vdd", "vddd"]
COLUMNS = NODES + SUPPLIES  # the order of benches/startup.sp's wrdata
STARTED_VOLTS = 0.05  # reference current times its rppd, about 0.13 V when running
DRIVER_STARTED_VOLTS = 0.3  # vdrv, 0.72 to 0.87 V when the driver's reference runs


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


def supply_up_time(time, values, fraction=SUPPLY_FRACTION):
    """Moment from which a supply stays above `fraction` of its final value, interpolated.

    A supply that ends at or below zero, or is still below the threshold at the end of the run,
    has no such moment.
    """
    final = values[-1]
    if not final > 0:
        raise MeasurementError(f"a supply ends at {final:.4g} V, so it never came up")
    threshold = fraction * final
    below = np.nonzero(values < threshold)[0]
    if below.size == 0:
        return float(time[0])
    last = below[-1]
    if last == values.size - 1:
        raise MeasurementError("a supply is below 90% of its final value at the end of the run")
    # linear crossing between the last sample below and the first one above for good
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def supplies_up_time(waves, supplies=SUPPLIES):
    """Latest moment at which one of the supplies comes up for good."""
    return max(supply_up_time(waves["time"], waves[name]) for name in supplies)


def settle_times(waves):
    """Settling time of every bias node from the moment every supply is up, in seconds."""
    start = supplies_up_time(waves)
    time = waves["time"]
    if start >= time[-1]:
        raise MeasurementError("the supplies come up at the end of the run")
    if waves["degeneration"][-1] < STARTED_VOLTS or waves["vdrv"][-1] < DRIVER_STARTED_VOLTS:
        # a reference that never starts is flat, so it counts as unsettled for the whole run
        window = time[-1] - start
        return {node: window for node in NODES}
    return {node: settle_time(time, waves[node], start) for node in NODES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(directory, "startup.txt"), COLUMNS)
        start = supplies_up_time(waves)
        times = settle_times(waves)
    except MeasurementError as error:
        print(f"startup bench: {error}", file=sys.stderr)
        return 1
    print(f"supplies_up_us = {1e6 * start:.3f}")
    for node in NODES:
        print(f"settle_{node}_us = {1e6 * times[node]:.3f}")
    print(f"settle_us = {1e6 * max(times.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
