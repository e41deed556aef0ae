"""Records of the model outside CI: python3 -m kitebridge.records linearity|allan|trimparts."""

import argparse
import contextlib
import io
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kitebridge import characterize, model, noise, trim, waves
from kitebridge.bench import MODEL_GAMMAS
from kitebridge.ngspice import ROOT, TRIM_TEMP, TRIM_VDD, BenchError, corner_from_process

# sign-off corners as processes outside signoff: process, vdd, vddd, temp
CORNERS = {"tt": ("tt", 3.3, 1.2, 27.0), "ss_cold": ("ss", 3.0, 1.08, -40.0), "ff_hot": ("ff", 3.6, 1.32, 125.0)}
FOLDER = ROOT / "build" / "records"
MID_CODES = (64, 16)
# at most two ngspice runs at a time
WORKERS = 2

GAMMAS = np.linspace(-2000e-6, 2000e-6, 41)
RB_RATIOS = np.linspace(0.9, 1.1, 21)
# the model bench's own points, so that k in the noise figures is the bench's own
NOISE_GAMMAS = MODEL_GAMMAS
GATES_S = 1e-4 * np.array([1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000])

PARTS = 200
SEED = 1
F0_LIMIT_PCT = 0.3
REPORT = Path("build/signoff/kitebridge/report.json")
DAOFFSET = ROOT / "doc" / "runs" / "daoffset.txt"
KIT_MISMATCH = Path("ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")
CMP_NETLIST = ROOT / "netlist" / "kb_cmp.sp"

MODEL_NOTE = ("Figures come from the model (kitebridge/model.py) with parameters from block runs "
              "(kitebridge/characterize.py) of the schematic netlists in netlist/, kb_igen included as its schematic, "
              "on the kit's models outside signoff.")

FAILURES = (BenchError, waves.WaveError, trim.TrimError, RuntimeError, OSError, ValueError)


class RecordError(RuntimeError):
    """A report or a figure that a record needs is missing or unreadable."""


# ---- arithmetic ----------------------------------------------------------------------------------------------

def best_line(x, y):
    """Least-squares line through (x, y): slope, offset and y's deviation from it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset), y - (slope * x + offset)


def gamma_linearity(gammas, frequencies):
    """k, nonlinearity and the largest deviation of f against gamma."""
    gammas = np.asarray(gammas, dtype=float)
    slope, offset, deviation = best_line(gammas, frequencies)
    span = abs(slope) * (gammas.max() - gammas.min())
    if not span > 1e-9 * float(np.mean(np.abs(frequencies))):
        raise RecordError("f does not move with gamma")
    worst = int(np.argmax(np.abs(deviation)))
    return {"k_khz": slope * 1e-6, "k": slope / offset, "nl_pct": 100 * abs(deviation[worst]) / span,
            "deviation_hz": float(deviation[worst]), "worst_gamma": float(gammas[worst]), "deviations": deviation}


def duty_linearity(ratios, duties, used=None):
    """Slope in points per % of R_B against R_bo, the duty at R_B = R_bo and the largest deviation in points.

    The line is fitted to the points that `used` marks (all by default); deviations are given for every point."""
    ratios = np.asarray(ratios, dtype=float)
    change = 100 * (ratios - 1)
    points = 100 * np.asarray(duties, dtype=float)
    used = np.ones(len(ratios), dtype=bool) if used is None else np.asarray(used, dtype=bool)
    if np.any(np.diff(change) <= 0):
        raise RecordError("R_B ratios must rise")
    if np.count_nonzero(used) < 3:
        raise RecordError(f"{np.count_nonzero(used)} duty points to fit, not three or more")
    slope, offset = best_line(change[used], points[used])[:2]
    deviation = points - (slope * change + offset)
    worst = int(np.flatnonzero(used)[np.argmax(np.abs(deviation[used]))])
    return {"slope_pts": slope, "centre_pct": float(np.interp(0.0, change, points)),
            "deviation_pts": float(deviation[worst]), "worst_ratio": float(ratios[worst]), "deviations": deviation}


def distribution(values):
    """Count, mean, sample sigma, min and max."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise RecordError(f"a distribution needs two or more finite values, not {len(values)}")
    return {"count": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def histogram(values, width, bar=40):
    """Text histogram in bins of `width` on its multiples. A value on an edge counts in the bin above it."""
    indices = np.floor(np.asarray(values, dtype=float) / width + 1e-9).astype(int)
    if len(indices) == 0:
        raise RecordError("no values for a histogram")
    counts = {index: int(np.count_nonzero(indices == index)) for index in range(indices.min(), indices.max() + 1)}
    scale = max(1, math.ceil(max(counts.values()) / bar))
    lines = []
    for index, count in counts.items():
        lines.append(f"  {index * width:+8.3f} to {(index + 1) * width:+8.3f} {count:5d} {'#' * math.ceil(count / scale)}")
    if scale > 1:
        lines.append(f"  (# = {scale} parts)")
    return lines


def three_sigma_spread(factors):
    """Sigma of a relative spread whose corners stand at 3 sigma: the larger departure from 1, over 3."""
    return max(abs(factor - 1) for factor in factors) / 3


def pair_offset(coefficient_v_um, width_um, length_um):
    """Input-referred sigma of a pair from the threshold's Pelgrom coefficient, both devices."""
    return coefficient_v_um * math.sqrt(2) / math.sqrt(width_um * length_um)


# ---- the model -----------------------------------------------------------------------------------------------

def corner_at(name, folder, trim_conditions=False):
    process, vdd, vddd, temp = CORNERS[name]
    if trim_conditions:
        vdd, temp = TRIM_VDD, TRIM_TEMP
    return corner_from_process(process, vdd, vddd, temp, folder)


def characterized(corner, tf, tr):
    return characterize.parameters(characterize.characterize(corner, tf, tr))


def model_trim(parameters, spreads=None):
    """trim.trim on the model part that `parameters` describe at MID_CODES, read on the 1 kOhm reference bridge."""
    spreads = spreads or {}

    def read(tf, tr):
        part = model.part(parameters, tf, tr, reference=MID_CODES, **spreads)
        return model.frequency(part, 0.0), model.duty(part, 0.0)

    return trim.trim(read)


def block_line(parameters):
    p = parameters
    return (f"blocks: C0 {p.c0 * 1e12:.4f} pF, window {p.window:.4f} V, I_0 {(p.i_source + p.i_sink) / 2 * 1e6:.3f} uA, "
            f"I_B {p.i_bridge * 1e6:.2f} uA, R_bo {p.r_bo:.1f} Ohm, G_DA {model.transconductance(p) * 1e3:.4f} mS, "
            f"delay {float(np.mean([p.delay_bottom, p.delay_top])) * 1e9:.2f} ns, "
            f"DA1 lag {(p.da_lag_fall + p.da_lag_rise) / 2 * 1e9:.2f} ns")


def corner_words(name, trim_conditions=False):
    process, vdd, _, temp = CORNERS[name]
    if trim_conditions:
        vdd, temp = TRIM_VDD, TRIM_TEMP
    return f"{process}, {vdd:g} V, {temp:g} C"


def quietly(function, failures=FAILURES):
    """Run function with what it prints kept: (result, printed, error)."""
    stream = io.StringIO()
    with contextlib.redirect_stdout(stream):
        try:
            return function(), stream.getvalue(), None
        except failures as error:
            return None, stream.getvalue(), f"{type(error).__name__}: {error}"


def over_corners(task):
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(task, CORNERS))


# ---- linearity -----------------------------------------------------------------------------------------------

def linearity_corner(name):
    """Block runs at the corner at mid-scale codes, the model's trim at 27 C and 3.3 V, and block runs at the
    trimmed codes. Each step's failure is kept and the steps after it that need it are left out."""
    started = time.time()
    folder = FOLDER / "linearity" / name
    result = {"name": name, "steps": [], "parameters": {}, "trim": None}

    def step(label, function):
        value, printed, error = quietly(function)
        result["steps"].append((label, printed, error))
        return value

    mid = step("block runs at TF 64, TR 16", lambda: characterized(corner_at(name, folder / "mid"), *MID_CODES))
    if mid is not None:
        result["parameters"]["untrimmed"] = (MID_CODES, mid)
    # tt is the tester's own condition, so its mid-scale runs serve the trim
    _, vdd, _, temp = CORNERS[name]
    if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
        at_trim = mid
    else:
        at_trim = step("block runs at 27 C and 3.3 V, TF 64, TR 16",
                       lambda: characterized(corner_at(name, folder / "trim", True), *MID_CODES))
    # Where the runs at 27 C and 3.3 V fail, the corner's own runs stand in for the trim, and the codes say so.
    label = "trimmed"
    if at_trim is None and mid is not None:
        at_trim, label = mid, "trimmed_at_corner"
    if at_trim is not None:
        result["trim"] = step("model trim", lambda: model_trim(at_trim))
        result["trim_label"] = label
    if result["trim"] is not None:
        tf, tr, _ = result["trim"]
        trimmed = step(f"block runs at TF {tf}, TR {tr}", lambda: characterized(corner_at(name, folder / "trimmed"), tf, tr))
        if trimmed is not None:
            result["parameters"][label] = ((tf, tr), trimmed)
    result["seconds"] = time.time() - started
    return result


def linearity_figures(parameters):
    """f against gamma at R_B = R_bo, then duty and f against R_B at gamma 0."""
    p = parameters
    frequencies = np.array([model.frequency(p, gamma, p.r_bo) for gamma in GAMMAS])
    bridges = RB_RATIOS * p.r_bo
    duties = np.array([model.duty(p, 0.0, r_bridge) for r_bridge in bridges])
    rb_frequencies = np.array([model.frequency(p, 0.0, r_bridge) for r_bridge in bridges])
    # DA2's transfer is measured over R_B 800 to 1250 Ohm; the model holds its current at the ends beyond that
    v_top = p.i_bridge * bridges - p.i_bo * p.r_bo
    inside = (v_top >= p.da2_voltage.min()) & (v_top <= p.da2_voltage.max())
    centre = int(np.argmin(np.abs(RB_RATIOS - 1)))
    return {"frequencies": frequencies, "gamma": gamma_linearity(GAMMAS, frequencies),
            "bridges": bridges, "duties": duties, "inside": inside,
            "duty": duty_linearity(RB_RATIOS, duties, inside),
            "rb_frequencies": rb_frequencies,
            "rb_shift_ppm": 1e6 * (rb_frequencies / rb_frequencies[centre] - 1)}


def print_linearity(name, label, codes, parameters, summary):
    figures = linearity_figures(parameters)
    gamma, duty = figures["gamma"], figures["duty"]
    f0 = figures["frequencies"][len(GAMMAS) // 2]
    print(f"-- {name}, TF {codes[0]}, TR {codes[1]} ({label})")
    print(block_line(parameters))
    print(f"f against gamma at R_B = R_bo ({parameters.r_bo:.1f} Ohm): f0 {f0 / 1e3:.3f} kHz, k {gamma['k_khz']:.3f} kHz "
          f"per 1000 ppm ({gamma['k']:.2f} per unit gamma), nonlinearity {gamma['nl_pct']:.4f}% of span, largest "
          f"deviation {gamma['deviation_hz']:+.1f} Hz at {gamma['worst_gamma'] * 1e6:+.0f} ppm")
    print(f"duty against R_B at gamma 0: slope {duty['slope_pts']:.4f} points per %, centre {duty['centre_pct']:.3f}% at "
          f"R_B = R_bo, largest deviation {duty['deviation_pts']:+.4f} points at R_B = {duty['worst_ratio']:.2f} R_bo")
    outside = int(np.count_nonzero(~figures["inside"]))
    if outside:
        print(f"note: {outside} of {len(RB_RATIOS)} R_B points lie outside DA2's measured transfer (R_B 800 to 1250 Ohm), "
              f"where the model holds DA2's current at the end of its sweep; they are left out of the duty's line and "
              f"its largest deviation (in_sweep 0 below)")
    shift = figures["rb_shift_ppm"]
    print(f"f against R_B at gamma 0: largest shift {np.max(np.abs(shift)):.3g} ppm from R_B = R_bo. The model carries R_B "
          f"into f only through gamma I_B R_B, so at gamma 0 this is zero by construction; the transistors' figure is "
          f"trimmed.rb_df_pct")
    print(f"## f_gamma {name} {label} TF {codes[0]} TR {codes[1]}")
    print(f"{'gamma_ppm':>10} {'f_hz':>13} {'deviation_hz':>13}")
    for value, frequency, deviation in zip(GAMMAS, figures["frequencies"], gamma["deviations"]):
        print(f"{value * 1e6:10.0f} {frequency:13.2f} {deviation:13.3f}")
    print()
    print(f"## duty_rb {name} {label} TF {codes[0]} TR {codes[1]}")
    print(f"{'rb_ratio':>10} {'rb_ohm':>9} {'duty_pct':>9} {'deviation_pts':>14} {'f_hz':>13} {'in_sweep':>9}")
    for ratio, bridge, value, deviation, frequency, inside in zip(RB_RATIOS, figures["bridges"], figures["duties"],
                                                                 duty["deviations"], figures["rb_frequencies"],
                                                                 figures["inside"]):
        print(f"{ratio:10.3f} {bridge:9.2f} {100 * value:9.4f} {deviation:14.5f} {frequency:13.2f} {int(inside):9d}")
    print()
    summary.append((name, label, codes, f0, gamma, duty, float(np.max(np.abs(shift))), outside))


def record_linearity():
    print("# kitebridge linearity record: f against gamma and duty against R_B at three corners")
    print(MODEL_NOTE)
    print("The trimmed codes are the model's own trim (kitebridge/trim.py on model parts, 1 kOhm reference bridge, "
          "gamma 0) at the corner's process at 27 C and 3.3 V, from block runs made there, and the trimmed part is then "
          "characterized again at the corner at those codes. Both code sets are read with R_B equal to the part's R_bo.")
    print("DA2's transfer is measured at R_B from 800 to 1250 Ohm in 25 Ohm steps and interpolated linearly between "
          "them, so the duty's departure from its line is resolved at those points alone.")
    print()
    results = over_corners(linearity_corner)
    failed = False
    summary = []
    for result in results:
        name = result["name"]
        print(f"== {name} ({corner_words(name)}), {result['seconds']:.0f} s")
        for label, printed, error in result["steps"]:
            for line in printed.splitlines():
                print(f"{label}: {line}")
            if error:
                failed = True
                print(f"FAILED {label}: {error}")
        if result["trim"] is not None:
            tf, tr, details = result["trim"]
            where = corner_words(name, True)
            if result["trim_label"] == "trimmed_at_corner":
                where = (f"{corner_words(name)} on this corner's own block runs, because those at 27 C and 3.3 V "
                         f"failed; these codes are not the tester's")
            print(f"trim at {where}: TF {tf}, TR {tr} (reset reading {details['f_reset_hz'] / 1e3:.3f} kHz, "
                  f"duty {100 * details['duty_reset']:.3f}%; predicted TF {details['tf_predicted']}, read "
                  f"{details['f_predicted_hz'] / 1e3:.3f} kHz)")
        for label in ("untrimmed", "trimmed", "trimmed_at_corner"):
            if label in result["parameters"]:
                codes, parameters = result["parameters"][label]
                try:
                    print_linearity(name, label, codes, parameters, summary)
                except (RecordError, ValueError) as error:
                    failed = True
                    print(f"FAILED {name} {label}: {error}")
        print()

    print("summary (model; parameters from block runs of the schematic netlists)")
    print(f"{'corner':8} {'codes':>10} {'':17} {'f0_khz':>9} {'k_khz':>8} {'nl_pct':>7} {'dev_hz':>7} {'slope_pts':>9} "
          f"{'d50_pct':>8} {'dev_pts':>8} {'rb_shift_ppm':>12} {'rb_outside':>10}")
    for name, label, codes, f0, gamma, duty, shift, outside in summary:
        print(f"{name:8} {f'{codes[0]}/{codes[1]}':>10} {label:17} {f0 / 1e3:9.3f} {gamma['k_khz']:8.3f} {gamma['nl_pct']:7.4f} "
              f"{gamma['deviation_hz']:+7.1f} {duty['slope_pts']:9.4f} {duty['centre_pct']:8.3f} {duty['deviation_pts']:+8.4f} "
              f"{shift:12.3g} {outside:10d}")
    if failed:
        print("some steps failed (above): the record is incomplete")
    return 1 if failed else 0


# ---- allan ---------------------------------------------------------------------------------------------------

def allan_corner(name):
    started = time.time()

    def run():
        corner = corner_at(name, FOLDER / "allan" / name)
        parameters = characterized(corner, *MID_CODES)
        frequencies = [model.frequency(parameters, gamma) for gamma in NOISE_GAMMAS]
        slope, _, _ = best_line(NOISE_GAMMAS, frequencies)
        f0 = frequencies[len(NOISE_GAMMAS) // 2]
        current = (parameters.i_source + parameters.i_sink) / 2
        settings = {"f_hz": f0, "i0_a": current, "g_da_s": model.transconductance(parameters),
                    "slope_v_per_s": current / parameters.c0, "k": slope / f0,
                    "rb_ohm": 1000.0, "ib_a": parameters.i_bridge, "temp_c": corner.temp}
        densities = noise.block_noise(corner, *MID_CODES)
        table = noise.gate_deviation(densities, settings, GATES_S)
        return {"settings": settings, "table": table, "summary": noise.summary(densities, settings),
                "cpu": densities.cpu_seconds}

    value, printed, error = quietly(run, FAILURES + (noise.NoiseError,))
    return {"name": name, "value": value, "printed": printed, "error": error, "seconds": time.time() - started}


def record_allan():
    print("# kitebridge noise record: deviation of gamma read over a gate, at three corners")
    print(MODEL_NOTE)
    print("The noise is an estimate: ngspice has no periodic noise analysis, so each block's .noise is taken in its "
          "static clocked states (kitebridge/noise.py) and the model turns the densities into the two-sample deviation "
          "of gamma at each gate. Counter quantization is excluded. Codes TF 64, TR 16 and a 1 kOhm bridge at gamma 0, "
          "as in the model bench.")
    print()
    failed = False
    rows = []
    for result in over_corners(allan_corner):
        name = result["name"]
        print(f"== {name} ({corner_words(name)}), {result['seconds']:.0f} s")
        for line in result["printed"].splitlines():
            print(line)
        if result["error"]:
            failed = True
            print(f"FAILED {name}: {result['error']}")
            print()
            continue
        value = result["value"]
        settings, table = value["settings"], value["table"]
        print(value["summary"])
        print(f"f0 {settings['f_hz'] / 1e3:.3f} kHz, k {settings['k']:.2f} per unit gamma, I_0 {settings['i0_a'] * 1e6:.3f} uA, "
              f"G_DA {settings['g_da_s'] * 1e3:.4f} mS, ramp {settings['slope_v_per_s'] / 1e6:.3f} V/us")
        print("CPU seconds of the .noise runs: " + ", ".join(f"{key} {seconds:.2f}" for key, seconds in value["cpu"].items()))
        print(f"## noise_gate {name}")
        sources = list(table.rows)
        print(f"{'gate_ms':>9} " + " ".join(f"{source:>14}" for source in sources) + f" {'total':>10}")
        for index, gate in enumerate(table.gates_s):
            print(f"{gate * 1e3:9.4g} " + " ".join(f"{table.rows[source][index]:14.4f}" for source in sources)
                  + f" {table.total[index]:10.4f}")
        print()
        rows.append((name, float(np.interp(np.log(1e-3), np.log(table.gates_s), table.total))))
    print("summary: total deviation of gamma at a 1 ms gate, ppm of gamma (model, estimated from .noise)")
    for name, value in rows:
        print(f"{name:8} {value:8.4f}")
    if failed:
        print("some corners failed (above): the record is incomplete")
    return 1 if failed else 0


# ---- the signoff report --------------------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", re.M)


def printed_figures(text):
    """{name: [values]} of the 'name = value' lines that a command bench printed."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        figures.setdefault(name, []).append(float(value))
    return figures


@dataclass
class Run:
    """What one run of a command bench printed, with its supply and temperature."""
    point: str
    figures: dict
    vdd: float
    temp: float
    source: str

    def __getitem__(self, name):
        values = self.figures.get(name, [])
        if len(values) != 1 or not math.isfinite(values[0]):
            found = "no value" if not values else f"values {values}"
            raise RecordError(f"{self.source}: figure {name} has {found}, not one finite value")
        return values[0]


class Report:
    """A signoff report and the run folders beside it.

    report.json keeps only each row's worst figure, so every other figure is read from the command logs that the
    same run leaves in spec/BENCH/POINT/ next to it."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise RecordError(f"{self.path}: no signoff report; run `signoff run signoff/kitebridge.toml` or give --report")
        try:
            data = json.loads(self.path.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise RecordError(f"{self.path}: not a signoff report ({error})") from None
        if not (isinstance(data, dict) and isinstance(data.get("verdict"), str) and isinstance(data.get("figures"), dict)):
            raise RecordError(f"{self.path}: garbled signoff report, with no verdict or figures")
        self.data = data
        self.runs = self.path.parent / "spec"

    @property
    def verdict(self):
        return self.data["verdict"]

    def figure(self, name):
        value = self.data["figures"].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{self.path}: no figure {name}")
        return float(value)

    def run(self, bench, point):
        folder = self.runs / bench / point
        log = folder / "command.log"
        header = folder / "header.spice"
        for path in (log, header):
            if not path.is_file():
                raise RecordError(f"{path}: missing, so the report has no run of bench {bench} at {point}")
        settings = {}
        for line in header.read_text(errors="replace").splitlines():
            match = re.match(r"\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", line, re.I) or \
                re.match(r"\.temp\s+([-+0-9.eE]+)\s*$", line, re.I)
            if match:
                settings["vdd" if "vdd" in line.lower() else "temp"] = float(match.group(1))
        if set(settings) != {"vdd", "temp"}:
            raise RecordError(f"{header}: no .param vdd or .temp")
        return Run(point, printed_figures(log.read_text(errors="replace")), settings["vdd"], settings["temp"],
                   str(log))

    def samples(self, bench, corner):
        """Every mismatch sample of a bench at a corner, in order."""
        folders = sorted(self.runs.glob(f"{bench}/{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(folders) < 2:
            raise RecordError(f"{self.runs / bench}: {len(folders)} mismatch samples at {corner}, not two or more")
        return [self.run(bench, folder.name) for folder in folders]

    def check_worst(self, row, values):
        """The report's worst figure of a row must be one of the values read beside it, or the logs are not this
        run's."""
        worst = self.figure(f"spec.{row}")
        if not any(math.isclose(worst, value, rel_tol=1e-6, abs_tol=1e-12) for value in values):
            raise RecordError(f"{self.path}: spec.{row} is {worst:g}, which no run beside the report printed "
                              f"({', '.join(f'{value:g}' for value in values)})")


def daoffset_sigma(path):
    """DA1's input offset sigma in V from the record of make daoffset."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record of make daoffset")
    found = re.findall(r"vos_mv=\S+?\(sigma ([-+0-9.eE]+)\)", path.read_text(errors="replace"))
    if len(found) != 1:
        raise RecordError(f"{path}: {len(found)} sigmas of vos_mv, not one")
    return float(found[0]) * 1e-3


def kit_coefficients(pdk_root):
    """The kit's threshold mismatch coefficients of the hv NMOS and PMOS, V um."""
    path = Path(pdk_root) / KIT_MISMATCH
    if not path.is_file():
        raise RecordError(f"{path}: the kit's mismatch parameters are missing")
    text = path.read_text(errors="replace")
    values = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_hv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.M)
        if not match:
            raise RecordError(f"{path}: no sg13g2_hv_{kind}_delvto_mm")
        values[kind] = float(match.group(1))
    return values


def device_size(netlist, name):
    """w and l in um of one instance of a netlist."""
    match = re.search(rf"^{name}\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise RecordError(f"{netlist}: no instance {name} with w and l in um")
    return float(match.group(1)), float(match.group(2))


@dataclass
class Spread:
    key: str
    sigma: float
    unit: str
    source: str


def report_spreads(report, daoffset=DAOFFSET, pdk_root=None):
    """Every spread of the sampled parts, with where it comes from."""
    model_runs = {name: report.run("model", name) for name in CORNERS}
    report.check_worst("model_agreement", [run["f_err_pct"] for run in model_runs.values()])
    samples = report.samples("trimmed", "tt")
    report.check_worst("duty_center_mismatch", [run["d50_pct"] for run in samples])

    tt = model_runs["tt"]
    others = [run for name, run in model_runs.items() if name != "tt"]
    # I_0 follows VDD / R_ref
    r_ref = [(run.vdd / run["i0_ua"]) / (tt.vdd / tt["i0_ua"]) for run in others]
    c0 = [run["c0_pf"] / tt["c0_pf"] for run in others]
    r_bo = [run["rbo_ohm"] / tt["rbo_ohm"] for run in others]
    corners_text = " and ".join(f"{name} ({run.vdd:g} V, {run.temp:g} C)" for name, run in model_runs.items() if name != "tt")

    def factors(values):
        return ", ".join(f"{100 * (value - 1):+.2f}%" for value in values)

    process_note = (f"model bench at {corners_text} against tt, each corner taken as 3 sigma; they include the "
                    f"corners' temperatures and supplies, so they overstate what a 27 C trim sees")
    spreads = [
        Spread("r_ref", three_sigma_spread(r_ref), "%",
               f"model.i0_ua as VDD / I_0: {factors(r_ref)} from the {process_note}"),
        Spread("c0", three_sigma_spread(c0), "%", f"model.c0_pf: {factors(c0)}, same runs"),
        Spread("r_bo_process", three_sigma_spread(r_bo), "%", f"model.rbo_ohm at TR 16: {factors(r_bo)}, same runs"),
    ]

    # a sample's R_bo is read at its own TR code, so each goes back to TR 16 by the bank's law first
    at_reference = np.array([run["rbo_ohm"] * (trim.RBO_MAIN + run["tr_code"]) / (trim.RBO_MAIN + trim.TR_REFERENCE)
                             for run in samples])
    d50 = np.array([run["d50_pct"] for run in samples])
    count = len(samples)
    spreads += [
        Spread("r_bo_mismatch", float(at_reference.std(ddof=1) / at_reference.mean()), "%",
               f"trimmed.rbo_ohm over the {count} mismatch samples at tt, each taken back to TR 16; a sigma of "
               f"{count} samples is itself uncertain by about {100 / math.sqrt(2 * (count - 1)):.0f}%"),
        Spread("mirror", float(d50.std(ddof=1) / trim.DUTY_SLOPE / 100), "%",
               f"trimmed.d50_pct over the {count} samples at tt, at {trim.DUTY_SLOPE:g} points per 1% of I_B against "
               f"I_Bo; DA2's offset and the delays' mismatch are in it too, so it overstates the mirror"),
        Spread("da1_offset", daoffset_sigma(daoffset), "mV",
               f"{Path(daoffset).name}, the record of make daoffset (20 samples at tt), not a CI run"),
    ]

    # No CI run samples the comparators' offsets. Their input pairs' threshold mismatch from the kit's own
    # coefficients stands in; the loads' mismatch is left out, so it understates.
    coefficients = kit_coefficients(pdk_root or os.environ.get("PDK_ROOT", ""))
    for key, device, kind, threshold in (("cmp_high", "XMN1", "nmos", "C1 at 3 VDD/4, NMOS pair"),
                                         ("cmp_low", "XMP1", "pmos", "C2 at VDD/4, PMOS pair")):
        width, length = device_size(CMP_NETLIST, device)
        spreads.append(Spread(key, pair_offset(coefficients[kind], width, length), "mV",
                              f"not measured by CI: {threshold} {width:g}/{length:g} um with the kit's "
                              f"sg13g2_hv_{kind}_delvto_mm {coefficients[kind] * 1e3:g} mV um, loads left out"))
    return spreads


# ---- trimparts -----------------------------------------------------------------------------------------------

SPREAD_KEYS = ("r_ref", "c0", "r_bo_process", "r_bo_mismatch", "mirror", "da1_offset", "cmp_high", "cmp_low")


def sample_parts(spreads, count=PARTS, seed=SEED):
    """Draws of every spread for each part (relative, or V for offsets), and the model.part arguments."""
    sigma = {spread.key: spread.sigma for spread in spreads}
    if set(sigma) != set(SPREAD_KEYS):
        raise RecordError(f"spreads {sorted(sigma)}, not {sorted(SPREAD_KEYS)}")
    draws = np.random.default_rng(seed).standard_normal((count, len(SPREAD_KEYS)))
    parts = []
    for row in draws:
        draw = {key: sigma[key] * value for key, value in zip(SPREAD_KEYS, row)}
        arguments = {"r_ref": 1 + draw["r_ref"], "c0": 1 + draw["c0"],
                     "r_bo": (1 + draw["r_bo_process"]) * (1 + draw["r_bo_mismatch"]), "mirror": draw["mirror"],
                     "da1_offset": draw["da1_offset"], "cmp_offsets": (draw["cmp_high"], draw["cmp_low"])}
        parts.append((draw, arguments))
    return parts


def trim_parts(parameters, parts):
    """Each part trimmed from its own readings: (index, draw, tf, tr, f0 error %, R_bo error %, error text)."""
    outcomes = []
    for index, (draw, arguments) in enumerate(parts):
        try:
            tf, tr, _ = model_trim(parameters, arguments)
        except trim.TrimError as error:
            outcomes.append((index, draw, None, None, None, None, str(error)))
            continue
        trimmed = model.part(parameters, tf, tr, reference=MID_CODES, **arguments)
        f0_error = 100 * (model.frequency(trimmed, 0.0) / trim.F0_TARGET - 1)
        rbo_error = 100 * (trimmed.r_bo / trim.RBO_TARGET - 1)
        outcomes.append((index, draw, tf, tr, f0_error, rbo_error, None))
    return outcomes


def misses(outcomes, limit=F0_LIMIT_PCT):
    """Parts that raised a TrimError or whose f0 lies outside +-limit %."""
    return [outcome for outcome in outcomes if outcome[6] is not None or abs(outcome[4]) > limit]


def draw_text(draw):
    return ", ".join(f"{key} {value * 1e3:+.3f} mV" if key in ("da1_offset", "cmp_high", "cmp_low")
                     else f"{key} {100 * value:+.3f}%" for key, value in draw.items())


def print_distribution(title, values, width):
    stats = distribution(values)
    print(f"{title}: mean {stats['mean']:+.4f}, sigma {stats['sigma']:.4f}, min {stats['min']:+.4f}, "
          f"max {stats['max']:+.4f} over {stats['count']} parts")
    for line in histogram(values, width):
        print(line)


def record_trimparts(report_path, daoffset, count):
    print(f"# kitebridge trim on {count} model parts")
    try:
        report = Report(report_path)
        spreads = report_spreads(report, daoffset)
    except RecordError as error:
        print(f"error: trimparts: {error}", file=sys.stderr)
        return 2
    print(MODEL_NOTE)
    print(f"The base parameters are block runs at tt, 27 C, 3.3 V, TF 64, TR 16. Each part is trimmed by "
          f"kitebridge/trim.py from its own two frequency readings and one duty reading on the 1 kOhm reference bridge "
          f"at gamma 0, 27 C and 3.3 V, all on the model. Parts are drawn with numpy's default_rng({SEED}).")
    print(f"Spreads from the signoff report {report.path} (verdict {report.verdict}) and the runs beside it:")
    print(f"{'spread':14} {'sigma':>9}  source")
    for spread in spreads:
        value = 100 * spread.sigma if spread.unit == "%" else 1e3 * spread.sigma
        print(f"{spread.key:14} {value:8.4f}{spread.unit:2} {spread.source}")
    print("R_bo's process and mismatch factors multiply; each offset is a signed draw.")
    print()

    started = time.time()
    result, printed, error = quietly(lambda: characterized(corner_at("tt", FOLDER / "trimparts" / "tt"), *MID_CODES))
    for line in printed.splitlines():
        print(line)
    if error:
        print(f"FAILED block runs at tt: {error}")
        return 1
    print(block_line(result) + f" ({time.time() - started:.0f} s)")

    outcomes = trim_parts(result, sample_parts(spreads, count))
    trimmed = [outcome for outcome in outcomes if outcome[6] is None]
    codes_tf = [outcome[2] for outcome in trimmed]
    codes_tr = [outcome[3] for outcome in trimmed]
    print(f"{len(trimmed)} of {count} parts trimmed; TF {min(codes_tf)} to {max(codes_tf)}, TR {min(codes_tr)} to "
          f"{max(codes_tr)}")
    print()
    print_distribution("f0 after trim, error in %", [outcome[4] for outcome in trimmed], 0.05)
    print()
    print_distribution("R_bo after trim, error in %", [outcome[5] for outcome in trimmed], 0.1)
    print()
    missed = misses(outcomes)
    print(f"parts outside +-{F0_LIMIT_PCT:g}% of f0 or not trimmed: {len(missed)} of {count}")
    for index, draw, tf, tr, f0_error, _, error in missed:
        what = f"TrimError: {error}" if error else f"TF {tf} TR {tr}, f0 error {f0_error:+.4f}%"
        print(f"  part {index}: {what}; {draw_text(draw)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the model outside CI")
    commands = parser.add_subparsers(dest="record", required=True)
    commands.add_parser("linearity", help="f against gamma and duty against R_B at three corners")
    commands.add_parser("allan", help="deviation of gamma against gate time at three corners")
    parts = commands.add_parser("trimparts", help="the trim on sampled model parts")
    parts.add_argument("--report", type=Path, default=REPORT, help="signoff report.json of a whole run")
    parts.add_argument("--daoffset", type=Path, default=DAOFFSET, help="record of make daoffset")
    parts.add_argument("--parts", type=int, default=PARTS)
    args = parser.parse_args(argv)

    if args.record == "linearity":
        status = record_linearity()
    elif args.record == "allan":
        status = record_allan()
    else:
        status = record_trimparts(args.report, args.daoffset, args.parts)
    sys.stdout.flush()
    return status


if __name__ == "__main__":
    sys.exit(main())
