"""Whole-circuit benches of kb_core: python3 -m kitebridge.bench NAME.

Under signoff each bench reads the corner from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and prints "name = value" lines. Outside signoff (make demo, make sim) the same decks are written
around the kit's models for the process named by --process.
"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kitebridge import characterize, model, noise, session, trim, waves
from kitebridge.ngspice import (CORNER_LIBS, ROOT, TIGHT, TRIM_TEMP, TRIM_VDD, BenchError,
                                code_params, code_pins, corner_from_environment, corner_from_process, emit, pins, run,
                                solvers, source_values)
from kitebridge.waves import FOUT_PER_CORE

# Timing of a run: the supplies ramp up in RAMP and the loop settles within START. After a 0.5 us ramp the core
# periods that start from 2.4 us at tt, 3.0 us at ss_cold and 2.8 us at ff_hot are within 3 ppm of the steady
# period (schematic runs at TF 58, TR 16, from time zero); the ones that start at 2.6 us at ss_cold and 2.3 us at
# ff_hot are 16 and 28 ppm off. A reading starts at the first output edge after START. After each
# change of codes or bridge the run goes on for SETTLE and then reads the first whole core period that follows:
# from one output edge to the fourth after it (two output periods, both halves of the chopping). The oscillator
# keeps no state across a turn, so that period is the part's steady period; the next change follows right after
# it, on the same running circuit.
RAMP = 0.5e-6
START = 3.0e-6
SETTLE = 0.4e-6
# A period that starts 0.4 to 0.5 us after a step of the bridge is within 1 ppm for gamma and 18 to 35 ppm for
# R_B and the wires (80 ppm at 0.2 us, 4 ppm from 0.7 us). After a change of the codes the period is 350 to 570
# ppm short 0.4 to 0.6 us later, 35 ppm 1.0 to 1.2 us later and within 4 ppm from 1.4 us (all three corners).
SETTLE_CODE = 1.5e-6

# a run reads at most this many core periods, and a reading waits at most ADVANCES pauses for its edges: a part
# that stops oscillating fails by count, not by time
MAX_READINGS = 24
MAX_CORE_PERIOD = 6e-6
ADVANCES = 40

@dataclass
class Segment:
    """One steady state of a run: codes and bridge settings, read over one whole core period."""
    tf: int
    tr: int
    gamma: float = 0.0
    r_bridge: float = 1000.0
    r_wire: float = 0.0


SIGNALS = ("v(fout)", "i(vsup)", "i(vsupd)", "v(xdut.v1)", "v(xdut.xopen.ibo)", "v(rbo)", "i(vrbo)")


WHOLE_CIRCUIT = ROOT / "tb" / "whole_circuit.sp"


def core_deck(corner, segment, title, solver=TIGHT, ramp=RAMP):
    """tb/whole_circuit.sp at the corner, its sources at the first segment; the bench drives the transient."""
    lines = [f"* {title}"] + corner.header + [f".include {corner.netlist}", solver]
    lines += [f".param ramp={ramp:g}"]
    lines += code_params(segment)
    lines += [f".param gamma={segment.gamma:.9g} rb={segment.r_bridge:.9g} rw={segment.r_wire:.9g}"]
    for line in WHOLE_CIRCUIT.read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        lines.append(f".include {(WHOLE_CIRCUIT.parent / match.group(1)).resolve()}" if match else line)
    return "\n".join(lines) + "\n"


@dataclass
class Reading:
    frequency: float
    duty: float
    idd: float
    vertex: float
    r_bo: float
    start: float
    stop: float


def vertex_delay(time_axis, fout, v1, level, start, stop):
    """Mean time from each falling FOUT edge, which follows the latch, to the triangle's next vertex."""
    _, falling = waves.crossings(time_axis, fout, level)
    falling = falling[(falling >= start) & (falling <= stop)]
    if len(falling) < 2:
        raise BenchError("fewer than two falling output edges in the window")
    delays = []
    for edge in falling:
        near = (time_axis >= edge - 50e-9) & (time_axis <= edge + 200e-9)
        values = v1[near]
        index = np.argmax(values) if values.mean() > level else np.argmin(values)
        delays.append(time_axis[near][index] - edge)
    return float(np.mean(delays))


class CoreRun:
    """One transient of the whole macro at one corner, held open: started once, then read change by change."""

    def __init__(self, corner, name, first, solver, open_session=None):
        self.corner = corner
        self.level = corner.vdd / 2
        horizon = START + MAX_READINGS * (SETTLE + 2 * MAX_CORE_PERIOD)
        deck = core_deck(corner, first, f"kitebridge {name} at {corner.name}", solver)
        self.session = (open_session or session.Session)(deck, corner.folder / name, SIGNALS, horizon=horizon)
        self.values = source_values(first, corner.vddd)
        self.period = 1.0 / trim.F0_TARGET * FOUT_PER_CORE
        self.readings = 0
        try:
            self.session.advance(START)
        except session.SessionError:
            self.session.close()
            raise

    def set(self, segment):
        """Change the sources that differ; the time to settle that the change needs."""
        settle = 0.0
        for source, value in source_values(segment, self.corner.vddd).items():
            if value != self.values[source]:
                self.session.alter(source, value)
                self.values[source] = value
                settle = max(settle, SETTLE_CODE if source.startswith(("vtf", "vtr")) else SETTLE)
        return settle

    def read(self, segment):
        """Set the segment and read the first whole core period that starts SETTLE (SETTLE_CODE after a change of
        codes) or more after the change."""
        if self.readings >= MAX_READINGS:
            raise BenchError(f"a run reads at most {MAX_READINGS} core periods")
        self.readings += 1
        now = self.session.now()
        earliest = now + self.set(segment)
        target = earliest + 0.75 * self.period
        for _ in range(ADVANCES):
            reached = self.session.advance(target)
            time_axis, values = self.session.waves()
            edges = waves.edges_after(time_axis, values[:, 0], self.level, earliest)
            if len(edges) > 2 * FOUT_PER_CORE:
                return self._reading(time_axis, values, edges[0], edges[2 * FOUT_PER_CORE])
            if len(edges) >= FOUT_PER_CORE + 1:
                # two edges of a core period's four: its end lies one more half core period on
                predicted = edges[0] + (edges[FOUT_PER_CORE] - edges[0]) * 2 * 1.01
                target = max(predicted, reached + 0.02 * self.period)
            else:
                target = reached + 0.25 * self.period
        raise BenchError(f"no whole core period within {ADVANCES} pauses after {earliest:.4g} s")

    def _reading(self, time_axis, values, start, stop):
        period = stop - start
        if period > MAX_CORE_PERIOD:
            raise BenchError(f"a core period of {period * 1e6:.3f} us, longer than {MAX_CORE_PERIOD * 1e6:g} us")
        self.period = period
        duty = waves.duty_between(time_axis, values[:, 0], self.level, start, stop)
        inside = (time_axis >= start) & (time_axis <= stop)
        current = -mean(time_axis[inside], values[inside, 1] + values[inside, 2])
        vertex = vertex_delay(time_axis, values[:, 0], values[:, 3], self.level, start, stop)
        drop = mean(time_axis[inside], values[inside, 4] - values[inside, 5])
        return_current = mean(time_axis[inside], values[inside, 6])
        if return_current <= 0:
            raise BenchError("no current flows out of RBO")
        return Reading(FOUT_PER_CORE / period, duty, current, vertex, drop / return_current, start, stop)

    def close(self):
        self.session.close()


class Core:
    """The readings of one part at one corner, on one running circuit.

    Where ngspice stops on a setting, the run starts again with the next one, repeats the segments read so far
    (their readings stay as they were) and goes on; it says so on the bench's output.
    """

    def __init__(self, corner, name):
        self.corner = corner
        self.name = name
        self.solvers = solvers(corner)
        self.attempt = 0
        self.run = None
        self.history = []
        self.wall = time.time()

    def read(self, segment):
        while True:
            try:
                if self.run is None:
                    folder = self.name if self.attempt == 0 else f"{self.name}.retry{self.attempt}"
                    self.run = CoreRun(self.corner, folder, self.history[0] if self.history else segment,
                                       self.solvers[self.attempt])
                    for earlier in self.history:
                        self.run.read(earlier)
                reading = self.run.read(segment)
                self.history.append(segment)
                return reading
            except session.SessionError as error:
                if not isinstance(error, session.SolverStop) or self.attempt == len(self.solvers) - 1:
                    raise BenchError(f"{self.name}: {error}") from None
                print(f"# {self.name}: timestep too small with '{self.solvers[self.attempt]}'; the run starts again "
                      f"with the next setting and repeats its {len(self.history)} readings", flush=True)
                if self.run is not None:
                    self.run.close()
                    self.run = None
                self.attempt += 1

    def close(self):
        if self.run is not None:
            self.run.close()
            self.run = None
        self.corner.seconds.append(time.time() - self.wall)


def read_all(corner, name, segments):
    """Read a list of segments on one run."""
    core = Core(corner, name)
    try:
        return [core.read(segment) for segment in segments]
    finally:
        core.close()


def mean(time_axis, value):
    """Time average of a sampled signal, by trapezoids."""
    return float(np.sum(np.diff(time_axis) * (value[1:] + value[:-1]) / 2) / (time_axis[-1] - time_axis[0]))


def rbo_value(corner, tr):
    """R_bo at the corner's temperature for code tr, from an operating point of kb_rbank."""
    lines = ["* R_bo at the corner"] + corner.header + [f".include {corner.netlist}", "vdd vdd 0 {vdd}"]
    lines += code_pins("tr", tr, 5)
    code = pins("tr", 5)
    lines += ["ibo vdd rbt 400u", "vg1 g1a g1b 0", "vg2 g2a g2b 0", "vga g1b 0 1.2", "vgb g2b 0 1.2",
              f"xbank rbt 0 g1a g1b g2a g2b {code} vdd 0 kb_rbank",
              ".control", "set num_threads=1", "op", "echo rbo_ohm = $&v(rbt)", ".endc", ".end"]
    folder = corner.folder / "rbo"
    try:
        log = run("\n".join(lines) + "\n", folder)
    except RuntimeError as error:
        raise BenchError(f"rbo: {error}") from None
    match = re.search(r"rbo_ohm = ([-+0-9.eE]+)", log)
    if not match:
        raise BenchError("rbo: no operating point")
    return float(match.group(1)) / 400e-6


def fit(x, y):
    """Best-fit line and the largest deviation from it."""
    slope, offset = np.polyfit(x, y, 1)
    deviation = np.asarray(y) - (slope * np.asarray(x) + offset)
    return slope, offset, float(np.max(np.abs(deviation)))


def sensitivity(gammas, frequencies):
    """k in kHz per 1000 ppm and the nonlinearity in % of span, from f against gamma."""
    slope, _, worst = fit(gammas, frequencies)
    span = abs(slope) * (max(gammas) - min(gammas))
    if span <= 1e-9 * float(np.mean(np.abs(frequencies))):
        raise BenchError("f does not move with gamma")
    return slope * 1e-3 / 1e3, 100 * worst / span


def transfer_error(df_relative, dd_points):
    """Worst error of the two transfers against ideal, in %: 20% of f for 2000 ppm, 10 points for 5% of R_B."""
    return 100 * max(abs(df_relative / 0.20 - 1), abs(dd_points / 10 - 1))


GAMMAS = (-2000e-6, -1000e-6, 0.0, 1000e-6, 2000e-6)
# the model's own whole-circuit sweep: both ends and the centre, where the model's error has been largest
MODEL_GAMMAS = (-2000e-6, 0.0, 2000e-6)
NOISE_GATES = (1e-4, 1e-3, 1e-2, 1e-1, 1.0)
RB_RATIOS = (0.9, 1.0, 1.1)
RB_STEP = 1.05


def is_sample():
    """A mismatch sample: signoff sets SIGNOFF_SEED for samples alone."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def trim_part(core):
    """Run the trim procedure on a part whose run is at the tester's conditions; print its codes.

    Returns the codes, the trim's details and its readings by (TF, TR)."""
    trim_readings = {}

    def read(tf, tr):
        reading = core.read(Segment(tf, tr))
        trim_readings[(tf, tr)] = reading
        return reading.frequency, reading.duty

    tf, tr, details = trim.trim(read)
    emit("tf_code", tf)
    emit("tr_code", tr)
    emit("tf_predicted", details["tf_predicted"])
    return tf, tr, details, trim_readings


def f0_after_trim(core, tf, tr, trim_readings):
    """f0 at the final codes: the trim's second reading where the trim kept the code it predicted, and one
    more reading on the same run otherwise."""
    return trim_readings.get((tf, tr)) or core.read(Segment(tf, tr))


def bench_trimcodes(corner):
    """The trim alone, at the corner's process and sample, with f0 at the final codes (27 C, 3.3 V)."""
    core = Core(corner.at_trim_conditions(), "trim")
    try:
        tf, tr, _, trim_readings = trim_part(core)
        f0 = f0_after_trim(core, tf, tr, trim_readings)
    finally:
        core.close()
    emit("f0_err_pct", 100 * (f0.frequency / trim.F0_TARGET - 1))


def bench_trimmed(corner):
    """The trimmed part: the trim at 27 C and 3.3 V, then every step at the corner, each on one running circuit.

    The trim reads the part twice (and a third time where its second reading moved the code) on one run at the
    tester's conditions. Then R_B is set to this part's R_bo at the corner: read in the trim's own run where the
    corner is the trim's conditions, which keeps a mismatch sample's own R_bo, and from an operating point of
    kb_rbank elsewhere. At the trim's conditions the same run goes on; elsewhere one new run at the corner
    starts. It reads gamma 0 with R_B at R_bo (f0 drift, supply current, duty centre), R_B at 1.05 of R_bo (R_B
    step), R_B at 0.9 and 1.1 (duty slope), gamma -2000 to +2000 ppm (k, nonlinearity) and the 20 Ohm wires at
    +2000 ppm. A mismatch sample reads the gamma points alone, which carry its rows.
    """
    sample = is_sample()
    tester = corner.at_trim_conditions()
    at_trim = (corner.vdd, corner.temp) == (TRIM_VDD, TRIM_TEMP)
    core = Core(tester, "part" if at_trim else "trim")
    try:
        tf, tr, details, trim_readings = trim_part(core)
        f0 = f0_after_trim(core, tf, tr, trim_readings)
        if at_trim:
            r_bo = trim_readings[(details["tf_predicted"], tr)].r_bo
        else:
            core.close()
            r_bo = rbo_value(corner, tr)
            core = Core(corner, "corner")
        emit("rbo_ohm", r_bo)

        segments = {"centre": Segment(tf, tr, 0.0, r_bo)}
        if not sample:
            for ratio in (RB_STEP,) + RB_RATIOS:
                if ratio != 1.0:
                    segments[f"rb{ratio:g}"] = Segment(tf, tr, 0.0, ratio * r_bo)
        for gamma in GAMMAS:
            if gamma != 0.0:
                segments[f"gamma{gamma * 1e6:+.0f}"] = Segment(tf, tr, gamma, r_bo)
        if not sample:
            segments["wire20"] = Segment(tf, tr, GAMMAS[-1], r_bo, 20.0)
        readings = {name: core.read(segment) for name, segment in segments.items()}
    finally:
        core.close()

    centre = readings["centre"]
    emit("f0_err_pct", 100 * (f0.frequency / trim.F0_TARGET - 1))
    emit("f0_drift_pct", 100 * (centre.frequency / f0.frequency - 1))
    emit("idd_ma", centre.idd * 1e3)
    emit("d50_pct", 100 * centre.duty)
    emit("vertex_ns", centre.vertex * 1e9)
    by_gamma = [readings["centre"] if gamma == 0.0 else readings[f"gamma{gamma * 1e6:+.0f}"] for gamma in GAMMAS]
    k, nonlinearity = sensitivity(list(GAMMAS), [reading.frequency for reading in by_gamma])
    emit("k_khz", k)
    emit("nl_pct", nonlinearity)
    emit("d_gamma_pts", 100 * (by_gamma[-1].duty - by_gamma[0].duty))
    if sample:
        return
    by_ratio = [readings["centre"] if ratio == 1.0 else readings[f"rb{ratio:g}"] for ratio in RB_RATIOS]
    slope, _, _ = fit([100 * (ratio - 1) for ratio in RB_RATIOS], [100 * reading.duty for reading in by_ratio])
    emit("slope_pts", slope)
    emit("rb_df_pct", 100 * (readings[f"rb{RB_STEP:g}"].frequency / centre.frequency - 1))
    emit("wire_df_pct", 100 * (readings["wire20"].frequency / readings["gamma+2000"].frequency - 1))


# untrimmed mid-scale codes of the function rows
FUNCTION_TF = 64
FUNCTION_TR = 16


def bench_function(corner):
    """The main function untrimmed at mid-scale codes: gamma 0, gamma +2000 ppm, then R_B 1.050 kOhm."""
    zero, gamma, r_step = read_all(corner, "function", [Segment(FUNCTION_TF, FUNCTION_TR),
                                                         Segment(FUNCTION_TF, FUNCTION_TR, 2000e-6),
                                                         Segment(FUNCTION_TF, FUNCTION_TR, 0.0, 1050.0)])
    df = gamma.frequency / zero.frequency - 1
    dd = 100 * (r_step.duty - zero.duty)
    emit("f0_khz", zero.frequency / 1e3)
    emit("duty_pct", 100 * zero.duty)
    emit("df_pct", 100 * df)
    emit("dd_pts", dd)
    emit("transfer_err_pct", transfer_error(df, dd))


def model_sweep(corner):
    """The transistors' f against gamma at mid-scale codes, on one running circuit."""
    segments = [Segment(FUNCTION_TF, FUNCTION_TR, gamma) for gamma in MODEL_GAMMAS]
    readings = read_all(corner, "sweep", segments)
    return np.array([reading.frequency for reading in readings])


def bench_model(corner):
    """The model against the transistors at this corner, at mid-scale codes.

    The block runs give every parameter of the model (kitebridge/characterize.py); then one whole-circuit run
    reads f at gamma -2000, 0 and +2000 ppm. The noise floor is the model's estimate from the blocks' .noise runs."""
    blocks = characterize.characterize(corner, FUNCTION_TF, FUNCTION_TR)
    parameters = characterize.parameters(blocks)
    transconductance = model.transconductance(parameters)
    emit("c0_pf", parameters.c0 * 1e12)
    emit("window_v", parameters.window)
    emit("i0_ua", (parameters.i_source + parameters.i_sink) / 2 * 1e6)
    emit("ib_ua", parameters.i_bridge * 1e6)
    emit("rbo_ohm", parameters.r_bo)
    emit("g_da_ms", transconductance * 1e3)
    emit("delay_ns", float(np.mean([parameters.delay_bottom, parameters.delay_top])) * 1e9)
    emit("da_lag_ns", (parameters.da_lag_fall + parameters.da_lag_rise) / 2 * 1e9)
    predicted = np.array([model.frequency(parameters, gamma) for gamma in MODEL_GAMMAS])
    measured = model_sweep(corner)
    span = measured[-1] - measured[0]
    if span <= 0:
        raise BenchError("the transistors' f does not rise with gamma")
    print(f"# {'gamma_ppm':>9} {'model_hz':>12} {'transistors_hz':>15} {'error_pct_of_span':>18}")
    for gamma, model_f, transistor_f in zip(MODEL_GAMMAS, predicted, measured):
        print(f"# {gamma * 1e6:9.0f} {model_f:12.1f} {transistor_f:15.1f} {100 * (model_f - transistor_f) / span:18.4f}")
    model_k, model_nl = sensitivity(list(MODEL_GAMMAS), list(predicted))
    transistor_k, transistor_nl = sensitivity(list(MODEL_GAMMAS), list(measured))
    emit("f0_khz", predicted[len(MODEL_GAMMAS) // 2] / 1e3)
    emit("k_khz", model_k)
    emit("nl_pct", model_nl)
    emit("transistor_k_khz", transistor_k)
    emit("transistor_nl_pct", transistor_nl)
    emit("d50_pct", 100 * model.duty(parameters, 0.0, parameters.r_bo))
    # W1 adds to R_B in V(EXC) - V(IBO) and W4 to R_bo, so their difference moves the duty as R_B would
    emit("wire_duty_pts_per_ohm", 100 * (model.duty(parameters, 0.0, parameters.r_bo + 10.0)
                                         - model.duty(parameters, 0.0, parameters.r_bo - 10.0)) / 20.0)
    emit("f_err_pct", float(np.max(np.abs(predicted - measured))) / span * 100)

    densities = noise.block_noise(corner, FUNCTION_TF, FUNCTION_TR, blocks.drive.bias)
    f0 = predicted[len(MODEL_GAMMAS) // 2]
    current = (parameters.i_source + parameters.i_sink) / 2
    settings = {"f_hz": f0, "i0_a": current, "g_da_s": transconductance,
                "slope_v_per_s": current / parameters.c0, "k": model_k * 1e3 * 1e3 / f0,
                "rb_ohm": 1000.0, "ib_a": parameters.i_bridge, "temp_c": corner.temp}
    table = noise.gate_deviation(densities, settings, NOISE_GATES)
    for gate, value in zip(NOISE_GATES, table.total):
        print(f"# noise at a {gate * 1e3:g} ms gate: {value:.3f} ppm of gamma", flush=True)
    emit("noise_ppm", float(table.total[list(NOISE_GATES).index(1e-3)]))


def bench_demo(corner):
    """The main job at one corner, untrimmed mid-scale codes: f and duty against gamma and R_B."""
    segments = [Segment(FUNCTION_TF, FUNCTION_TR, gamma) for gamma in (-2000e-6, 0.0, 2000e-6)]
    segments += [Segment(FUNCTION_TF, FUNCTION_TR, 0.0, r_bridge) for r_bridge in (950.0, 1050.0)]
    readings = read_all(corner, "demo", segments)
    print(f"{'gamma_ppm':>10} {'R_B_ohm':>8} {'f_kHz':>10} {'duty_pct':>9}")
    for segment, reading in zip(segments, readings):
        print(f"{segment.gamma * 1e6:10.0f} {segment.r_bridge:8.1f} {reading.frequency / 1e3:10.3f} "
              f"{100 * reading.duty:9.3f}")


# The start-up bench: the macro at the reset codes on the 1 kOhm bridge at gamma 0, its supplies ramped up from zero
# in STARTUP_RAMP, run to STARTUP_END. The run ends at a fixed time, so its last periods stand in for the final one
# only if the loop has settled by then. The slowest time constant of the macro's start-up is DA1's bias (da1_start),
# within TAU_SLOW; kb_igen's loop crosses over at 0.5 MHz (0.3 us). A tail with a time constant of at most TAU_SLOW
# lies within TAU_SLOW times its rate of change of its final value, so each of the last core periods must differ
# from the one before by less than STEADY times period / TAU_SLOW. The final value is then known to STEADY, a tenth
# of the row's 1% tolerance, and a run whose tail is still moving fails instead of reading an early settling time.
# The part is within 1% from 9.0 to 9.4 us, but at 16 us its core periods still moved by 0.7% a period at tt, so the
# run goes on to 20 us.
STARTUP_RAMP = 10e-6
STARTUP_END = 20e-6
TAU_SLOW = 2e-6
STEADY = 1e-3


def settle_time(rising, tolerance=0.01, final_periods=2):
    """Time from zero after which every whole core period is within tolerance of the final frequency."""
    starts = rising[::FOUT_PER_CORE]
    if len(starts) < final_periods + 2:
        raise BenchError(f"only {len(starts) - 1} whole core periods")
    periods = np.diff(starts)
    final = float(np.mean(periods[-final_periods:]))
    for before, after in zip(periods[-final_periods - 1:-1], periods[-final_periods:]):
        if abs(after - before) / final > STEADY * final / TAU_SLOW:
            raise BenchError(f"not steady at the end of the run: consecutive core periods of {before * 1e6:.5f} and "
                             f"{after * 1e6:.5f} us")
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    return float(starts[outside[-1] + 1]) if len(outside) else float(starts[0])


def startup_wave(corner):
    """FOUT of the start-up run, as (time, values); a run that stops starts again with the next solver setting."""
    segment = Segment(trim.TF_RESET, trim.TR_REFERENCE)
    settings = solvers(corner)
    wall = time.time()
    try:
        for number, solver in enumerate(settings):
            deck = core_deck(corner, segment, f"kitebridge startup at {corner.name}", solver, ramp=STARTUP_RAMP)
            folder = corner.folder / ("startup" if number == 0 else f"startup.retry{number}")
            transient = session.Session(deck, folder, SIGNALS[:1], horizon=STARTUP_END + 1e-6)
            try:
                transient.advance(STARTUP_END)
                return transient.waves()
            except session.SolverStop as error:
                if number == len(settings) - 1:
                    raise BenchError(f"startup: {error}") from None
                print(f"# startup: timestep too small with '{solver}'; the run starts again with the next setting",
                      flush=True)
            except session.SessionError as error:
                raise BenchError(f"startup: {error}") from None
            finally:
                transient.close()
    finally:
        corner.seconds.append(time.time() - wall)
    raise BenchError("startup: no solver setting left")


def bench_startup(corner):
    """settle_us: the time from zero after which every whole core period lies within 1% of the final one."""
    time_axis, values = startup_wave(corner)
    rising, _ = waves.crossings(time_axis, values[:, 0], corner.vdd / 2)
    emit("settle_us", settle_time(rising) * 1e6)


BENCHES = {"trimmed": bench_trimmed, "function": bench_function, "trimcodes": bench_trimcodes, "demo": bench_demo,
           "model": bench_model, "startup": bench_startup}


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    parser = argparse.ArgumentParser(description="whole-circuit benches of kb_core")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--process", choices=sorted(CORNER_LIBS),
                        help="run outside signoff at this process, with --vdd and --temp")
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--folder", default="build/bench")
    args = parser.parse_args(argv)

    if args.process:
        corner = corner_from_process(args.process, args.vdd, args.vddd, args.temp, Path(args.folder) / args.bench)
    else:
        corner = corner_from_environment()
    started = time.time()
    try:
        BENCHES[args.bench](corner)
    except (BenchError, waves.WaveError, trim.TrimError, RuntimeError) as error:
        print(f"error: {args.bench} at {corner.name}: {error}", file=sys.stderr)
        return 1
    print(f"# {args.bench} at {corner.name}: {len(corner.seconds)} runs, "
          f"{sum(corner.seconds):.0f} s of ngspice, {time.time() - started:.0f} s in all", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
