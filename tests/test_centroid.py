import klayout.db as db
import pytest

from layout import centroid

ACTIV, GATPOLY, CONT, METAL1, PSD, METAL2, VIA1, VIA2, METAL3, NWELL = (
    (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0))
LABEL3 = (30, 25)

# Metal3 buses: the legs' inner nets above the devices, the outputs and VDD below them
BUS = {"inner_b": 60.0, "inner_bo": 64.0, "EXC": -60.0, "IBO": -64.0}
VDD_Y = -40.0


def draw(path, units_b, units_bo, cascodes_b, cascodes_bo, labels=("EXC", "IBO")):
    """A PMOS drawn at every place: its left diffusion on the leg's inner net (Metal2 up to a Metal3 bus),
    its right one on VDD (Metal1 down to a bus) for a unit, or on the output (Metal2 down to a labelled
    Metal3 bus) for a cascode. Every device needs an x of its own, so that no two vertical wires meet."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    layers = {spec: layout.layer(*spec) for spec in (ACTIV, GATPOLY, CONT, METAL1, PSD, METAL2, VIA1, VIA2,
                                                    METAL3, NWELL, LABEL3)}

    def box(spec, x1, y1, x2, y2):
        top.shapes(layers[spec]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def up(x, y, bus):
        box(VIA1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(METAL2, x - 0.2, min(y, bus) - 0.2, x + 0.2, max(y, bus) + 0.2)
        box(VIA2, x - 0.1, bus - 0.1, x + 0.1, bus + 0.1)

    def device(x, y, inner, right):
        box(ACTIV, x - 1.0, y - 0.5, x + 1.0, y + 0.5)
        box(PSD, x - 1.2, y - 0.7, x + 1.2, y + 0.7)
        box(GATPOLY, x - 0.2, y - 1.0, x + 0.2, y + 1.0)
        for side in (x - 0.6, x + 0.6):
            box(CONT, side - 0.08, y - 0.08, side + 0.08, y + 0.08)
            box(METAL1, side - 0.2, y - 0.2, side + 0.2, y + 0.2)
        up(x - 0.6, y, BUS[inner])
        if right == "VDD":
            box(METAL1, x + 0.4, VDD_Y, x + 0.8, y + 0.2)
        else:
            up(x + 0.6, y, BUS[right])

    places = [(place, "inner_b", "VDD") for place in units_b] + [(place, "inner_bo", "VDD") for place in units_bo]
    places += [(place, "inner_b", "EXC") for place in cascodes_b]
    places += [(place, "inner_bo", "IBO") for place in cascodes_bo]
    xs = [x for (x, _), _, _ in places]
    assert len(set(xs)) == len(xs)
    for (x, y), inner, right in places:
        device(x, y, inner, right)
    low, high = min(xs) - 5, max(xs) + 5
    box(NWELL, low, -70, high, 70)
    for net, y in BUS.items():
        box(METAL3, low, y - 0.5, high, y + 0.5)
    box(METAL1, low, VDD_Y - 0.5, high, VDD_Y + 0.5)
    for text in labels:
        top.shapes(layers[LABEL3]).insert(db.DText(text, db.DTrans(db.DVector(low + 1, BUS[text]))))
    layout.write(str(path))
    return path


def run(path, capsys):
    code = centroid.main([str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def test_known_unit_places_give_their_centroid_distance(tmp_path, capsys):
    path = draw(tmp_path / "known.gds", [(0, 0), (10, 6)], [(20, 0), (30, 6), (41, 3)], [(50, -20)], [(53, -20)])
    code, figures = run(path, capsys)
    assert code == 0
    assert figures["units_b"] == 2 and figures["units_bo"] == 3
    # I_B at (5, 3), I_Bo at (30.333, 3)
    assert figures["unit_centroid_um"] == pytest.approx(25.333, abs=2e-3)
    assert figures["cascode_centroid_um"] == pytest.approx(3.0, abs=2e-3)
    assert figures["centroid_um"] == pytest.approx(25.333, abs=2e-3)


@pytest.mark.parametrize("units, cascodes", [(4.0, 12.0), (12.0, 4.0)])
def test_the_worse_of_units_and_cascodes_is_the_figure(tmp_path, capsys, units, cascodes):
    path = draw(tmp_path / "worst.gds", [(0, 0), (20, 0)], [(5, units), (15, units)],
                [(40, -20), (60, -20)], [(45, -20 + cascodes), (55, -20 + cascodes)])
    code, figures = run(path, capsys)
    assert code == 0
    assert figures["unit_centroid_um"] == pytest.approx(units, abs=2e-3)
    assert figures["cascode_centroid_um"] == pytest.approx(cascodes, abs=2e-3)
    assert figures["centroid_um"] == pytest.approx(12.0, abs=2e-3)


def test_a_common_centroid_pair_reads_zero(tmp_path, capsys):
    path = draw(tmp_path / "abba.gds", [(0, 0), (30, 0)], [(10, 0), (20, 0)], [(40, -20), (70, -20)],
                [(50, -20), (60, -20)])
    code, figures = run(path, capsys)
    assert code == 0
    assert figures["centroid_um"] == pytest.approx(0.0, abs=2e-3)


def test_a_missing_file_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.gds")]) != 0


def test_a_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    assert centroid.main([str(path)]) != 0
    assert "centroid_um" not in capsys.readouterr().out


def test_an_unlabelled_output_fails(tmp_path, capsys):
    path = draw(tmp_path / "unlabelled.gds", [(0, 0)], [(10, 0)], [(20, -20)], [(30, -20)], labels=("EXC",))
    assert centroid.main([str(path)]) != 0
    assert "centroid_um" not in capsys.readouterr().out


def test_a_leg_without_units_fails(tmp_path, capsys):
    path = draw(tmp_path / "no_units.gds", [(0, 0)], [], [(20, -20)], [(30, -20)])
    assert centroid.main([str(path)]) != 0


def test_wrong_arguments_fail(capsys):
    assert centroid.main([]) != 0


def netlist(path, units_b, units_bo):
    lines = [".subckt cell VDD EXC IBO", "X0 EXC G pb__1 VDD sg13_hv_pmos w=10u l=1u",
             "X1 pbo G IBO VDD sg13_hv_pmos w=10u l=1u"]
    lines += [f"XB{n} pb__{n} G VDD__{n} VDD sg13_hv_pmos w=2.2u l=7u" for n in range(units_b)]
    lines += [f"XO{n} VDD G pbo__{n} VDD sg13_hv_pmos w=2.2u l=7u" for n in range(units_bo)]
    path.write_text("\n".join(lines + [".ends"]) + "\n")
    return path


def test_the_netlist_must_hold_the_drawn_units(tmp_path, capsys):
    path = draw(tmp_path / "pair.gds", [(0, 0), (30, 0)], [(10, 0), (20, 0)], [(40, -20)], [(50, -20)])
    assert centroid.main([str(path), str(netlist(tmp_path / "same.spice", 2, 2))]) == 0
    capsys.readouterr()
    assert centroid.main([str(path), str(netlist(tmp_path / "other.spice", 3, 1))]) != 0
    assert "centroid_um" not in capsys.readouterr().out
    assert centroid.main([str(path), str(tmp_path / "none.spice")]) != 0
