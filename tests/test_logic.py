import pytest

from kitebridge import logic

SUMMARY = """\
FAIL at 71.0 ns: pins not loaded after power-up reset (f0_code 0111010 rbo_code 10000, model 127 31)
tb_kb_trim: 3187 checks, 245 failures
tb_kb_trim.sv:177: $finish called at 6290000 (10ps)
"""


def test_known_summary():
    assert logic.parse_summary(SUMMARY) == (3187, 245)


def test_clean_summary():
    assert logic.parse_summary("tb_kb_trim: 12 checks, 0 failures\n") == (12, 0)


@pytest.mark.parametrize("text", [
    "",
    "tb_kb_trim.sv:177: $finish called at 6290000 (10ps)\n",
    "tb_kb_trim: 3187 checks, two failures\n",
    "tb_kb_trim: 3187 checks, -1 failures\n",
    "tb_kb_trim: 3187 checks\n",
    "tb_kb_trim: 0 checks, 0 failures\n",
    "tb_kb_trim: 10 checks, 0 failures\ntb_kb_trim: 10 checks, 3 failures\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text)


def test_edge_paths_under_ifnone_are_dropped():
    specify = """\
        if (B1 == 1'b0)
            (posedge A1 => (X : A1)) = (0.0,0.0);
        ifnone
            (posedge A1 => (X : A1)) = (0.0,0.0);
        ifnone (A2 => X) = 0;
"""
    kept = logic.EDGE_IFNONE.sub("", specify)
    assert "(posedge A1 => (X : A1))" in kept
    assert "ifnone (A2 => X) = 0;" in kept
    assert kept.count("ifnone") == 1
