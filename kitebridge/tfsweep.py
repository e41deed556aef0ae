"""The f0 array over all 128 TF codes: python3 -m kitebridge.tfsweep [--process tt ss ff].

I_ref of kb_igen is read at each code at 27 C and 3.3 V. R_ref is VDD / (2 I_ref), and the table gives the
array's range against the reset code, its largest step and its DNL against the end-point line.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from kitebridge import ngspice, trim

CODES = 128
VDD = 3.3


def deck(process):
    lines = [f"* kb_igen TF sweep at {process}"] + ngspice.model_lines(process)
    lines += [".temp 27", f".param vdd={VDD}", f".include {ngspice.ROOT / 'netlist' / 'kb_igen.sp'}", "vdd vdd 0 {vdd}"]
    for bit in range(7):
        lines.append(f"vtf{bit} tf{bit} 0 0")
        lines.append(f"vtfb{bit} tfb{bit} 0 {VDD}")
    lines += ["vph ph 0 0", f"vphb phb 0 {VDD}", "vref exc_load 0 0", "rexc exc exc_load 1k", "ribo ibo 0 1k",
              "viz iz 0 {vdd/2}", "cvt vt 0 0.2p"]
    for name in ("ibda1", "ibda2", "ibint", "ibc1", "ibc2", "ibc3"):
        lines.append(f"xd{name} {name} {name} 0 0 sg13_hv_nmos w=10u l=2u ng=1")
    lines.append(f"xig vdd 0 exc ibo iz vt ph phb ga ga {ngspice.pins('tf', 7)} ibda1 ibda2 ibint ibc1 ibc2 ibc3 kb_igen")
    lines += [".control", "set num_threads=1"]
    for code in range(CODES):
        for bit, high in enumerate(ngspice.code_bits(code, 7)):
            lines.append(f"alter vtf{bit} dc = {VDD if high else 0}")
            lines.append(f"alter vtfb{bit} dc = {0 if high else VDD}")
        lines.append("op")
        lines.append(f"echo code_{code} = $&i(vref)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(process, folder):
    log = ngspice.run(deck(process), Path(folder) / process)
    currents = {}
    for match in re.finditer(r"code_(\d+) = ([-+0-9.eE]+)", log):
        currents[int(match.group(1))] = float(match.group(2))
    if sorted(currents) != list(range(CODES)):
        raise RuntimeError(f"{process}: {len(currents)} of {CODES} codes were read")
    # EXC carries I_B = 8 I_ref into the 1 kOhm load through the 0 V source
    i_ref = np.array([currents[code] for code in range(CODES)]) / 8
    return VDD / (2 * i_ref)


def summary(r_ref):
    """Range against the reset code, largest step in % of its lower value, and DNL in LSB against the end-point line."""
    steps = np.diff(r_ref)
    lsb = (r_ref[-1] - r_ref[0]) / (CODES - 1)
    return {
        "low": r_ref[0] / r_ref[trim.TF_RESET],
        "high": r_ref[-1] / r_ref[trim.TF_RESET],
        "step_max_pct": float(np.max(steps / r_ref[:-1]) * 100),
        "dnl_lsb": float(np.max(np.abs(steps / lsb - 1))),
        "monotonic": bool(np.all(steps > 0)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--process", nargs="+", default=["tt", "ss", "ff"], choices=sorted(ngspice.CORNER_LIBS))
    parser.add_argument("--folder", default="build/tfsweep")
    args = parser.parse_args(argv)
    print("# kb_igen schematic, 27 C, 3.3 V, all 128 TF codes")
    print(f"process  R(0)/R({trim.TF_RESET})  R(127)/R({trim.TF_RESET})  step_max_%  DNL_LSB  monotonic")
    for process in args.process:
        result = summary(sweep(process, args.folder))
        print(f"{process:7}  {result['low']:10.4f}  {result['high']:12.4f}  {result['step_max_pct']:10.3f}  "
              f"{result['dnl_lsb']:7.3f}  {'yes' if result['monotonic'] else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
