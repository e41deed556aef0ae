"""Distance between the unit centroids of kb_igen's two mirror legs, read from the drawing:
python3 -m layout.centroid GDS [NETLIST].

The legs are found by what they connect to. We extract the PMOS devices and the nets of the drawn shapes,
take the labelled outputs EXC (I_B) and IBO (I_Bo), and follow each through its cascode to the leg's inner
net. The mirror units are the devices on that inner net other than the cascode, each weighed alike. The
cascodes are taken finger by finger, so their two legs are compared as well. The figure is the worse of the
two distances, which is near zero for a common-centroid drawing and tens of um for one leg drawn beside
the other.

Given the cell's extracted netlist as well (signoff's $SIGNOFF_NETLIST), each leg must hold as many units
there as in the drawing, so that the figure belongs to the circuit that is signed off.
"""

import math
import re
import sys

import klayout.db as db

LEGS = {"EXC": "b", "IBO": "bo"}
METALS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)


class DrawingError(Exception):
    pass


def region(l2n, layout, spec, name):
    index = layout.find_layer(*spec)
    if index is None:
        return l2n.make_polygon_layer(layout.layer(), name)
    return l2n.make_polygon_layer(index, name)


def extract(path):
    """The extraction and its top circuit, with the PMOS devices and the nets of the drawn shapes. The
    circuit lives as long as the extraction, so both are returned."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DrawingError(f"cannot read {path}: {error}") from None
    if len(layout.top_cells()) != 1:
        raise DrawingError(f"{path} has no single top cell")
    top = layout.top_cells()[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    activ = region(l2n, layout, ACTIV, "activ")
    poly = region(l2n, layout, GATPOLY, "poly")
    cont = region(l2n, layout, CONT, "cont")
    psd = region(l2n, layout, PSD, "psd")
    nwell = region(l2n, layout, NWELL, "nwell")
    pdiff = activ & psd & nwell
    gate = pdiff & poly
    sd = pdiff - poly
    l2n.register(pdiff, "pdiff")
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": sd, "G": gate, "P": poly, "W": nwell})

    # diffusion outside the gates, poly and the metal stack, with the labels on their metals
    conductors = [sd, poly, cont] + [region(l2n, layout, spec, f"m{number}") for number, spec in enumerate(METALS)]
    for shapes in conductors + [nwell]:
        l2n.connect(shapes)
    l2n.connect(sd, cont)
    l2n.connect(poly, cont)
    for lower, upper in zip(conductors[2:], conductors[3:]):
        l2n.connect(lower, upper)
    for spec in LABELS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        texts = l2n.make_text_layer(index, f"t{spec[0]}")
        metal = conductors[3 + METALS.index((spec[0], 0))]
        l2n.connect(metal, texts)
    l2n.extract_netlist()
    l2n.netlist().flatten()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise DrawingError(f"no circuit extracted from {top.name}")
    return l2n, circuit


def sides(device):
    """The cluster ids of a device's source and drain nets (None where one is open)."""
    return [net.cluster_id if net else None for net in (device.net_for_terminal("S"), device.net_for_terminal("D"))]


def place(device):
    return device.trans.disp.x, device.trans.disp.y


def centroid(points):
    if not points:
        raise DrawingError("a leg has no units")
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def legs(circuit):
    """{leg: (unit places, cascode finger places)} for I_B (b) and I_Bo (bo)."""
    devices = list(circuit.each_device())
    found = {}
    for label, leg in LEGS.items():
        output = circuit.net_by_name(label)
        if output is None:
            raise DrawingError(f"no net labelled {label}")
        cascodes, inner = [], set()
        for device in devices:
            source, drain = sides(device)
            if output.cluster_id in (source, drain):
                cascodes.append(device)
                inner.add(drain if source == output.cluster_id else source)
        if not cascodes:
            raise DrawingError(f"{label} reaches no PMOS")
        if len(inner) != 1 or None in inner:
            raise DrawingError(f"the cascodes of {label} come from {len(inner)} nets, not one")
        net = inner.pop()
        taken = {device.id() for device in cascodes}
        units = [device for device in devices if device.id() not in taken and net in sides(device)]
        if not units:
            raise DrawingError(f"the leg of {label} has no units")
        found[leg] = ([place(device) for device in units], [place(device) for device in cascodes])
    return found


def net(node):
    """The net of a piece of an extracted net (NET__*), in upper case."""
    return node.split("__")[0].upper()


def netlist_units(path):
    """{leg: units} of the extracted netlist, found the same way: through the cascodes on EXC and IBO."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise DrawingError(f"cannot read {path}: {error.strerror}") from None
    devices = [(net(drain), net(source)) for drain, source in
               re.findall(r"(?m)^X\S*\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_hv_pmos\b", text)]
    if not devices:
        raise DrawingError(f"{path} holds no sg13_hv_pmos")
    found = {}
    for label, leg in LEGS.items():
        inner = {drain if source == label else source for drain, source in devices if label in (drain, source)}
        if len(inner) != 1:
            raise DrawingError(f"in {path}, the cascodes of {label} come from {len(inner)} nets, not one")
        inner = inner.pop()
        found[leg] = sum(1 for drain, source in devices if inner in (drain, source) and label not in (drain, source))
    return found


def distance(first, second):
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    return math.hypot(x1 - x2, y1 - y2)


def figures(path, netlist=None):
    extraction, circuit = extract(path)
    found = legs(circuit)
    if netlist is not None:
        counted = netlist_units(netlist)
        for leg, (units, _) in found.items():
            if counted[leg] != len(units):
                raise DrawingError(f"leg {leg} has {len(units)} units in the drawing and {counted[leg]} in {netlist}")
    units = distance(found["b"][0], found["bo"][0])
    cascodes = distance(found["b"][1], found["bo"][1])
    return {"units_b": len(found["b"][0]), "units_bo": len(found["bo"][0]), "unit_centroid_um": units,
            "cascode_centroid_um": cascodes, "centroid_um": max(units, cascodes)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m layout.centroid GDS [NETLIST]", file=sys.stderr)
        return 2
    try:
        results = figures(*argv)
    except DrawingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.3f}" if isinstance(number, float) else f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
