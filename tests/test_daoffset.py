from kitebridge import daoffset

CELLS = """* cells
.subckt kb_other A B
XM1P A B A A sg13_hv_pmos w=1u l=1u ng=1
.ends kb_other
.subckt kb_da1 VDD VSS INP INN
XM1P DP GP GA GA sg13_hv_pmos w=1000u l=1.5u ng=20
XMSP DP VSB SSP VSS sg13_hv_nmos
+ w=470u l=4u ng=10
XRSP SSP VSS VSS rppd w=56u l=140u b=0
XCCP LA ZP cap_cmim w=10.5u l=10.5u
XMB0 IB IB VSS VSS sg13_hv_nmos w=10u l=8u ng=1
cnw GA VSS 0.3p
.ends kb_da1
""".splitlines()


def test_devices_of_the_cell_alone_with_their_last_line():
    devices = daoffset.instances(CELLS)
    assert list(devices) == ["XM1P", "XMSP", "XRSP", "XMB0"]
    assert CELLS[devices["XMSP"]].startswith("+ w=470u")
    assert CELLS[devices["XM1P"]].startswith("XM1P DP")


def test_one_group_keeps_its_mismatch():
    devices = daoffset.instances(CELLS)
    text = daoffset.cells_with(CELLS, devices, "sinks").splitlines()
    assert text[2].endswith("ng=1")
    assert text[5].endswith("w=1000u l=1.5u ng=20 mm_ok=0")
    assert text[7].endswith("ng=10")
    assert text[8].endswith("b=0 mm_ok=0")
    assert text[9].endswith("l=10.5u")
    assert text[10].endswith("mm_ok=0")


def test_every_device_keeps_its_mismatch_in_the_whole_run():
    devices = daoffset.instances(CELLS)
    assert "mm_ok" not in daoffset.cells_with(CELLS, devices, None)


def test_unnamed_devices_fall_under_other():
    assert daoffset.group_of("XMB0") == "other"
    assert daoffset.group_of("XMC2N") == "boost"
    assert daoffset.group_of("XM5") == "mirror"
    assert daoffset.group_of("XSN2") == "chopper"
