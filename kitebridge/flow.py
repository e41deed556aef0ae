"""kb_trim through the stock OpenROAD flow, with its worst slack and its routing violations."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("make", "yosys", "openroad", "klayout")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")


class FlowError(Exception):
    pass


def parse_slack(text):
    """(setup, hold) worst slack in ns from one corner's report."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise FlowError(f"worst {side} slack reported twice")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"worst {side} slack is not a number: {value}") from None
        if not math.isfinite(found[side]):
            raise FlowError(f"worst {side} slack is {value}: no constrained path")
    if set(found) != {"max", "min"}:
        raise FlowError("the report lacks the worst setup or hold slack")
    return found["max"], found["min"]


def parse_antenna(text):
    found = ANTENNA.findall(text)
    if len(found) != 1:
        raise FlowError(f"expected one antenna summary, found {len(found)}")
    return int(found[0])


def parse_route(report, log):
    """Violations in the detailed router's DRC report, which must agree with the count in its log."""
    entries = [line for line in report.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in entries)
    if entries and count == 0:
        raise FlowError("the router's DRC report holds no violation entry it can read")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the router's log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's log ends on {counts[-1]} violations, its report lists {count}")
    return count


def worst_slack(corners):
    """The worst of setup and hold over {corner: (setup, hold)}."""
    if set(corners) != set(LIBERTY):
        raise FlowError(f"slack needs the corners {sorted(LIBERTY)}, got {sorted(corners)}")
    return min(min(pair) for pair in corners.values())


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{Path(str(command[0])).name} failed ({log}):\n{tail}")
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"not installed: {', '.join(missing)}")
        library = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"))

        # a fresh flow run
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        run([ROOT / "flow" / "run.sh", work, "finish"], work / "flow.log")
        print(f"flow: {time.monotonic() - started:.0f} s")

        design = Path("ihp-sg13g2") / "kb_trim" / "base"
        results = work / "results" / design
        for name in ("6_final.odb", "6_final.spef"):
            read(results / name)

        # One Liberty corner a session, on the routed database with its SPEF and the committed SDC, whose
        # derates apply. slack_ns is the worst setup or hold slack of both corners.
        corners, antenna = {}, 0
        for corner, liberty in LIBERTY.items():
            env = dict(os.environ, KB_RESULTS=str(results), KB_LIB=str(library / liberty),
                       KB_SDC=str(ROOT / "flow" / "kb_trim.sdc"))
            text = run(["openroad", "-no_init", "-threads", "1", "-exit", ROOT / "flow" / "report.tcl"],
                       work / f"sta_{corner}.log", env)
            corners[corner] = parse_slack(text)
            antenna = max(antenna, parse_antenna(text))
            print(f"{corner}: setup {corners[corner][0]:.4f} ns, hold {corners[corner][1]:.4f} ns")

        route = parse_route(read(work / "reports" / design / "5_route_drc.rpt"),
                            read(work / "logs" / design / "5_2_route.log"))
        print(f"router DRC: {route}, antenna nets: {antenna}")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {worst_slack(corners):.4f}")

    # the router's DRC entries and the nets that break the antenna rules
    print(f"violations = {route + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
