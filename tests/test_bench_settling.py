import numpy as np
import pytest

from jiaseg import bench_settling
from jiaseg.bench_settling import settle_cycles
from jiaseg.waves import MeasurementError

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def test_exponential_settles_where_it_enters_the_band():
    # 1 dB off, decaying with 40 cycles: within 0.05 dB after 40 ln 20 = 119.8 cycles
    levels = 15.0 - np.exp(-np.arange(600) / 40.0)
    cycles, final = settle_cycles(levels)
    assert cycles == 120
    assert final == pytest.approx(15.0, abs=1e-6)


def test_overshoot_and_undershoot_both_count():
    low = 10.0 - 0.5 * np.exp(-np.arange(400) / 10.0)
    high = 10.0 + 0.5 * np.exp(-np.arange(400) / 20.0)
    assert settle_cycles(low)[0] == 24
    assert settle_cycles(high)[0] == 47


def test_step_still_moving_fails():
    with pytest.raises(MeasurementError):
        settle_cycles(15.0 - np.exp(-np.arange(300) / 200.0))


def write_run(path, tau_cycles=(30, 10)):
    points = 64
    cycles = (40, 600, 300)
    peaks = (0.0356, 2.245, 2.119)
    gains = (2.0, 1.5, 1.55)
    time, drive, out = [], [], []
    start = 0
    for index, count in enumerate(cycles):
        local = np.arange(count * points) / points
        t = (start + local) * PERIOD
        envelope = gains[index] * peaks[index]
        if index:
            previous = gains[index - 1] * peaks[index - 1]
            envelope = envelope + (previous - envelope) * np.exp(-local / tau_cycles[index - 1])
        time.append(t)
        drive.append(peaks[index] * np.sin(2 * np.pi * FREQUENCY * t))
        out.append(envelope * np.sin(2 * np.pi * FREQUENCY * t))
        start += count
    time, drive, out = (np.concatenate(values) for values in (time, drive, out))
    zeros = np.zeros_like(time)
    np.savetxt(path, np.column_stack([time, drive, time, zeros, time, out, time, zeros]))


def test_whole_run(tmp_path, capsys):
    write_run(tmp_path / "settling.txt")
    assert bench_settling.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # from 0.0712 V to 3.37 V with 30 cycles: 30 ln(0.979 / 0.00577) = 154 cycles to 0.05 dB;
    # from 3.37 V to 3.28 V with 10 cycles: 10 ln(0.0254 / 0.00577) = 15
    assert 152 <= int(figures["jump_settle_cycles"]) <= 156
    assert 13 <= int(figures["fall_settle_cycles"]) <= 17
    assert float(figures["jump_output_dbm"]) == pytest.approx(10 * np.log10((1.5 * 2.245) ** 2 / 100) + 30, abs=0.01)


def test_slower_fall_reads_longer(tmp_path, capsys):
    write_run(tmp_path / "settling.txt", tau_cycles=(30, 10))
    bench_settling.main([str(tmp_path)])
    fast = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    write_run(tmp_path / "settling.txt", tau_cycles=(30, 25))
    bench_settling.main([str(tmp_path)])
    slow = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(slow["fall_settle_cycles"]) > int(fast["fall_settle_cycles"])


def test_missing_run_fails(tmp_path):
    assert bench_settling.main([str(tmp_path)]) == 1
