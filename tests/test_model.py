import numpy as np
import pytest

from kitebridge import characterize, model, ngspice
from kitebridge.bench import BenchError

C0 = 5e-12
WINDOW = 1.65
CURRENT = 8e-6
GAIN = 2e-3


def parameters(delay=0.0, lag=0.0, source=CURRENT, sink=CURRENT, offset=0.0):
    voltages = np.linspace(-1e-3, 1e-3, 9)
    return model.Parameters(
        c0=C0, window=WINDOW, middle=1.65, i_source=source, i_sink=sink,
        delay_slopes=np.array([1e6, 2e6]), delay_bottom=np.array([delay, delay]),
        delay_top=np.array([delay, delay]), switch_source=0.0, switch_sink=0.0,
        da_lag_fall=lag, da_lag_rise=lag, residue_fall=0.0, residue_rise=0.0,
        i_bridge=400e-6, i_bo=400e-6, da1_voltage=voltages, da1_fall=GAIN * voltages + offset,
        da1_rise=GAIN * voltages - offset, r_bo=1000.0, da2_voltage=np.array([-0.1, 0.1]),
        da2_fall=np.array([-20e-6, 20e-6]), da2_rise=np.array([20e-6, -20e-6]), vt0=1.65, r_l2=16e3,
        duty_fall=np.zeros(2), duty_rise=np.zeros(2))


def test_frequency_without_delay_is_the_charge_law():
    expected = 2 / (2 * C0 * WINDOW / CURRENT)
    assert model.frequency(parameters(), 0.0) == pytest.approx(expected, rel=1e-12)


def test_delay_adds_twice_per_half():
    delay = 5e-9
    slope = CURRENT / C0
    half = (WINDOW + slope * delay) / slope + delay
    assert model.frequency(parameters(delay=delay), 0.0) == pytest.approx(1 / half, rel=1e-12)


def test_gamma_raises_f_by_the_signal_current():
    gamma = 2000e-6
    signal = GAIN * gamma * 400e-6 * 1000.0
    ratio = model.frequency(parameters(), gamma) / model.frequency(parameters(), 0.0)
    assert ratio == pytest.approx((CURRENT + signal) / CURRENT, rel=1e-9)
    assert model.frequency(parameters(), -gamma) < model.frequency(parameters(), 0.0)


def test_settling_lag_is_a_factor_on_the_signal_alone():
    lag = 5e-9
    assert model.frequency(parameters(lag=lag), 0.0) == pytest.approx(model.frequency(parameters(), 0.0))
    gamma = 2000e-6
    signal = GAIN * gamma * 400e-6 * 1000.0
    half = (C0 * WINDOW + 2 * signal * lag) / (CURRENT + signal)
    assert model.frequency(parameters(lag=lag), gamma) == pytest.approx(1 / half, rel=1e-9)


def test_alternating_offset_lowers_f_at_second_order():
    offset = 0.1 * CURRENT
    ratio = model.frequency(parameters(offset=offset), 0.0) / model.frequency(parameters(), 0.0)
    assert ratio == pytest.approx(1 - 0.1 ** 2, rel=1e-9)


def test_unequal_source_and_sink_in_both_orders():
    first = model.frequency(parameters(source=7e-6, sink=9e-6), 0.0)
    second = model.frequency(parameters(source=9e-6, sink=7e-6), 0.0)
    assert first == pytest.approx(second)
    assert first < model.frequency(parameters(source=8e-6, sink=8e-6), 0.0)


def test_duty_follows_v_t():
    centred = parameters()
    centred.da2_fall = np.zeros(2)
    centred.da2_rise = np.zeros(2)
    assert model.duty(centred, 0.0, 1000.0) == pytest.approx(0.5)
    # R_B above R_bo: DA2 raises V_T in the falling half and lowers it in the rising half
    assert model.duty(parameters(), 0.0, 1010.0) > 0.5
    assert model.duty(parameters(), 0.0, 990.0) < 0.5


def test_part_at_a_longer_r_ref_runs_slower():
    base = parameters()
    slower = model.part(base, 74, 16)
    assert model.frequency(slower, 0.0) < model.frequency(base, 0.0)
    assert model.part(base, 64, 16).i_source == pytest.approx(base.i_source)
    assert model.part(base, 64, 20).r_bo < base.r_bo


def test_reversal_lag_of_a_delayed_step():
    time_axis = np.linspace(0, 1e-6, 200001)
    delay = 3e-9
    current = np.where(time_axis < delay, 1e-6, -1e-6)
    assert characterize.reversal_lag(time_axis, current, 0.0, 1e-6, -1e-6) == pytest.approx(delay, rel=1e-3)
    assert characterize.reversal_lag(time_axis, -current, 0.0, -1e-6, 1e-6) == pytest.approx(delay, rel=1e-3)


def test_reversal_lag_of_a_settling_step_is_its_time_constant():
    time_axis = np.linspace(0, 1e-6, 200001)
    tau = 7e-9
    current = -1e-6 + 2e-6 * np.exp(-time_axis / tau)
    assert characterize.reversal_lag(time_axis, current, 0.0, 1e-6, -1e-6) == pytest.approx(tau, rel=1e-3)


def test_window_mean_and_missing_window():
    time_axis = np.linspace(0, 1, 101)
    assert characterize.window_mean(time_axis, 2 * time_axis, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(BenchError):
        characterize.window_mean(time_axis, time_axis, 2.0, 3.0)


def test_echoed_figure_missing_or_garbled_fails():
    assert ngspice.echoed("r_bo_ohm = 989.3\n", ["r_bo_ohm"], "deck") == {"r_bo_ohm": 989.3}
    with pytest.raises(BenchError):
        ngspice.echoed("r_bo_ohm = nan-ish\n", ["r_bo_ohm"], "deck")
    with pytest.raises(BenchError):
        ngspice.echoed("", ["r_bo_ohm"], "deck")
