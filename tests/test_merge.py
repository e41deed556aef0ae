import pytest

from layout import merge

NETLIST = """* test cell
.subckt cell VDD VSS A B G
X0 A G VDD VDD sg13_hv_pmos ad=1p pd=5u as=2p ps=6u w=2u l=7u pre_layout=0
X1 VDD G A VDD sg13_hv_pmos ad=2p pd=6u as=1p ps=5u w=2u l=7u pre_layout=0
X2 B G VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=7u pre_layout=0
X3 A G VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=1u pre_layout=0
X4 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=7u pre_layout=0
X5 A B VSS rppd l=10u w=1u b=0
C0 A VSS 1f
.ends
""".splitlines(keepends=True)


def devices(lines):
    return [line.split() for line in lines if "sg13_hv" in line]


def test_parallel_fingers_merge_with_drain_and_source_swapped():
    found = devices(merge.merge(NETLIST))
    assert len(found) == 3
    first = dict(item.split("=", 1) for item in found[0][6:])
    assert float(first["w"]) == pytest.approx(4e-6)
    assert first["ng"] == "2"
    assert float(first["ad"]) + float(first["as"]) == pytest.approx(6e-12)


def test_other_lengths_and_nets_stay_apart_and_dummies_go():
    found = devices(merge.merge(NETLIST))
    assert sorted(line[1] for line in found) == ["A", "A", "B"]
    assert all(line[1:5] != ["VDD"] * 4 for line in found)


def test_resistors_and_capacitors_pass_and_ends_stays_last():
    lines = merge.merge(NETLIST)
    assert any(line.startswith("X5 ") for line in lines)
    assert any(line.startswith("C0 ") for line in lines)
    assert lines[-1] == ".ends"


def test_a_netlist_without_ends_fails():
    with pytest.raises(ValueError):
        merge.merge(NETLIST[:-1])


def test_an_unreadable_value_fails():
    with pytest.raises(ValueError):
        merge.merge([line.replace("w=2u", "w=two") for line in NETLIST])


PIECES = """* test cell with wire resistance
.subckt cell VDD VSS A G
X0 A__a1 G__g1 VDD__v1 VDD__v2 sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=7u pre_layout=0
X1 VDD__v3 G A__a2 VDD sg13_hv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=7u pre_layout=0
X2 A__a2 VSS__s1 VSS rppd l=10u w=1u b=0
Rw0 A__a1 A__a2 12.5
Rw1 A A__a1 3
Rw2 VDD__v1 VDD__v2 1
Rw3 VDD VDD__v3 2
Rw4 G G__g1 4
Cw0 A__a1 VSS 1f
Cw1 VSS__s1 A__a2 2f
Cw2 A__a1 A__a2 0.5f
Cw3 G__g1 VDD__v3 0.25f
.ends
""".splitlines(keepends=True)


def test_pieces_join_their_nets_and_wire_resistors_go():
    lines = merge.merge(PIECES)
    assert not any("__" in line for line in lines)
    assert not any(line.startswith("Rw") for line in lines)
    found = devices(lines)
    assert len(found) == 1
    assert float(dict(item.split("=", 1) for item in found[0][6:])["w"]) == pytest.approx(4e-6)
    assert any(line.split()[1:4] == ["A", "VSS", "VSS"] for line in lines if line.startswith("X2 "))


def test_capacitance_of_the_pieces_is_summed_between_nets():
    wires = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in merge.merge(PIECES)
             if line.startswith("Cw")}
    assert wires == {("A", "VSS"): pytest.approx(3e-15), ("G", "VDD"): pytest.approx(0.25e-15)}


def test_a_wire_between_two_nets_stays():
    lines = merge.merge([line.replace("Rw0 A__a1 A__a2", "Rw0 A__a1 G__g2") for line in PIECES])
    assert "Rw0 A G 12.5" in lines
