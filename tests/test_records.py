import re
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kitebridge import records, trim

CASES = Path(__file__).resolve().parent / "cases"
REPORT_CASE = CASES / "records_report"
# d50_pct and (rbo_ohm, tr_code) of the five samples in the case
CASE_D50 = [49.3167, 48.9989, 49.3056, 49.3729, 49.3569]
CASE_RBO = [(994.683, 16), (992.114, 16), (1000.85, 15), (1001.27, 15), (997.617, 15)]


def histogram_counts(lines):
    return [int(line.split()[3]) for line in lines if "to" in line]


# ---- arithmetic

def test_distribution_of_known_values():
    stats = records.distribution([4.0, 1.0, 3.0, 2.0])
    assert stats["count"] == 4
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert (stats["min"], stats["max"]) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_distribution_needs_two_finite_values(values):
    with pytest.raises(records.RecordError):
        records.distribution(values)


def test_histogram_bins_and_edges():
    lines = records.histogram([-0.12, -0.01, 0.0, 0.04, 0.05, 0.26], 0.05)
    assert lines[0].split()[:3] == ["-0.150", "to", "-0.100"]
    assert lines[-1].split()[:3] == ["+0.250", "to", "+0.300"]
    assert histogram_counts(lines) == [1, 0, 1, 2, 1, 0, 0, 0, 1]


def test_histogram_scales_long_bars():
    lines = records.histogram([0.01] * 100 + [0.07], 0.05, bar=10)
    assert lines[0].endswith("#" * 10)
    assert lines[-1] == "  (# = 10 parts)"


def test_gamma_linearity_of_a_straight_line():
    gammas = np.linspace(-2000e-6, 2000e-6, 41)
    result = records.gamma_linearity(gammas, 1e6 * (1 + 100 * gammas))
    assert result["k_khz"] == pytest.approx(100.0)
    assert result["k"] == pytest.approx(100.0)
    assert result["nl_pct"] < 1e-6
    half = records.gamma_linearity(gammas, 1e6 * (1 + 50 * gammas))
    assert half["k_khz"] == pytest.approx(50.0)


def test_gamma_linearity_of_a_parabola():
    # over -G, 0, +G the best line of c gamma^2 sits at 2 c G^2 / 3: the middle is 200 Hz under it
    gammas = np.array([-1e-3, 0.0, 1e-3])
    result = records.gamma_linearity(gammas, 1e6 + 1e8 * gammas + 3e8 * gammas ** 2)
    assert result["deviation_hz"] == pytest.approx(-200.0)
    assert result["worst_gamma"] == 0.0
    assert result["nl_pct"] == pytest.approx(100 * 200 / 2e5)


@pytest.mark.parametrize("end", [0, -1])
def test_gamma_linearity_finds_a_bump_at_either_end(end):
    gammas = np.linspace(-2000e-6, 2000e-6, 41)
    frequencies = 1e6 * (1 - 100 * gammas)
    frequencies[end] += 50.0
    result = records.gamma_linearity(gammas, frequencies)
    assert result["worst_gamma"] == gammas[end]
    assert result["deviation_hz"] > 0
    assert result["k_khz"] == pytest.approx(-100.0, rel=1e-3)


def test_gamma_linearity_fails_on_a_flat_line():
    with pytest.raises(records.RecordError):
        records.gamma_linearity([-1e-3, 0.0, 1e-3], [1e6, 1e6, 1e6])


def test_duty_linearity_slope_and_centre():
    ratios = np.linspace(0.9, 1.1, 21)
    result = records.duty_linearity(ratios, (50.5 + 2.0 * 100 * (ratios - 1)) / 100)
    assert result["slope_pts"] == pytest.approx(2.0)
    assert result["centre_pct"] == pytest.approx(50.5)
    falling = records.duty_linearity(ratios, (50 - 100 * (ratios - 1)) / 100)
    assert falling["slope_pts"] == pytest.approx(-1.0)


@pytest.mark.parametrize("end", [0, -1])
def test_duty_linearity_leaves_out_points_not_used(end):
    ratios = np.linspace(0.9, 1.1, 21)
    duties = (50 + 2.0 * 100 * (ratios - 1)) / 100
    duties[end] += 0.02
    used = np.ones(21, dtype=bool)
    used[end] = False
    result = records.duty_linearity(ratios, duties, used)
    assert result["slope_pts"] == pytest.approx(2.0)
    assert abs(result["deviation_pts"]) < 1e-9
    assert result["deviations"][end] == pytest.approx(2.0)
    whole = records.duty_linearity(ratios, duties)
    assert whole["worst_ratio"] == ratios[end]


def test_three_sigma_spread_takes_the_larger_departure():
    assert records.three_sigma_spread([0.88, 1.21]) == pytest.approx(0.07)
    assert records.three_sigma_spread([1.21, 0.88]) == pytest.approx(0.07)
    assert records.three_sigma_spread([1.03, 0.91]) == pytest.approx(0.03)


def test_pair_offset():
    # 7 mV um over 7 x 0.45 um, two devices
    assert records.pair_offset(7e-3, 7.0, 0.45) == pytest.approx(5.578e-3, rel=1e-3)


def test_misses_both_signs_and_trim_errors():
    outcomes = [(0, {}, 10, 16, 0.29, 0.1, None), (1, {}, 10, 16, 0.31, 0.1, None),
                (2, {}, 10, 16, -0.31, 0.1, None), (3, {}, None, None, None, None, "f0 needs TF 130.2")]
    assert [outcome[0] for outcome in records.misses(outcomes)] == [1, 2, 3]


def test_sample_parts_is_seeded_and_nominal_without_spread():
    spreads = [records.Spread(key, 0.0, "%", "") for key in records.SPREAD_KEYS]
    parts = records.sample_parts(spreads, 3)
    assert all(arguments == {"r_ref": 1.0, "c0": 1.0, "r_bo": 1.0, "mirror": 0.0, "da1_offset": 0.0,
                             "cmp_offsets": (0.0, 0.0)} for _, arguments in parts)
    spreads = [records.Spread(key, 0.01, "%", "") for key in records.SPREAD_KEYS]
    first = records.sample_parts(spreads, 5)
    again = records.sample_parts(spreads, 5)
    assert [arguments["r_ref"] for _, arguments in first] == [arguments["r_ref"] for _, arguments in again]
    with pytest.raises(records.RecordError):
        records.sample_parts(spreads[:-1], 5)


# ---- the report and the records it reads

@pytest.fixture
def kit(tmp_path):
    root = tmp_path / "pdk"
    path = root / records.KIT_MISMATCH
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_pmos_delvto_mm  = 0.0045\n")
    return root


@pytest.fixture
def report_copy(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(REPORT_CASE, folder)
    return folder


def test_spreads_from_the_case(kit):
    report = records.Report(REPORT_CASE / "report.json")
    assert report.verdict == "OPEN"
    spreads = {spread.key: spread for spread in records.report_spreads(report, CASES / "records_daoffset.txt", kit)}
    assert set(spreads) == set(records.SPREAD_KEYS)
    assert spreads["mirror"].sigma == pytest.approx(np.std(CASE_D50, ddof=1) / 2 / 100)
    at_16 = [r * (trim.RBO_MAIN + code) / (trim.RBO_MAIN + 16) for r, code in CASE_RBO]
    assert spreads["r_bo_mismatch"].sigma == pytest.approx(np.std(at_16, ddof=1) / np.mean(at_16))
    assert spreads["da1_offset"].sigma == pytest.approx(0.416e-3)
    width, length = records.device_size(records.CMP_NETLIST, "XMN1")
    assert spreads["cmp_high"].sigma == pytest.approx(records.pair_offset(7e-3, width, length))
    model = {name: report.run("model", name) for name in records.CORNERS}
    ratios = [(run.vdd / run["i0_ua"]) / (3.3 / model["tt"]["i0_ua"]) for run in (model["ss_cold"], model["ff_hot"])]
    assert spreads["r_ref"].sigma == pytest.approx(max(abs(ratio - 1) for ratio in ratios) / 3)
    assert "not measured by CI" in spreads["cmp_low"].source
    assert "not a CI run" in spreads["da1_offset"].source


def test_missing_report(tmp_path):
    with pytest.raises(records.RecordError, match="no signoff report"):
        records.Report(tmp_path / "report.json")


@pytest.mark.parametrize("text", ['{"verdict": "PASS", "figures": {"spec.f0_trim"', "[1, 2]", '{"verdict": "PASS"}',
                                  '{"figures": {}}', "\x00\x01garbage"])
def test_garbled_report(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(records.RecordError):
        records.Report(path)


def test_missing_figure_in_a_run(report_copy, kit):
    log = report_copy / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("c0_pf")))
    with pytest.raises(records.RecordError, match="c0_pf"):
        records.report_spreads(records.Report(report_copy / "report.json"), CASES / "records_daoffset.txt", kit)


def test_figure_printed_twice(report_copy):
    log = report_copy / "spec" / "trimmed" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text() + "d50_pct = 51.0\n")
    run = records.Report(report_copy / "report.json").samples("trimmed", "tt")[1]
    with pytest.raises(records.RecordError, match="d50_pct"):
        run["d50_pct"]


def test_missing_run(report_copy, kit):
    (report_copy / "spec" / "model" / "ff_hot" / "command.log").unlink()
    with pytest.raises(records.RecordError, match="ff_hot"):
        records.report_spreads(records.Report(report_copy / "report.json"), CASES / "records_daoffset.txt", kit)


def test_missing_header_supply(report_copy):
    header = report_copy / "spec" / "model" / "tt" / "header.spice"
    header.write_text(header.read_text().replace(".param vdd=3.3", ""))
    with pytest.raises(records.RecordError, match="vdd"):
        records.Report(report_copy / "report.json").run("model", "tt")


def test_logs_of_another_run(report_copy, kit):
    path = report_copy / "report.json"
    data = json.loads(path.read_text())
    data["figures"]["spec.duty_center_mismatch"] = 47.0
    path.write_text(json.dumps(data))
    with pytest.raises(records.RecordError, match="duty_center_mismatch"):
        records.report_spreads(records.Report(path), CASES / "records_daoffset.txt", kit)


def test_report_lacking_a_row_figure(report_copy, kit):
    path = report_copy / "report.json"
    data = json.loads(path.read_text())
    del data["figures"]["spec.model_agreement"]
    path.write_text(json.dumps(data))
    with pytest.raises(records.RecordError, match="model_agreement"):
        records.report_spreads(records.Report(path), CASES / "records_daoffset.txt", kit)


def test_daoffset_record(tmp_path):
    assert records.daoffset_sigma(CASES / "records_daoffset.txt") == pytest.approx(0.416e-3)
    garbled = tmp_path / "daoffset.txt"
    garbled.write_text("da_offset tt mismatch: vos_mv=-0.73..0.77\n")
    with pytest.raises(records.RecordError):
        records.daoffset_sigma(garbled)
    with pytest.raises(records.RecordError):
        records.daoffset_sigma(tmp_path / "none.txt")


def test_kit_coefficients(kit, tmp_path):
    assert records.kit_coefficients(kit) == {"nmos": 0.007, "pmos": 0.0045}
    with pytest.raises(records.RecordError):
        records.kit_coefficients(tmp_path / "nokit")


def test_trimparts_exits_nonzero_without_a_report(tmp_path, capsys):
    assert records.main(["trimparts", "--report", str(tmp_path / "report.json")]) != 0
    assert "no signoff report" in capsys.readouterr().err


def test_every_record_names_its_target_and_commit():
    folder = Path(__file__).resolve().parent.parent / "doc" / "runs"
    records_found = sorted(folder.glob("*.txt"))
    assert records_found
    for path in records_found:
        first = path.read_text().splitlines()[0]
        assert re.match(r"# make [a-z]+,? .*\b[0-9a-f]{7}\b", first), f"{path.name}: {first[:80]}"
