import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_signoff_lists_every_drawn_primitive():
    drawn = tomllib.loads((ROOT / "design/primitives.toml").read_text())
    names = [entry["name"] for kind in ("mos", "mirror", "ring") for entry in drawn.get(kind, [])]
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(names)
    assert len(names) >= 10


def test_mirror_bench_instantiates_every_mirror():
    drawn = tomllib.loads((ROOT / "design/primitives.toml").read_text())
    deck = (ROOT / "benches/mirror.sp").read_text().split()
    for entry in drawn["mirror"]:
        assert entry["name"] in deck, entry["name"]


def test_cotile_names_match_the_list():
    binary = ROOT / "build/bin/cotile"
    assert binary.is_file(), "run make first"
    names = subprocess.run([binary, "--names", ROOT / "design/primitives.toml"], capture_output=True,
                           text=True, check=True).stdout.split()
    drawn = tomllib.loads((ROOT / "design/primitives.toml").read_text())
    assert names == [entry["name"] for kind in ("mos", "mirror", "ring") for entry in drawn.get(kind, [])]
