import os
import shutil

import numpy as np
import pytest

from jiaseg import bench_startup
from jiaseg.bench_startup import settle_time, supply_up_time
from jiaseg.waves import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
# vg in every case: 0.9 (1 - exp(-(t - t0) / 2 us)), which leaves the 1% band 2 us ln 100 after t0
VG_SETTLE = 2e-6 * np.log(100)
GRID = 0.1e-6  # the cases' step where vg settles; the last sample outside the band sets the time


def exponential(tau, final=1.0, end=200e-6, start=100e-6):
    time = np.linspace(0, end, 20001)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values


def run_case(tmp_path, name, capsys):
    shutil.copy(os.path.join(CASES, name), tmp_path / "startup.txt")
    code = bench_startup.main([str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {key: float(value) for key, value in figures.items()}


def test_exponential_settles_in_ln_100_time_constants():
    time, values = exponential(2e-6)
    assert settle_time(time, values, 100e-6) == pytest.approx(2e-6 * np.log(100), rel=0.01)


def test_settled_before_the_supplies_are_up_counts_zero():
    time = np.linspace(0, 200e-6, 2001)
    values = np.minimum(time / 50e-6, 1.0)
    assert settle_time(time, values, 90e-6) == 0.0


def test_negative_final_value():
    time, values = exponential(1e-6, final=-0.5)
    assert settle_time(time, values, 100e-6) == pytest.approx(1e-6 * np.log(100), rel=0.01)


def test_unsettled_run_fails():
    time, values = exponential(50e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, values, 100e-6)


def test_linear_ramp_is_up_at_90_percent_of_its_time():
    time = np.linspace(0, 200e-6, 201)
    values = 2.5 * np.clip(time / 100e-6, 0, 1)
    assert supply_up_time(time, values) == pytest.approx(90e-6)


def test_supply_that_dips_below_90_percent_counts_from_its_return():
    time = np.linspace(0, 200e-6, 2001)
    values = 2.5 * np.clip(time / 100e-6, 0, 1)
    values[(time > 120e-6) & (time < 130e-6)] = 2.0
    assert supply_up_time(time, values) == pytest.approx(130e-6, abs=0.1e-6)


def test_supply_that_never_rises_fails():
    time = np.linspace(0, 200e-6, 201)
    with pytest.raises(MeasurementError):
        supply_up_time(time, np.zeros_like(time))
    with pytest.raises(MeasurementError):
        supply_up_time(time, 2.5 * np.clip(time / 100e-6, 0, 1) * (time < 199e-6))


def test_known_answer(tmp_path, capsys):
    # every supply ramps over 0 to 100 us, so all are up at 90 us; vg starts at 95 us
    code, figures = run_case(tmp_path, "startup_known.txt", capsys)
    assert code == 0
    assert figures["supplies_up_us"] == pytest.approx(90.0, abs=1e-3)
    expected = 1e6 * (95e-6 + VG_SETTLE - 90e-6)
    assert figures["settle_vg_us"] == pytest.approx(expected, abs=1e6 * GRID)
    # vdrv: 0.8 (1 - exp(-(t - 91 us) / 1 us))
    assert figures["settle_vdrv_us"] == pytest.approx(1e6 * (91e-6 + 1e-6 * np.log(100) - 90e-6),
                                                      abs=1e6 * GRID)
    assert figures["settle_pbias_us"] == 0.0
    assert figures["settle_us"] == figures["settle_vg_us"]


@pytest.mark.parametrize("name", ["startup_vddd_last.txt", "startup_vdd_last.txt"])
def test_latest_supply_starts_the_count(tmp_path, capsys, name):
    # one supply is up at 90 us and another at 110 us, in either order; vg starts at 115 us
    code, figures = run_case(tmp_path, name, capsys)
    assert code == 0
    assert figures["supplies_up_us"] == pytest.approx(110.0, abs=1e-3)
    expected = 1e6 * (115e-6 + VG_SETTLE - 110e-6)
    assert figures["settle_us"] == pytest.approx(expected, abs=1e6 * GRID)


def test_missing_input_fails(tmp_path, capsys):
    assert bench_startup.main([str(tmp_path)]) == 1
    assert "startup bench" in capsys.readouterr().err


def test_garbled_input_fails(tmp_path, capsys):
    code, figures = run_case(tmp_path, "startup_garbled.txt", capsys)
    assert code == 1
    assert figures == {}


def test_input_without_the_supply_columns_fails(tmp_path, capsys):
    # the first cut's four vectors, without vdd_pa, vdd and vddd
    data = np.loadtxt(os.path.join(CASES, "startup_known.txt"))[:, :8]
    np.savetxt(tmp_path / "startup.txt", data)
    assert bench_startup.main([str(tmp_path)]) == 1


def test_driver_reference_that_never_starts_counts_the_whole_run(tmp_path, capsys):
    # the known case with vdrv held near zero: the driver's reference stayed at zero current
    data = np.loadtxt(os.path.join(CASES, "startup_known.txt"))
    data[:, 5] = 1e-4
    np.savetxt(tmp_path / "startup.txt", data)
    code = bench_startup.main([str(tmp_path)])
    out = capsys.readouterr().out
    figures = {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1e6 * (data[-1, 0] - 90e-6), abs=1e-3)
