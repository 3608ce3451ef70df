import numpy as np
import pytest

from jiaseg.stability import least_mu, lesser_mu, mu_factor, network
from jiaseg.waves import MeasurementError


def matched_isolator(count=3):
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 1, 0] = 2.0
    return s


def test_matched_two_port_with_unit_loop_gain_has_mu_one():
    s = matched_isolator()
    s[:, 0, 1] = 0.5
    assert mu_factor(s) == pytest.approx(np.ones(3))


def test_known_mu_value():
    # unilateral, S11 = 0.5, S22 = 0.2: mu = (1 - 0.25) / (0.2 - 0.1 * 0.5)
    s = matched_isolator(1)
    s[0, 0, 0] = 0.5
    s[0, 1, 1] = 0.2
    assert mu_factor(s)[0] == pytest.approx(5.0)


def test_feedback_lowers_mu():
    s = matched_isolator(1)
    s[0, 0, 1] = 0.3
    assert mu_factor(s)[0] == pytest.approx(1 / 0.6)


def test_least_mu_picks_the_worst_setting_in_either_order():
    good = matched_isolator(2)
    good[:, 0, 0] = 0.1
    good[:, 1, 1] = 0.1
    bad = matched_isolator(2)
    bad[:, 0, 1] = 0.3
    frequency = np.array([1e9, 2e9])
    for runs in ({"four": (frequency, good), "two": (frequency, bad)},
                 {"two": (frequency, bad), "four": (frequency, good)}):
        mu, setting, _ = least_mu(runs)
        assert setting == "two"
        assert mu == pytest.approx(1 / 0.6)


def test_least_mu_picks_the_worst_frequency_in_either_order():
    rising = matched_isolator(2)
    rising[0, 0, 1] = 0.1
    rising[1, 0, 1] = 0.4
    for order in ([0, 1], [1, 0]):
        frequency = np.array([1e9, 5e9])[order]
        mu, _, at = least_mu({"one": (frequency, rising[order])})
        assert at == 5e9
        assert mu == pytest.approx(1 / 0.8)


def test_wrong_shape_fails():
    with pytest.raises(MeasurementError):
        mu_factor(np.zeros((3, 3, 3)))


def test_empty_runs_fail():
    with pytest.raises(MeasurementError):
        least_mu({})


def test_network_round_trip():
    frequency = np.array([1e9, 2e9, 3e9])
    assert network(frequency, matched_isolator()).s.shape == (3, 2, 2)


def test_read_sp_of_a_written_case():
    from jiaseg.bench_stability import read_sp
    frequency, s = read_sp("tests/cases/sp_matched_gain.txt")
    assert frequency[0] == pytest.approx(0.1e9)
    assert abs(s[0, 1, 0]) == pytest.approx(2.0)
    assert mu_factor(s)[0] == pytest.approx(1 / (0.1 * 2.0))


def test_read_sp_missing_file_fails(tmp_path):
    from jiaseg.bench_stability import read_sp
    with pytest.raises(MeasurementError):
        read_sp(tmp_path / "absent.txt")


def test_read_sp_short_band_fails():
    from jiaseg.bench_stability import read_sp
    with pytest.raises(MeasurementError):
        read_sp("tests/cases/sp_short_band.txt")


# WORSE OF TWO COIL MODELS

def test_lesser_mu_takes_the_worse_model_at_each_frequency_in_either_order():
    frequency = np.array([1e9, 5e9])
    first = matched_isolator(2)
    first[0, 0, 1] = 0.1
    first[1, 0, 1] = 0.4
    second = matched_isolator(2)
    second[0, 0, 1] = 0.3
    second[1, 0, 1] = 0.2
    for a, b in (((frequency, first), (frequency, second)), ((frequency, second), (frequency, first))):
        at, mu = lesser_mu(a, b)
        assert list(at) == [1e9, 5e9]
        assert mu == pytest.approx([1 / 0.6, 1 / 0.8])


def test_least_mu_judges_the_worse_model_in_either_order():
    frequency = np.array([1e9, 5e9])
    stable = matched_isolator(2)
    stable[:, 0, 1] = 0.1
    weak = matched_isolator(2)
    weak[0, 0, 1] = 0.1
    weak[1, 0, 1] = 0.45
    for runs, others in (({"four": (frequency, stable)}, {"four": (frequency, weak)}),
                         ({"four": (frequency, weak)}, {"four": (frequency, stable)})):
        mu, setting, at = least_mu(runs, others)
        assert (setting, at) == ("four", 5e9)
        assert mu == pytest.approx(1 / 0.9)


def test_lesser_mu_with_a_missing_model_fails():
    frequency = np.array([1e9, 5e9])
    with pytest.raises(MeasurementError):
        lesser_mu((frequency, matched_isolator(2)), None)
    with pytest.raises(MeasurementError):
        lesser_mu(None, (frequency, matched_isolator(2)))


def test_least_mu_with_a_setting_missing_from_one_model_fails():
    frequency = np.array([1e9, 5e9])
    run = (frequency, matched_isolator(2))
    with pytest.raises(MeasurementError):
        least_mu({"four": run, "two": run}, {"four": run})


def test_lesser_mu_of_different_frequencies_fails():
    with pytest.raises(MeasurementError):
        lesser_mu((np.array([1e9, 5e9]), matched_isolator(2)), (np.array([1e9, 6e9]), matched_isolator(2)))


def test_bench_post_without_the_series_runs_fails(tmp_path):
    import shutil
    from jiaseg.bench_stability import SETTINGS, main
    for setting in SETTINGS:
        shutil.copy("tests/cases/sp_matched_gain.txt", tmp_path / f"sp_{setting}.txt")
    assert main([str(tmp_path)]) == 1
    for setting in SETTINGS:
        shutil.copy("tests/cases/sp_matched_gain.txt", tmp_path / f"sp_{setting}_series.txt")
    assert main([str(tmp_path)]) == 0


def test_s_at_reads_a_smooth_sweep_between_its_points():
    from jiaseg.stability import s_at

    frequency = np.logspace(8, 10, 81)
    s = np.zeros((81, 2, 2), dtype=complex)
    # a series RC into 50 ohm: S11 = (Z - 50) / (Z + 50) with Z = 10 + 1 / (j w C)
    z = 10 + 1 / (2j * np.pi * frequency * 2e-12)
    s[:, 0, 0] = (z - 50) / (z + 50)
    exact_z = 10 + 1 / (2j * np.pi * 2.45e9 * 2e-12)
    assert s_at(frequency, s, 2.45e9)[0, 0] == pytest.approx((exact_z - 50) / (exact_z + 50), abs=1e-4)


def test_port_figures_of_a_known_input():
    from jiaseg.stability import port_figures

    s = np.zeros((2, 2), dtype=complex)
    s[0, 0] = (10 - 45j - 50) / (10 - 45j + 50)
    s[1, 0] = 2.0
    s[1, 1] = 0.5
    figures = port_figures(s)
    assert figures["zin_re_ohm"] == pytest.approx(10.0)
    assert figures["zin_im_ohm"] == pytest.approx(-45.0)
    assert figures["s21_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s22_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_s_at_refuses_a_frequency_outside_the_sweep():
    from jiaseg.stability import s_at

    frequency = np.logspace(8, 9, 11)
    with pytest.raises(MeasurementError):
        s_at(frequency, np.zeros((11, 2, 2), dtype=complex), 2.45e9)
