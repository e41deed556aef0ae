"""DA1's input offset by device group: python3 -m kitebridge.daoffset, a command bench under signoff.

Each mismatch sample runs tb/kb_da1_offset.sp once with every device's mismatch on, and once for each group of
kb_da1's devices with that group's mismatch alone (the kit's models take mm_ok=0 on an instance and then draw no
shift for it). Over the samples the sigma of each group's offset gives its share of the whole. Capacitors are
left out, because they carry no DC current, and a device that no group names is counted under "other".
"""

import re
import sys

from kitebridge.ngspice import ROOT, BenchError, corner_from_environment, echoed, emit, run

DECK = ROOT / "tb" / "kb_da1_offset.sp"
CELL = "kb_da1"

GROUPS = {
    "pair": r"XM1[PN]",
    "chopper": r"XS[PN]\d",
    "follower_sources": r"XM[IK][PN]",
    "sinks": r"XMS[PN]",
    "sink_resistors": r"XRS[PN]",
    "fold_cascodes": r"XMD[PN]",
    "fold_sources": r"XME[PN]",
    "boost": r"XMC?2[PN]",
    "output": r"XMC?3[PN]",
    "mirror": r"XMC?[56]",
}
MISMATCHED = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")


def instances(lines):
    """The last line of each of the cell's device statements that draw mismatch, by instance name."""
    found, inside, index = {}, False, 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
            inside = True
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "Xx":
            last = index
            while last + 1 < len(lines) and lines[last + 1].lstrip().startswith("+"):
                last += 1
            statement = " ".join(lines[index:last + 1]).lower()
            if any(re.search(rf"\s{model}(\s|$)", statement) for model in MISMATCHED):
                found[words[0]] = last
            index = last
        index += 1
    if not found:
        raise BenchError(f"no {CELL} devices with mismatch in the cells netlist")
    return found


def group_of(name):
    for group, pattern in GROUPS.items():
        if re.fullmatch(pattern, name, re.I):
            return group
    return "other"


def cells_with(lines, devices, group):
    """The cells netlist with mismatch left on only in one group (or everywhere for group None)."""
    edited = list(lines)
    for name, last in devices.items():
        if group is not None and group_of(name) != group:
            edited[last] = edited[last].rstrip() + " mm_ok=0"
    return "\n".join(edited) + "\n"


def deck_body():
    """The offset deck without its title and its own .include lines, which signoff would drop too."""
    body = DECK.read_text().splitlines()[1:]
    return [line for line in body if not line.lower().startswith(".include")]


def offset(corner, folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    text = "\n".join([f"* {DECK.name}, {folder.name}"] + corner.header + [".include cells.spice"] + deck_body())
    try:
        log = run(text + "\n", folder)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    return echoed(log, ["vos_mv"], folder)["vos_mv"]


def main():
    try:
        corner = corner_from_environment()
        lines = corner.netlist.read_text().splitlines()
        devices = instances(lines)
        order = list(GROUPS) + ["other"]
        groups = sorted({group_of(name) for name in devices}, key=order.index)
        if "other" in groups:
            others = " ".join(name for name in devices if group_of(name) == "other")
            print(f"# other: {others}")
        emit("vos_mv", offset(corner, corner.folder / "all", cells_with(lines, devices, None)))
        for group in groups:
            emit(f"vos_{group}_mv", offset(corner, corner.folder / group, cells_with(lines, devices, group)))
    except BenchError as error:
        print(f"daoffset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
