import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quench import bench, hand, ibias, waves

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/xschem/quench_osc.spice"
VDD = 3.3
PERIOD = 1e-6
PULSE = 6e-9


def waveform(cycles, stop=None, step=1e-9):
    """VS ramping 0 to 1.05 V over each period with a 6 ns reset pulse, and Ibias as each cycle's
    function of the time since its pulse ended."""
    stop = stop or (len(cycles) + 0.5) * PERIOD
    time = np.arange(0, stop, step)
    vs, vsw, current = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for number, shape in enumerate(cycles):
        start = 0.2e-6 + number * PERIOD
        pulse = (time >= start) & (time < start + PULSE)
        vsw[pulse] = VDD
        ramp = (time >= start + PULSE) & (time < start + PERIOD)
        since = time[ramp] - start - PULSE
        vs[ramp] = 1.05 * since / (PERIOD - PULSE)
        current[ramp] = shape(since, vs[ramp])
    return time, vs, current, vsw


def falling(since, vs, peak=6.0, dip=None):
    shape = peak * np.clip(0.95 - vs, 0, None) / 0.95 + 0.05
    if dip is not None:
        shape = np.where(vs < 0.05, np.minimum(shape, dip), shape)
    return shape


def healthy(since, vs):
    return falling(since, vs)


def run(cycles, **keywords):
    # the first cycle is start-up and one more closes the last one asked for, which is then whole
    time, vs, current, vsw = waveform([healthy] + list(cycles) + [healthy], **keywords)
    return ibias.figures(time, vs, current, vsw, VDD)[0]


def test_healthy_cycles():
    found = run([healthy] * 7)
    assert found["peak_ua"] == pytest.approx(6.0 * 0.85 / 0.95 + 0.05, rel=0.01)
    assert found["end_ua"] == pytest.approx(6.0 * 0.05 / 0.95 + 0.05, rel=0.01)
    assert found["rise_ua"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("dip, over", [(3.99, True), (4.01, False)])
def test_peak_just_past_the_limit_in_either_place(first, dip, over):
    weak = lambda since, vs: falling(since, vs, dip=dip)  # noqa: E731
    cycles = [weak] + [healthy] * 6 if first else [healthy] * 6 + [weak]
    assert (run(cycles)["peak_ua"] < 4) == over


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("left, over", [(0.501, True), (0.499, False)])
def test_end_just_past_the_limit_in_either_place(first, left, over):
    weak = lambda since, vs: np.where(vs >= 0.9, left, falling(since, vs))  # noqa: E731
    cycles = [weak] + [healthy] * 6 if first else [healthy] * 6 + [weak]
    assert (run(cycles)["end_ua"] > 0.5) == over


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("bump, over", [(0.051, True), (0.049, False)])
def test_rise_just_past_the_limit_in_either_place(first, bump, over):
    def ringing(since, vs):
        # a flat stretch halfway up the ramp, then a short bump above it
        flat = falling(since, np.full_like(vs, 0.55))
        return np.select([(vs >= 0.5) & (vs < 0.55), (vs >= 0.55) & (vs < 0.56)], [flat, flat + bump],
                         falling(since, vs))
    cycles = [ringing] + [healthy] * 6 if first else [healthy] * 6 + [ringing]
    assert (run(cycles)["rise_ua"] > 0.05) == over


def test_a_cycle_cut_by_the_end_of_the_run_is_not_read():
    # the run stops halfway up the last ramp, which starts with a dip; only whole cycles count
    weak = lambda since, vs: falling(since, vs, dip=2.0)  # noqa: E731
    time, vs, current, vsw = waveform([healthy] * 7 + [weak], stop=7.7e-6)
    found = ibias.figures(time, vs, current, vsw, VDD)[0]
    assert found["peak_ua"] > 4


def test_too_few_cycles_fail():
    time, vs, current, vsw = waveform([healthy] * 6)
    with pytest.raises(ibias.IbiasError, match="whole cycles"):
        ibias.figures(time, vs, current, vsw, VDD)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "ibias.txt", ["vs", "current", "vsw", "vdd"])
    (tmp_path / "ibias.txt").write_text("0 1 0 2 0 3 0 x\n1e-9 1 1e-9 2 1e-9 3 1e-9 3.3\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "ibias.txt", ["vs", "current", "vsw", "vdd"])


def test_operating_point_against_the_hand_value(tmp_path):
    """(VREF - VS - dVSG) / R at VS = 0, with dVSG from an operating point and R from the kit's
    resistor at its drawn length. The bench's peak is held to the same value after sign-off
    (quench.ibias.check_peak_on_the_hand_value)."""
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    op = bench.run(ROOT / "tests/cases/ibias_op.sp", "tt_25", tmp_path / "op", includes=[NETLIST], limits=hand.LIMITS)
    device = hand.characterise("tt_25", nref=hand.load_design()["trim"]["nref"], run_dir=tmp_path / "devices")
    delta = op["gm_vsg"] - op["replica_vsg"]
    expected = (1.0 - 0.0 - delta) / (device["res_kohm"] * 1e3) * 1e6
    assert op["ibias_ua"] == pytest.approx(expected, rel=0.03)


def test_deck_and_post_script_agree_on_a_short_run(tmp_path):
    """One whole cycle at tt_25, read as the post script reads the whole run."""
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    text = (ROOT / "benches/ibias.sp").read_text()
    stop = re.search(r"(?m)^tran 1n ([0-9.]+)u$", text)
    assert stop, "benches/ibias.sp has no tran 1n STOPu line"
    (tmp_path / "short").mkdir()
    deck = tmp_path / "short/ibias.sp"
    deck.write_text(text.replace(stop[0], "tran 1n 2.6u"))
    copy = bench.prepare(deck, "tt_25", deck.parent, includes=[NETLIST], limits=hand.LIMITS)
    bench.simulate(copy)
    time, columns = waves.read_wrdata(copy.parent / ibias.WAVES, ["vs", "current", "vsw", "vdd"])
    assert np.all(columns["vdd"] == pytest.approx(VDD))
    found, count = ibias.figures(time, columns["vs"], columns["current"] * 1e6, columns["vsw"], VDD, least=1)
    assert count == 1
    # the specification's rows, which the schematic meets at tt_25 with room
    assert found["peak_ua"] > 4 and found["end_ua"] < 0.5 and found["rise_ua"] < 0.05
    # and the whole post script stops at the cycles that the short run lacks
    done = post(copy.parent, str(VDD))
    assert done.returncode != 0 and "whole cycles" in done.stderr


def test_loaded_calib_deck_is_what_the_generator_writes():
    done = subprocess.run([sys.executable, "-m", "quench.calibrate", "deck", "--load-pf", "0.2",
                           "--out", "benches/calib_vs_load.sp", "--check"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Cload vs 0 0.2p" in (ROOT / "benches/calib_vs_load.sp").read_text()


def test_the_start_up_cycle_is_not_read():
    # a first cycle out of the operating point that starts high and never dips is skipped
    stuck = lambda since, vs: np.full_like(vs, 9.0)  # noqa: E731
    time, vs, current, vsw = waveform([stuck] + [healthy] * 7)
    assert ibias.figures(time, vs, current, vsw, VDD)[0]["end_ua"] < 0.5


# the supply that the run used

def write_run(folder, wave_vdd, printed="point code 16 vdd {vdd} V temp 25 C"):
    time, vs, current, vsw = waveform([healthy] * 8)
    supply = np.full_like(time, wave_vdd)
    columns = [time, vs, time, current * 1e-6, time, vsw, time, supply]
    np.savetxt(folder / ibias.WAVES, np.column_stack(columns))
    (folder / "run.log").write_text("" if printed is None else printed.format(vdd=wave_vdd) + "\n")


def post(folder, vdd):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "quench.ibias"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_a_run_at_its_own_supply_passes(tmp_path):
    write_run(tmp_path, 2.8)
    done = post(tmp_path, "2.8")
    assert done.returncode == 0, done.stderr
    assert "peak_ua = " in done.stdout


def test_a_run_left_at_3v3_fails_a_2v8_row(tmp_path):
    write_run(tmp_path, 3.3)
    done = post(tmp_path, "2.8")
    assert done.returncode != 0 and "not at the run's 2.8 V" in done.stderr


@pytest.mark.parametrize("offset, fails", [(0.0011, True), (-0.0011, True), (0.0009, False), (-0.0009, False)])
def test_the_wave_supply_just_either_side_of_a_millivolt(tmp_path, offset, fails):
    write_run(tmp_path, 2.8 + offset, printed="point code 16 vdd 2.8 V temp 25 C")
    done = post(tmp_path, "2.8")
    assert (done.returncode != 0) == fails, done.stderr


def test_a_printed_supply_other_than_the_runs_fails(tmp_path):
    write_run(tmp_path, 2.8, printed="point code 16 vdd 3.3 V temp 25 C")
    done = post(tmp_path, "2.8")
    assert done.returncode != 0 and "printed 3.3 V" in done.stderr


@pytest.mark.parametrize("printed, says", [
    (None, "0 point lines"),
    ("point code 16 vdd high V temp 25 C", "not a number"),
    ("point code 16 at 2.8 V", "does not parse"),
    ("point code 16 vdd 2.8 V temp 25 C\npoint code 16 vdd 2.8 V temp 25 C", "2 point lines"),
])
def test_a_missing_or_garbled_point_line_fails(tmp_path, printed, says):
    write_run(tmp_path, 2.8, printed=printed)
    done = post(tmp_path, "2.8")
    assert done.returncode != 0 and says in done.stderr


@pytest.mark.parametrize("vdd, says", [(None, "SIGNOFF_VDD is not set"), ("high", "not a number")])
def test_the_runs_supply_must_be_given(tmp_path, vdd, says):
    write_run(tmp_path, 2.8)
    done = post(tmp_path, vdd)
    assert done.returncode != 0 and says in done.stderr
