import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIST = ROOT / "design/primitives.toml"


def drawn_names():
    drawn = tomllib.loads(LIST.read_text())
    return [entry["name"] for kind in ("mos", "mirror", "pair", "ring", "mim", "strap", "resistor", "gate", "trim_array") for entry in drawn.get(kind, [])]


def test_signoff_lists_every_drawn_primitive():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(drawn_names())
    assert len(drawn_names()) >= 10


def test_mirror_bench_instantiates_every_mirror():
    deck = (ROOT / "benches/mirror.sp").read_text().split()
    for entry in tomllib.loads(LIST.read_text())["mirror"]:
        assert entry["name"] in deck, entry["name"]


def test_cotile_names_match_the_list():
    binary = ROOT / "build/bin/cotile"
    assert binary.is_file(), "run make first"
    run = subprocess.run([binary, "--names", LIST], capture_output=True, text=True, check=True)
    assert run.stdout.split() == drawn_names()
