from pathlib import Path

import numpy as np
import pytest

from kitebridge import waves

CASES = Path(__file__).parent / "cases"
VDD = 3.3


def square(periods, duty, edge=1e-9, start=0.5e-6, points_per_period=400, invert=False):
    """Square wave with the given list of periods and duty, linear edges, written the way wrdata samples it."""
    knots_t, knots_v = [0.0], [0.0]
    t = start
    for period in periods:
        high = duty * period
        knots_t += [t, t + edge, t + high, t + high + edge]
        knots_v += [0.0, VDD, VDD, 0.0]
        t += period
    knots_t.append(t + 1e-6)
    knots_v.append(0.0)
    time = np.linspace(0.0, knots_t[-1], points_per_period * (len(periods) + 2))
    value = np.interp(time, knots_t, knots_v)
    if invert:
        value = VDD - value
    return time, value


def write(path, time, value):
    with open(path, "w") as handle:
        for t, v in zip(time, value):
            handle.write(f" {t:.15e}  {v:.15e}\n")


def test_known_frequency_and_duty(tmp_path):
    # alternating periods as the offset residue makes them; their mean is exactly 1 us
    periods = [0.98e-6, 1.02e-6] * 10
    time, value = square(periods, 0.43)
    path = tmp_path / "fout.txt"
    write(path, time, value)
    frequency, duty = waves.measure_file(path, VDD / 2, 0.4e-6, 21e-6)
    assert frequency == pytest.approx(1.0e6, rel=2e-4)
    assert duty == pytest.approx(0.43, abs=2e-4)


def test_factor_of_two_is_seen():
    time, value = square([0.5e-6] * 30, 0.5)
    frequency, _ = waves.measure(time, value, VDD / 2, 0.4e-6, 15.5e-6)
    assert frequency == pytest.approx(2.0e6, rel=2e-4)


def test_swapped_polarity_gives_the_complement():
    time, value = square([1e-6] * 12, 0.3, invert=True)
    _, duty = waves.measure(time, value, VDD / 2, 0.4e-6, 12.6e-6)
    assert duty == pytest.approx(0.7, abs=2e-4)


def test_whole_core_periods_only():
    # an odd count of output periods in the window is cut back to an even count
    periods = [0.9e-6, 1.1e-6] * 6
    time, value = square(periods, 0.5)
    frequency, _ = waves.measure(time, value, VDD / 2, 0.4e-6, 0.5e-6 + 5 * 1e-6 + 0.95e-6)
    assert frequency == pytest.approx(1.0e6, rel=2e-4)


def test_too_few_periods_fail():
    time, value = square([1e-6] * 3, 0.5)
    with pytest.raises(waves.WaveError):
        waves.measure(time, value, VDD / 2, 0.4e-6, 3.4e-6)


def test_window_outside_the_wave_fails():
    time, value = square([1e-6] * 5, 0.5)
    with pytest.raises(waves.WaveError):
        waves.measure(time, value, VDD / 2, 0.4e-6, 50e-6)


def test_truncated_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "fout_truncated.txt")


def test_garbled_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(CASES / "fout_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "absent.txt")


def test_one_core_period_from_any_edge():
    # a window of four crossings from a falling edge holds one core period and gives the same duty
    periods = [0.98e-6, 1.02e-6] * 4
    time, value = square(periods, 0.43)
    edges = waves.edges_after(time, value, VDD / 2, 2.0e-6)
    for first in (0, 1):
        start, stop = edges[first], edges[first + 4]
        assert stop - start == pytest.approx(2.0e-6, rel=1e-3)
        assert waves.duty_between(time, value, VDD / 2, start, stop) == pytest.approx(0.43, abs=1e-3)


def test_duty_refuses_a_window_without_crossings():
    time, value = square([1e-6] * 4, 0.5)
    with pytest.raises(waves.WaveError):
        waves.duty_between(time, value, VDD / 2, 0.51e-6, 0.52e-6)
