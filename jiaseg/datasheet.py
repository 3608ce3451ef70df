"""Plots and generated tables of the datasheet, from the record runs and a sign-off run."""

import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .bench_curves import COLUMNS, SUMMARY, SUMMARY_COLUMNS, TABLE  # noqa: E402

GENERATOR = "jiaseg/datasheet.py (make datasheet)"
CURVES_PNG = "jiaseg_curves.png"
IQ_PNG = "jiaseg_iq_temp.png"
IQ_TABLE = "iq_temp.txt"
IQ_HEADER = ["temp_c", "iq_vdd_pa_ma"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SEGMENTS = (4, 2, 1)
TRIM_POINT = (27.0, 11.0)  # C and mA of the tester's trim
BLOCKS = ("values", "ports", "curves", "iq_temp")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
PORT_SETTINGS = (("four", 4), ("two", 2), ("one", 1))
PORT_FIGURES = ("zin_re_ohm", "zin_im_ohm", "s11_db", "s21_db", "s22_db")


class InputError(RuntimeError):
    """A run folder or table that the datasheet cannot be made from."""


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise InputError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def read_csv(path, header):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != header:
        raise InputError(f"{path}: header {rows[0] if rows else 'missing'}, expected {header}")
    body = [row for row in rows[1:] if row]
    for line, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise InputError(f"{path}:{line}: {len(row)} fields, expected {len(header)}")
    if not body:
        raise InputError(f"{path}: no rows")
    return body


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise InputError(f"{run}: no {bench} run at {corner} ({folder} is missing)")
    return folder


# READERS

def read_curves(run, corner="tt"):
    """Steps of the curves bench by segment count, each sorted by output power."""
    path = os.path.join(bench_folder(run, "curves", corner), TABLE)
    curves = {}
    for line, row in enumerate(read_csv(path, COLUMNS), start=2):
        values = [number(text, f"{path}:{line}") for text in row]
        segments = int(values[0])
        if segments not in SEGMENTS or segments != values[0]:
            raise InputError(f"{path}:{line}: {row[0]} segments")
        if abs(values[2] - values[1] - values[3]) > 0.01:
            raise InputError(f"{path}:{line}: gain {row[3]} is not output less input")
        curves.setdefault(segments, []).append(values[1:])
    for segments in SEGMENTS:
        if len(curves.get(segments, [])) < 3:
            raise InputError(f"{path}: fewer than three steps with {segments} segments")
        curves[segments].sort(key=lambda step: step[1])
    return curves


def read_summary(run, corner="tt"):
    """Small-signal gain, P1dB, and efficiencies at P1dB by segment count, None where the sweep
    did not reach 1 dB of compression."""
    path = os.path.join(bench_folder(run, "curves", corner), SUMMARY)
    summary = {}
    for line, row in enumerate(read_csv(path, SUMMARY_COLUMNS), start=2):
        values = [number(text, f"{path}:{line}") for text in row[:2]]
        reached = row[2:]
        if reached == ["none"] * 3:
            values += [None] * 3
        else:
            values += [number(text, f"{path}:{line}") for text in reached]
        segments = int(values[0])
        if segments not in SEGMENTS or segments != values[0] or segments in summary:
            raise InputError(f"{path}:{line}: {row[0]} segments")
        summary[segments] = values[1:]
    if set(summary) != set(SEGMENTS):
        raise InputError(f"{path}: settings {sorted(summary)}, expected {sorted(SEGMENTS)}")
    return summary


def read_iq_temp(run, corner="tt"):
    """(temperature, quiescent current) pairs in rising temperature."""
    path = os.path.join(bench_folder(run, "iq_temp", corner), IQ_TABLE)
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != IQ_HEADER:
        raise InputError(f"{path}: header {lines[0] if lines else 'missing'}, expected {IQ_HEADER}")
    points = []
    for line, words in enumerate(lines[1:], start=2):
        if len(words) != 2:
            raise InputError(f"{path}:{line}: {len(words)} fields, expected 2")
        temperature, current = (number(word, f"{path}:{line}") for word in words)
        if current <= 0:
            raise InputError(f"{path}:{line}: quiescent current {current} mA")
        points.append((temperature, current))
    if len(points) < 2:
        raise InputError(f"{path}: fewer than two temperatures")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise InputError(f"{path}: temperatures do not rise")
    return points


def read_trim_code(run, corner="tt"):
    """The code that the search found at 27 C, from the deck's own log."""
    path = os.path.join(bench_folder(run, "iq_temp", corner), "run.log")
    try:
        with open(path) as handle:
            found = [line.split("=")[1].strip() for line in handle
                     if line.startswith("trim_code = ")]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error}") from error
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} trim_code lines, expected one")
    code = number(found[0], path)
    if code != int(code) or not 0 <= code <= 255:
        raise InputError(f"{path}: trim code {found[0]}")
    return int(code)


def read_ports(run):
    """Port figures at 2.45 GHz that the stability bench's post printed, by corner and setting."""
    ports = {}
    for corner in CORNERS:
        path = os.path.join(bench_folder(run, "stability", corner), "post.log")
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise InputError(f"cannot read {path}: {error}") from error
        printed = {}
        for line in lines:
            name, equals, text = line.partition(" = ")
            if equals:
                printed[name.strip()] = number(text, f"{path}: {name.strip()}")
        for setting, _ in PORT_SETTINGS:
            try:
                ports[corner, setting] = [printed[f"{figure}_{setting}"] for figure in PORT_FIGURES]
            except KeyError as error:
                raise InputError(f"{path}: no {error.args[0]}") from error
    return ports


def read_values(path):
    """Rows of a sign-off run's values table as dicts, with each value as printed and as a number."""
    rows = []
    for line, row in enumerate(read_csv(path, VALUES_HEADER), start=2):
        entry = dict(zip(VALUES_HEADER, row))
        if not entry["row"] or not entry["where"]:
            raise InputError(f"{path}:{line}: row or place is empty")
        entry["figure"] = entry["value"]
        entry["value"] = number(entry["value"], f"{path}:{line}")
        rows.append(entry)
    return rows


# PLOTS

def draw_curves(curves, path):
    figure, (gain_axes, pae_axes) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    for segments in SEGMENTS:
        output = [step[1] for step in curves[segments]]
        label = f"{segments} segment{'s' if segments > 1 else ''}"
        gain_axes.plot(output, [step[2] for step in curves[segments]], marker=".", label=label)
        pae_axes.plot(output, [step[4] for step in curves[segments]], marker=".", label=label)
    gain_axes.set_ylabel("Gain (dB)")
    pae_axes.set_ylabel("PAE (%)")
    for axes in (gain_axes, pae_axes):
        axes.set_xlabel("Output power (dBm)")
        axes.grid(True, alpha=0.4)
        axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def draw_iq_temp(points, path):
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot([point[0] for point in points], [point[1] for point in points], marker="o",
              label="code held")
    axes.plot(*TRIM_POINT, marker="x", color="black", linestyle="none", label="trim target")
    axes.legend(fontsize="small")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Quiescent current, vdd_pa (mA)")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# TABLES

def values_table(rows, source):
    lines = [f"From the values table of {source}.", "",
             "| Row | Where | Figure | Unit | Netlist |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['row']} | {row['where']} | {row['figure']} | {row['unit']} "
                     f"| {row['netlist']} |")
    return lines


def curves_table(summary, source):
    lines = [f"From {source}.", "",
             "| Segments | Small-signal gain (dB) | P1dB (dBm) | Drain efficiency at P1dB (%) "
             "| PAE at P1dB (%) |",
             "|---|---|---|---|---|"]
    for segments in SEGMENTS:
        gain, *at_p1db = summary[segments]
        if at_p1db[0] is None:
            lines.append(f"| {segments} | {gain:.2f} | not reached | | |")
        else:
            lines.append(f"| {segments} | {gain:.2f} | " + " | ".join(f"{value:.2f}" for value in at_p1db)
                         + " |")
    return lines


def iq_table(points, code, source):
    lines = [f"From {source}, with code {code} held.", "",
             "| Temperature (C) | Quiescent current (mA) |", "|---|---|"]
    lines += [f"| {temperature:.1f} | {current:.2f} |" for temperature, current in points]
    return lines


def ports_table(ports, source):
    lines = [f"From the stability bench's post in {source}, with the code of the trim at 27 C held.",
             "", "| Corner | Segments | Z_in (ohm) | S11 (dB) | S21 (dB) | S22 (dB) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for setting, segments in PORT_SETTINGS:
            real, imaginary, s11, s21, s22 = ports[corner, setting]
            sign = "-" if imaginary < 0 else "+"
            lines.append(f"| {corner} | {segments} | {real:.1f} {sign} j{abs(imaginary):.1f} | {s11:.2f} "
                         f"| {s21:.2f} | {s22:.2f} |")
    return lines


def fill(text, block, lines):
    """Replaces what stands between a block's two marker comments."""
    begin = f"<!-- {block} begin -->"
    end = f"<!-- {block} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise InputError(f"the datasheet needs exactly one '{begin}' before one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    body = [f"<!-- written by {GENERATOR}, which rewrites this block -->"] + lines
    return head + begin + "\n" + "\n".join(body) + "\n" + end + tail


def run_name(path):
    return os.path.basename(os.path.normpath(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jiaseg.datasheet")
    parser.add_argument("--curves", required=True, help="run folder of the curves bench")
    parser.add_argument("--iq-temp", required=True, help="run folder of the iq_temp bench")
    parser.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    parser.add_argument("--ports", help="folder of a sign-off run whose spec/stability/CORNER/post.log "
                        "holds the ports (default: the run of --values)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--doc", default="doc/datasheet.md")
    parser.add_argument("--images", default="doc", help="folder for the PNGs")
    arguments = parser.parse_args(argv)

    try:
        curves = read_curves(arguments.curves, arguments.corner)
        summary = read_summary(arguments.curves, arguments.corner)
        points = read_iq_temp(arguments.iq_temp, arguments.corner)
        code = read_trim_code(arguments.iq_temp, arguments.corner)
        values = read_values(arguments.values)
        try:
            with open(arguments.doc) as handle:
                text = handle.read()
        except OSError as error:
            raise InputError(f"cannot read {arguments.doc}: {error}") from error

        values_folder = os.path.dirname(os.path.dirname(os.path.abspath(arguments.values)))
        ports_folder = arguments.ports or values_folder
        ports = read_ports(ports_folder)
        values_run = run_name(values_folder)
        text = fill(text, "values", values_table(values, f"run {values_run}"))
        text = fill(text, "ports", ports_table(ports, f"run {run_name(ports_folder)}"))
        text = fill(text, "curves", curves_table(
            summary, f"run {run_name(arguments.curves)} at {arguments.corner}"))
        text = fill(text, "iq_temp", iq_table(
            points, code, f"run {run_name(arguments.iq_temp)} at {arguments.corner}"))
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.images, exist_ok=True)
    draw_curves(curves, os.path.join(arguments.images, CURVES_PNG))
    draw_iq_temp(points, os.path.join(arguments.images, IQ_PNG))
    with open(arguments.doc, "w") as handle:
        handle.write(text)
    print(f"datasheet: {arguments.doc}, {CURVES_PNG} and {IQ_PNG} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
