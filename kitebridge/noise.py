"""Noise of the blocks from ngspice .noise, and the deviation of gamma that it gives a gate reading of FOUT.

ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure here is an
estimate: each block is held static in each of its clocked states, its .noise spectrum is taken there, and the
oscillator's equations below turn the spectra into the noise of f.
"""

import argparse
import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import integrate

from kitebridge import ngspice
from kitebridge.ngspice import CORNER_LIBS, BenchError, code_pins, corner_from_process, pins, run

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# .noise grid
START_HZ = 1.0
STOP_HZ = 1e8
POINTS_PER_DECADE = 10
# The comparator's noise aliases from far above its own bandwidth, so it is read up to 1 GHz.
CMP_STOP_HZ = 1e9

GATES_S = (1e-4, 1e-3, 1e-2, 1e-1, 1.0)
RPPD_TOLERANCE = 0.05
BRIDGE_OHM = 1000.0

# stand-alone parameters: FOUT at its trimmed value, the loop delay at its budget
FOUT_HZ = 1e6
LOOP_DELAY_S = 8.5e-9

# supply, logic supply and temperature of each process corner of the sign-off
DEFAULTS = {"tt": (3.3, 1.2, 27.0), "ss": (3.0, 1.08, -40.0), "ff": (3.6, 1.32, 125.0)}


class NoiseError(RuntimeError):
    """A noise run failed or gave no usable spectrum."""


# ---- spectra -------------------------------------------------------------------------------------------------

@dataclass
class Spectrum:
    """One-sided density against frequency, in A^2/Hz, V^2/Hz or 1/Hz."""
    frequency: np.ndarray
    density: np.ndarray

    def at(self, frequency):
        """Log-log interpolation. Below the first point the slope of the first decade goes on (flicker), above
        the last point the density stays at its last value."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        log_f = np.log(self.frequency)
        log_s = np.log(np.maximum(self.density, 1e-300))
        result = np.exp(np.interp(np.log(np.maximum(frequency, 1e-300)), log_f, log_s))
        below = frequency < self.frequency[0]
        if below.any():
            result[below] = self.density[0] * (self.frequency[0] / frequency[below]) ** self.slope(first=True)
        return result

    def slope(self, first):
        """Falling log-log slope over the first or the last decade of points."""
        decade = min(POINTS_PER_DECADE, len(self.frequency) - 1)
        low, high = (0, decade) if first else (-1 - decade, -1)
        if self.density[low] <= 0 or self.density[high] <= 0:
            return 0.0
        slope = math.log(self.density[low] / self.density[high]) / math.log(self.frequency[high] / self.frequency[low])
        return min(max(slope, 0.0), 1.9) if first else slope

    def scaled(self, factor):
        return Spectrum(self.frequency, self.density * factor)

    def floor(self, high=1e7):
        """White floor: the lowest density up to high, and its frequency."""
        inside = np.nonzero(self.frequency <= high)[0]
        index = inside[np.argmin(self.density[inside])]
        return float(self.density[index]), float(self.frequency[index])

    def corner(self, high=1e7):
        """Flicker corner: below the floor's frequency, where the density falls to twice the floor."""
        floor, at = self.floor(high)
        above = np.nonzero((self.density >= 2 * floor) & (self.frequency < at))[0]
        if len(above) == 0:
            return float(self.frequency[0])
        index = above[-1]
        f0, f1 = np.log(self.frequency[index:index + 2])
        s0, s1 = np.log(self.density[index:index + 2])
        return float(np.exp(f0 + (np.log(2 * floor) - s0) * (f1 - f0) / (s1 - s0)))


def read_raw(path):
    """Frequency and vectors {name: density} of an ASCII rawfile of ngspice's noise spectrum.

    The file must hold exactly the variables and points that its header declares. ngspice writes the
    densities as square roots (per root hertz); they are returned squared."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if header.get("Plotname") != "Noise Spectral Density Curves":
        raise NoiseError(f"{path}: not a noise spectrum (plot '{header.get('Plotname')}')")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no count of variables or points") from None
    if variables < 2 or points < 2:
        raise NoiseError(f"{path}: {variables} variables and {points} points")

    # names may hold spaces, so the variable lines are split at tabs
    names = []
    for line in lines[index + 1:index + 1 + variables]:
        fields = line.split("\t")
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise NoiseError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[2])
    index += 1 + variables
    if len(names) != variables or index >= len(lines) or lines[index].strip() != "Values:":
        raise NoiseError(f"{path}: garbled variable list")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise NoiseError(f"{path}: {len(tokens)} numbers for {points} points of {variables} variables "
                         f"(truncated or garbled)")
    try:
        table = np.array([float(token) for token in tokens]).reshape(points, variables + 1)
    except ValueError as error:
        raise NoiseError(f"{path}: garbled number ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: point numbers out of order")
    values = table[:, 1:]
    # an input-referred density is infinite where the gain is zero, so infinity alone passes here
    if np.any(np.isnan(values)) or np.any(values < 0):
        raise NoiseError(f"{path}: a value is negative or not a number")
    frequency = values[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise from above zero")
    return frequency, {name: values[:, column] ** 2 for column, name in enumerate(names) if column > 0}


def read_spectrum(path, stop=STOP_HZ, input_referred=True):
    """Output and input-referred densities of a noise rawfile, which must span START_HZ to stop. Where the
    input source is only there because .noise needs one, input_referred is False and its density unchecked."""
    frequency, vectors = read_raw(path)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no vector {name}")
    if frequency[0] > START_HZ * 1.001 or frequency[-1] < stop * 0.999 or not np.isfinite(frequency[-1]):
        raise NoiseError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {START_HZ:g} to {stop:g} Hz")
    if not np.all(np.isfinite(vectors["onoise_spectrum"])):
        raise NoiseError(f"{path}: an infinite output density")
    if input_referred and not np.all(np.isfinite(vectors["inoise_spectrum"]) & (vectors["inoise_spectrum"] > 0)):
        raise NoiseError(f"{path}: no gain from the input source at some frequency")
    return Spectrum(frequency, vectors["onoise_spectrum"]), Spectrum(frequency, vectors["inoise_spectrum"])


def device_sum(vectors, instance):
    """Sum of the per-device totals under one instance (each device also lists its sources as NAME_SOURCE)."""
    names = [name for name in vectors if name.startswith("onoise_") and f".{instance}." in name]
    totals = [name for name in names if not any(name != other and name.startswith(other + "_") for other in names)]
    if not totals:
        raise NoiseError(f"no device of {instance} in the per-device output")
    total = np.sum([vectors[name] for name in totals], axis=0)
    if not np.all(np.isfinite(total)):
        raise NoiseError(f"an infinite density under {instance}")
    return total


# ---- decks ---------------------------------------------------------------------------------------------------

def deck_start(corner, title):
    # KLU breaks .noise, so the sparse solver is set after the corner's own lines. noopiter goes straight to
    # gmin stepping: the plain Newton start fails slowly on the extracted kb_igen (5.7 s an op against 0.7 s).
    return [f"* {title}"] + list(corner.header) + [f".include {corner.netlist}", ".option sparse noopiter", ""]


def noise_lines(output, source, name, stop=STOP_HZ):
    """One noise run and its spectrum written to NAME.raw (the spectrum is the plot before the totals)."""
    return [f"noise {output} {source} dec {POINTS_PER_DECADE} {START_HZ:g} {stop:g}", "setplot previous",
            f"write {name}.raw"]


BIAS_PORTS = ("ibda1", "ibda2", "ibint", "ibc1", "ibc2", "ibc3")


def control_start():
    return ["", ".control", "set num_threads=1", "set filetype=ascii", "op"]


def igen_deck(corner, tf):
    """kb_igen at code tf with the loads of kb_core: bridge and R_bo near 0.4 V, IZ at the integrator's
    virtual ground, the bias outputs into diodes. The loads are noiseless because the bridge's noise is
    counted on its own."""
    vdd = corner.vdd
    lines = deck_start(corner, f"kb_igen noise at TF {tf}")
    lines += [f"vdd vdd 0 {vdd:g} ac 1", "vph ph 0 0", f"vphb phb 0 {vdd:g}"]
    lines += code_pins("tf", tf, 7)
    lines += ["xig vdd 0 exc ibo iz vt ph phb ga ga " + pins("tf", 7) + " ibda1 ibda2 ibint ibc1 ibc2 ibc3 "
              "kb_igen", "cvt vt 0 0.2p", "",
              "* outputs through ammeters, read as voltages of 1 V/A",
              "vmexc exc excm 0", "rexc excm 0 1k noisy=0",
              "vmibo ibo ibom 0", "ribo ibom 0 1k noisy=0",
              "vmiz iz izm 0", f"viz izm 0 {vdd / 2:g}",
              "hiz siz 0 vmiz 1", "hexc sexc 0 vmexc 1", "hibo sibo 0 vmibo 1", "hibon sibon 0 vmibo -1", ""]
    for index, port in enumerate(BIAS_PORTS):
        lines += [f"vmb{index} {port} {port}m 0", f"xmd{index} {port}m {port}m 0 0 sg13_hv_nmos w=10u l=2u ng=1"]

    control = control_start() + ["echo i_iz_low = $&i(vmiz)", "echo i_exc = $&i(vmexc)", "echo i_ibo = $&i(vmibo)"]
    control += [f"echo bias_{port} = $&i(vmb{index})" for index, port in enumerate(BIAS_PORTS)]
    for name, output in (("source", "v(siz)"), ("exc", "v(sexc)"), ("ibo", "v(sibo)"),
                         ("exc_sum", "v(sexc,sibon)"), ("exc_diff", "v(sexc,sibo)")):
        control += noise_lines(output, "vdd", name)
    control += ["* PH high: the 2 I_0 sink on IZ", f"alter vph dc={vdd:g}", "alter vphb dc=0", "op",
                "echo i_iz_high = $&i(vmiz)"]
    control += noise_lines("v(siz)", "vdd", "source_sink") + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rbank_lines(tr, vdd, g1a, g1b):
    """kb_rbank at code tr with R_G1 from g1a to g1b. R_bo and R_G2 are shorted to ground."""
    return code_pins("tr", tr, 5) + [f"xrg1 0 0 {g1a} {g1b} 0 0 {pins('tr', 5)} vdd 0 kb_rbank"]


def da1_deck(corner, tr, common_mode, bias):
    """DA1 with R_G1 of kb_rbank at code tr, fed through the bridge's 500 Ohm source resistance at common mode
    I_B R_B / 2, its output into VDD/2, biased with kb_igen's current. The source resistors are noiseless
    because the bridge's noise is counted on its own."""
    vdd = corner.vdd
    lines = deck_start(corner, f"kb_da1 noise at TR {tr}")
    lines += [f"vdd vdd 0 {vdd:g}", f"ib vdd ib {bias:.6e}", f"vck ck 0 {vdd:g}", "vckb ckb 0 0",
              f"vcm cm 0 {common_mode:.6g}", "vd inx cm dc 0 ac 1",
              "rbp inx inp 500 noisy=0", "rbn cm inn 500 noisy=0"]
    lines += rbank_lines(tr, vdd, "ga", "gb")
    lines += ["xda vdd 0 inp inn ck ckb ga gb out ib lab lab lcd lcd kb_da1",
              "vmout out outm 0", f"vout outm 0 {vdd / 2:g}", "hout sout 0 vmout 1", "",
              "* wire loads of kb_core",
              "cwp inp 0 20f", "cwn inn 0 20f", "cwa ga 0 20f", "cwb gb 0 20f", "cwo out 0 40f"]
    control = control_start() + ["echo i_out_high = $&i(vmout)"]
    control += noise_lines("v(sout)", "vd", "ck_high")
    # every device's share at two frequencies, for R_G1's (it carries no current, so it makes no flicker)
    control += ["noise v(sout) vd lin 2 1k 1meg 1", "setplot previous", "write devices.raw"]
    control += ["* CK low: the inputs swapped", "alter vck dc=0", f"alter vckb dc={vdd:g}", "op",
                "echo i_out_low = $&i(vmout)"]
    control += noise_lines("v(sout)", "vd", "ck_low") + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def rppd_deck(corner, tr):
    """R_G1 alone: its short-circuit current noise at zero bias, and its conductance as the gain."""
    lines = deck_start(corner, f"R_G1 thermal noise at TR {tr}")
    lines += [f"vdd vdd 0 {corner.vdd:g}", "vin a 0 dc 0 ac 1", "vmr b 0 0", "hr sr 0 vmr 1"]
    lines += rbank_lines(tr, corner.vdd, "a", "b")
    control = control_start() + noise_lines("v(sr)", "vin", "rg1") + [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def cmp_deck(corner, bias_high, bias_low):
    """C1 at 3 VDD/4 and C2 at VDD/4, each input set to its own trip point (OUT at VDD/2), the noise read at
    the gain node X, each biased with kb_igen's current. The thresholds and V1 come through the source
    resistance of the window divider and of the integrator, noiseless here so that the comparator's own noise
    is read."""
    vdd = corner.vdd
    lines = deck_start(corner, "kb_cmp noise at the window thresholds")
    lines += [f"vdd vdd 0 {vdd:g}", f"ibh vdd ibh {bias_high:.6e}", f"ibl vdd ibl {bias_low:.6e}",
              f"vth th0 0 {0.75 * vdd:g}", "rth th0 th 20k noisy=0",
              f"vtl tl0 0 {0.25 * vdd:g}", "rtl tl0 tl 20k noisy=0",
              "vdh v1h th0 dc 0 ac 1", "rvh v1h inh 200 noisy=0",
              "vdl v1l tl0 dc 0 ac 1", "rvl v1l inl 200 noisy=0", "",
              "* C1 rises as V1 passes VTH, C2 as V1 falls under VTL",
              "xch vdd 0 inh th outh ibh kb_cmp", "xcl vdd 0 tl inl outl ibl kb_cmp",
              "csh outh 0 10f", "csl outl 0 10f"]
    half = vdd / 2
    control = ["", ".control", "set num_threads=1", "set filetype=ascii"]
    for side, source, output in (("high", "vdh", "outh"), ("low", "vdl", "outl")):
        node = f"v(xc{side[0]}.x)"
        control += [f"* trip point of the {side} comparator, coarse then fine",
                    f"dc {source} -30m 30m 0.2m", f"meas dc coarse_{side} when v({output})={half:g} cross=1",
                    f"let lo_{side} = coarse_{side} - 0.25m", f"let hi_{side} = coarse_{side} + 0.25m",
                    f"dc {source} $&lo_{side} $&hi_{side} 2u",
                    f"meas dc trip_{side} when v({output})={half:g} cross=1",
                    # a measure's result is not reached by $& directly, its copy is
                    f"let trip_{side}_v = trip_{side}", f"echo trip_{side} = $&trip_{side}_v",
                    f"alter {source} dc=$&trip_{side}_v", "op", f"echo x_{side} = $&{node}"]
        control += noise_lines(node, source, f"cmp_{side}", CMP_STOP_HZ)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(text, folder, cpu_seconds, name):
    """Run one deck in its own folder and keep its CPU time in cpu_seconds[name]."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = run(text, folder, f"{name}.sp")
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        raise NoiseError(f"{name}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "Using KLU" in log:
        raise NoiseError(f"{name}: ngspice ran KLU, which breaks .noise")
    errors = re.findall(r"^.*(?:error|aborted).*$", log, re.I | re.M)
    if errors:
        raise NoiseError(f"{name}: {'; '.join(errors[:5])}")
    return log


def echoed(log, name):
    try:
        return ngspice.echoed(log, [name], "noise")[name]
    except BenchError as error:
        raise NoiseError(str(error)) from None


# ---- block runs ----------------------------------------------------------------------------------------------

@dataclass
class BlockNoise:
    """Noise densities of the blocks at one corner, one-sided, against frequency."""
    corner: str
    temp_c: float
    vdd: float
    i0_a: float                 # I_0 at IZ with PH low
    ib_a: float                 # I_B at EXC
    source: Spectrum            # IZ with PH low: the I_0 source (A^2/Hz)
    source_sink: Spectrum       # IZ with PH high: the source less the 2 I_0 sink
    exc: Spectrum               # I_B at EXC
    ibo: Spectrum               # I_Bo at IBO
    exc_sum: Spectrum           # I_B + I_Bo
    exc_diff: Spectrum          # I_B - I_Bo
    common: Spectrum            # relative noise that every mirror output shares (1/Hz)
    sink: Spectrum              # the 2 I_0 sink alone
    da1_output: dict            # DA1 output current by chopper state (A^2/Hz)
    da1_input: dict             # DA1 input-referred voltage by chopper state (V^2/Hz)
    da1_gm: dict                # |dI_out/dV_in| against frequency by chopper state (S)
    rg1_output: Spectrum        # DA1 output current of R_G1 alone, CK high (A^2/Hz)
    rg1_ohm: float
    rg1_ratio: float            # R_G1's current noise over 4 k T / R, worst from 10 Hz to 100 kHz
    cmp_input: dict             # comparator input-referred voltage by threshold (V^2/Hz)
    cmp_effective: dict         # comparator output noise over its squared DC gain (V^2/Hz)
    cmp_bandwidth_hz: dict
    cpu_seconds: dict = field(default_factory=dict)

    @property
    def g_da_s(self):
        """DA1's transconductance at low frequency, both chopper states."""
        return float(np.mean([gain[0] for gain in self.da1_gm.values()]))


def rppd_ratio(output, input_referred, temp_c, low=10.0, high=1e5):
    """Worst ratio of a resistor's short-circuit current noise to 4 k T / R, with 1/R the run's gain."""
    inside = (output.frequency >= low) & (output.frequency <= high)
    conductance = np.sqrt(output.density[inside] / input_referred.density[inside])
    ratio = output.density[inside] / (4 * BOLTZMANN * (temp_c + KELVIN) * conductance)
    return float(ratio[np.argmax(np.abs(ratio - 1))])


def check_rppd(ratio, tolerance=RPPD_TOLERANCE):
    if not abs(ratio - 1) <= tolerance:
        raise NoiseError(f"R_G1 makes {ratio:.3f} of 4kT/R in .noise, outside {tolerance:.0%}: the kit's rppd "
                         f"noise cannot be trusted, so no noise figure is given")


def bandwidth(frequency, gain_squared):
    """-3 dB frequency of a gain, interpolated in log-log."""
    below = np.nonzero(gain_squared < gain_squared[0] / 2)[0]
    if len(below) == 0 or below[0] == 0:
        raise NoiseError("no -3 dB point in the spectrum")
    index = below[0]
    f0, f1 = np.log(frequency[index - 1:index + 1])
    g0, g1 = np.log(gain_squared[index - 1:index + 1])
    return float(np.exp(f0 + (np.log(gain_squared[0] / 2) - g0) * (f1 - f0) / (g1 - g0)))


def split_offset(source, source_sink, exc_sum, exc_diff, i0, ib):
    """The relative noise that every mirror output shares, and the 2 I_0 sink's whole noise.

    The mirror gate and I_ref put one relative noise into every output: I_B + I_Bo holds it four times over
    and I_B - I_Bo not at all. The sink carries 2 I_0 of it, and the two IZ runs differ by the sink's own."""
    common = np.maximum(exc_sum.density - exc_diff.density, 0.0) / (4 * ib ** 2)
    own = np.maximum(source_sink.density - source.density, 0.0)
    return Spectrum(source.frequency, common), Spectrum(source.frequency, 4 * i0 ** 2 * common + own)


def block_noise(corner, tf=64, tr=16, bias=None):
    """Run the .noise decks of R_G1, kb_igen, DA1 and kb_cmp at one corner and return their densities.

    DA1 and the comparators take the bias currents given by name (da1, c1, c2), as the model bench measures
    them, and otherwise those of kb_igen's own noise deck."""
    folder = Path(corner.folder) / "noise"
    cpu = {}

    # R_G1 first: no figure is trusted unless the kit's rppd makes its thermal noise
    run_deck(rppd_deck(corner, tr), folder / "rppd", cpu, "rppd")
    rg1, rg1_input = read_spectrum(folder / "rppd" / "rg1.raw")
    ratio = rppd_ratio(rg1, rg1_input, corner.temp)
    check_rppd(ratio)
    low = rg1.frequency <= 1e5
    rg1_ohm = float(np.sqrt(np.median(rg1_input.density[low] / rg1.density[low])))

    # current generator, PH low then high
    log = run_deck(igen_deck(corner, tf), folder / "igen", cpu, "igen")
    i0 = echoed(log, "i_iz_low")
    i_high = echoed(log, "i_iz_high")
    ib = echoed(log, "i_exc")
    if not (i0 > 0 and i_high < 0 and abs(i_high / i0 + 1) < 0.05 and ib > 10 * i0):
        raise NoiseError(f"kb_igen is not at its operating point: IZ {i0:.3g} A with PH low and {i_high:.3g} A "
                         f"with PH high, EXC {ib:.3g} A")
    spectra = {name: read_spectrum(folder / "igen" / f"{name}.raw", input_referred=False)[0]
               for name in ("source", "source_sink", "exc", "ibo", "exc_sum", "exc_diff")}
    common, sink = split_offset(spectra["source"], spectra["source_sink"], spectra["exc_sum"],
                                spectra["exc_diff"], i0, ib)

    # DA1 in both chopper states
    if bias is None:
        bias = {name: echoed(log, f"bias_{port}") for name, port in zip(("da1", "da2", "int", "c1", "c2", "c3"),
                                                                        BIAS_PORTS)}
    log = run_deck(da1_deck(corner, tr, ib * BRIDGE_OHM / 2, bias["da1"]), folder / "da1", cpu, "da1")
    da1_output, da1_input, da1_gm = {}, {}, {}
    for state in ("ck_high", "ck_low"):
        output, input_referred = read_spectrum(folder / "da1" / f"{state}.raw")
        da1_output[state] = output
        da1_input[state] = input_referred
        da1_gm[state] = np.sqrt(output.density / input_referred.density)
    high, low_state = da1_gm["ck_high"][0], da1_gm["ck_low"][0]
    if not (0.5 < high * rg1_ohm < 3 and abs(high / low_state - 1) < 0.05):
        raise NoiseError(f"DA1 transconductance {high * 1e3:.3f} mS (CK high) and {low_state * 1e3:.3f} mS "
                         f"(CK low) on R_G1 = {rg1_ohm:.0f} Ohm")
    summary_frequency, vectors = read_raw(folder / "da1" / "devices.raw")
    rg1_output = Spectrum(summary_frequency, device_sum(vectors, "xrg1"))

    # comparators at both thresholds
    log = run_deck(cmp_deck(corner, bias["c1"], bias["c2"]), folder / "cmp", cpu, "cmp")
    cmp_input, cmp_effective, cmp_bandwidth = {}, {}, {}
    for side in ("high", "low"):
        echoed(log, f"trip_{side}")
        node = echoed(log, f"x_{side}")
        if not 0.1 < node < corner.vdd - 0.1:
            raise NoiseError(f"comparator at the {side} threshold: X at {node:.3f} V, not at its trip point")
        output, input_referred = read_spectrum(folder / "cmp" / f"cmp_{side}.raw", CMP_STOP_HZ)
        gain_squared = output.density / input_referred.density
        cmp_input[side] = input_referred
        cmp_effective[side] = output.scaled(1 / gain_squared[0])
        cmp_bandwidth[side] = bandwidth(output.frequency, gain_squared)

    return BlockNoise(corner.name, corner.temp, corner.vdd, i0, ib,
                      spectra["source"], spectra["source_sink"], spectra["exc"], spectra["ibo"],
                      spectra["exc_sum"], spectra["exc_diff"], common, sink, da1_output, da1_input, da1_gm,
                      rg1_output, rg1_ohm, ratio, cmp_input, cmp_effective, cmp_bandwidth, cpu)


# ---- from the densities to a gate reading ------------------------------------------------------------------
#
# Each half period is T = C0 dV / |s (I_0 + I_g) + I_os| + 2 t_d, with s = +1 in the half with PH low and CK
# high (the source alone on IZ) and -1 in the other, and f = 2 / (T_up + T_down). With I_g = G_DA V_U,
# G_DA = 2 eta1 / R_G1 and V_U = gamma I_B R_B, k = a G_DA I_B R_B / I_0, where a = C0 dV / (I_0 T_half)
# = 1 - 2 t_d f is the share of each half that integrates.
#
# A noise current n that adds to |...| shortens its half by (C0 dV / I_0) n / I_0, so while it lasts
# y = df/f = a n / I_0 = k n / (G_DA I_B R_B). What n is for each source:
#   I_0 source, on IZ in both halves: n = s i. Its slow noise cancels over each core period like I_os.
#   2 I_0 sink, on IZ while PH is high (s = -1): n = (1 - s)/2 i. Half of its slow noise reaches f,
#     y = a i / (2 I_0), and with it the 2 I_0 share of I_ref's noise that it carries (f follows I_ref).
#     The rest, s (i_source - i_sink / 2), holds no I_ref noise and folds like the source.
#   DA1 after its chopper (its own devices and R_G1): n = s i, like the source.
#   The bridge, ahead of the chopper: n = G_DA v, chopped twice, so y = k v / (I_B R_B) at every frequency.
#     I_B's own noise scales V_U: y = k gamma i / I_B.
#   A comparator: noise v at its crossing moves that vertex by v / S (S = I_0 / C0, the ramp) and so
#     lengthens both halves beside it. It acts once per core period, so y = f v / S sampled at f_c = f/2.
#     Its slow noise moves the window, and all its noise above f_c / 2 aliases into white frequency noise
#     (timing jitter v / S at each crossing).
# The slow noise of whatever is multiplied by s cancels. Its noise at the odd harmonics of f_c folds down,
# sum over odd n of 8 / (pi n)^2 S(n f_c), which leaves a white density unchanged.

REQUIRED = ("f_hz", "i0_a", "g_da_s", "slope_v_per_s", "k", "rb_ohm", "ib_a", "temp_c")


def share_integrating(params):
    """a, the share of each half period that integrates, from k, G_DA, I_B, R_B and I_0."""
    a = params["k"] * params["i0_a"] / (params["g_da_s"] * params["ib_a"] * params["rb_ohm"])
    if not 0.5 < a < 1.2:
        raise NoiseError(f"k, G_DA, I_B, R_B and I_0 give an integrating share of {a:.3f}, so they do not "
                         f"describe one oscillator")
    return a


def low_frequency_gains(params):
    """Signed y per unit of each source held steady over a core period."""
    a = share_integrating(params)
    return {"sink_a": a / (2 * params["i0_a"]),
            "source_a": 0.0,
            "da1_output_a": 0.0,
            "bridge_v": params["k"] / (params["ib_a"] * params["rb_ohm"]),
            # one comparator's threshold moved outwards, widening the window
            "window_v": -params["f_hz"] / params["slope_v_per_s"]}


def chopped(spectrum, chop_hz):
    """Baseband density of a noise multiplied by the +-1 square wave at chop_hz."""
    orders = np.arange(1, int(spectrum.frequency[-1] / chop_hz) + 1, 2)
    weights = 8 / (np.pi * orders) ** 2
    # the harmonics beyond the last point take its density
    rest = max(1.0 - weights.sum(), 0.0)
    return float(np.sum(weights * spectrum.at(orders * chop_hz)) + rest * spectrum.density[-1])


def sampled(spectrum, rate_hz):
    """Baseband density that a noise sampled at rate_hz adds to its own slow part: its noise at every multiple
    of the rate aliases down."""
    top = spectrum.frequency[-1]
    orders = np.arange(1, int(top / rate_hz) + 1)
    total = 2 * float(np.sum(spectrum.at(orders * rate_hz)))
    if spectrum.density[-1] > 0:
        # beyond the last point the density goes on falling at the slope of its last decade
        slope = spectrum.slope(first=False)
        if slope < 1.2:
            raise NoiseError(f"a sampled noise still falls at only f^-{slope:.2f} at {top:g} Hz")
        total += 2 * spectrum.density[-1] * top / ((slope - 1) * rate_hz)
    return total


def allan_variance(density, tau, f_high, oscillations=200, points=64):
    """Two-sample variance of y over tau from its one-sided density(f), taken as flat above f_high.

    sigma^2 = integral of S_y(f) 2 sin^4(pi f tau) / (pi f tau)^2 df. The kernel is taken exactly over its
    first oscillations and by its mean (sin^4 averages 3/8) beyond them."""
    def exact(f):
        x = np.pi * f * tau
        return density(f) * 2 * np.sin(x) ** 4 / x ** 2

    def mean(f):
        return density(f) * 3 / (4 * (np.pi * f * tau) ** 2)

    low = np.geomspace(1e-6 / tau, min(1 / tau, f_high), 400)
    total = integrate.simpson(exact(low) * low, x=np.log(low))
    if f_high > 1 / tau:
        edge = min(oscillations / tau, f_high)
        middle = np.linspace(1 / tau, edge, int(points * (edge * tau - 1)) + 3)
        total += integrate.simpson(exact(middle), x=middle)
        if f_high > edge:
            high = np.geomspace(edge, f_high, 400)
            total += integrate.simpson(mean(high) * high, x=np.log(high))
    total += float(density(np.array([f_high]))[0]) * 3 / (4 * np.pi ** 2 * tau ** 2 * f_high)
    return float(total)


@dataclass
class GateTable:
    """Deviation of gamma read at each gate time, by source and in all, in ppm of gamma."""
    gates_s: np.ndarray
    rows: dict
    total: np.ndarray

    def format(self):
        lines = [f"{'source':16}" + "".join(f"{gate * 1e3:>11.4g} ms" for gate in self.gates_s)]
        for name, values in self.rows.items():
            lines.append(f"{name:16}" + "".join(f"{value:14.4f}" for value in values))
        lines.append(f"{'total':16}" + "".join(f"{value:14.4f}" for value in self.total))
        return "\n".join(lines)


def frequency_noise(densities, params):
    """One-sided S_y(f) of each source, as functions of f, valid below a quarter of FOUT."""
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise NoiseError(f"parameters missing: {', '.join(missing)}")
    gains = low_frequency_gains(params)
    per_current = share_integrating(params) / params["i0_a"]
    chop = params["f_hz"] / 2

    bridge = 4 * BOLTZMANN * (params["temp_c"] + KELVIN) * params["rb_ohm"] * gains["bridge_v"] ** 2
    da1 = Spectrum(densities.da1_output["ck_high"].frequency,
                   np.mean([spectrum.density for spectrum in densities.da1_output.values()], axis=0))
    da1_white = per_current ** 2 * chopped(da1, chop)
    # near the odd harmonics: the source's and half the sink's own noise, without I_ref's, which cancels there
    own = np.maximum(densities.source.density - densities.i0_a ** 2 * densities.common.density
                     + (densities.source_sink.density - densities.source.density) / 4, 0.0)
    offset_white = per_current ** 2 * chopped(Spectrum(densities.source.frequency, own), chop)
    window = gains["window_v"] ** 2
    jitter = window * sum(sampled(spectrum, chop) for spectrum in densities.cmp_effective.values())
    # I_B - I_Bo holds the own noise of both legs
    bridge_current = densities.exc_diff.scaled((params["k"] * params.get("gamma", 0.0) / params["ib_a"]) ** 2 / 2)

    def flat(value):
        return lambda f: np.full(np.shape(f), value, dtype=float)

    return {"bridge": flat(bridge),
            "da1": flat(da1_white),
            "offset_sink": lambda f: gains["sink_a"] ** 2 * densities.sink.at(f),
            "offset_chopped": flat(offset_white),
            "comparators": lambda f: window * sum(spectrum.at(f) for spectrum in densities.cmp_effective.values())
                                     + jitter,
            "bridge_current": bridge_current.at}


def gate_deviation(densities, params, gates=GATES_S):
    """Two-sample deviation of gamma read at each gate time, in ppm of gamma, by source and in all.

    params: f_hz (FOUT), i0_a, g_da_s, slope_v_per_s (the ramp on V1), k (per unit gamma), rb_ohm, ib_a,
    temp_c, and gamma (default 0) for the share of I_B's noise."""
    sources = frequency_noise(densities, params)
    gates = np.asarray(gates, dtype=float)
    f_high = params["f_hz"] / 4
    variances = {name: np.array([allan_variance(density, gate, f_high) for gate in gates])
                 for name, density in sources.items()}
    to_ppm = 1e6 / params["k"]
    rows = {name: np.sqrt(variance) * to_ppm for name, variance in variances.items()}
    return GateTable(gates, rows, np.sqrt(sum(variances.values())) * to_ppm)


# ---- outside signoff -----------------------------------------------------------------------------------------

def nominal_parameters(densities, f_hz=FOUT_HZ, loop_delay=LOOP_DELAY_S, gamma=0.0):
    """A part at the corner from these runs alone: FOUT trimmed, the loop delay at its budget, the 1 kOhm
    bench bridge."""
    a = 1 - 2 * loop_delay * f_hz
    return {"f_hz": f_hz, "i0_a": densities.i0_a, "g_da_s": densities.g_da_s,
            "slope_v_per_s": densities.vdd / 2 * f_hz / a,
            "k": a * densities.g_da_s * densities.ib_a * BRIDGE_OHM / densities.i0_a, "rb_ohm": BRIDGE_OHM,
            "ib_a": densities.ib_a, "temp_c": densities.temp_c, "gamma": gamma}


def summary(densities, params):
    """Floors, corners and the figures behind the table, as text."""
    chop = params["f_hz"] / 2
    rows = [("I_0 source (PH low)", densities.source, "A"), ("source - sink (PH high)", densities.source_sink, "A"),
            ("2 I_0 sink", densities.sink, "A"), ("I_B at EXC", densities.exc, "A"),
            ("I_Bo at IBO", densities.ibo, "A"), ("I_B - I_Bo", densities.exc_diff, "A"),
            ("mirror shared, relative", densities.common, "")]
    rows += [(f"DA1 output, {state}", spectrum, "A") for state, spectrum in densities.da1_output.items()]
    rows += [(f"DA1 input, {state}", spectrum, "V") for state, spectrum in densities.da1_input.items()]
    rows += [(f"comparator input, {side}", spectrum, "V") for side, spectrum in densities.cmp_input.items()]
    lines = [f"{'density (per Hz)':26} {'at 1 Hz':>10} {'at f_c':>10} {'floor':>10} {'root':>10} "
             f"{'floor at':>9} {'corner':>9}"]
    for name, spectrum, unit in rows:
        floor, at = spectrum.floor()
        lines.append(f"{name:26} {spectrum.density[0]:10.3e} {spectrum.at(chop)[0]:10.3e} {floor:10.3e} "
                     f"{math.sqrt(floor):9.3e}{unit:1} {at:9.3g} {spectrum.corner():9.3g}")

    lines.append(f"I_0 {densities.i0_a * 1e6:.3f} uA, I_B {densities.ib_a * 1e6:.2f} uA, G_DA "
                 f"{densities.g_da_s * 1e3:.4f} mS, R_G1 {densities.rg1_ohm:.1f} Ohm, "
                 f"R_G1 makes {densities.rg1_ratio:.4f} of 4kT/R")
    rg1 = densities.rg1_output.density[-1]
    da1 = densities.da1_output["ck_high"].at(densities.rg1_output.frequency[-1])[0]
    lines.append(f"R_G1 alone at DA1's output {rg1:.3e} A^2/Hz, {rg1 / da1:.1%} of DA1's own at "
                 f"{densities.rg1_output.frequency[-1]:g} Hz")
    for side, spectrum in densities.cmp_effective.items():
        rms = math.sqrt(sampled(spectrum, chop) * chop / 2)
        lines.append(f"comparator {side}: bandwidth {densities.cmp_bandwidth_hz[side] / 1e6:.1f} MHz, "
                     f"{rms * 1e6:.1f} uV rms above {chop / 2e3:g} kHz, "
                     f"jitter {rms / params['slope_v_per_s'] * 1e12:.1f} ps a crossing")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block noise from .noise and the deviation of gamma at each gate")
    parser.add_argument("--process", choices=sorted(CORNER_LIBS), required=True)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--tf", type=int, default=64)
    parser.add_argument("--tr", type=int, default=16)
    parser.add_argument("--gamma-ppm", type=float, default=0.0)
    parser.add_argument("--folder", default="build/noise")
    args = parser.parse_args(argv)

    vdd, vddd, temp = DEFAULTS[args.process]
    vdd = vdd if args.vdd is None else args.vdd
    vddd = vddd if args.vddd is None else args.vddd
    temp = temp if args.temp is None else args.temp
    corner = corner_from_process(args.process, vdd, vddd, temp, Path(args.folder) / f"{args.process}_{temp:g}C")
    try:
        densities = block_noise(corner, args.tf, args.tr)
        params = nominal_parameters(densities, gamma=args.gamma_ppm * 1e-6)
        table = gate_deviation(densities, params)
        text = summary(densities, params)
    except NoiseError as error:
        print(f"error: noise at {args.process}: {error}", file=sys.stderr)
        return 1
    print(f"# {args.process}, {vdd:g} V, {temp:g} C, TF {args.tf}, TR {args.tr}: estimated from .noise of each "
          f"block held in its static states (ngspice has no periodic noise analysis)")
    print(text)
    print(f"k {params['k']:.2f} per unit gamma, ramp {params['slope_v_per_s'] / 1e6:.3f} V/us, "
          f"FOUT {params['f_hz'] / 1e6:g} MHz, gamma {args.gamma_ppm:g} ppm")
    print("deviation of gamma read at each gate, ppm of gamma (two-sample, counter quantization excluded)")
    print(table.format())
    print("CPU seconds: " + ", ".join(f"{name} {seconds:.2f}" for name, seconds in densities.cpu_seconds.items())
          + f", all {sum(densities.cpu_seconds.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
