import subprocess
from pathlib import Path

import pytest

from test_layout_features import BUILT, klayout_python

SCRIPT = Path(__file__).resolve().parents[1] / "doc/layout_png.py"
PAIR = BUILT / "pair_p_w5_l2_f1.gds"


@pytest.fixture(scope="module")
def python():
    if not PAIR.is_file():
        pytest.fail(f"no {PAIR.relative_to(BUILT.parents[1])}, run make views first")
    return klayout_python()


def draw(python, *arguments):
    return subprocess.run([python, SCRIPT, *map(str, arguments)], capture_output=True, text=True, timeout=120)


def test_cell_is_drawn_alike_twice(python, tmp_path):
    pictures = [tmp_path / "first.png", tmp_path / "second.png"]
    for picture in pictures:
        result = draw(python, PAIR, "pair_p_w5_l2_f1", picture, "--width", 640)
        assert result.returncode == 0, result.stderr

    data = pictures[0].read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    assert int.from_bytes(data[16:20], "big") == 640
    assert pictures[1].read_bytes() == data


@pytest.mark.parametrize("layout, cell, out, says", [
    ("nothing.gds", "pair_p_w5_l2_f1", "cell.png", "nothing.gds: no such GDS"),
    (PAIR, "pair_p_w9_l9_f9", "cell.png", "pair_p_w5_l2_f1.gds: no cell pair_p_w9_l9_f9"),
    (PAIR, "pair_p_w5_l2_f1", "no_folder/cell.png", "no_folder/cell.png: cannot write"),
])
def test_bad_input_fails(python, tmp_path, layout, cell, out, says):
    result = draw(python, tmp_path / layout, cell, tmp_path / out)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stderr.count("\n") == 1 and says in result.stderr
    assert not (tmp_path / out).exists()
