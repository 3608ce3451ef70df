from pathlib import Path

import numpy as np
import pytest

from jiaseg import bench_model, envelope
from jiaseg.waves import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / envelope.FREQUENCY

GAIN = 2.2
SATURATION = 1.8
SMOOTHNESS = 1.6


def rapp_p1db_dbm(gain, saturation, smoothness):
    # 1 dB below the linear gain where (x / A_sat)^(2p) = 10^(p / 10) - 1
    linear = saturation * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return envelope.load_dbm(linear / 10 ** (1 / 20))


def stepped_run(levels, gain, degrees, cycles=40, points=128):
    # a stepped source and an output of known gain and phase, as a block run writes them
    rows = []
    time = 0.0
    for index, level in enumerate(levels):
        peak = envelope.source_peak(level)
        count = 69 if index == 0 else cycles
        instants = time + np.arange(count * points) * PERIOD / points
        angle = 2 * np.pi * envelope.FREQUENCY * instants
        for instant, phase in zip(instants, angle):
            output = gain(peak) * peak * np.sin(phase + np.radians(degrees(peak)))
            rows.append((instant, peak * np.sin(phase), output, 0.01 + 0.001 * peak))
        time = instants[-1] + PERIOD / points
    data = np.array(rows)
    return {"time": data[:, 0], "drive": data[:, 1], "reference": data[:, 1],
            "out": data[:, 2], "current": data[:, 3]}


def test_rapp_fit_returns_the_curve_it_was_made_from():
    amplitude = np.array([envelope.source_peak(level) for level in np.arange(-25, 13, 1.0)])
    output = envelope.rapp(amplitude, GAIN, SATURATION, SMOOTHNESS)
    (gain, saturation, smoothness, expansion), error = envelope.fit_rapp(amplitude, output)
    assert gain == pytest.approx(GAIN, rel=1e-4)
    assert saturation == pytest.approx(SATURATION, rel=1e-4)
    assert smoothness == pytest.approx(SMOOTHNESS, rel=1e-3)
    assert abs(expansion) < 1e-4
    assert error < 1e-3


def test_model_p1db_of_a_known_rapp_curve():
    amplitude = np.arange(envelope.source_peak(-25), 4.0, 1e-4)
    output = envelope.rapp(amplitude, GAIN, SATURATION, SMOOTHNESS)
    assert envelope.model_p1db(amplitude, output) == pytest.approx(
        rapp_p1db_dbm(GAIN, SATURATION, SMOOTHNESS), abs=0.01)


def test_model_sweep_must_start_at_small_signal():
    amplitude = np.linspace(0.1, 3.0, 100)
    with pytest.raises(MeasurementError):
        envelope.model_p1db(amplitude, envelope.rapp(amplitude, GAIN, SATURATION, SMOOTHNESS))


def test_p1db_error_is_the_same_in_both_orders():
    assert envelope.p1db_error(13.2, 14.05) == pytest.approx(0.85)
    assert envelope.p1db_error(14.05, 13.2) == pytest.approx(0.85)
    with pytest.raises(MeasurementError):
        envelope.p1db_error(float("nan"), 14.0)


def test_block_steps_read_gain_phase_and_current():
    levels = [-25, 10, 8, 6, 4, 2, 0, -4]
    waves = stepped_run(levels, lambda peak: 3.0 / (1 + 0.1 * peak), lambda peak: 20 + 5 * peak)
    table = envelope.block_steps(waves)
    peaks = np.sort([envelope.source_peak(level) for level in levels])
    assert table[:, 0] == pytest.approx(peaks, rel=1e-3)
    assert table[:, 1] == pytest.approx(3.0 * peaks / (1 + 0.1 * peaks), rel=1e-3)
    assert table[:, 2] == pytest.approx(20 + 5 * peaks, abs=0.05)
    assert table[:, 3] == pytest.approx(0.01 + 0.001 * peaks, rel=1e-3)


def test_chained_fit_of_a_known_driver_and_stage():
    source = np.array([envelope.source_peak(level) for level in [-25, -8, -3, 0, 2, 4, 6, 8, 10, 12]])
    bus = envelope.rapp(source, 0.4, 0.7, 3.0)
    driver = np.column_stack([source, bus, 80 + 2 * source ** 2, 0.007 + 0.01 * bus])
    stage_bus = np.linspace(0.9 * bus[0], 1.3 * bus[-1], 15)
    output = envelope.rapp(stage_bus, 3.2, 2.4, 1.2)
    stage = np.column_stack([stage_bus, output, np.full(15, 140.0), 0.012 + 0.01 * output])
    parameters, error = envelope.fit_setting(driver, stage)
    assert parameters["g_driver"] == pytest.approx(0.4, rel=1e-3)
    assert parameters["sat_stage"] == pytest.approx(2.4, rel=1e-3)
    assert parameters["phi0"] == pytest.approx(220.0, abs=1e-6)
    assert parameters["phi1"] == pytest.approx(2.0, abs=1e-6)
    assert error < 1e-3


def test_chained_fit_refuses_a_stage_run_short_of_the_driver():
    source = np.array([envelope.source_peak(level) for level in [-25, -3, 0, 3, 6, 9]])
    bus = envelope.rapp(source, 0.4, 0.7, 3.0)
    driver = np.column_stack([source, bus, np.zeros(6), np.zeros(6)])
    stage = np.column_stack([bus[:4], 3 * bus[:4], np.zeros(4), np.zeros(4)])
    with pytest.raises(MeasurementError):
        envelope.fit_setting(driver, stage)


def test_rapp_fit_refuses_bad_points():
    with pytest.raises(MeasurementError):
        envelope.fit_rapp([0.1, 0.2, 0.3], [0.2, 0.4, 0.6])
    with pytest.raises(MeasurementError):
        envelope.fit_rapp([0.1, 0.2, 0.3, 0.4], [0.2, -0.4, 0.6, 0.7])


def test_garbled_block_sweep_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "garbled_block_sweep.txt", ["drive", "out", "current"])


def test_bench_fails_without_its_header(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    assert bench_model.main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_a_failing_ngspice_run_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    run = bench_model.Run(str(tmp_path), str(header), str(header), str(tmp_path))
    with pytest.raises(MeasurementError):
        run.ngspice("broken", "broken deck\nr1 a 0\nvx a 0 dc 1\n.control\nop\nprint v(nonode)\n.endc\n.end\n")


def test_trim_code_from_the_macro_log():
    assert bench_model.trim_code(CASES / "macro_trim.log") == (111, 27.02)


@pytest.mark.parametrize("case", ["macro_trim_fault.log", "macro_trim_garbled.log", "macro_trim_hot.log",
                                  "macro_trim_no_temp.log", "missing.log"])
def test_trim_code_refuses_a_bad_log(case):
    with pytest.raises((MeasurementError, OSError)):
        bench_model.trim_code(CASES / case)


def test_bias_include_holds_the_code(tmp_path):
    path = tmp_path / "bias.inc"
    bench_model.bias_include(0b10000001, path)
    lines = path.read_text().splitlines()
    assert "vd0 d0 0 {vdd}" in lines and "vd7b d7b 0 0" in lines and "vd1 d1 0 0" in lines
    with pytest.raises(MeasurementError):
        bench_model.bias_include(256, path)


class EndedMacro:
    """A macro run that has already ended, as bench_model.Spice holds it."""

    def __init__(self, path):
        self.process = type("Process", (), {"poll": lambda self: 0})()
        self.log = str(path)

    def wait(self):
        return self.log


def held_code_case(tmp_path, lines, newline=True):
    (tmp_path / bench_model.HELD_CODE).write_text("\n".join(lines) + ("\n" if newline else ""))
    run = bench_model.Run.__new__(bench_model.Run)
    run.directory = str(tmp_path)
    return bench_model.held_code(run, EndedMacro(tmp_path / "macro.log"))


HELD_LINES = ["trim_temp_c = 27.02", "trim_code = 111", "trim_done_flag = 1", "trim_fault_flag = 0"]


def test_held_code_from_the_macro_file(tmp_path):
    assert held_code_case(tmp_path, HELD_LINES) == (111, 27.02)


def test_held_code_fails_when_the_macro_ended_without_it(tmp_path):
    run = bench_model.Run.__new__(bench_model.Run)
    run.directory = str(tmp_path)
    with pytest.raises(MeasurementError):
        bench_model.held_code(run, EndedMacro(tmp_path / "macro.log"))


def test_held_code_refuses_a_cut_file(tmp_path):
    with pytest.raises(MeasurementError):
        held_code_case(tmp_path, HELD_LINES[:3])
    with pytest.raises(MeasurementError):
        held_code_case(tmp_path, HELD_LINES, newline=False)
