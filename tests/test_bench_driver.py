import numpy as np
import pytest

from jiaseg import bench_driver
from jiaseg.waves import MeasurementError

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
SMALL_PEAK = 0.0356   # -25 dBm available from 50 ohm
FULL_PEAK = 2.825     # 13 dBm available from 50 ohm


def write_steps(path, small=40, full=150, bus_ratio=(0.5, 0.3), out_ratio=(2.0, 0.5), drain=(1.5, 0.9)):
    """A two-step run in wrdata columns: time before each of drive, bus, out, drain and the driver current."""
    time = np.arange(int((small + full) * 64)) * (PERIOD / 64)
    first = time < small * PERIOD
    phase = np.sin(2 * np.pi * FREQUENCY * time)
    drive = np.where(first, SMALL_PEAK, FULL_PEAK) * phase
    bus = np.where(first, SMALL_PEAK * bus_ratio[0], FULL_PEAK * bus_ratio[1]) * phase
    out = np.where(first, SMALL_PEAK * out_ratio[0], FULL_PEAK * out_ratio[1]) * phase
    drain_mean = np.where(first, drain[0], drain[1]) + 0.2 * phase
    driver_current = np.where(first, 7e-3, 40e-3)
    columns = []
    for values in (drive, bus, out, drain_mean, driver_current):
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns))


def write_small(path, small=40, bus_ratio=0.5, out_ratio=2.0, drain=1.5):
    """The small-signal step alone, as the deck's fine run of it writes it: twice the points."""
    time = np.arange(int(small * 128) + 1) * (PERIOD / 128)
    phase = np.sin(2 * np.pi * FREQUENCY * time)
    columns = []
    for values in (SMALL_PEAK * phase, SMALL_PEAK * bus_ratio * phase, SMALL_PEAK * out_ratio * phase,
                   drain + 0.2 * phase, np.full_like(time, 7e-3)):
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns))


def run(tmp_path, capsys, **kwargs):
    write_steps(tmp_path / "driver_steps.txt", **kwargs)
    bus = kwargs.get("bus_ratio", (0.5, 0.3))[0]
    out = kwargs.get("out_ratio", (2.0, 0.5))[0]
    write_small(tmp_path / "driver_small.txt", bus_ratio=bus, out_ratio=out)
    code = bench_driver.main([str(tmp_path)])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_known_amplitudes_and_gains(tmp_path, capsys):
    code, figures = run(tmp_path, capsys)
    assert code == 0
    assert figures["bus_peak_v"] == pytest.approx(FULL_PEAK * 0.3, rel=1e-3)
    # the bus at half the source's open-circuit peak is 0 dB from its available voltage
    assert figures["driver_gain_db"] == pytest.approx(0.0, abs=0.01)
    # twice the open-circuit peak on 50 ohm is 16 times the available power
    assert figures["chain_gain_db"] == pytest.approx(10 * np.log10(16), abs=0.01)
    assert figures["full_input_dbm"] == pytest.approx(13.0, abs=0.01)
    assert figures["driver_drain_mean_v"] == pytest.approx(0.9, abs=1e-3)
    assert figures["driver_current_ma"] == pytest.approx(40.0, rel=1e-3)


def test_bus_swing_follows_the_full_step_not_the_small_one(tmp_path, capsys):
    _, low = run(tmp_path, capsys, bus_ratio=(0.5, 0.2))
    _, high = run(tmp_path, capsys, bus_ratio=(0.2, 0.5))
    assert low["bus_peak_v"] == pytest.approx(FULL_PEAK * 0.2, rel=1e-3)
    assert high["bus_peak_v"] == pytest.approx(FULL_PEAK * 0.5, rel=1e-3)
    assert high["driver_gain_db"] < low["driver_gain_db"]


def test_missing_file_fails(tmp_path, capsys):
    assert bench_driver.main([str(tmp_path)]) == 1


def test_small_signal_figures_come_from_the_fine_run(tmp_path, capsys):
    write_steps(tmp_path / "driver_steps.txt")
    write_small(tmp_path / "driver_small.txt", bus_ratio=0.25)
    assert bench_driver.main([str(tmp_path)]) == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["driver_gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_missing_fine_run_fails(tmp_path, capsys):
    write_steps(tmp_path / "driver_steps.txt")
    assert bench_driver.main([str(tmp_path)]) == 1


def test_one_step_fails(tmp_path):
    write_steps(tmp_path / "driver_steps.txt", small=40, full=0)
    write_small(tmp_path / "driver_small.txt")
    with pytest.raises(MeasurementError):
        bench_driver.figures(bench_driver.read_spliced(str(tmp_path / "driver_steps.txt"),
                                                       str(tmp_path / "driver_small.txt"),
                                                       bench_driver.COLUMNS))


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "driver_steps.txt").write_text("0 1 2\n3 nan\n")
    assert bench_driver.main([str(tmp_path)]) == 1
