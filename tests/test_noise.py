import math

import numpy as np
import pytest

from kitebridge import noise
from kitebridge.noise import BlockNoise, NoiseError, Spectrum

KT_300 = noise.BOLTZMANN * (27 + noise.KELVIN)


# ---- two-sample deviation from a density

@pytest.mark.parametrize("tau", [1e-4, 1e-3, 1e-1, 1.0])
def test_white_frequency_noise(tau):
    h0 = 3e-12
    variance = noise.allan_variance(lambda f: np.full(np.shape(f), h0), tau, f_high=2.5e5)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(h0 / (2 * tau)), rel=0.01, abs=0)


@pytest.mark.parametrize("tau", [1e-4, 1e-2, 1.0])
def test_flicker_frequency_noise(tau):
    h1 = 5e-10
    variance = noise.allan_variance(lambda f: h1 / f, tau, f_high=2.5e5)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(2 * math.log(2) * h1), rel=0.01, abs=0)


def test_flicker_does_not_fall_with_the_gate():
    density = Spectrum(np.geomspace(1, 1e8, 81), 2e-10 / np.geomspace(1, 1e8, 81))
    short = noise.allan_variance(density.at, 1e-3, 2.5e5)
    long = noise.allan_variance(density.at, 1.0, 2.5e5)
    assert long == pytest.approx(short, rel=0.02, abs=0)


# ---- the oscillator's equations

def oscillator(c0, window, i0, i_g, i_os, delay, source=0.0, sink=0.0, widen=0.0):
    """FOUT of the relaxation oscillator from its two halves. With PH low the source alone is on IZ and DA1
    adds +I_g. With PH high the 2 I_0 sink joins and the chopper turns I_g over. The offset keeps its sign."""
    up = c0 * (window + widen) / ((i0 + source) + i_g + i_os) + 2 * delay
    down = c0 * (window + widen) / abs((i0 + source) - (2 * i0 + sink) - i_g + i_os) + 2 * delay
    return 2 / (up + down)


OSCILLATOR = dict(c0=4.7e-12, window=1.65, i0=8e-6, delay=8.5e-9)
G_DA, I_B, R_B = 2e-3, 400e-6, 1000.0


def relative_slope(argument, step, **fixed):
    values = dict(OSCILLATOR, i_g=0.0, i_os=0.0)
    values.update(fixed)
    plus = oscillator(**dict(values, **{argument: values.get(argument, 0.0) + step}))
    minus = oscillator(**dict(values, **{argument: values.get(argument, 0.0) - step}))
    return (plus - minus) / (2 * step) / oscillator(**values)


def oscillator_params():
    f = oscillator(i_g=0.0, i_os=0.0, **OSCILLATOR)
    k = relative_slope("i_g", 1e-9) * G_DA * I_B * R_B
    return {"f_hz": f, "i0_a": OSCILLATOR["i0"], "g_da_s": G_DA, "slope_v_per_s": OSCILLATOR["i0"] / OSCILLATOR["c0"],
            "k": k, "rb_ohm": R_B, "ib_a": I_B, "temp_c": 27.0}


def test_share_integrating_matches_the_oscillator():
    params = oscillator_params()
    expected = OSCILLATOR["c0"] * OSCILLATOR["window"] / OSCILLATOR["i0"] * params["f_hz"]
    assert noise.share_integrating(params) == pytest.approx(expected, rel=1e-4, abs=0)
    assert 0.95 < expected < 1.0


def test_sink_raises_f_and_source_cancels():
    params = oscillator_params()
    gains = noise.low_frequency_gains(params)
    assert relative_slope("sink", 1e-10) == pytest.approx(gains["sink_a"], rel=1e-4, abs=0)
    assert gains["sink_a"] > 0
    assert abs(relative_slope("source", 1e-10)) < 1e-4 * gains["sink_a"]
    assert gains["source_a"] == 0.0


def test_wider_window_lowers_f():
    params = oscillator_params()
    gains = noise.low_frequency_gains(params)
    # one comparator's threshold moved outwards lengthens both halves beside its vertex
    assert relative_slope("widen", 1e-4) == pytest.approx(gains["window_v"], rel=1e-4, abs=0)
    assert gains["window_v"] < 0


def test_bridge_voltage_acts_like_gamma():
    params = oscillator_params()
    gains = noise.low_frequency_gains(params)
    per_volt = relative_slope("i_g", 1e-9) * G_DA
    assert gains["bridge_v"] == pytest.approx(per_volt, rel=1e-6, abs=0)


def test_offset_cancels_to_first_order():
    assert abs(relative_slope("i_os", 1e-10)) < 1e-6 * noise.low_frequency_gains(oscillator_params())["sink_a"]


def test_inconsistent_parameters_fail():
    params = dict(oscillator_params(), k=2 * oscillator_params()["k"])
    with pytest.raises(NoiseError):
        noise.share_integrating(params)
    with pytest.raises(NoiseError):
        noise.gate_deviation(synthetic(), {key: value for key, value in params.items() if key != "slope_v_per_s"})


# ---- folding and sampling

def test_chopped_white_is_unchanged():
    grid = np.geomspace(1, 1e8, 81)
    assert noise.chopped(Spectrum(grid, np.full(81, 4e-22)), 5e5) == pytest.approx(4e-22, rel=1e-3, abs=0)


def test_chopped_first_harmonic_alone():
    grid = np.array([1.0, 1e5, 5e5, 1e6, 1.2e6, 1e8])
    density = np.array([1e-20, 1e-20, 1e-20, 1e-20, 0.0, 0.0])
    assert noise.chopped(Spectrum(grid, density), 5e5) == pytest.approx(8 / math.pi ** 2 * 1e-20, rel=1e-6, abs=0)


def test_split_offset_recovers_the_sink():
    grid = np.geomspace(1, 1e8, 81)
    i0, ib = 8e-6, 400e-6
    shared = 1e-10 / grid + 1e-14
    own_source, own_sink, own_leg = 1e-24, 4e-24, 5e-23
    source = Spectrum(grid, i0 ** 2 * shared + own_source)
    source_sink = Spectrum(grid, (i0 - 2 * i0) ** 2 * shared + own_source + own_sink)
    exc_sum = Spectrum(grid, (2 * ib) ** 2 * shared + 2 * own_leg)
    exc_diff = Spectrum(grid, np.full(81, 2 * own_leg))
    common, sink = noise.split_offset(source, source_sink, exc_sum, exc_diff, i0, ib)
    assert np.allclose(common.density, shared, rtol=1e-9, atol=0)
    assert np.allclose(sink.density, (2 * i0) ** 2 * shared + own_sink, rtol=1e-9, atol=0)


# ---- gate deviation from densities

def synthetic(da1=0.0, sink=None, comparator=None):
    grid = np.geomspace(1, 1e8, 81)
    zero = Spectrum(grid, np.zeros(81))
    sink = zero if sink is None else Spectrum(grid, sink(grid))
    cmp_grid = np.geomspace(1, 1e9, 91)
    cmp_spectrum = Spectrum(cmp_grid, np.zeros(91) if comparator is None else comparator(cmp_grid))
    da1_spectrum = Spectrum(grid, np.full(81, da1))
    gm = np.full(81, G_DA)
    return BlockNoise("test", 27.0, 3.3, OSCILLATOR["i0"], I_B, zero, zero, zero, zero, zero, zero, zero, sink,
                      {"ck_high": da1_spectrum, "ck_low": da1_spectrum}, {"ck_high": zero, "ck_low": zero},
                      {"ck_high": gm, "ck_low": gm}, zero, 1000.0, 1.0,
                      {"high": cmp_spectrum, "low": cmp_spectrum}, {"high": cmp_spectrum, "low": cmp_spectrum},
                      {"high": 5e7, "low": 5e7})


def test_bridge_thermal_noise_in_ppm():
    params = oscillator_params()
    table = noise.gate_deviation(synthetic(), params, [1e-3, 1e-1])
    expected = np.sqrt(4 * KT_300 * R_B / (2 * np.array([1e-3, 1e-1]))) / (I_B * R_B) * 1e6
    assert table.rows["bridge"] == pytest.approx(expected, rel=0.01, abs=0)
    assert table.rows["da1"] == pytest.approx([0, 0], abs=1e-9)


def test_da1_white_noise_in_ppm():
    params = oscillator_params()
    white = 4e-22
    table = noise.gate_deviation(synthetic(da1=white), params, [1e-3])
    a = noise.share_integrating(params)
    expected = math.sqrt((a / OSCILLATOR["i0"]) ** 2 * white / 2e-3) / params["k"] * 1e6
    assert table.rows["da1"][0] == pytest.approx(expected, rel=0.01, abs=0)
    total = math.sqrt(table.rows["bridge"][0] ** 2 + expected ** 2)
    assert table.total[0] == pytest.approx(total, rel=0.01, abs=0)


def test_sink_flicker_in_ppm():
    params = oscillator_params()
    level = 2e-19
    table = noise.gate_deviation(synthetic(sink=lambda f: level / f), params, [1e-2, 1.0])
    a = noise.share_integrating(params)
    expected = a / (2 * OSCILLATOR["i0"]) * math.sqrt(2 * math.log(2) * level) / params["k"] * 1e6
    assert table.rows["offset_sink"] == pytest.approx([expected, expected], rel=0.02, abs=0)


def test_comparator_noise_is_crossing_jitter():
    params = oscillator_params()
    white, corner = 2e-16, 5e7
    table = noise.gate_deviation(synthetic(comparator=lambda f: white / (1 + (f / corner) ** 2)), params, [1e-3])
    # per crossing: sigma_t = sigma_v / S; every crossing lengthens two halves, so h0 = 8 sigma_t^2 / T_half
    sigma_t = math.sqrt(white * corner * math.pi / 2) / params["slope_v_per_s"]
    h0 = 8 * sigma_t ** 2 * params["f_hz"]
    expected = math.sqrt(h0 / 2e-3) / params["k"] * 1e6
    assert table.rows["comparators"][0] == pytest.approx(expected, rel=0.03, abs=0)


# ---- rppd check and the outputs of ngspice

@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_rppd_ratio_at_the_corner_temperature(temp_c):
    grid = np.geomspace(1, 1e8, 81)
    conductance = 1 / 989.0
    output = Spectrum(grid, np.full(81, 4 * noise.BOLTZMANN * (temp_c + noise.KELVIN) * conductance))
    input_referred = Spectrum(grid, output.density / conductance ** 2)
    assert noise.rppd_ratio(output, input_referred, temp_c) == pytest.approx(1.0, rel=1e-9, abs=0)
    if temp_c != 27.0:
        with pytest.raises(NoiseError):
            noise.check_rppd(noise.rppd_ratio(output, input_referred, 27.0))


@pytest.mark.parametrize("ratio, passes", [(1.03, True), (0.97, True), (1.06, False), (0.94, False), (0.0, False)])
def test_check_rppd(ratio, passes):
    if passes:
        noise.check_rppd(ratio)
    else:
        with pytest.raises(NoiseError):
            noise.check_rppd(ratio)


def test_device_sum_takes_device_totals_once():
    vectors = {"onoise_n.xrg1.xg1.xrm.nr1": np.array([2.0]),
               "onoise_n.xrg1.xg1.xrm.nr1_body thermal noise": np.array([1.9]),
               "onoise_n.xrg1.xg1.xmn0.nsg13_hv_nmos": np.array([0.5]),
               "onoise_n.xrg1.xg1.xmn0.nsg13_hv_nmos_flicker": np.array([0.1]),
               "onoise_n.xda.xm1p.nsg13_hv_pmos": np.array([7.0]),
               "onoise_spectrum": np.array([9.5])}
    assert noise.device_sum(vectors, "xrg1")[0] == pytest.approx(2.5)
    with pytest.raises(NoiseError):
        noise.device_sum(vectors, "xrg2")


# the .noise output of a 1 kOhm resistor, written as ngspice writes an ASCII raw file
INPUT_DENSITY = f"{math.sqrt(4 * KT_300 * 1e3):.15e}"
OUTPUT_DENSITY = f"{math.sqrt(4 * KT_300 / 1e3):.15e}"


def resistor_raw(points=5):
    lines = ["Title: * 1 kohm resistor, short-circuit current noise", "Command: ngspice-45",
             "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 3", f"No. Points: {points}",
             "Variables:", "\t0\tfrequency\tfrequency grid=3", "\t1\tinoise_spectrum\tvoltage-density",
             "\t2\tonoise_spectrum\tvoltage-density", "Values:"]
    for index in range(points):
        lines += [f" {index}\t{10.0 ** index:.15e}", f"\t{INPUT_DENSITY}", f"\t{OUTPUT_DENSITY}", ""]
    return "\n".join(lines) + "\n"


@pytest.fixture
def resistor_file(tmp_path):
    path = tmp_path / "resistor.raw"
    path.write_text(resistor_raw())
    return path


def test_resistor_noise_file(resistor_file):
    frequency, vectors = noise.read_raw(resistor_file)
    assert frequency == pytest.approx([1, 10, 100, 1e3, 1e4])
    assert vectors["onoise_spectrum"] == pytest.approx(np.full(5, 4 * KT_300 / 1e3), rel=1e-3, abs=0)
    output, input_referred = noise.read_spectrum(resistor_file, stop=1e4)
    assert np.sqrt(output.density / input_referred.density) == pytest.approx(np.full(5, 1e-3), rel=1e-6, abs=0)


def test_short_span_fails(resistor_file):
    with pytest.raises(NoiseError, match="spans"):
        noise.read_spectrum(resistor_file)


def bad_raw(kind):
    text = resistor_raw()
    if kind == "truncated":
        # cut inside the fourth point, with the header still promising five
        return text[:text.index(" 3\t")] + f" 3\t{1e3:.15e}\n\t{INPUT_DENSITY}\n"
    if kind == "garbled":
        return text.replace(OUTPUT_DENSITY, "4.0713715294873e-1z", 1)
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["truncated", "garbled", "missing"])
def test_bad_noise_file_fails(kind, tmp_path):
    path = tmp_path / f"{kind}.raw"
    if kind != "missing":
        path.write_text(bad_raw(kind))
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_infinite_input_density_fails_only_where_it_is_read(tmp_path):
    path = tmp_path / "gainless.raw"
    path.write_text(resistor_raw().replace(INPUT_DENSITY, "inf", 1))
    with pytest.raises(NoiseError, match="gain"):
        noise.read_spectrum(path, stop=1e4)
    output, _ = noise.read_spectrum(path, stop=1e4, input_referred=False)
    assert output.density[0] == pytest.approx(4 * KT_300 / 1e3, rel=1e-3, abs=0)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "nan.raw"
    path.write_text(resistor_raw().replace(OUTPUT_DENSITY, "nan", 1))
    with pytest.raises(NoiseError, match="not a number"):
        noise.read_raw(path)
