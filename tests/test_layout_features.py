import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks/layout_features.py"
CASES = ROOT / "tests/cases/layout_cases.py"
BUILT = ROOT / "build/gds"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; the layout check needs the Python that has klayout")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode:
        pytest.fail(f"{python} cannot import klayout.db: {probe.stderr.strip()}")
    return python


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    python = klayout_python()
    for name in ("nmos_w2_l1_f4", "inv_wp0p84_wn0p42_l0p5", "pmirror_1to2", "ptrim_n8_w1_l1", "pair_p_w5_l2_f1", "mim_u11_2x2"):
        if not (BUILT / f"{name}.gds").is_file():
            pytest.fail(f"no build/gds/{name}.gds, run make views first")
    folder = tmp_path_factory.mktemp("layout_cases")
    made = subprocess.run([python, CASES, BUILT, folder], capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    return python, folder


def run(python, *arguments):
    return subprocess.run([python, CHECK, *map(str, arguments)], capture_output=True, text=True, timeout=300)


def describe(folder, name, features):
    path = folder / f"{name}_{'_'.join(features)}.toml"
    path.write_text(f'[[cell]]\nname = "{name}"\nfeatures = {json.dumps(features)}\n')
    return path


@pytest.mark.parametrize("layout, name, features", [
    (BUILT / "nmos_w2_l1_f4.gds", "nmos_w2_l1_f4", ["ring"]),
    (BUILT / "pmirror_1to2.gds", "pmirror_1to2", ["ring", "dummies"]),
    (BUILT / "inv_wp0p84_wn0p42_l0p5.gds", "inv_wp0p84_wn0p42_l0p5", ["ring"]),
    (BUILT / "pair_p_w5_l2_f1.gds", "pair_p_w5_l2_f1", ["ring", "dummies"]),
    (BUILT / "mim_u11_2x2.gds", "mim_u11_2x2", ["shield"]),
    ("mim_clean.gds", "mim_case", ["shield"]),
    ("mim_flush.gds", "mim_case", ["shield"]),
])
def test_clean_cell_passes(cases, layout, name, features):
    python, folder = cases
    result = run(python, folder / layout, describe(folder, name, features))
    assert result.returncode == 0, result.stdout + result.stderr
    for feature in features:
        assert f"ok   {name} {feature}:" in result.stdout


@pytest.mark.parametrize("layout, name, feature, says", [
    ("ring_gap.gds", "nmos_w2_l1_f4", "ring", "outside any closed tap ring"),
    ("met1_gap.gds", "nmos_w2_l1_f4", "ring", "met1 over the tap ring is open"),
    ("no_ring.gds", "nmos_w2_l1_f4", "ring", "outside any closed tap ring"),
    ("inv_ring_gap_lower.gds", "inv_wp0p84_wn0p42_l0p5", "ring", "1 of 2 gates outside any closed tap ring"),
    ("inv_ring_gap_upper.gds", "inv_wp0p84_wn0p42_l0p5", "ring", "1 of 2 gates outside any closed tap ring"),
    ("inv_met1_gap_lower.gds", "inv_wp0p84_wn0p42_l0p5", "ring", "met1 over the tap ring is open, 1 of 2 gates"),
    ("inv_met1_gap_upper.gds", "inv_wp0p84_wn0p42_l0p5", "ring", "met1 over the tap ring is open, 1 of 2 gates"),
    ("mirror_no_left_dummy.gds", "pmirror_1to2", "dummies", "row 1 ends in a live gate"),
    ("mirror_no_right_dummy.gds", "pmirror_1to2", "dummies", "row 1 ends in a live gate"),
    ("diode_right.gds", "diode_row", "dummies", "(gate IN, source VDD, drain IN, bulk VDD)"),
    ("diode_left.gds", "diode_row", "dummies", "(gate IN, source IN, drain VDD, bulk VDD)"),
    ("mim_short.gds", "mim_case", "shield", "met5 leaves 1 piece of capm bare"),
    ("mim_array_bare_first.gds", "mim_u11_2x2", "shield", "met5 leaves 1 piece of capm bare"),
    ("mim_array_bare_last.gds", "mim_u11_2x2", "shield", "met5 leaves 1 piece of capm bare"),
    ("mim_closed.gds", "mim_case", "shield", "is closed"),
    ("mim_two_wires.gds", "mim_case", "shield", "2 met4 wires through its gap"),
    ("mim_exit_short.gds", "mim_case", "shield", "0 met4 wires through its gap"),
    ("mim_slit.gds", "mim_case", "shield", "has 2 gaps, not one"),
    ("mim_two_gaps.gds", "mim_case", "shield", "has 2 gaps, not one"),
    ("mim_corner.gds", "mim_case", "shield", "lies inside no met4 ring"),
    ("mim_stray_left.gds", "mim_case", "shield", "the capm at (-8.000, 0.000) um lies inside no met4 ring"),
    ("mim_stray_right.gds", "mim_case", "shield", "the capm at (15.000, 0.000) um lies inside no met4 ring"),
])
def test_fault_is_missed(cases, layout, name, feature, says):
    python, folder = cases
    result = run(python, folder / layout, describe(folder, name, [feature]))
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"MISS {name} {feature}:" in result.stdout
    assert says in result.stdout


@pytest.mark.parametrize("case, says", [
    ("missing_gds", "no such GDS"),
    ("garbled_gds", "garbled.gds: cannot read"),
    ("text_gds", "text.gds: cannot read"),
    ("gds_as_description", "not TOML"),
    ("gds_as_list", "not TOML"),
    ("missing_cell", "no cell nmos_w9_l9_f9"),
    ("bad_toml", "not TOML"),
    ("unknown_feature", "unknown feature moat"),
    ("unknown_table", "unknown table [[widget]]"),
])
def test_bad_input_fails(cases, case, says):
    python, folder = cases
    nmos = BUILT / "nmos_w2_l1_f4.gds"
    if case == "missing_gds":
        result = run(python, folder / "nothing.gds", describe(folder, "nmos_w2_l1_f4", ["ring"]))
    elif case in ("garbled_gds", "text_gds"):
        result = run(python, folder / f"{case.removesuffix('_gds')}.gds", describe(folder, "nmos_w2_l1_f4", ["ring"]))
    elif case == "gds_as_description":
        result = run(python, nmos, nmos)
    elif case == "gds_as_list":
        result = run(python, "--list", nmos, "--gds", BUILT)
    elif case == "missing_cell":
        result = run(python, nmos, describe(folder, "nmos_w9_l9_f9", ["ring"]))
    elif case == "bad_toml":
        garbled = folder / "garbled.toml"
        garbled.write_text('[[cell]]\nname = "nmos_w2_l1_f4\nfeatures = ["ring"]\n')
        result = run(python, nmos, garbled)
    elif case == "unknown_feature":
        result = run(python, nmos, describe(folder, "nmos_w2_l1_f4", ["moat"]))
    else:
        design = folder / "design.toml"
        design.write_text('kit = "sky130"\n\n[[mos]]\nname = "nmos_w2_l1_f4"\n\n[[widget]]\nname = "nmos_w2_l1_f4"\n')
        result = run(python, "--list", design, "--gds", BUILT)
    assert result.returncode == 2, result.stdout + result.stderr
    assert says in result.stderr
    assert "ok " not in result.stdout


TRIM_LIST = 'kit = "sky130"\n\n[[trim_array]]\nname = "ptrim_n8_w1_l1"\n'


def test_trim_rows_end_in_dummies_but_the_cascode_row_need_not(cases, tmp_path):
    python, folder = cases
    design = tmp_path / "design.toml"
    design.write_text(TRIM_LIST)
    result = run(python, "--list", design, "--gds", BUILT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ok   ptrim_n8_w1_l1 dummies:" in result.stdout

    # a description names no table, so the cascode row counts as a row and is missed
    described = run(python, BUILT / "ptrim_n8_w1_l1.gds", describe(folder, "ptrim_n8_w1_l1", ["dummies"]))
    assert described.returncode == 1 and "gate PCAS" in described.stdout

    broken = run(python, "--list", design, "--gds", folder / "trim_no_dummy")
    assert broken.returncode == 1, broken.stdout + broken.stderr
    assert "MISS ptrim_n8_w1_l1 dummies:" in broken.stdout and "gate PREF" in broken.stdout


@pytest.mark.parametrize("copy, row", [("trim_no_dummy_low", "row 1"), ("trim_no_dummy_high", "row 5")])
def test_trim_dummy_missing_from_the_lowest_or_highest_unit_row(cases, tmp_path, copy, row):
    python, folder = cases
    design = tmp_path / "design.toml"
    design.write_text(TRIM_LIST)
    result = run(python, "--list", design, "--gds", folder / copy)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISS ptrim_n8_w1_l1 dummies:" in result.stdout
    assert result.stdout.count("ends in a live gate") == 1 and f"{row} ends in a live gate" in result.stdout


def describe_cells(path, *cells):
    tables = []
    for name, features, not_mirror in cells:
        table = f'[[cell]]\nname = "{name}"\nfeatures = {json.dumps(features)}\n'
        if not_mirror is not None:
            table += f"not_mirror = {json.dumps(not_mirror)}\n"
        tables.append(table)
    path.write_text("\n".join(tables))
    return path


def test_rows_on_not_mirror_nets_need_no_dummies(cases, tmp_path):
    python, folder = cases

    # the rows are labelled pcas and the description names PCAS
    rows = [(name, ["dummies"], ["PCAS"]) for name in ("row_pcas", "row_bias_left", "row_bias_right")]
    result = run(python, "--cells", describe_cells(tmp_path / "rows.toml", *rows), "--gds", folder / "rows")
    assert result.returncode == 1, result.stdout + result.stderr
    verdicts = {line.split(":")[0]: line for line in result.stdout.splitlines()}
    assert "ok   row_pcas dummies" in verdicts
    assert "at x=1.250 um (gate bias," in verdicts["MISS row_bias_left dummies"]
    assert "at x=5.750 um (gate bias," in verdicts["MISS row_bias_right dummies"]

    # the other way round, and a single GDS with its description takes not_mirror too
    trim = describe_cells(tmp_path / "trim.toml", ("ptrim_n8_w1_l1", ["dummies"], ["pcas"]))
    result = run(python, BUILT / "ptrim_n8_w1_l1.gds", trim)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ok   ptrim_n8_w1_l1 dummies:" in result.stdout and "on PCAS" in result.stdout


@pytest.mark.parametrize("table, says", [
    ('features = ["dummies"]\nmirror = ["pcas"]\n', "blocks.toml: row_pcas: unknown key mirror"),
    ('features = ["dummies"]\nnot_mirror = "pcas"\n', "blocks.toml: row_pcas: not_mirror must be a list"),
    ('features = ["dummies"]\nnot_mirror = ["pcas", 3]\n', "blocks.toml: row_pcas: not_mirror must be a list"),
    ('features = ["ring"]\nnot_mirror = ["pcas"]\n', "blocks.toml: row_pcas: not_mirror is given but dummies is not"),
    ('features = ["dummies"]\n\n[[cell]]\nname = "qo_trim"\nfeatures = ["dummies"]\n', "rows/qo_trim.gds: no such GDS"),
])
def test_bad_block_description_fails(cases, tmp_path, table, says):
    python, folder = cases
    blocks = tmp_path / "blocks.toml"
    blocks.write_text(f'[[cell]]\nname = "row_pcas"\n{table}')
    result = run(python, "--cells", blocks, "--gds", folder / "rows")
    assert result.returncode == 2, result.stdout + result.stderr
    assert says in result.stderr
    assert "ok " not in result.stdout


# source-tied wells

WELL_CASES = ROOT / "tests/cases/well_cases.py"


@pytest.fixture(scope="module")
def wells(tmp_path_factory):
    python = klayout_python()
    folder = tmp_path_factory.mktemp("well_cases")
    made = subprocess.run([python, WELL_CASES, folder], capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    return python, folder


def describe_wells(path, features, nets):
    table = f'[[cell]]\nname = "wells_case"\nfeatures = {json.dumps(features)}\n'
    path.write_text(table + f"wells = {json.dumps(nets)}\n")
    return path


def test_source_tied_wells_pass_with_their_areas(wells, tmp_path):
    python, folder = wells
    result = run(python, folder / "wells_clean.gds", describe_wells(tmp_path / "wells.toml", ["wells"], ["a", "b"]))
    assert result.returncode == 0, result.stdout + result.stderr

    # the wells are drawn 10.5 um by 4 um and 7.5 um by 4 um, the vdd well is not listed
    assert "ok   wells_case wells: 2 source-tied wells: a 1 well of 4 gates, 42.0 um2; b 1 well of 2 gates, 30.0 um2" in result.stdout


# the check reads a poly resistor's body as no wire and a via3 on a capm as landing on the top plate
@pytest.mark.parametrize("layout", ["wells_resistor.gds", "wells_mim.gds"])
def test_resistor_and_mim_capacitor_keep_their_wells_apart(wells, tmp_path, layout):
    python, folder = wells
    result = run(python, folder / layout, describe_wells(tmp_path / "wells.toml", ["wells"], ["a", "b"]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ok   wells_case wells: 2 source-tied wells: a 1 well of 2 gates, 30.0 um2; b 1 well of 2 gates, 30.0 um2" in result.stdout


@pytest.mark.parametrize("layout, says", [
    ("wells_in_vdd.gds", "a taps no n-well, its pMOS at (3.750, 2.000) um sits in the n-well of vdd"),
    ("wells_shared.gds", "the n-well at (0.000, 0.000) um is tapped to a and b, so it joins them"),
    ("wells_twice.gds", "a taps 2 n-wells, at (0.000, 0.000) um and (10.000, 0.000) um"),
    ("wells_twice_joined.gds", "a taps 2 n-wells, at (0.000, 0.000) um and (10.000, 0.000) um"),
    ("wells_foreign.gds", "1 pMOS device in the n-well of a at (0.000, 0.000) um has no source on a, first at (13.250, 2.000) um"),
    pytest.param("wells_foreign_drain.gds", "has no source on a", marks=pytest.mark.xfail(strict=True, reason=(
        "the extractor does not tell source from drain, so a pMOS with its source on vdd and its drain on "
        "the well's net passes as one of the group"))),
    ("wells_resistor_plain.gds", "a taps 2 n-wells, at (0.000, 0.000) um and (10.000, 0.000) um; b taps 2 n-wells"),
    ("wells_mim_no_capm.gds", "a taps 2 n-wells, at (0.000, 0.000) um and (10.000, 0.000) um; b taps 2 n-wells"),
    *[pytest.param(layout, "so it joins them", marks=pytest.mark.xfail(strict=True, reason=(
        "two wells on one net are reported as a and b each tapping two n-wells, so a short between the "
        "wells of a and b is not named as a join"))) for layout in ("wells_resistor_plain.gds", "wells_mim_no_capm.gds")],
])
def test_well_fault_is_missed(wells, tmp_path, layout, says):
    python, folder = wells
    result = run(python, folder / layout, describe_wells(tmp_path / "wells.toml", ["wells"], ["a", "b"]))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "MISS wells_case wells:" in result.stdout
    assert says in result.stdout


@pytest.mark.parametrize("layout", ["wells_clean.gds", "wells_in_vdd.gds", "wells_shared.gds", "wells_twice.gds", "wells_foreign.gds",
                                    "wells_resistor.gds", "wells_resistor_plain.gds", "wells_mim.gds", "wells_mim_no_capm.gds"])
def test_well_verdict_does_not_depend_on_the_order_of_the_nets(wells, tmp_path, layout):
    python, folder = wells
    verdicts = []
    for nets in (["a", "b"], ["b", "a"]):
        result = run(python, folder / layout, describe_wells(tmp_path / "wells.toml", ["wells"], nets))
        line = next(line for line in result.stdout.splitlines() if line.startswith(("ok ", "MISS ")))
        status, message = line.split(": ", 1)
        faults = sorted(message.split("; ")) if status.startswith("MISS") else []
        verdicts.append((result.returncode, status, faults))
    assert verdicts[0] == verdicts[1]


@pytest.mark.parametrize("table, says", [
    ('features = ["ring"]\nwells = ["a"]\n', "wells.toml: wells_case: wells is given but wells is not among the features"),
    ('features = ["wells"]\n', "wells.toml: wells_case: the wells feature needs a wells list"),
    ('features = ["wells"]\nwells = []\n', "wells.toml: wells_case: wells must be a non-empty list"),
    ('features = ["wells"]\nwells = ["a", 3]\n', "wells.toml: wells_case: wells must be a non-empty list"),
    ('features = ["wells"]\nwells = "a"\n', "wells.toml: wells_case: wells must be a non-empty list"),
    ('features = ["wells"]\nwells = ["a", "A"]\n', "wells.toml: wells_case: wells lists A more than once"),
])
def test_bad_well_description_fails(wells, tmp_path, table, says):
    python, folder = wells
    description = tmp_path / "wells.toml"
    description.write_text(f'[[cell]]\nname = "wells_case"\n{table}')
    result = run(python, folder / "wells_clean.gds", description)
    assert result.returncode == 2, result.stdout + result.stderr
    assert says in result.stderr
    assert "ok " not in result.stdout
