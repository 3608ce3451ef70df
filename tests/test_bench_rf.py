import numpy as np
import pytest

from jiaseg import bench_rf

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY
GAIN = 3.0          # open-circuit source volts to load volts, small signal
SATURATION = 1.6    # load volts where tanh compression saturates


def load_volts(source_peak):
    return SATURATION * np.tanh(GAIN * source_peak / SATURATION)


def dbm_of_source(source_peak):
    return 10 * np.log10(source_peak ** 2 / 400 / 1e-3)


def write_case(directory, supply_four=0.1, supply_two=0.05, two_offsets=(-9, -11), ac_gain=None):
    """The rf deck's files for a tanh amplifier. The run's own small-signal step is damped by 3%,
    as coarse gear steps damped it; the fine run of that step, in rf_small.txt, is not."""
    points = 40
    compressed = reference_p1db()[2]
    runs = [
        ([-25], 60, supply_four),
        ([compressed + offset for offset in np.arange(2.0, -4.01, -0.5)], 30, supply_four),
        ([compressed + offset for offset in (-9, -11)], 30, supply_four),
        ([compressed + offset for offset in two_offsets], 30, supply_two),
    ]
    rows = []
    time = 0.0
    marks = [0.0]
    for levels, cycles, supply in runs:
        for level in levels:
            peak = np.sqrt(0.4 * 10 ** (level / 10))
            t = time + np.arange(cycles * points) * PERIOD / points
            phase = 2 * np.pi * FREQUENCY * t
            damping = 0.97 if level == -25 else 1.0
            for instant, angle in zip(t, phase):
                rows.append((instant, damping * load_volts(peak) * np.sin(angle), supply, peak * np.sin(angle)))
            time = t[-1] + PERIOD / points
        marks.append(time - PERIOD / points)
    data = np.array(rows)
    table = np.column_stack([data[:, 0], data[:, 1], data[:, 0], data[:, 2], data[:, 0], data[:, 3]])
    np.savetxt(directory / "rf_sweeps.txt", table)
    (directory / "rf_marks.txt").write_text(" ".join(f"{mark:.12e}" for mark in marks) + "\n")
    peak = np.sqrt(0.4 * 10 ** (-25 / 10))
    t = np.arange(60 * 2 * points + 1) * PERIOD / (2 * points)
    wave = np.sin(2 * np.pi * FREQUENCY * t)
    fine = np.column_stack([t, load_volts(peak) * wave, t, np.full_like(t, supply_four), t, peak * wave])
    np.savetxt(directory / "rf_small.txt", fine)
    if ac_gain is None:
        ac_gain = exact_small_signal_gain()
    (directory / "rf_ac.txt").write_text(f"{ac_gain:.6f}\n")


def exact_small_signal_gain():
    """Available power at -25 dBm to the 50 ohm load: a load on an open-circuit volt is 6.02 dB."""
    small = np.sqrt(0.4 * 10 ** (-25 / 10))
    return 20 * np.log10(load_volts(small) / small) + 20 * np.log10(2)


def reference_p1db():
    peaks = np.sqrt(0.4 * 10 ** (np.linspace(-30, 10, 400001) / 10))
    gain = 20 * np.log10(load_volts(peaks) / peaks)
    small = 20 * np.log10(GAIN)
    index = np.nonzero(gain <= small - 1)[0][0]
    output = load_volts(peaks[index]) ** 2 / 100
    return 10 * np.log10(output / 1e-3), output, dbm_of_source(peaks[index])


def test_p1db_efficiency_and_ratio_of_a_known_amplifier(tmp_path):
    write_case(tmp_path)
    figures = dict(bench_rf.figures(str(tmp_path)))
    p1db_dbm, p1db_watts, _ = reference_p1db()
    assert figures["p1db_dbm"] == pytest.approx(p1db_dbm, abs=0.05)
    assert figures["de_p1db_pct"] == pytest.approx(100 * p1db_watts / 0.1, rel=0.02)
    # equal transfer at half the supply power doubles the PAE at any output
    assert figures["pae_ratio"] == pytest.approx(2.0, rel=0.02)
    small = np.sqrt(0.4 * 10 ** (-25 / 10))
    # a 50 ohm load on an open-circuit source volt is a 6.02 dB power gain
    assert figures["gain_db"] == pytest.approx(20 * np.log10(load_volts(small) / small) + 6.02, abs=0.005)


def test_second_harmonic_free_case_reads_very_low(tmp_path):
    write_case(tmp_path)
    figures = dict(bench_rf.figures(str(tmp_path)))
    # tanh of a sine has odd harmonics only
    assert figures["hd2_p1db_dbc"] < -60


def test_two_segments_that_miss_the_backoff_output_leave_no_ratio(tmp_path):
    write_case(tmp_path, two_offsets=(-13, -14))
    figures = dict(bench_rf.figures(str(tmp_path)))
    assert "pae_ratio" not in figures
    assert figures["p1db_dbm"] == pytest.approx(reference_p1db()[0], abs=0.05)


def test_backoff_gains_of_both_settings(tmp_path):
    write_case(tmp_path)
    figures = dict(bench_rf.figures(str(tmp_path)))
    peaks = np.sqrt(0.4 * 10 ** (np.linspace(-30, 10, 400001) / 10))
    output_dbm = 10 * np.log10(load_volts(peaks) ** 2 / 100 / 1e-3)
    index = np.searchsorted(output_dbm, figures["backoff_output_dbm"])
    gain = output_dbm[index] - dbm_of_source(peaks[index])
    assert figures["gain_backoff_four_db"] == pytest.approx(gain, abs=0.03)
    assert figures["gain_backoff_two_db"] == pytest.approx(gain, abs=0.03)


def test_small_signal_gain_comes_from_the_fine_run(tmp_path):
    write_case(tmp_path)
    figures = dict(bench_rf.figures(str(tmp_path)))
    # the damped first step of the run itself would read 0.26 dB low
    assert figures["gain_db"] == pytest.approx(exact_small_signal_gain(), abs=0.005)
    assert figures["gain_ac_gap_db"] < 0.005


def test_gain_apart_from_the_ac_gain_reads_as_a_gap(tmp_path):
    write_case(tmp_path, ac_gain=exact_small_signal_gain() + 0.28)
    figures = dict(bench_rf.figures(str(tmp_path)))
    assert figures["gain_ac_gap_db"] == pytest.approx(0.28, abs=0.005)


@pytest.mark.parametrize("name", ["rf_marks.txt", "rf_small.txt", "rf_ac.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(bench_rf.MeasurementError):
        bench_rf.figures(str(tmp_path))


def test_main_reports_failure(tmp_path):
    assert bench_rf.main([str(tmp_path)]) == 1
