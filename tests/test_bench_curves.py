import csv

import numpy as np
import pytest

from jiaseg import bench_curves

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
POINTS = 40
GAIN = {"four": 3.0, "two": 2.0, "one": 1.2}          # source volts to load volts, small signal
SATURATION = {"four": 1.6, "two": 1.2, "one": 0.8}    # load volts where tanh saturates
SUPPLY = {"four": 0.1, "two": 0.06, "one": 0.04}      # watts


def load_volts(setting, peak):
    return SATURATION[setting] * np.tanh(GAIN[setting] * peak / SATURATION[setting])


def reference_p1db(setting):
    peaks = np.sqrt(0.4 * 10 ** (np.linspace(-30, 15, 450001) / 10))
    gain = 20 * np.log10(load_volts(setting, peaks) / peaks)
    index = np.nonzero(gain <= 20 * np.log10(GAIN[setting]) - 1)[0][0]
    input_dbm = 10 * np.log10(peaks[index] ** 2 / 400 / 1e-3)
    output_dbm = 10 * np.log10(load_volts(setting, peaks[index]) ** 2 / 100 / 1e-3)
    return input_dbm, output_dbm


def write_setting(directory, setting):
    top = reference_p1db(setting)[0] + 2
    levels = [(-25.0, 60)] + [(top - fall, 30) for fall in np.arange(0, 17.5, 1.0)]
    time, out, source = [], [], []
    start = 0.0
    marks = [0.0]
    for index, (level, cycles) in enumerate(levels):
        peak = np.sqrt(0.4 * 10 ** (level / 10))
        t = start + np.arange(cycles * POINTS) * PERIOD / POINTS
        time.append(t)
        out.append(load_volts(setting, peak) * np.sin(2 * np.pi * FREQUENCY * t))
        source.append(peak * np.sin(2 * np.pi * FREQUENCY * t))
        start = t[-1] + PERIOD / POINTS
        if index == 0:
            marks += [t[-1], t[-1]]
    marks.append(start - PERIOD / POINTS)
    time, out, source = (np.concatenate(part) for part in (time, out, source))
    supply = np.full_like(time, SUPPLY[setting])
    np.savetxt(directory / f"curves_{setting}.txt",
               np.column_stack([time, out, time, supply, time, source]))
    # the deck's fine run of the small-signal step, at twice the points
    t = np.arange(60 * 2 * POINTS + 1) * PERIOD / (2 * POINTS)
    peak = np.sqrt(0.4 * 10 ** (-25 / 10))
    wave = np.sin(2 * np.pi * FREQUENCY * t)
    np.savetxt(directory / f"curves_{setting}_small.txt",
               np.column_stack([t, load_volts(setting, peak) * wave, t, np.full_like(t, SUPPLY[setting]),
                                t, peak * wave]))
    return f"{setting} " + " ".join(f"{mark:.12e}" for mark in marks)


def write_case(directory):
    lines = [write_setting(directory, setting) for setting in ("four", "two", "one")]
    (directory / "curves_marks.txt").write_text("\n".join(lines) + "\n")


def test_p1db_and_tables_of_known_amplifiers(tmp_path):
    write_case(tmp_path)
    figures = dict(bench_curves.figures(str(tmp_path)))
    for setting in ("four", "two", "one"):
        assert figures[f"p1db_{setting}_dbm"] == pytest.approx(reference_p1db(setting)[1], abs=0.05)
        # a 50 ohm load on an open-circuit source volt is a 6.02 dB power gain
        small = np.sqrt(0.4 * 10 ** (-25 / 10))
        assert figures[f"gain_{setting}_db"] == pytest.approx(
            20 * np.log10(load_volts(setting, small) / small) + 6.02, abs=0.005)
        assert figures[f"steps_{setting}"] == 18
    with open(tmp_path / bench_curves.TABLE) as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == bench_curves.COLUMNS
    assert len(rows) == 1 + 3 * 18
    with open(tmp_path / bench_curves.SUMMARY) as handle:
        summary = list(csv.reader(handle))
    assert [row[0] for row in summary] == ["segments", "4", "2", "1"]


def test_missing_setting_fails(tmp_path):
    write_case(tmp_path)
    marks = tmp_path / "curves_marks.txt"
    marks.write_text("".join(marks.read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(bench_curves.MeasurementError):
        bench_curves.figures(str(tmp_path))


def test_garbled_marks_fail(tmp_path):
    write_case(tmp_path)
    marks = tmp_path / "curves_marks.txt"
    marks.write_text(marks.read_text().replace("two 0", "two zero"))
    assert bench_curves.main([str(tmp_path)]) == 1


def test_setting_short_of_compression_keeps_its_steps_and_fails(tmp_path):
    write_case(tmp_path)
    marks = tmp_path / "curves_marks.txt"
    lines = marks.read_text().splitlines()
    # the one-segment sweep cut to its lowest three steps, all far below compression
    words = lines[2].split()
    end = float(words[4])
    words[3] = f"{end - 3 * 30 * PERIOD - PERIOD / POINTS:.12e}"
    lines[2] = " ".join(words)
    marks.write_text("\n".join(lines) + "\n")
    with pytest.raises(bench_curves.MeasurementError, match="one"):
        bench_curves.figures(str(tmp_path))
    with open(tmp_path / bench_curves.SUMMARY) as handle:
        summary = list(csv.reader(handle))
    assert summary[3][0] == "1" and summary[3][2:] == ["none"] * 3
    with open(tmp_path / bench_curves.TABLE) as handle:
        assert sum(row[0] == "1" for row in csv.reader(handle)) == 3
