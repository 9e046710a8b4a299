import importlib.util
import argparse
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("gm_extracted_run", Path(__file__).with_name("run.py"))
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

ROOT = Path(__file__).resolve().parents[2]

SCHEMATIC = """.subckt qo_gm vdd vss vs vref pref en enb ibias
XCsense sense vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XCvssense vs sense sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
XCvslift vs lift sky130_fd_pr__cap_mim_m3_1 W=1.43 L=1.43 MF=1 m=1
.ends
"""

EXTRACTED = """.subckt qo_gm vdd vss vs vref pref en enb ibias
X3 sense vss sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X16 vs sense sky130_fd_pr__cap_mim_m3_1 l=3.39 w=3.39
X19 vs lift sky130_fd_pr__cap_mim_m3_1 l=1.43 w=1.43
.ends
"""


@pytest.mark.parametrize("text", [SCHEMATIC, EXTRACTED])
def test_one_capacitor_is_redrawn_in_either_spelling(text):
    out = study.resized(text, {"cvssense": 4.0})
    lines = [line for line in out.splitlines() if " vs sense " in line]
    assert len(lines) == 1 and "=4 " in lines[0] + " " and "3.39" not in lines[0]
    assert "6.92" in out and "1.43" in out


def test_a_capacitor_found_twice_or_not_at_all_is_refused():
    with pytest.raises(study.StudyError, match="0 capacitors from vs to lift"):
        study.resized(EXTRACTED.replace("X19 vs lift", "X19 vs other"), {"cvslift": 2.0})
    doubled = EXTRACTED.replace(".ends", "X20 vs lift sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends")
    with pytest.raises(study.StudyError, match="2 capacitors from vs to lift"):
        study.resized(doubled, {"cvslift": 2.0})


@pytest.mark.parametrize("figures, says", [
    ({"peak_ua": 4.0, "end_ua": 0.5, "rise_ua": 0.05}, "meets"),
    ({"peak_ua": 3.999, "end_ua": 0.5, "rise_ua": 0.05}, "fails peak_ua"),
    ({"peak_ua": 4.0, "end_ua": 0.5001, "rise_ua": 0.05}, "fails end_ua"),
    ({"peak_ua": 4.0, "end_ua": 0.5, "rise_ua": 0.0501}, "fails rise_ua"),
    ({"peak_ua": 3.9, "end_ua": 0.6, "rise_ua": 0.06}, "fails peak_ua, end_ua, rise_ua"),
])
def test_each_limit_just_past_fails(figures, says):
    assert study.verdict(figures) == says


@pytest.mark.parametrize("text", ["csense", "csense=", "csense=big", "other=3"])
def test_a_garbled_side_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        study.side(text)


def test_the_deck_reads_known_capacitances(tmp_path):
    # the stand-in's nodes, with the coupling capacitor to VS counted on sense
    found = study.nodes(ROOT / "tests/cases/nodes_known.spice", tmp_path)
    for node, farads in {"sense": 150, "lift": 40, "upper": 60, "lower": 20}.items():
        assert found[node] == pytest.approx(farads, rel=0.01), node
