import numpy as np
import pytest

from jiaseg.bench_startup import settle_time
from jiaseg.waves import MeasurementError


def exponential(tau, final=1.0, end=200e-6, start=100e-6):
    time = np.linspace(0, end, 20001)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_exponential_settles_in_ln_100_time_constants():
    time, values = exponential(2e-6)
    assert settle_time(time, values, 100e-6) == pytest.approx(2e-6 * np.log(100), rel=0.01)


def test_settled_before_the_ramp_end_counts_zero():
    time = np.linspace(0, 200e-6, 2001)
    values = np.minimum(time / 50e-6, 1.0)
    assert settle_time(time, values, 100e-6) == 0.0


def test_negative_final_value():
    time, values = exponential(1e-6, final=-0.5)
    assert settle_time(time, values, 100e-6) == pytest.approx(1e-6 * np.log(100), rel=0.01)


def test_unsettled_run_fails():
    time, values = exponential(50e-6)
    with pytest.raises(MeasurementError):
        settle_time(time, values, 100e-6)
