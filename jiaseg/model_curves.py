"""AM-AM, AM-PM and supply current of the fitted envelope model for one, two and four segments."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import bench_model, envelope  # noqa: E402
from .waves import MeasurementError  # noqa: E402

FIGURE = "model_curves.png"


def curves(run):
    """Fits of the three settings and the model sweep of each; the four-segment block tables
    are those that the model bench left in its folder."""
    fits = {}
    for setting in envelope.SETTINGS:
        if setting == 4:
            tables = [os.path.join(run.directory, f"{block}_4.txt") for block in ("driver", "stage")]
            for path in tables:
                if not os.path.isfile(path):
                    raise MeasurementError(f"missing {path}: run the model bench in this folder first")
            fits[setting], _ = envelope.fit_setting(np.loadtxt(tables[0], ndmin=2),
                                                    np.loadtxt(tables[1], ndmin=2))
        else:
            code, _ = bench_model.trim_code(os.path.join(run.directory, "macro.log"))
            fits[setting], _ = bench_model.fit(run, setting, code)
    sweeps = {setting: bench_model.model_sweep(run, fits, setting) for setting in envelope.SETTINGS}
    with open(os.path.join(run.directory, "jiaseg_pa.model"), "w") as handle:
        handle.write(envelope.model_card("pa", fits))
    return fits, sweeps


def summary(sweeps):
    """Small-signal gain, P1dB, phase change and supply current at P1dB of each setting."""
    rows = []
    for setting, (amplitude_in, amplitude_out, phase, current) in sorted(sweeps.items()):
        input_dbm = np.array([envelope.source_dbm(value) for value in amplitude_in])
        output_dbm = np.array([envelope.load_dbm(value) for value in amplitude_out])
        p1db = envelope.model_p1db(amplitude_in, amplitude_out)
        at = int(np.argmin(np.abs(output_dbm - p1db)))
        rows.append((setting, output_dbm[0] - input_dbm[0], p1db, phase[at] - phase[0],
                     1e3 * current[0], 1e3 * current[at]))
    return rows


def draw(sweeps, path):
    figure, axes = plt.subplots(1, 3, figsize=(9.0, 2.8), dpi=100)
    for setting, (amplitude_in, amplitude_out, phase, current) in sorted(sweeps.items()):
        input_dbm = [envelope.source_dbm(value) for value in amplitude_in]
        output_dbm = [envelope.load_dbm(value) for value in amplitude_out]
        label = f"{setting} seg"
        axes[0].plot(input_dbm, output_dbm, label=label)
        axes[1].plot(input_dbm, phase - phase[0], label=label)
        axes[2].plot(input_dbm, 1e3 * current, label=label)
    for axis, title, unit in zip(axes, ("AM-AM", "AM-PM", "Supply current"),
                                 ("output (dBm)", "phase change (deg)", "current (mA)")):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("available input (dBm)", fontsize=8)
        axis.set_ylabel(unit, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7)
    figure.text(0.99, 0.01, "jiaseg_pa envelope model at tt, made by make model-curves",
                fontsize=6, ha="right", color="gray")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m jiaseg.model_curves MODEL_RUN_FOLDER DOC_FOLDER", file=sys.stderr)
        return 2
    directory, doc = (os.path.abspath(word) for word in argv)
    try:
        run = bench_model.Run(directory, os.path.join(directory, "header.spice"),
                              os.path.join(directory, "cells.spice"), os.getcwd())
        _, sweeps = curves(run)
        rows = summary(sweeps)
    except (OSError, MeasurementError) as error:
        print(f"model curves: {error}", file=sys.stderr)
        return 1
    draw(sweeps, os.path.join(doc, FIGURE))
    print("segments  gain_db  p1db_dbm  phase_at_p1db_deg  idle_ma  current_at_p1db_ma")
    for setting, gain, p1db, phase, idle, current in rows:
        print(f"{setting:8d}  {gain:7.2f}  {p1db:8.2f}  {phase:17.2f}  {idle:7.2f}  {current:18.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
