"""The trim register's testbench in Icarus, on the RTL and on the netlist that ORFS synthesises from it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "rtl" / "tb_kb_trim.sv"
DESIGN = ROOT / "rtl" / "kb_trim.sv"
TOOLS = ("iverilog", "vvp", "yosys", "openroad", "make")
SUMMARY = re.compile(r"^tb_kb_trim: (\d+) checks, (\d+) failures$", re.MULTILINE)

# Icarus refuses ifnone on edge-sensitive paths, which the kit's models use for zero delays only.
EDGE_IFNONE = re.compile(r"\bifnone\s*\(\s*(?:posedge|negedge)\b[^;]*;")


class BenchError(Exception):
    pass


def parse_summary(text):
    """(checks, failures) from the bench's output, which must hold exactly one summary with checks in it."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one summary line from tb_kb_trim, found {len(found)}")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError("the bench ran no check")
    return checks, failures


def cell_models(work):
    """The kit's standard-cell models in a form that Icarus reads: a copy without the edge paths under ifnone."""
    folder = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"))
    cells, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    for path in (cells, primitives):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    text, count = EDGE_IFNONE.subn("", cells.read_text())
    if count == 0 or "module sg13g2_dfrbpq_1" not in text:
        raise BenchError(f"{cells} is not the model file expected")
    copy = work / "sg13g2_stdcell_icarus.v"
    copy.write_text(text)
    return [copy, primitives]


def run(command, log, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{Path(str(command[0])).name} failed ({log}):\n{tail}")
    return result.stdout


def simulate(name, sources, work):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, *sources], work / f"{name}_compile.log", work)
    output = run(["vvp", "-n", image], work / f"{name}_sim.log", work)
    for line in [line for line in output.splitlines() if line.startswith("FAIL")][:10]:
        print(f"{name}: {line}")
    checks, failures = parse_summary(output)
    print(f"{name}: {checks} checks, {failures} failures")
    return failures


def synthesise(work):
    flow = work / "flow"
    shutil.rmtree(flow, ignore_errors=True)
    run([ROOT / "flow" / "run.sh", flow, "synth"], work / "synth.log", ROOT)
    netlist = flow / "results" / "ihp-sg13g2" / "kb_trim" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise BenchError(f"synthesis left no netlist at {netlist}")
    return netlist


def main():
    # failures = N is the sum over both runs
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not installed: {', '.join(missing)}")
        failures = simulate("rtl", [BENCH, DESIGN], work)
        failures += simulate("gate", [BENCH, synthesise(work), *cell_models(work)], work)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
