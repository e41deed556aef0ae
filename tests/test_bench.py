import numpy as np
import pytest

from kitebridge import bench, ngspice


def test_transfer_error_ideal_is_zero():
    assert bench.transfer_error(0.20, 10.0) == pytest.approx(0.0, abs=1e-12)


def test_transfer_error_picks_the_worse_in_both_orders():
    # frequency 10% short, duty 30% long, then the other way round
    assert bench.transfer_error(0.18, 13.0) == pytest.approx(30.0)
    assert bench.transfer_error(0.26, 9.0) == pytest.approx(30.0)


def test_transfer_error_sees_a_factor_of_two_and_a_sign():
    assert bench.transfer_error(0.40, 10.0) == pytest.approx(100.0)
    assert bench.transfer_error(-0.20, 10.0) == pytest.approx(200.0)
    assert bench.transfer_error(0.20, -10.0) == pytest.approx(200.0)


def test_sensitivity_of_an_ideal_part():
    gammas = np.array([-2000e-6, -1000e-6, 0.0, 1000e-6, 2000e-6])
    frequencies = 1e6 * (1 + 100 * gammas)
    k, nonlinearity = bench.sensitivity(gammas, frequencies)
    assert k == pytest.approx(100.0, rel=1e-9)
    assert nonlinearity == pytest.approx(0.0, abs=1e-9)


def test_sensitivity_sign_and_worst_point():
    gammas = np.array([-2000e-6, -1000e-6, 0.0, 1000e-6, 2000e-6])
    bow = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    # one point 1 kHz off the line, up or down, at either place in the list
    for sign in (1, -1):
        frequencies = 1e6 * (1 - 100 * gammas) + sign * 1e3 * bow
        k, nonlinearity = bench.sensitivity(gammas, frequencies)
        assert k == pytest.approx(-100.0, rel=1e-3)
        assert nonlinearity == pytest.approx(100 * 0.8e3 / 400e3, rel=1e-3)
        k2, nonlinearity2 = bench.sensitivity(gammas[::-1], frequencies[::-1])
        assert (k2, nonlinearity2) == pytest.approx((k, nonlinearity))


def test_flat_response_fails():
    with pytest.raises(bench.BenchError):
        bench.sensitivity([0.0, 1e-3], [1e6, 1e6])


def test_settle_time_finds_the_last_period_outside():
    # core periods of 2 us, the first three 5%, 3% and 0.5% long, rising edges every FOUT period
    periods = [2.1e-6, 2.06e-6, 2.01e-6] + [2.0e-6] * 6
    starts = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    rising = np.sort(np.concatenate([starts, starts[:-1] + np.array(periods) / 2]))
    assert bench.settle_time(rising) == pytest.approx(starts[2])
    assert bench.settle_time(rising, tolerance=0.002) == pytest.approx(starts[3])


def test_settle_time_fails_on_a_moving_tail():
    # a tail with a 20 us time constant, 3% left at the first period: each period still moves by about 0.3%
    periods = 2.0e-6 * (1 + 0.03 * np.exp(-np.arange(9) * 2.0 / 20.0))
    starts = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    rising = np.sort(np.concatenate([starts, starts[:-1] + periods / 2]))
    with pytest.raises(bench.BenchError, match="not steady"):
        bench.settle_time(rising)
    # the same tail settled to 0.01% of its final value passes
    periods = 2.0e-6 * (1 + 1e-4 * np.exp(-np.arange(9) * 2.0 / 20.0))
    starts = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    rising = np.sort(np.concatenate([starts, starts[:-1] + periods / 2]))
    assert bench.settle_time(rising) == pytest.approx(starts[0])


def test_settle_time_needs_periods():
    with pytest.raises(bench.BenchError):
        bench.settle_time(np.array([1e-6, 2e-6, 3e-6]))


def test_vertex_delay_of_a_known_triangle():
    # triangle turning 6 ns after each falling edge of the output, which falls every 1 us
    time_axis = np.linspace(0, 6e-6, 600001)
    turns = np.arange(0, 7) * 1e-6 + 6e-9
    v1 = np.interp(time_axis, turns, [2.5 if k % 2 else 0.8 for k in range(len(turns))])
    phase = (time_axis % 1e-6)
    fout = np.where(phase < 0.5e-6, 0.0, 3.3)
    delay = bench.vertex_delay(time_axis, fout, v1, 1.65, 0.5e-6, 5.5e-6)
    assert delay == pytest.approx(6e-9, abs=0.05e-9)


def test_code_bits_follow_the_code():
    # 54 = 0110110, 96 = 1100000
    values = bench.source_values(bench.Segment(54, 16, 1e-3, 990.0, 20.0), 1.2)
    assert [values[f"vtf{bit}"] for bit in range(7)] == [0, 1.2, 1.2, 0, 1.2, 1.2, 0]
    assert [values[f"vtr{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1.2]
    assert (values["vgam"], values["vrbs"], values["vrw"]) == (1e-3, 990.0, 20.0)
    lines = ngspice.code_params(bench.Segment(96, 1))
    assert lines[5] == ".param tf5=1" and lines[4] == ".param tf4=0" and lines[7] == ".param tr0=1"


def test_a_sample_is_told_by_its_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not bench.is_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert bench.is_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not bench.is_sample()
