"""Least mu-factor of the stability bench over its settings and both coil models."""

import os
import sys

import numpy as np

from .stability import least_mu, port_figures, s_at
from .waves import MeasurementError

SETTINGS = ["four", "two", "one", "trim"]
LOWEST = 0.1e9
HIGHEST = 10e9
# the carrier, where the ports are stated for the datasheet
CARRIER = 2.45e9


def read_sp(path):
    """Frequencies and S matrices from wrdata of s_1_1, s_1_2, s_2_1 and s_2_2."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 12 or data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected 12")
    frequency = data[:, 0]
    if frequency[0] > LOWEST * 1.001 or frequency[-1] < HIGHEST * 0.999:
        raise MeasurementError(f"{path}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    s = np.empty((data.shape[0], 2, 2), dtype=complex)
    for index, (row, column) in enumerate([(0, 0), (0, 1), (1, 0), (1, 1)]):
        s[:, row, column] = data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
    return frequency, s


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = {setting: read_sp(os.path.join(directory, f"sp_{setting}.txt")) for setting in SETTINGS}
        series = {setting: read_sp(os.path.join(directory, f"sp_{setting}_series.txt")) for setting in SETTINGS}
        mu, setting, frequency = least_mu(runs, series)
        ports = {name: port_figures(s_at(*runs[name], CARRIER)) for name in SETTINGS}
    except MeasurementError as error:
        print(f"stability bench: {error}", file=sys.stderr)
        return 1
    print(f"mu_min = {mu:.4f}")
    print(f"mu_min_ghz = {frequency / 1e9:.3f}")
    print(f"mu_min_setting = {SETTINGS.index(setting)}")
    # the ports at the carrier with the coil's own model, each setting in turn
    for name in SETTINGS:
        for figure, value in ports[name].items():
            print(f"{figure}_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
