"""The standby bench's post script on made-up run folders, and one run of the bench at tt_25 against the hand analysis."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, hand, standby, waves  # noqa: E402

NETLIST = ROOT / "build/xschem/quench_osc.spice"
VDD = 3.3
TEMP = 25.0
PREF = 2.2
HOLD = 0.52e-6
OFF = 0.1e-9


# made-up run folders

def point_line(code, iref, idd, vdd=VDD, temp=TEMP, trim=None, en=0.0, pref=PREF):
    trim = code if trim is None else trim
    return (f"point code {code} trim {trim} vdd {vdd} V en {en} V iref {iref} A temp {temp} C "
            f"idd {idd} A pref {pref} V")


def wake_wave(path, settle=10e-6, stop=40e-6, back=0.1e-6, band=standby.SETTLE_BAND):
    """IREF back at 100 ns and PREF falling from VDD in a straight line, then decaying into its
    hold value so that it enters the band exactly settle after IREF's half-way point."""
    time = np.linspace(0, stop, 40001)
    iref = np.clip((time - back) / 10e-9, 0, 1) * standby.IREF
    returned = back + 5e-9
    enter = returned + settle
    # linear from VDD to PREF + 2 band at enter - 1 us, then exponential to the band at enter
    knee = enter - 1e-6
    tau = 1e-6 / np.log(2)
    pref = np.where(time < back, VDD, VDD - (VDD - PREF - 2 * band) * (time - back) / (knee - back))
    pref = np.where(time >= knee, PREF + 2 * band * np.exp(-(time - knee) / tau), pref)
    table = np.column_stack([time, pref, time, iref])
    np.savetxt(path, table, fmt="%.12e")


def run_folder(folder, hold=None, off=None, wake=31, lines=None, **wave):
    """A standby run folder; hold and off map codes to currents in A, HOLD and OFF elsewhere."""
    folder.mkdir(parents=True, exist_ok=True)
    if lines is None:
        lines = []
        for code in standby.CODES:
            lines.append(point_line(code, "5E-07", (hold or {}).get(code, HOLD)))
            lines.append(point_line(code, "0", (off or {}).get(code, OFF)))
    text = "Circuit: made up\n" + "\n".join(lines) + "\n"
    if wake is not None:
        text += f"wake trim {wake}\n"
    (folder / "run.log").write_text(text)
    wake_wave(folder / standby.WAVES, **wave)
    return folder


def post(folder, vdd=VDD, temp=TEMP):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    return subprocess.run([sys.executable, "-m", "quench.standby"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(folder, **keywords):
    done = post(folder, **keywords)
    assert done.returncode == 0, done.stderr
    return bench.figures(done.stdout)


def fails(folder, words, **keywords):
    done = post(folder, **keywords)
    assert done.returncode != 0
    assert words in done.stderr, done.stderr


def test_healthy_folder(tmp_path):
    found = figures(run_folder(tmp_path))
    assert found["idd_hold_ua"] == pytest.approx(HOLD * 1e6)
    assert found["idd_off_na"] == pytest.approx(OFF * 1e9)
    assert found["pref_settle_us"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("hold, over", [(0.601e-6, True), (0.599e-6, False)])
def test_hold_current_just_either_side_of_the_limit(tmp_path, hold, over):
    found = figures(run_folder(tmp_path, hold={7: hold}))
    assert found["idd_hold_ua"] == pytest.approx(hold * 1e6)
    assert (found["idd_hold_ua"] > 0.6) == over


@pytest.mark.parametrize("off, over", [(10.01e-9, True), (9.99e-9, False)])
def test_off_current_just_either_side_of_the_limit(tmp_path, off, over):
    found = figures(run_folder(tmp_path, off={19: off}))
    assert found["idd_off_na"] == pytest.approx(off * 1e9)
    assert (found["idd_off_na"] > 10) == over


@pytest.mark.parametrize("low, high", [(0, 31), (31, 0)])
def test_the_worst_code_is_taken_in_either_order(tmp_path, low, high):
    hold = {low: 0.58e-6, high: 0.59e-6}
    off = {low: 3e-9, high: 4e-9}
    found = figures(run_folder(tmp_path, hold=hold, off=off))
    assert found["idd_hold_ua"] == pytest.approx(0.59)
    assert found["idd_off_na"] == pytest.approx(4.0)
    assert standby.worst({low: 1.0, high: 2.0}) == (high, 2.0)


@pytest.mark.parametrize("vdd", [VDD + 0.0011, VDD - 0.0011])
def test_a_supply_off_by_more_than_a_millivolt_fails(tmp_path, vdd):
    fails(run_folder(tmp_path), "not at the", vdd=vdd)


def test_a_supply_within_a_millivolt_passes(tmp_path):
    assert figures(run_folder(tmp_path), vdd=VDD + 0.0009)["idd_hold_ua"] > 0


def test_a_run_at_another_temperature_fails(tmp_path):
    fails(run_folder(tmp_path), "not at the corner's 45 C", temp=45.0)


def healthy_lines():
    return [line for code in standby.CODES
            for line in (point_line(code, "5E-07", HOLD), point_line(code, "0", OFF))]


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:-1], "no point for code 31 off"),
    (lambda lines: lines + [lines[0]], "code 0 ran twice"),
    (lambda lines: lines[:5] + ["point code 2 trim oops"] + lines[6:], "does not parse"),
    (lambda lines: lines[:5] + [lines[5].replace("idd 1e-10", "idd nan")] + lines[6:], "idd is nan"),
    (lambda lines: [line.replace("iref 5E-07", "iref 2.5E-07") for line in lines], "neither"),
    (lambda lines: [line.replace("trim 3 ", "trim 2 ") for line in lines], "TRIM pins read code 2"),
    (lambda lines: [line.replace("en 0.0 V", "en 3.3 V") for line in lines], "not low"),
    (lambda lines: lines + [point_line(32, "0", OFF)], "codes 0 to 31 only"),
], ids=["missing", "twice", "garbled", "nan", "iref", "trim", "en", "code"])
def test_a_bad_point_list_fails(tmp_path, change, words):
    fails(run_folder(tmp_path, lines=change(healthy_lines())), words)


def test_a_missing_wake_line_fails(tmp_path):
    fails(run_folder(tmp_path, wake=None), "0 wake lines")


def test_a_wake_at_a_code_between_codes_fails(tmp_path):
    fails(run_folder(tmp_path, wake=30.5), "code 30.500")


@pytest.mark.parametrize("missing", ["run.log", standby.WAVES])
def test_a_missing_file_fails(tmp_path, missing):
    folder = run_folder(tmp_path)
    (folder / missing).unlink()
    fails(folder, "no ")


def test_garbled_waves_fail(tmp_path):
    folder = run_folder(tmp_path)
    (folder / standby.WAVES).write_text(" 0.0 3.3 0.0 0\n 1e-9 oops 1e-9 0\n")
    fails(folder, "does not parse")


def test_post_without_the_corner_fails(tmp_path):
    folder = run_folder(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "quench.standby"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_VDD" in done.stderr


# PREF's settling

def test_settle_time_is_where_pref_last_enters_the_band():
    time = np.linspace(0, 40e-6, 4001)
    iref = np.where(time > 1e-6, standby.IREF, 0.0)
    # enters the band at 10 us, leaves it again at 12 us, and is back at 14 us
    pref = np.full_like(time, PREF)
    pref[time < 10e-6] = PREF + 1e-3
    pref[(time > 12e-6) & (time < 14e-6)] = PREF - 1e-3
    settle = standby.settle_time(time, pref, iref, PREF)
    assert settle == pytest.approx(14e-6 - (1e-6 + 0.005e-6), abs=0.02e-6)


def test_pref_still_outside_at_the_end_fails():
    time = np.linspace(0, 40e-6, 401)
    iref = np.where(time > 1e-6, standby.IREF, 0.0)
    with pytest.raises(standby.StandbyError, match="still"):
        standby.settle_time(time, PREF + 1e-3 * (time < 50e-6), iref, PREF)


def test_pref_settling_too_close_to_the_end_fails(tmp_path):
    fails(run_folder(tmp_path, settle=35.5e-6), "before the run ends")


def test_pref_that_never_leaves_the_band_fails():
    time = np.linspace(0, 40e-6, 401)
    iref = np.where(time > 1e-6, standby.IREF, 0.0)
    with pytest.raises(standby.StandbyError, match="never leaves"):
        standby.settle_time(time, np.full_like(time, PREF), iref, PREF)


def test_iref_that_never_returns_fails():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(standby.StandbyError, match="0 times"):
        standby.settle_time(time, np.full_like(time, VDD), np.zeros_like(time), PREF)


# one run of the bench

@pytest.fixture(scope="module")
def run(tmp_path_factory):
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    folder = tmp_path_factory.mktemp("standby")
    found = bench.run(ROOT / "benches/standby.sp", "tt_25", folder, includes=[NETLIST], limits=hand.LIMITS,
                      post_command="python3 -m quench.standby")
    points, _ = standby.read_log(folder / "run.log")
    return found, standby.arrange(points, VDD, TEMP)


def test_deck_and_script_agree_at_tt_25(run):
    found, arranged = run
    assert found["idd_hold_ua"] == pytest.approx(max(arranged["hold", code]["idd"] for code in standby.CODES) * 1e6,
                                                 rel=1e-4)
    assert 0 < found["idd_off_na"] < found["idd_hold_ua"] * 1e3
    # PREF slews about 1 V on 0.5 uA into some 8 pF of unit gates
    assert 2 < found["pref_settle_us"] < 30


def test_hold_current_matches_the_hand_analysis(run):
    # with EN low only the reference runs, on IREF, whatever the code: the IS and dump cascodes are
    # both opened. The rest is leakage, which the power-down point gives. A dump path left running
    # would add IREF / nref for every unit of a clear bit, 0.62 uA at code 0.
    _, arranged = run
    for code in (0, 16, 31):
        expected = standby.IREF + arranged["off", code]["idd"]
        assert arranged["hold", code]["idd"] == pytest.approx(expected, rel=0.1), f"code {code}"
