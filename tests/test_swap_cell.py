import pytest

from quench import swap_cell

NETLIST = """* top
.subckt top a b
x1 a b inner
.ends
.subckt inner p q
R1 p q 1k
.ends
"""

REPLACEMENT = """* inner, extracted
.subckt inner p q
R1 p mid 500
R2 mid q 500
C1 mid 0 1f
.ends
"""


def test_the_cell_is_replaced_and_the_rest_kept():
    out = swap_cell.swap(NETLIST, "inner", REPLACEMENT)
    assert "R2 mid q 500" in out and "R1 p q 1k" not in out
    assert out.startswith("* top\n.subckt top a b\nx1 a b inner\n.ends\n")
    assert out.count(".subckt") == 2 and out.count(".ends") == 2


def test_continuation_lines_of_the_head_are_read():
    split = NETLIST.replace(".subckt inner p q", ".subckt inner p\n+ q")
    assert "R2 mid q 500" in swap_cell.swap(split, "inner", REPLACEMENT)


@pytest.mark.parametrize("netlist, replacement, says", [
    (NETLIST, REPLACEMENT.replace("inner", "other"), "the replacement has no .subckt inner"),
    (NETLIST.replace("inner", "other"), REPLACEMENT, "the netlist has no .subckt inner"),
    (NETLIST, REPLACEMENT.replace(".ends", ""), ".subckt inner has no .ends"),
    (NETLIST, REPLACEMENT.replace("inner p q", "inner q p"), "has ports p q in the netlist but q p in the replacement"),
    (NETLIST + NETLIST[NETLIST.index(".subckt inner"):], REPLACEMENT, "defines .subckt inner 2 times"),
    (".subckt inner p q\nR1 p q 1k\n.subckt top a b\nx1 a b inner\n.ends\n", REPLACEMENT, "reaches another .subckt before its .ends"),
])
def test_a_missing_or_garbled_cell_is_refused(netlist, replacement, says):
    with pytest.raises(swap_cell.SwapError, match=says.replace(".", r"\.")):
        swap_cell.swap(netlist, "inner", replacement)


def test_a_missing_file_fails(tmp_path, capsys):
    (tmp_path / "top.spice").write_text(NETLIST)
    assert swap_cell.main([str(tmp_path / "top.spice"), "inner", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
