import numpy as np
import pytest

from jiaseg.stability import least_mu, mu_factor, network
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
