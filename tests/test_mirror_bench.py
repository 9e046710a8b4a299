"""benches/mirror.sp on stand-in mirrors, and the bench runner that drives it."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench  # noqa: E402

DECK = ROOT / "benches/mirror.sp"
CASES = ROOT / "tests/cases"
MIRRORS = ["nmirror_1to2", "nmirror_1to4", "nmirror_2to3", "pmirror_1to2", "pmirror_1to3"]


def split_cells(source, folder):
    folder.mkdir(parents=True)
    for block in re.findall(r"^\.subckt .*?^\.ends", source.read_text(), re.S | re.M):
        (folder / f"{block.split()[1]}.spice").write_text(block + "\n")


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    jobs = {case: {"includes": [CASES / f"mirror_{case}.spice"]}
            for case in ("worst_n23", "worst_n12", "worst_p13", "over_limit", "under_limit")}

    # The hand case goes through a cells folder, one file per subcircuit, as build/spice holds them.
    split_cells(CASES / "mirror_hand.spice", folder / "cells")
    jobs["hand"] = {"cells": folder / "cells"}

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(bench.run, DECK, "tt_25", folder / case, **job) for case, job in jobs.items()}
        return {case: future.result() for case, future in futures.items()}


def own(figures, mirror):
    return figures[f"ratio_{mirror}_pct"]


# mirror bench

def test_every_figure_is_printed(readings):
    for figures in readings.values():
        assert set(figures) == {f"ratio_{mirror}_pct" for mirror in MIRRORS} | {"ratio_error_pct", "ratio_dev_pct"}


def test_exact_mirrors_read_zero(readings):
    # Identical fingers at equal VGS and VDS carry equal current, so only an output that the
    # bench failed to hold at the diode voltage could move these.
    figures = readings["worst_n23"]
    for mirror in ("nmirror_1to4", "pmirror_1to2", "pmirror_1to3"):
        assert abs(own(figures, mirror)) < 0.01


@pytest.mark.parametrize("case, worst, sign", [
    ("worst_n23", "nmirror_2to3", -1),
    ("worst_n12", "nmirror_1to2", -1),
    ("worst_p13", "pmirror_1to3", +1),
])
def test_largest_magnitude_is_picked(readings, case, worst, sign):
    figures = readings[case]
    others = [abs(own(figures, mirror)) for mirror in MIRRORS if mirror != worst]
    assert own(figures, worst) * sign > max(others) + 0.5
    assert figures["ratio_error_pct"] == pytest.approx(abs(own(figures, worst)), rel=1e-5)


def test_dev_is_the_signed_figure_of_the_1to4_mirror(readings):
    # nmirror_1to4 is 3 % narrower at its output while the worst of this case is pmirror_1to3
    figures = readings["worst_p13"]
    assert figures["ratio_dev_pct"] == pytest.approx(own(figures, "nmirror_1to4"), rel=1e-5)
    assert -4.5 < figures["ratio_dev_pct"] < -1.5

    figures = readings["over_limit"]
    assert figures["ratio_dev_pct"] > 1


def test_hand_calculation_nmos(readings):
    # With VDS held and VGS shared, Id is proportional to W, so output fingers 10 % wider read
    # +10 %. The kit's narrow-width terms add about one point at W = 2 um, and 1.5 points of
    # slack still catch a doubled error (+20) or a swapped sign (-10).
    figures = readings["hand"]
    for mirror in ("nmirror_1to2", "nmirror_1to4", "nmirror_2to3"):
        assert own(figures, mirror) == pytest.approx(10, abs=1.5)
    assert figures["ratio_dev_pct"] == pytest.approx(10, abs=1.5)


def test_hand_calculation_pmos(readings):
    # At tt and 25 C the kit's pfet_g5v0d10v5 carries about 3 % less current per um at
    # W = 2.2 um than at 2 um, so a 10 % wider pMOS finger reads only about +7 %. The pMOS
    # stand-ins change whole fingers instead, which is exact: 5/4 - 1 and 5/6 - 1.
    figures = readings["hand"]
    assert own(figures, "pmirror_1to2") == pytest.approx(25, abs=0.01)
    assert own(figures, "pmirror_1to3") == pytest.approx(-100 / 6, abs=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(25, abs=0.01)


def test_just_past_the_limit(readings):
    # the spec row is max 1 %
    assert readings["over_limit"]["ratio_error_pct"] > 1
    assert readings["under_limit"]["ratio_error_pct"] < 1


# runner

@pytest.fixture
def tiny_kit(tmp_path):
    library = tmp_path / "kit/sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in model library\n.lib tt\n.param kit_corner=1\n.endl tt\n")
    return tmp_path / "kit"


def cli(arguments, kit, **environment):
    environment = dict(os.environ, PDK_ROOT=str(kit), **environment)
    return subprocess.run([sys.executable, "-m", "quench.bench", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def deck(tmp_path, control, netlist="V1 a 0 1\nR1 a 0 1k\n"):
    path = tmp_path / "tiny.sp"
    path.write_text(f"* tiny deck\n{netlist}.control\nop\n{control}\n.endc\n.end\n")
    return path


def test_runner_prints_figures_and_writes_the_header(tmp_path, tiny_kit):
    done = cli([deck(tmp_path, 'echo "gain = 2.5"\nprint v(a)'), "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[0] == "gain = 2.5"

    lines = (tmp_path / "run/tiny.sp").read_text().split("\n")
    assert lines[0] == "* tiny deck"
    assert f'.lib "{tiny_kit}/sky130A/libs.tech/combined/sky130.lib.spice" tt' in lines
    assert ".param vdd=3.3" in lines and ".temp 25" in lines


def test_missing_deck_fails(tmp_path, tiny_kit):
    done = cli([tmp_path / "absent.sp", "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode != 0
    assert "no deck" in done.stderr


@pytest.mark.parametrize("netlist, control", [
    ("V1 a 0 1\nX1 a 0 absent_cell\n", 'echo "gain = 1"'),
    ("V1 a 0 1\nR1 a 0 1k\n", 'let gain = absent_vector\necho "gain = 1"'),
])
def test_ngspice_error_fails(tmp_path, tiny_kit, netlist, control):
    done = cli([deck(tmp_path, control, netlist), "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode != 0
    assert "ngspice error" in done.stderr


def test_nonzero_exit_fails(tmp_path, tiny_kit):
    done = cli([deck(tmp_path, 'echo "gain = 1"\nquit 3'), "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode != 0
    assert "exited with 3" in done.stderr


@pytest.mark.parametrize("line", ["gain = 2.5x", "gain = ", "gain = nan"])
def test_garbled_figure_fails(tmp_path, tiny_kit, line):
    control = f'echo "offset = 1"\necho "{line}"'
    done = cli([deck(tmp_path, control), "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode != 0
    assert "does not parse" in done.stderr and "gain" in done.stderr


def test_missing_figure_fails(tmp_path, tiny_kit):
    done = cli([deck(tmp_path, "print v(a)"), "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode != 0
    assert "no figure" in done.stderr


def test_ngspice_not_found_fails(tmp_path, tiny_kit):
    (tmp_path / "empty").mkdir()
    done = cli([deck(tmp_path, 'echo "gain = 1"'), "--corner", "tt_25", "--run-dir", tmp_path / "run"], tiny_kit,
               PATH=str(tmp_path / "empty"))
    assert done.returncode != 0
    assert "ngspice not found" in done.stderr


def test_unknown_corner_and_missing_include_fail(tmp_path, tiny_kit):
    path = deck(tmp_path, 'echo "gain = 1"')
    done = cli([path, "--corner", "tt_99", "--run-dir", tmp_path / "run"], tiny_kit)
    assert done.returncode != 0 and "no corner tt_99" in done.stderr

    done = cli([path, "--corner", "tt_25", "--run-dir", tmp_path / "run", "--include", tmp_path / "absent.spice"], tiny_kit)
    assert done.returncode != 0 and "no include file" in done.stderr


def test_cells_are_included_only_when_instantiated_and_present(tmp_path, tiny_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tiny_kit))
    split_cells(CASES / "mirror_hand.spice", tmp_path / "cells")
    (tmp_path / "cells/pmirror_1to3.spice").unlink()
    text = "* deck\nXa in out 0 nmirror_1to4\nXb in out vdd\n+ pmirror_1to3\n.control\nx = 1\n.endc\n"

    assert bench.instantiated(text) == ["nmirror_1to4", "pmirror_1to3"]
    includes = [line for line in bench.header(bench.corner("tt_25"), text, tmp_path / "cells").split("\n")
                if line.startswith(".include")]
    assert includes == [f'.include "{tmp_path / "cells/nmirror_1to4.spice"}"']


def test_passive_corners_swap_the_kit_files():
    assert bench.model_lines(bench.corner("tt_45")) == [
        f'.lib "{os.environ["PDK_ROOT"]}/sky130A/libs.tech/combined/sky130.lib.spice" tt']

    for name, side in (("ss_25", "high"), ("ff_45", "low")):
        text = "\n".join(bench.model_lines(bench.corner(name)))
        assert f"parameters_fet_{name[:2]}.spice" in text
        assert f"parameters_res_{side}.spice" in text and f"parameters_cap_{side}.spice" in text
        assert f"res_{side}__cap_{side}.spice" in text
        assert "_nom" not in text and "typical" not in text
