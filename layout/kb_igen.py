# kb_igen drawn on the kit's PCells. Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/kb_igen.py
#
# Every block is a row: devices stand on a line, and each source, drain, gate and resistor head drops a
# Metal1 line to its own Metal2 track in the channel below the row (resistor tops rise to a channel above).
# A net that reaches more than one channel gets Metal3 trunks at x of its own, so wires cross only on
# different layers.

import os

import pya

GDS = "build/gds/kb_igen.gds"
PNG = "doc/kb_igen_layout.png"
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

PORTS = ("VDD VSS EXC IBO IZ VT PH PHB GA GM TF0 TF1 TF2 TF3 TF4 TF5 TF6 TFB0 TFB1 TFB2 TFB3 TFB4 TFB5 TFB6 "
         "IBDA1 IBDA2 IBINT IBC1 IBC2 IBC3").split()

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("kb_igen")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "Metal2.label": (10, 25), "Metal3.label": (30, 25)}
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def rect(name, x1, y1, x2, y2):
    top.shapes(LAYER[name]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via(name, x, y, size=0.19, pad=0.05, below=None, above=None):
    half = size / 2
    rect(name, x - half, y - half, x + half, y + half)
    for metal in (below, above):
        if metal:
            rect(metal, x - half - pad, y - half - pad, x + half + pad, y + half + pad)


def contact(x, y):
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def boxes(cell, name):
    found = []
    shapes = cell.begin_shapes_rec(LAYER[name])
    while not shapes.at_end():
        if shapes.shape().is_box() or shapes.shape().is_polygon():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))


# Channel and trunk sizes
PITCH = 0.6
TRACK = 0.3
WIDE = {"VDD": 1.0, "VSS": 1.0, "EXC": 0.6, "IBO": 0.6, "PB": 0.6, "PBO": 0.6}
TRUNK = {"VDD": 2.0, "VSS": 2.0, "EXC": 1.0, "IBO": 1.0, "PB": 1.0, "PBO": 1.0, "GM": 0.6, "GA": 1.0, "CZ": 1.0}

# The trim nets carry I_ref between the resistors and their switches, and the LSB is 121 Ohm, so their
# wires are wide and their trunks stand over the switches.
TRIM = [f"{prefix}{k}" for prefix in ("RA", "RL", "RU") for k in range(7)]
WIDE.update({net: 1.0 for net in TRIM + ["VR", "VT", "RAF29", "RLF29", "RUF29"]})
TRUNK.update({net: 2.0 for net in TRIM})

tracks = {}   # net -> [(y, width, xmin, xmax)]


class Channel:
    """Horizontal Metal2 tracks, one a net, from the bottom up."""

    def __init__(self, base, nets):
        self.y, y = {}, base
        for net in nets:
            width = WIDE.get(net, TRACK)
            y += width / 2
            self.y[net] = y
            y += width / 2 + PITCH - TRACK
        self.top = y - (PITCH - TRACK)
        self.span = {}

    def touch(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y_from, width=0.16):
        """Metal1 from y_from to the net's track, with a Via1 on the track."""
        y = self.y[net]
        edge = -0.145 if y_from > y else 0.145
        rect("Metal1", x - width / 2, y + edge, x + width / 2, y_from)
        via("Via1", x, y, below="Metal1", above="Metal2")
        self.touch(net, x)

    def close(self):
        for net, (low, high) in self.span.items():
            width = WIDE.get(net, TRACK)
            if high - low < 0.6:
                low, high = (low + high) / 2 - 0.3, (low + high) / 2 + 0.3
            tracks.setdefault(net, []).append([self.y[net], width, low - 0.145, high + 0.145])


class Row:
    """MOS devices (kind 'n' or 'p') on one line above their channel, with the gate line on top."""

    def __init__(self, base, kind, nets):
        self.kind, self.base = kind, base
        self.channel = Channel(base + 0.5, nets)
        self.y = self.channel.top + 0.9
        self.x = self.left = 0.0
        self.top = self.y

    def mos(self, w, l, fingers, d, g, s):
        """One PCell of `fingers` fingers w wide, strips S D S ... from the left, gate contact at the right."""
        kind = "nmosHV" if self.kind == "n" else "pmosHV"
        cell = pcell(kind, w=f"{w * fingers:.4f}u", l=f"{l:g}u", ng=fingers)
        activ = max(boxes(cell, "Activ"), key=lambda box: box.area())
        x0 = self.x - activ.left
        place(cell, x0, self.y - activ.bottom)
        height = activ.height()
        for number, strip in enumerate(boxes(cell, "Metal1")):
            self.channel.drop(s if number % 2 == 0 else d, x0 + strip.center().x, self.y + 0.01)
        gates = boxes(cell, "GatPoly")
        right = x0 + activ.right
        y = self.y + height
        rect("GatPoly", x0 + gates[0].left, y + 0.12, right + 0.6, y + 0.56)
        contact(right + 0.45, y + 0.34)
        rect("Metal1", right + 0.32, y + 0.21, right + 0.58, y + 0.47)
        self.channel.drop(g, right + 0.45, y + 0.47, width=0.2)
        self.top = max(self.top, y + 0.56)
        self.x = right + 1.0

    def device(self, w, l, fingers, d, g, s, most=40):
        """A device of `fingers` fingers in groups of at most `most`, with a tie between groups."""
        groups = -(-fingers // most)
        for number in range(groups):
            count = fingers // groups + (number < fingers % groups)
            self.mos(w, l, count, d, g, s)
            if number < groups - 1:
                self.tap()

    def tap(self, height=10.0):
        """A substrate or well tie as a column as tall as the row's tallest device, so that no diffusion
        lies farther than 20 um from one (LU.a, LU.b)."""
        x, y = self.x, self.y
        rect("Activ", x, y, x + 0.8, y + height)
        if self.kind == "n":
            rect("pSD", x - 0.1, y - 0.1, x + 0.9, y + height + 0.1)
        count = int((height - 0.14) / 0.36)
        start = y + (height - (count * 0.36 - 0.2)) / 2 + 0.08
        for number in range(count):
            contact(x + 0.4, start + number * 0.36)
        rect("Metal1", x + 0.25, y + 0.02, x + 0.55, y + height - 0.02)
        self.channel.drop("VSS" if self.kind == "n" else "VDD", x + 0.4, y + 0.02, width=0.3)
        self.top = max(self.top, y + height)
        self.x = x + 1.8

    def close(self):
        """Thick oxide over the row, and the well of a PMOS row; returns the base of the next row."""
        self.channel.close()
        rect("ThickGateOx", self.left - 0.8, self.y - 0.8, self.x + 0.8, self.top + 0.4)
        if self.kind == "p":
            rect("NWell", self.left - 1.0, self.base - 0.3, self.x + 1.0, self.top + 0.8)
        return self.top + 1.0


class Resistors:
    """Vertical rppd strips on a line, heads dropping to the channel below or rising to the one above."""

    def __init__(self, base, below, above, height):
        self.x = 0.0
        self.channel = Channel(base + 0.5, below)
        self.y = self.channel.top + 1.2
        self.upper = Channel(self.y + height + 1.2, above)
        self.top = self.upper.top
        self.length = None

    def gap(self, width):
        self.x += width
        self.length = None

    def strip(self, w, l, bottom=None, top=None):
        """One strip at the cursor; bottom and top are the nets of its heads (None: joined by a bridge)."""
        # lengths go to the 5 nm grid (7.328 becomes 7.33), well inside the 1% that LVS allows
        cell = pcell("rppd", w=f"{w:g}u", l=f"{snap(l):.3f}u", b=0)
        # strips of one length share their implant and salicide block, and others keep clear of their heads
        if self.length not in (None, snap(l)):
            self.x += 0.6
        self.length = snap(l)
        x = self.x
        place(cell, x, self.y)
        heads = boxes(cell, "Metal1")
        if bottom:
            self.channel.drop(bottom, x + w / 2, self.y + heads[0].top, width=0.3)
        if top:
            self.upper.drop(top, x + w / 2, self.y + heads[-1].bottom, width=0.3)
        self.x = x + w + 0.3
        return x, self.y + heads[0].bottom, self.y + heads[-1].bottom

    def series(self, w, l, pieces, first, last, start="bottom"):
        """A resistor of length l in `pieces` strips side by side, joined head to head in a meander."""
        side = start
        previous = None
        for number in range(pieces):
            ends = {side: first if number == 0 else None}
            other = "top" if side == "bottom" else "bottom"
            ends[other] = last if number == pieces - 1 else None
            x, low, high = self.strip(w, l / pieces, **ends)
            if previous is not None:
                y = low if side == "bottom" else high
                rect("Metal1", previous + 0.02, y, x + w - 0.02, y + 0.3)
            previous, side = x, other
        return side

    def close(self):
        self.channel.close()
        self.upper.close()
        return self.top + 1.0


class MirrorRow(Row):
    """One row of single-finger mirror units over a well tie under its VDD track. The gates of the units
    share one poly line, strapped in Metal1 and Metal2 (GM); a dummy (None) has its gate, source and drain
    on VDD, so LVS drops it."""

    PITCH = 8.0

    def __init__(self, base, nets):
        Row.__init__(self, base, "p", nets)
        self.tie = (base + 0.5, base + 0.5 + WIDE["VDD"])

    def units(self, names):
        cell = pcell("pmosHV", w="2.2u", l="7u", ng=1)
        activ = max(boxes(cell, "Activ"), key=lambda box: box.area())
        strips = boxes(cell, "Metal1")
        gate = boxes(cell, "GatPoly")[0]
        y = self.y + activ.height()
        first = self.x
        for name in names:
            x0 = self.x - activ.left
            place(cell, x0, self.y - activ.bottom)
            source, drain = strips[0].center().x + x0, strips[1].center().x + x0
            self.channel.drop("VDD", source, self.y + 0.01)
            self.channel.drop(name or "VDD", drain, self.y + 0.01)
            if name is None:
                # gate to its own source strip
                rect("GatPoly", source - 0.15, y + 0.12, x0 + gate.right, y + 0.56)
                contact(source, y + 0.34)
                rect("Metal1", source - 0.08, y - 0.01, source + 0.08, y + 0.47)
            else:
                rect("GatPoly", x0 + gate.left, y + 0.12, x0 + gate.right, y + 0.56)
                rect("Metal1", x0 + gate.left, y + 0.21, x0 + gate.right, y + 0.47)
                for number in range(int((gate.width() - 0.2) / 0.36) + 1):
                    contact(x0 + gate.left + 0.18 + number * 0.36, y + 0.34)
                for number in range(4):
                    via("Via1", x0 + gate.left + 0.5 + number * 2.0, y + 0.34, pad=0.035)
            self.x += self.PITCH
        # poly and Metal1 run on from a unit into its right neighbour, unless one of them is a dummy
        for number in range(len(names) - 1):
            if names[number] is not None and names[number + 1] is not None:
                x0 = first + number * self.PITCH - activ.left
                rect("GatPoly", x0 + gate.right - 0.1, y + 0.12, x0 + self.PITCH + gate.left + 0.1, y + 0.56)
                rect("Metal1", x0 + gate.right - 0.1, y + 0.21, x0 + self.PITCH + gate.left + 0.1, y + 0.47)
        right = self.x - self.PITCH + activ.width()
        tracks.setdefault("GM", []).append([y + 0.34, 0.3, first, right])
        self.top = y + 0.56
        self.x = right + 1.0

        # well tie under the VDD track, tied to it between the units
        low, high = self.tie
        rect("Activ", first - 0.5, low, self.x, high)
        count = int((self.x - first + 0.5 - 0.2) / 0.36)
        for number in range(count):
            contact(first - 0.3 + number * 0.36, (low + high) / 2)
        rect("Metal1", first - 0.45, low + 0.07, self.x - 0.05, high - 0.07)
        for number in range(len(names)):
            x = first + number * self.PITCH + self.PITCH / 2 - 0.15
            via("Via1", x, (low + high) / 2, below="Metal1", above="Metal2")
            self.channel.touch("VDD", x)


def capacitor(x, y, size, upper, lower, trunk):
    """cap_cmim with its bottom plate (Metal5) and top plate (TopMetal1) led right to their trunks."""
    place(pcell("cmim", w=f"{size:g}u", l=f"{size:g}u"), x, y)
    plate = x + size + 0.6
    low = y + 3.0
    rect("Metal5", plate - 1.0, low - 1.0, trunk[lower] + 1.0, low + 1.0)
    stack(trunk[lower], low, "Metal5")
    tracks.setdefault(lower, []).append([low, 1.0, trunk[lower] - 0.5, trunk[lower] + 0.5])
    high = y + size - 3.0
    rect("TopMetal1", x + size - 2.0, high - 1.0, trunk[upper] + 1.0, high + 1.0)
    rect("Metal5", trunk[upper] - 0.7, high - 0.7, trunk[upper] + 0.7, high + 0.7)
    rect("TopVia1", trunk[upper] - 0.21, high - 0.21, trunk[upper] + 0.21, high + 0.21)
    stack(trunk[upper], high, "Metal5")
    tracks.setdefault(upper, []).append([high, 1.0, trunk[upper] - 0.5, trunk[upper] + 0.5])


def stack(x, y, up_to):
    """Via3 and Via4 from a trunk up to Metal5 (pads 1 um)."""
    for name, below, above in (("Via3", "Metal3", "Metal4"), ("Via4", "Metal4", "Metal5")):
        viaarray(name, x, y, 1.0, 1.0, below, above)
        if above == up_to:
            break


def trunk_places(x, order, fixed):
    """x of each trunk: the nets in order side by side from x rightwards, and the fixed ones at the free
    place nearest to where they are asked for, left of x."""
    placed, taken = {}, []
    for position, net in sorted((position, net) for net, positions in fixed.items() for position in positions):
        width = TRUNK.get(net, 0.3)
        for step in range(2000):
            at = snap(position + (step + 1) // 2 * 0.5 * (-1) ** step)
            low, high = at - width / 2 - 0.5, at + width / 2 + 0.5
            if high <= x and all(high <= left or low >= right for left, right in taken):
                break
        else:
            fail(f"no room for a trunk of {net} near {position:.1f}")
        taken.append((at - width / 2, at + width / 2))
        placed.setdefault(net, []).append(at)
    for net in order:
        width = TRUNK.get(net, 0.3)
        placed.setdefault(net, []).append(snap(x + width / 2))
        x += width + 0.5
    return placed


def fail(message):
    raise RuntimeError(message)


def wire(placed):
    """Metal3 trunks at their places, the tracks stretched to them, and the port labels."""
    for net, runs in tracks.items():
        if len(runs) > 1 and net not in placed:
            fail(f"net {net} has {len(runs)} tracks and no trunk")
    for net, runs in tracks.items():
        if net not in placed or len(runs) < 2:
            continue
        width = TRUNK.get(net, 0.3)
        for trunk in placed[net]:
            for run in runs:
                run[2], run[3] = min(run[2], trunk - width / 2), max(run[3], trunk + width / 2)
            low = min(run[0] - run[1] / 2 for run in runs)
            high = max(run[0] + run[1] / 2 for run in runs)
            rect("Metal3", trunk - width / 2, low, trunk + width / 2, high)
            for y, track, *_ in runs:
                viaarray("Via2", trunk, y, width, track, "Metal2", "Metal3")
    for runs in tracks.values():
        for y, width, x1, x2 in runs:
            rect("Metal2", x1, y - width / 2, x2, y + width / 2)
    for net in PORTS:
        runs = tracks.get(net)
        if not runs:
            fail(f"port {net} is not drawn")
        if len(runs) > 1:
            y = (min(run[0] for run in runs) + max(run[0] for run in runs)) / 2
            label("Metal3.label", net, placed[net][-1], y)
        else:
            y, width, x1, x2 = runs[0]
            label("Metal2.label", net, (x1 + x2) / 2, y)


def viaarray(name, x, y, width, height, below, above):
    """Vias 0.19 at 0.41 pitch filling the crossing of two wires, 0.05 inside it."""
    columns = max(1, int((width - 0.1 - 0.19) / 0.41) + 1)
    rows = max(1, int((height - 0.1 - 0.19) / 0.41) + 1)
    for i in range(columns):
        for j in range(rows):
            via(name, x + (i - (columns - 1) / 2) * 0.41, y + (j - (rows - 1) / 2) * 0.41)
    rect(below, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    rect(above, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(name, text, x, y):
    top.shapes(LAYER[name]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# Trim switches of the upper V_T copy at VDD
row = Row(0.0, "p", ["VDD", "RU0", "TF0"])
row.tap()
row.device(10.0, 0.45, 235, "RU0", "TF0", "VDD")
row.tap()
base = row.close()
switches = [row.channel]

row = Row(base, "p", ["VDD"] + [f"RU{k}" for k in range(7)] + [f"TF{k}" for k in range(1, 7)])
row.tap()
row.device(9.96, 0.45, 118, "RU1", "TF1", "RU0")
row.tap()
row.device(10.07, 0.45, 59, "RU2", "TF2", "RU1")
row.tap()
row.device(10.0, 0.45, 30, "RU3", "TF3", "RU2")
row.tap()
row.device(10.265, 0.45, 15, "RU4", "TF4", "RU3")
row.device(10.0, 0.45, 8, "RU5", "TF5", "RU4")
row.device(10.825, 0.45, 4, "RU6", "TF6", "RU5")
row.tap()
base = row.close()
switches.append(row.channel)

# R_ref and the two V_T copies, unit strips side by side in the order L A U, mirrored about the middle
ARRAYS = {"L": ("RL", "VSS", "VT"), "A": ("RA", "VSS", "VR"), "U": ("RU", "VDD", "VT")}
UNIT = 7.328


def unit(array, segment):
    prefix, rail, head = ARRAYS[array]
    if segment == "H":
        return prefix + "F29", head
    return (rail if segment == 0 else f"{prefix}{segment - 1}"), f"{prefix}{segment}"


rows = Resistors(base, ["VSS", "VDD"] + [f"{p}{k}" for p in ("RA", "RL", "RU") for k in (0, 1, 2, "F29")],
                 [f"{p}{k}" for p in ("RA", "RL", "RU") for k in range(4)] + ["VR", "VT"], UNIT)
half = [0, 0, 0, 0, 1, 1, 2, "H"]
for number, segment in enumerate(half + [3] + half[::-1]):
    order = "LAU" if number % 2 == 0 else "UAL"
    for array in order:
        rows.strip(2.0, UNIT, *unit(array, segment))
base = rows.close()

# Trim switches of R_ref and the lower V_T copy, both on TFB
row = Row(base, "n", ["VSS"] + [f"{p}{k}" for p in ("RA", "RL") for k in range(7)] + [f"TFB{k}" for k in range(7)])
row.tap()
for prefix in ("RA", "RL"):
    row.device(9.97, 0.45, 62, f"{prefix}0", "TFB0", "VSS", most=31)
    row.tap()
    row.device(9.97, 0.45, 31, f"{prefix}1", "TFB1", f"{prefix}0")
    row.tap()
    row.device(9.69, 0.45, 16, f"{prefix}2", "TFB2", f"{prefix}1")
    row.device(9.75, 0.45, 8, f"{prefix}3", "TFB3", f"{prefix}2")
    row.tap()
    row.device(9.75, 0.45, 4, f"{prefix}4", "TFB4", f"{prefix}3")
    row.device(10.0, 0.45, 2, f"{prefix}5", "TFB5", f"{prefix}4")
    row.device(10.4, 0.45, 1, f"{prefix}6", "TFB6", f"{prefix}5")
    row.tap()
base = row.close()
switches.append(row.channel)

# Long segments and fixed parts of the three arrays, the reference divider, the op-amp bias resistor, the
# Miller capacitor, the sink's cascode bias and the dump keeper. Each fixed part is three strips in a meander.
TALL = 65.6
rows = Resistors(base, ["VSS", "NK", "VDD", "VHALF", "NB", "X", "ND1", "NCS"]
                 + [f"{p}{k}" for p in ("RA", "RL", "RU") for k in (3, 5, "F29")],
                 [f"{p}{k}" for p in ("RA", "RL", "RU") for k in (4, 6)] + ["VCP", "CZ"], TALL)
for array in "LAU":
    rows.strip(2.0, 14.926, f"R{array}3", f"R{array}4")
for array in "UAL":
    rows.strip(2.0, 30.130, f"R{array}5", f"R{array}4")
for array in "LAU":
    rows.strip(2.0, 60.515, f"R{array}5", f"R{array}6")
for array in "UAL":
    rows.series(2.0, 196.790, 3, f"R{array}6", f"R{array}F29", start="top")
rows.gap(1.0)
rows.series(1.0, 442.625, 7, "VSS", "VCP")
rows.series(1.0, 189.271, 3, "VCP", "VHALF", start="top")
rows.series(1.0, 632.166, 10, "VHALF", "VDD")
rows.series(1.0, 985.896, 16, "VDD", "NB")
rows.strip(1.0, 57.4, "X", "CZ")
rows.gap(1.0)
rows.series(1.0, 100.0, 2, "ND1", "NCS")
rows.series(1.0, 380.0, 6, "NK", "VSS")
cap_y = rows.y + (TALL - 58.0) / 2
base = rows.close()

# Op-amp NMOS (input pair ABBA), the switched 2 I_0 sink (mirror ABBA), DUMP's follower beside its replica
# and the slew boost
row = Row(base, "n", ["VSS", "X1", "X", "TAIL", "VHALF", "VR", "NB", "GA", "ND1", "ND2", "NS2", "NCS", "NSC", "IZ",
                      "VDD", "PH", "PHB", "NK", "DUMP", "VG", "BA", "BS", "BN"])
row.tap()
for name, gate in (("X1", "VHALF"), ("X", "VR"), ("X", "VR"), ("X1", "VHALF")):
    row.mos(2.0, 20.0, 1, name, gate, "TAIL")
    row.tap()
row.mos(2.0, 4.0, 1, "TAIL", "NB", "VSS")
row.mos(10.0, 4.0, 2, "NB", "NB", "VSS")
row.tap()
row.mos(10.0, 4.0, 8, "GA", "NB", "VSS")
row.tap()
row.mos(10.0, 1.0, 2, "ND1", "NCS", "ND2")
for name in ("ND2", "NS2", "NS2", "ND2"):
    row.mos(6.0, 4.0, 1, name, "ND1", "VSS")
row.mos(10.0, 1.0, 2, "NSC", "NCS", "NS2")
row.tap()
row.mos(2.0, 0.45, 1, "IZ", "PH", "NSC")
row.mos(2.0, 0.45, 1, "DUMP", "PHB", "NSC")
row.mos(2.0, 0.45, 1, "DUMP", "PH", "NK")
row.mos(4.0, 1.0, 1, "VG", "VG", "VR")
row.mos(4.0, 1.0, 8, "VDD", "VG", "DUMP")
row.tap()
row.mos(4.0, 4.0, 1, "BA", "VHALF", "BS")
row.mos(4.0, 4.0, 1, "VDD", "VR", "BS")
row.mos(10.0, 4.0, 1, "BS", "NB", "VSS")
row.mos(8.0, 4.0, 1, "BN", "NB", "VSS")
row.tap()
row.mos(1.0, 2.0, 1, "BN", "BN", "VSS")
row.mos(8.0, 2.0, 1, "TAIL", "BN", "VSS")
row.mos(10.0, 2.0, 3, "GA", "BN", "VSS")
row.tap()
base = row.close()

# Op-amp PMOS, the cascodes of every mirror output and the slew boost's mirror
row = Row(base, "p", ["VDD", "X1", "X", "GA", "VCP", "PREF", "VR", "PB", "EXC", "PBO", "IBO", "PZ", "IZ", "PZZ", "NCS",
                      "PIBDA1", "IBDA1", "PIBDA2", "IBDA2", "PIBINT", "IBINT", "PIBC1", "IBC1", "PIBC2", "IBC2",
                      "PIBC3", "IBC3", "BA", "BN"])
row.tap()
for name in ("X1", "X", "X", "X1"):
    row.mos(1.0, 4.0, 1, name, "X1", "VDD")
row.mos(10.0, 1.0, 8, "GA", "X", "VDD")
row.tap()
row.mos(6.25, 1.0, 10, "VR", "VCP", "PREF")
row.tap()
# cascodes of I_B and I_Bo in halves, ABBA
for name, inner in (("EXC", "PB"), ("IBO", "PBO"), ("IBO", "PBO"), ("EXC", "PB")):
    row.mos(10.0, 1.0, 25, name, "VCP", inner)
    row.tap()
row.mos(5.0, 1.0, 2, "IZ", "VCP", "PZ")
row.mos(5.0, 1.0, 4, "NCS", "VCP", "PZZ")
for name in ("IBDA1", "IBDA2", "IBINT"):
    row.mos(6.25, 1.0, 2, name, "VCP", "P" + name)
row.tap()
for name in ("IBC1", "IBC2", "IBC3"):
    row.mos(6.25, 1.0, 2, name, "VCP", "P" + name)
row.tap()
row.mos(4.0, 2.0, 1, "BA", "BA", "VDD")
row.mos(4.0, 2.0, 1, "BN", "BA", "VDD")
row.tap()
base = row.close()

# Mirror: 16 rows of 30 units and an end dummy each side. I_B (PB) and I_Bo (PBO) alternate ABBA, the
# small outputs sit in the middle, and every unit has its twin at the point reflection about the centre.
# The 13 slots left over in the middle are dummies. VG is I_ref's 25th unit, which feeds DUMP's replica.
ROWS, COLUMNS = 16, 30
middle = {(7, c) for c in range(COLUMNS)} | {(6, c) for c in range(10, 20)}
pairs = (["PZ"] * 2 + ["PZZ"] * 4 + ["PREF"] * 12 + [("VG", "PIBDA1")] + ["PIBDA1"] * 2 + ["PIBDA2"] * 2
         + [("PIBDA2", "PIBINT")] + ["PIBINT"] * 2 + ["PIBC1"] * 2 + [("PIBC1", "PIBC2")] + ["PIBC2"] * 2
         + ["PIBC3"] * 2 + [("PIBC3", None)] + [None] * 6)
slots = {}
for (r, c), pair in zip(sorted(middle, key=lambda slot: ((slot[0] - 7.5) * 1.2) ** 2 + (slot[1] - 14.5) ** 2), pairs):
    first, second = pair if isinstance(pair, tuple) else (pair, pair)
    slots[r, c], slots[15 - r, 29 - c] = first, second
for r in range(8):
    for c in range(COLUMNS):
        if (r, c) not in middle:
            slots[r, c] = ("PB", "PBO")[("ABBA"[c % 4] == "A") == (r % 2 == 0)]
            slots[15 - r, 29 - c] = slots[r, c]
SMALL = ["PREF", "VG", "PZ", "PZZ", "PIBDA1", "PIBDA2", "PIBINT", "PIBC1", "PIBC2", "PIBC3"]
for r in range(ROWS):
    row = MirrorRow(base, ["VDD", "PB", "PBO"] + (SMALL if 6 <= r <= 9 else []))
    row.units([None] + [slots[r, c] for c in range(COLUMNS)] + [None])
    base = row.close()

# Trunks of the trim nets over their switches, one for every 70 um of switch, with a VSS or VDD trunk
# beside those of the end segments; all others side by side at the right, the capacitor's two last.
fixed = {}
for net in TRIM:
    low = min(channel.span[net][0] for channel in switches if net in channel.span)
    high = max(channel.span[net][1] for channel in switches if net in channel.span)
    count = max(1, round((high - low) / 70))
    fixed[net] = [low + (number + 0.5) * (high - low) / count for number in range(count)]
fixed["VSS"] = [x + 2.5 for x in fixed["RA0"] + fixed["RL0"]]
fixed["VDD"] = [x + 2.5 for x in fixed["RU0"]]
# The keeper's node NK steps by VDD/2 at each reversal, and the sink's cascode gate took 40 fC into IZ
# from 30 fF beside it, so NK runs between supply tracks and its trunk stands first, beside VDD's.
order = ["NK"] + [net for net in tracks if len(tracks[net]) > 1 and net not in TRIM + ["NK", "GA", "CZ"]]
order += ["GA", "CZ"]
width = sum(TRUNK.get(net, 0.3) + 0.5 for net in order)
place_of = trunk_places(row.x - width, order, fixed)
capacitor(place_of["GA"][-1] - 62.0, cap_y, 58.0, "CZ", "GA", {net: place_of[net][-1] for net in ("GA", "CZ")})
wire(place_of)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 600, 900)
print("kb_igen drawn:", GDS, PNG)
