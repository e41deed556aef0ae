"""Merge the parallel fingers of an extracted netlist into one device each: python3 -m layout.merge IN OUT.

The drawn kb_igen holds its mirror and switches as hundreds of single-finger units, which an ngspice run
evaluates one by one. Units with the same terminals (drain and source in either order), model and length are
one device of the summed width and finger count, so the finger width and every junction area stay as drawn.
Dummies, whose every terminal is on one net, carry no current and are dropped. Capacitors and resistors pass
through unchanged.

An extraction with wire resistance (parasitics = "rc") splits each net into pieces named NET__*, joined by
wire resistors (Rw*). We join the pieces back into NET and drop those resistors, so the whole-circuit benches
get the same cell as a capacitance-only extraction, with every piece's capacitance kept. Only kb_igen's own
match row reads the wire resistance.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$")
WIRE = re.compile(r"^(Rw\S*|Cw\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def net(node):
    """The net that a piece of an extracted net belongs to."""
    return node.split("__")[0] if "__" in node and not node.startswith("__") else node


def join_pieces(lines):
    """Pieces back into their nets: wire resistors inside a net go, and so does capacitance inside one;
    capacitors between the same two nets are summed into one."""
    joined, capacitors = [], OrderedDict()
    for line in lines:
        text = line.rstrip("\n")
        words = text.split()
        if not words or text.startswith(("*", ".", "+")):
            joined.append(text)
            continue
        wire = WIRE.match(text.strip())
        if wire:
            name, first, second, amount = wire.groups()
            first, second = net(first), net(second)
            if name.startswith("Cw"):
                if first != second:
                    key = tuple(sorted((first, second)))
                    capacitors[key] = capacitors.get(key, 0.0) + value(amount)
                continue
            if first == second:
                continue
            joined.append(f"{name} {first} {second} {amount}")
            continue
        joined.append(" ".join(net(word) if "=" not in word else word for word in words))
    wires = [f"Cw{number} {first} {second} {farads:.6g}" for number, ((first, second), farads)
             in enumerate(capacitors.items())]
    ends = [index for index, text in enumerate(joined) if text.lower().startswith(".ends")]
    if not ends:
        raise ValueError("the netlist has no .ends")
    return joined[:ends[-1]] + wires + joined[ends[-1]:]


def merge(lines):
    devices = OrderedDict()
    kept = []
    for line in join_pieces(lines):
        match = MOS.match(line.strip())
        if not match:
            kept.append(line.rstrip("\n"))
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if len({drain, gate, source, bulk}) == 1:
            continue
        key = (tuple(sorted((drain, source))), gate, bulk, model, params["l"])
        entry = devices.setdefault(key, {"terminals": (drain, gate, source, bulk), "fingers": 0,
                                         **{name: 0.0 for name in SUMMED}, "other": params})
        entry["fingers"] += int(params.get("ng", "1"))
        for name in SUMMED:
            entry[name] += value(params.get(name, "0"))
    merged = []
    for number, ((_, gate, bulk, model, length), entry) in enumerate(devices.items()):
        drain, _, source, _ = entry["terminals"]
        extra = " ".join(f"{name}={text}" for name, text in entry["other"].items()
                         if name not in SUMMED + ("l", "ng"))
        merged.append(f"XM{number} {drain} {gate} {source} {bulk} {model} w={entry['w']:.6g} l={length} "
                      f"ng={entry['fingers']} ad={entry['ad']:.6g} as={entry['as']:.6g} pd={entry['pd']:.6g} "
                      f"ps={entry['ps']:.6g} {extra}".rstrip())
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError("the netlist has no .ends")
    return kept[:ends[-1]] + merged + kept[ends[-1]:]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m layout.merge IN OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as source:
            lines = merge(source.readlines())
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as target:
        target.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
