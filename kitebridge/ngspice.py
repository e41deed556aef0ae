"""The simulator layer: ngspice on the IHP SG13G2 models, below every bench and record.

It holds the corner (from signoff's environment or from a named process), the solver settings, the batch run of a
deck with its log, the figures that a deck echoes, the sources of a code bus and the one error class that the
benches raise. kitebridge/session.py holds one transient open on top of it; every other module imports from here
and not the other way round.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("kb_igen", "kb_rbank", "kb_da2", "kb_da1", "kb_integ", "kb_cmp", "kb_logic", "kb_ls")


class BenchError(RuntimeError):
    """A simulation failed or gave no usable figure."""


# ---- corners

KIT = "ihp-sg13g2"

CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}


def model_lines(process="tt"):
    """.lib lines for one process corner of the hv MOS, rppd and MIM models."""
    mos, res, cap = CORNER_LIBS[process]
    return [f".lib cornerMOShv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}"]


# The tester's conditions, at which every part is trimmed
TRIM_TEMP = 27.0
TRIM_VDD = 3.3


@dataclass
class Corner:
    name: str
    process: str
    header: list
    netlist: Path
    vdd: float
    vddd: float
    temp: float
    folder: Path
    seconds: list = field(default_factory=list)

    def at_trim_conditions(self):
        """The same process and sample at 27 C and 3.3 V, where the tester trims."""
        header = []
        for line in self.header:
            if line.lower().startswith(".temp"):
                line = f".temp {TRIM_TEMP:g}"
            elif re.match(r"\.param\s+vdd\s*=", line, re.I):
                line = f".param vdd={TRIM_VDD:g}"
            header.append(line)
        return Corner(self.name, self.process, header, self.netlist, TRIM_VDD, self.vddd, TRIM_TEMP, self.folder,
                      self.seconds)


def corner_from_environment():
    """The corner that signoff hands a command bench."""
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run the bench through signoff or give --process") from None
    header = header_path.read_text().splitlines()
    values = {}
    for line in header:
        match = re.match(r"\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
        match = re.match(r"\.temp\s+([-+0-9.eE]+)", line, re.I)
        if match:
            values["temp"] = float(match.group(1))
    for key in ("vdd", "vddd", "temp"):
        if key not in values:
            raise BenchError(f"{header_path} sets no {key}")
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no cells netlist")
    return Corner(os.environ.get("SIGNOFF_CORNER", "corner"), process, header, netlist, values["vdd"], values["vddd"],
                  values["temp"], folder)


def corner_from_process(process, vdd, vddd, temp, folder):
    """A corner outside signoff: the kit's models and the project's own leaf netlists."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "netlist" / f"{leaf}.sp").read_text() + "\n" for leaf in LEAVES))
    header = [f"* {process}, {vdd} V, {temp} C"] + model_lines(process)
    header += [f".temp {temp:g}", f".param vdd={vdd:g}", f".param vddd={vddd:g}"]
    return Corner(process, process, header, netlist, vdd, vddd, temp, folder)


# ---- solver settings

# Supplies and codes are ideal at the pins: behind 1 Ohm the supply node needed small steps all through the run.
# At reltol=1e-3 ngspice stopped with "timestep too small" as a comparator switched, at every corner and with
# every option tried, so the kit's reltol=1e-4 stays (doc/failures.rst). KLU factors the matrix in half the time
# of ngspice's own solver, for the same time points. 1 TOhm and 1 fF from every node to ground (1 pA, and less
# than the wiring of any net) halve the time of a run at ss_cold.
# Trapezoidal steps with trtol=3 need about half the time points of gear with trtol=1 and read a trimmed part's f0
# within 5 ppm of it at tt (gear with trtol=3 read 25 ppm high). Some runs on them stop with "timestep too small",
# at a time that depends on the run's own time grid, and every such run tried on the ss process stopped. So runs on
# the ss process take gear with trtol=1, which has stopped in no run, and the others trapezoidal steps. A run that
# stops starts again with the next setting, repeats the readings made so far (their figures stay as first read)
# and says so on the bench's output: trapezoidal steps at trtol=2.9, a time grid of their own, then gear, then
# gear without the shunts.
FAST = ".option method=trap reltol=1e-4 trtol=3 rshunt=1e12 cshunt=1e-15 klu"
FAST_AGAIN = ".option method=trap reltol=1e-4 trtol=2.9 rshunt=1e12 cshunt=1e-15 klu"
TIGHT = ".option method=gear reltol=1e-4 trtol=1 rshunt=1e12 cshunt=1e-15 klu"
PLAIN = ".option method=gear reltol=1e-4 trtol=1 klu"


def solvers(corner):
    """The solver settings that a whole-circuit run at this corner tries in turn."""
    return (TIGHT, PLAIN) if corner.process == "ss" else (FAST, FAST_AGAIN, TIGHT, PLAIN)


# The model's block decks (kitebridge/characterize.py) carry BLOCK_SOLVER where their options go. The first setting
# is the faster; where ngspice stops on it ("timestep too small"), the deck runs again on the next, and says so.
BLOCK_SOLVER = "* solver"
BLOCK_SOLVERS = (".option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-15 klu",
                 ".option method=gear reltol=1e-4 klu")


# ---- decks, their runs and their figures

def run(deck_text, folder, name="deck.sp", timeout=5400):
    """Write a deck into its own folder, run ngspice in batch mode there and return its log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not installed")
    if not os.environ.get("PDK_ROOT") or not Path(os.environ["PDK_ROOT"], KIT).is_dir():
        raise BenchError(f"PDK_ROOT does not hold {KIT}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "sim" / "spiceinit", folder / ".spiceinit")
    deck = folder / name
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0 or "fatal error" in log.lower():
        raise BenchError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log


def echoed(log, names, deck):
    """Figures that a deck printed as 'name = value'."""
    values = {}
    for name in names:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise BenchError(f"{deck}: no figure {name}")
        values[name] = float(match.group(1))
    return values


def emit(name, value):
    """A figure as signoff reads it from a command bench: name = value."""
    print(f"{name} = {value:.6g}", flush=True)


def code_bits(code, width):
    """The bits of a code, least significant first."""
    return [(code >> bit) & 1 for bit in range(width)]


def code_pins(prefix, code, width):
    """Sources for a code bus and its complement at VDD levels, as the level shifters drive them, for a block
    placed without kb_core. They are ideal: behind 1 kOhm a code pin is a node with a picosecond time constant,
    where ngspice stops (doc/failures.rst)."""
    lines = []
    for bit, value in enumerate(code_bits(code, width)):
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {{{'vdd' if value else '0'}}}")
        lines.append(f"v{prefix}b{bit} {prefix}b{bit} 0 {{{'0' if value else 'vdd'}}}")
    return lines


def pins(prefix, width):
    """The pin names of a code bus and its complement, in a block's port order."""
    return " ".join(f"{prefix}{bit}" for bit in range(width)) + " " + " ".join(f"{prefix}b{bit}" for bit in range(width))


def code_params(segment):
    """.param lines of a segment's code bits, which the sources of tb/whole_circuit.sp take at VDDD levels."""
    return ([f".param tf{bit}={value}" for bit, value in enumerate(code_bits(segment.tf, 7))]
            + [f".param tr{bit}={value}" for bit, value in enumerate(code_bits(segment.tr, 5))])


def source_values(segment, vddd):
    """Every source of tb/whole_circuit.sp that a segment sets, by name."""
    values = {f"vtf{bit}": vddd * value for bit, value in enumerate(code_bits(segment.tf, 7))}
    values.update({f"vtr{bit}": vddd * value for bit, value in enumerate(code_bits(segment.tr, 5))})
    values.update({"vgam": segment.gamma, "vrbs": segment.r_bridge, "vrw": segment.r_wire})
    return values
