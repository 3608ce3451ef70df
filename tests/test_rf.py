import numpy as np
import pytest

from jiaseg import rf
from jiaseg.waves import MeasurementError, harmonic, read_wrdata, window

FREQUENCY = 2.45e9


def sine_run(amplitude, second=0.0, offset=0.0, cycles=30, points=200):
    time = np.linspace(0, cycles / FREQUENCY, cycles * points + 1)
    phase = 2 * np.pi * FREQUENCY * time
    return time, offset + amplitude * np.sin(phase + 0.3) + second * np.cos(2 * phase)


def test_sine_into_50_ohm_is_10_dbm():
    # 1 V peak into 50 ohm is 10 mW
    time, volts = sine_run(1.0, offset=2.5)
    grid = window(time, 0, time[-1], FREQUENCY, cycles=10)
    watts = rf.load_power(time, volts, grid, FREQUENCY, 50.0)
    assert watts == pytest.approx(10e-3, rel=1e-3)
    assert rf.dbm(watts) == pytest.approx(10.0, abs=0.01)


def test_second_harmonic_is_separated():
    time, volts = sine_run(1.0, second=0.1)
    grid = window(time, 0, time[-1], FREQUENCY, cycles=10)
    fundamental = rf.load_power(time, volts, grid, FREQUENCY, 50.0)
    second = rf.load_power(time, volts, grid, FREQUENCY, 50.0, order=2)
    assert 10 * np.log10(second / fundamental) == pytest.approx(-20.0, abs=0.01)


def test_efficiency_and_pae_of_known_case():
    # 20 mW out, 5 mW available in, 2.5 V at 32 mA
    supply = 2.5 * 32e-3
    assert rf.efficiency(20e-3, supply) == pytest.approx(25.0)
    assert rf.pae(20e-3, 5e-3, supply) == pytest.approx(18.75)


def test_supply_power_takes_the_mean_over_the_window():
    time = np.linspace(0, 20 / FREQUENCY, 4001)
    current = 30e-3 + 10e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    grid = window(time, 0, time[-1], FREQUENCY, cycles=10)
    assert rf.supply_power(time, grid, [(2.5, current)]) == pytest.approx(75e-3, rel=1e-3)


def test_negative_supply_power_fails():
    time = np.linspace(0, 20 / FREQUENCY, 4001)
    grid = window(time, 0, time[-1], FREQUENCY, cycles=10)
    with pytest.raises(MeasurementError):
        rf.supply_power(time, grid, [(2.5, -np.ones_like(time))])


def test_available_power_of_source():
    # 1 V open-circuit peak behind 50 ohm gives 2.5 mW
    assert rf.available_power(1.0, 50.0) == pytest.approx(2.5e-3)


def test_p1db_of_a_known_curve():
    inputs = np.arange(-10.0, 4.01, 0.5)
    compression = np.where(inputs > -2.0, 0.25 * (inputs + 2.0), 0.0)
    outputs = inputs + 20.0 - compression
    input_at, output_at = rf.p1db(inputs, outputs, 20.0)
    assert input_at == pytest.approx(2.0, abs=1e-9)
    assert output_at == pytest.approx(21.0, abs=1e-9)


def test_p1db_fails_when_never_compressed():
    inputs = np.arange(-10.0, 0.0, 0.5)
    with pytest.raises(MeasurementError):
        rf.p1db(inputs, inputs + 20.0, 20.0)


def test_p1db_fails_when_compressed_from_the_start():
    inputs = np.arange(-10.0, 0.0, 0.5)
    with pytest.raises(MeasurementError):
        rf.p1db(inputs, inputs + 18.0, 20.0)


def test_p1db_fails_on_falling_sweep():
    inputs = np.arange(0.0, -5.0, -0.5)
    with pytest.raises(MeasurementError):
        rf.p1db(inputs, inputs + 20.0, 20.0)


def test_window_refuses_too_few_cycles():
    time, _ = sine_run(1.0, cycles=5)
    with pytest.raises(MeasurementError):
        window(time, 0, time[-1], FREQUENCY, cycles=10)


def test_harmonic_phase_does_not_change_magnitude():
    time = np.linspace(0, 12 / FREQUENCY, 2401)
    grid = window(time, 0, time[-1], FREQUENCY, cycles=10)
    for phase in (0.0, 1.0, 2.5):
        volts = 0.5 * np.sin(2 * np.pi * FREQUENCY * time + phase)
        assert abs(harmonic(time, volts, grid, FREQUENCY)) == pytest.approx(0.5, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt", ["out"])


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata("tests/cases/garbled_wrdata.txt", ["out", "psupply"])


def test_wrong_column_count_fails():
    with pytest.raises(MeasurementError):
        read_wrdata("tests/cases/short_wrdata.txt", ["out", "psupply"])


def test_interpolation_refuses_to_extrapolate():
    with pytest.raises(MeasurementError):
        rf.interpolate_at([0.0, 1.0], [0.0, 1.0], 1.5)


def stepped_source(amplitudes, cycles_each, points=100):
    count = len(amplitudes) * cycles_each
    time = np.linspace(0, count / FREQUENCY, count * points + 1)
    index = np.minimum((time * FREQUENCY // cycles_each).astype(int), len(amplitudes) - 1)
    return time, np.asarray(amplitudes)[index] * np.sin(2 * np.pi * FREQUENCY * time)


def test_steps_are_found_with_their_amplitudes():
    from jiaseg.waves import steps
    time, source = stepped_source([0.1, 0.4, 0.45, 0.5], 20)
    found = steps(time, source, FREQUENCY)
    assert [step[2] for step in found] == pytest.approx([0.1, 0.4, 0.45, 0.5], rel=1e-3)
    assert found[1][1] == pytest.approx(40 / FREQUENCY)


def test_falling_steps_are_found_too():
    from jiaseg.waves import steps
    time, source = stepped_source([0.5, 0.2], 15)
    assert [step[2] for step in steps(time, source, FREQUENCY)] == pytest.approx([0.5, 0.2], rel=1e-3)


def test_marks_must_rise(tmp_path):
    from jiaseg.bench_rf import read_marks
    path = tmp_path / "marks.txt"
    path.write_text("0 3.2e-08 3.1e-07 3.0e-07 4.6e-07\n")
    with pytest.raises(MeasurementError):
        read_marks(path)


def test_marks_of_a_run(tmp_path):
    from jiaseg.bench_rf import read_marks
    path = tmp_path / "marks.txt"
    path.write_text("0 3.2E-08 3.1e-07 3.8e-07 4.6e-07\n")
    assert read_marks(path) == pytest.approx([0, 3.2e-8, 3.1e-7, 3.8e-7, 4.6e-7])
