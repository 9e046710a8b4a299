"""The trim and trim_dc benches: their step figures, their post scripts, a short trim run and a trim_dc run."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, calibrate, hand, trim, trim_dc, waves  # noqa: E402

NETLIST = ROOT / "build/xschem/quench_osc.spice"
LIMITS = {row["name"]: row for row in tomllib.loads(hand.LIMITS.read_text())["spec"]}


def frequencies_from_steps(steps_pct, start=0.8):
    values = [start]
    for step in steps_pct:
        values.append(values[-1] * (1 + step / 100))
    return values


def steps_with(worst, other, early):
    """31 steps of 1.5% with the worst and a lesser odd step, the worst early or late."""
    steps = [1.5] * 31
    first, last = (worst, other) if early else (other, worst)
    steps[2], steps[28] = first, last
    return steps


# step figures

@pytest.mark.parametrize("early", [True, False])
def test_a_reversal_reads_as_the_most_negative_step(early):
    figures = trim.step_figures(frequencies_from_steps(steps_with(-1.0, -0.4, early)))
    assert figures["min_step_pct"] == pytest.approx(-1.0)
    assert figures["min_step_pct"] < LIMITS["trim_monotonic"]["min"]
    assert figures["max_step_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("early", [True, False])
def test_a_step_of_3_1_pct_is_over_the_limit(early):
    figures = trim.step_figures(frequencies_from_steps(steps_with(3.1, 2.5, early)))
    assert figures["max_step_pct"] == pytest.approx(3.1)
    assert figures["max_step_pct"] > LIMITS["trim_step"]["max"]
    assert figures["min_step_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("early", [True, False])
def test_a_step_of_2_9_pct_is_within_the_limit(early):
    figures = trim.step_figures(frequencies_from_steps(steps_with(2.9, 2.2, early)))
    assert figures["max_step_pct"] == pytest.approx(2.9)
    assert figures["max_step_pct"] < LIMITS["trim_step"]["max"]
    assert figures["min_step_pct"] > LIMITS["trim_monotonic"]["min"]


@pytest.mark.parametrize("early", [True, False])
def test_a_large_reversal_sets_the_largest_magnitude(early):
    figures = trim.step_figures(frequencies_from_steps(steps_with(-3.5, 2.9, early)))
    assert figures["max_step_pct"] == pytest.approx(3.5)
    assert figures["min_step_pct"] == pytest.approx(-3.5)


@pytest.mark.parametrize("early", [True, False])
@pytest.mark.parametrize("step, reversed_", [(-0.01, True), (0.01, False)])
def test_a_step_just_either_side_of_flat(early, step, reversed_):
    # row trim_monotonic is min 0 %, so -0.01 % is a reversal and +0.01 % is not
    figures = trim.step_figures(frequencies_from_steps(steps_with(step, 0.5, early)))
    assert figures["min_step_pct"] == pytest.approx(step, abs=1e-9)
    assert (figures["min_step_pct"] < LIMITS["trim_monotonic"]["min"]) is reversed_


@pytest.mark.parametrize("values", [[1.0] * 31, [1.0] * 33, [1.0] * 31 + [0.0], [1.0] * 31 + [float("nan")]])
def test_a_short_or_dead_curve_fails(values):
    with pytest.raises(trim.TrimError):
        trim.step_figures(values)


# trim post script on a made-up run

HOLD = 3.8e-6
SETTLE = 1.65e-6
EDGE = 5e-9


def synthetic_run(folder, periods, enable_low=None):
    """trim.txt of a sawtooth from 0 to 1 V whose period is periods[k] in code k's window, with EN
    high from the start unless enable_low gives a time at which it drops for 50 ns."""
    starts = SETTLE + HOLD * np.arange(len(periods))
    stop = starts[-1] + HOLD

    # the ramp's phase is piecewise linear, and each whole number of it is a reset edge; the
    # first ramp starts a quarter of the way up, as after the reset out of the operating point
    knots = np.r_[0, starts[1:], stop]
    phases = 0.25 + np.r_[0, np.cumsum(np.diff(knots) / np.asarray(periods))]
    drops = np.interp(np.arange(1, int(phases[-1]) + 1), phases, knots)

    grid = np.arange(0, stop, 20e-9)
    time = np.unique(np.r_[grid, drops - 1e-12, drops, starts, starts + EDGE, stop])
    phase = np.interp(time, knots, phases)
    vs = phase - np.floor(phase)
    vs[np.isin(time, drops - 1e-12)] = 1.0
    vs[np.isin(time, drops)] = 0.0
    enable = np.ones_like(time)
    if enable_low is not None:
        enable[(time >= enable_low) & (time < enable_low + 50e-9)] = 0.0
    code = sum(np.clip((time - start) / EDGE, 0, 1) for start in starts[1:])
    columns = [time, vs, time, enable, time, code]
    np.savetxt(Path(folder) / trim.WAVES, np.column_stack(columns), fmt="%.12e")


def run_post(module, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)


def printed(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines() if " = " in line}


def made_up_periods():
    # 1.5% steps with a 2.5% step early and a 2.8% step late, the slowest code at 1.3 us
    steps = [1.5] * 31
    steps[3], steps[25] = 2.5, 2.8
    return 1 / np.array(frequencies_from_steps(steps, start=1 / 1.3e-6))


def test_post_script_reads_each_codes_last_period(tmp_path):
    periods = made_up_periods()
    synthetic_run(tmp_path, periods)
    done = run_post("quench.trim", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert set(figures) == {"min_step_pct", "max_step_pct"} | {f"freq_code{code}_mhz" for code in range(32)}
    assert figures["max_step_pct"] == pytest.approx(2.8, abs=0.01)
    assert figures["min_step_pct"] == pytest.approx(1.5, abs=0.01)
    for code in range(32):
        assert figures[f"freq_code{code}_mhz"] == pytest.approx(1e-6 / periods[code], rel=1e-4)


def test_the_first_ramp_starts_no_period(tmp_path):
    # code 0's window (5.45 us) then holds two crossings of the ramp, at 0.75 and 3.75 us, and
    # only the second follows a reset, at 2.25 us
    periods = made_up_periods()
    periods[0] = 3.0e-6
    synthetic_run(tmp_path, periods)
    time, columns = waves.read_wrdata(tmp_path / trim.WAVES, ["vs", "enable", "code"])
    edges = waves.crossings(time, columns["vs"], trim.RAMP_LEVEL, "rise")
    assert edges[:2] == pytest.approx([0.75e-6, 3.75e-6], rel=1e-3)
    synthetic_run(tmp_path, periods)
    done = run_post("quench.trim", tmp_path)
    assert done.returncode != 0
    assert "code 0: no whole period" in done.stderr


@pytest.mark.parametrize("when", [0.2e-6, SETTLE + 20.5 * HOLD])
def test_en_low_at_any_time_fails(tmp_path, when):
    synthetic_run(tmp_path, made_up_periods(), enable_low=when)
    done = run_post("quench.trim", tmp_path)
    assert done.returncode != 0
    assert "EN is low" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("step, reversed_", [(-0.01, True), (0.01, False)])
def test_post_script_reads_a_step_just_either_side_of_flat(tmp_path, step, reversed_):
    steps = [1.5] * 31
    steps[15] = step
    synthetic_run(tmp_path, 1 / np.array(frequencies_from_steps(steps, start=1 / 1.3e-6)))
    done = run_post("quench.trim", tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["min_step_pct"] == pytest.approx(step, abs=1e-4)
    assert (found["min_step_pct"] < LIMITS["trim_monotonic"]["min"]) is reversed_


def test_a_code_window_with_no_whole_period_fails(tmp_path):
    periods = made_up_periods()
    periods[9] = 4.5e-6
    synthetic_run(tmp_path, periods)
    done = run_post("quench.trim", tmp_path)
    assert done.returncode != 0
    assert "code 9: no whole period" in done.stderr
    assert " = " not in done.stdout


def test_a_code_missing_from_the_trim_bits_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(trim.TrimError, match="count 0 to 31"):
        trim.code_windows(time, np.r_[np.zeros(5), np.full(6, 2.0)])


def test_post_script_without_its_waveform_fails(tmp_path):
    done = run_post("quench.trim", tmp_path)
    assert done.returncode != 0
    assert "no waveform file" in done.stderr


@pytest.mark.parametrize("damage", ["word", "columns", "empty"])
def test_post_script_with_a_garbled_waveform_fails(tmp_path, damage):
    synthetic_run(tmp_path, made_up_periods())
    path = tmp_path / trim.WAVES
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "columns":
        lines = [" ".join(line.split()[:4]) for line in lines]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    done = run_post("quench.trim", tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_post_script_needs_its_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "quench.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


# trim_dc post script on made-up run output

def dc_log(folder, currents, reads=None, extra=""):
    reads = list(range(len(currents))) if reads is None else reads
    lines = ["Circuit: Quench oscillator IS at every trim code"]
    for code, (read, current) in enumerate(zip(reads, currents)):
        lines.append(f"point code {code} read {read} is {current} uA vdd 3.3 V temp 25 C")
    Path(folder, "run.log").write_text("\n".join(lines) + "\n" + extra)


@pytest.mark.parametrize("early", [True, False])
def test_dc_post_script_picks_the_worst_steps(tmp_path, early):
    dc_log(tmp_path, frequencies_from_steps(steps_with(-0.6, -0.2, early)))
    done = run_post("quench.trim_dc", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert set(figures) == {"min_step_pct", "max_step_pct"}
    assert figures["min_step_pct"] == pytest.approx(-0.6, abs=1e-3)
    assert figures["max_step_pct"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("step, reversed_", [(-0.01, True), (0.01, False)])
def test_dc_post_script_reads_a_step_just_either_side_of_flat(tmp_path, step, reversed_):
    # row trim_monotonic_mc is min 0 %
    steps = [1.5] * 31
    steps[15] = step
    dc_log(tmp_path, [f"{current:.9g}" for current in frequencies_from_steps(steps)])
    done = run_post("quench.trim_dc", tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["min_step_pct"] == pytest.approx(step, abs=1e-4)
    assert (found["min_step_pct"] < LIMITS["trim_monotonic_mc"]["min"]) is reversed_


def test_dc_currents_are_read_in_code_order(tmp_path):
    currents = [0.92 + 0.02 * code for code in range(32)]
    dc_log(tmp_path, currents)
    assert trim_dc.currents(tmp_path / "run.log") == pytest.approx(currents)


@pytest.mark.parametrize("case", ["missing", "short", "nan", "garbled", "twice", "misread"])
def test_dc_post_script_refuses_bad_output(tmp_path, case):
    currents = [0.92 + 0.02 * code for code in range(32)]
    if case == "short":
        dc_log(tmp_path, currents[:31])
    elif case == "nan":
        dc_log(tmp_path, currents[:5] + ["nan"] + currents[6:])
    elif case == "garbled":
        dc_log(tmp_path, currents, extra="point code 7 read 7 is uA\n")
    elif case == "twice":
        dc_log(tmp_path, currents, extra="point code 3 read 3 is 0.98 uA\n")
    elif case == "misread":
        dc_log(tmp_path, currents, reads=list(range(16)) + [0] * 16)
    done = run_post("quench.trim_dc", tmp_path)
    assert done.returncode != 0
    assert "trim_dc bench post script failed" in done.stderr
    assert " = " not in done.stdout


# the trim deck

def deck_times():
    """When the deck lets the counter go, and where its transient stops, in us."""
    text = (ROOT / "benches/trim.sp").read_text()
    start = re.search(r"(?m)^Vstart start_level 0 pwl\(0 0 ([0-9.]+)u 0 ", text)
    stop = re.search(r"(?m)^tran 10n ([0-9.]+)u$", text)
    assert start and stop, "benches/trim.sp has no Vstart pwl or no tran 10n STOPu line"
    return float(start[1]), float(stop[1])


def test_deck_runs_three_periods_of_every_code_at_the_slowest_corner():
    # code 0 until the fifth reset, then three resets of each code; the slowest period of each
    # code scales with the always-on units over the units that run, and 0.1 us covers the delay
    n0 = hand.load_design()["trim"]["n0"]
    slowest = [0.1 + calibrate.SLOWEST_US * n0 / (n0 + code) for code in range(32)]
    start, stop = deck_times()
    needed = 4 * slowest[0] + 0.05 + 3 * sum(slowest[1:31]) + 2.5 * slowest[31]
    assert needed * 1.03 < stop < needed * 1.1
    # the counter is let go after the second reset at the slowest corner and before the fifth at
    # ff, whose code 0 runs 1.07 us
    assert slowest[0] < start < 4 * 1.07


def test_deck_and_post_script_agree_on_a_short_run(tmp_path):
    """Codes 0 to 2 at tt_25, read as the post script reads the whole run."""
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    _, stop = deck_times()
    text = (ROOT / "benches/trim.sp").read_text().replace(f"tran 10n {stop:g}u", "tran 10n 12.8u")
    (tmp_path / "short").mkdir()
    deck = tmp_path / "short/trim.sp"
    deck.write_text(text)
    copy = bench.prepare(deck, "tt_25", deck.parent, includes=[NETLIST], limits=hand.LIMITS)
    bench.simulate(copy)
    time, columns = waves.read_wrdata(copy.parent / trim.WAVES, ["vs", "enable", "code"])
    assert time[-1] == pytest.approx(12.8e-6, rel=1e-6)

    # the counter steps at every third reset, so code 3 starts before the run ends at tt_25
    after = np.nonzero(columns["code"] > 2.5)[0]
    assert len(after), "the counter did not reach code 3"
    keep = slice(0, after[0])
    found = trim.frequencies(time[keep], columns["vs"][keep], columns["enable"][keep], columns["code"][keep],
                             count=3) / 1e6
    # a step of about 1/N0 from each code to the next
    n0 = hand.load_design()["trim"]["n0"]
    assert 0.75 < found[0] < 0.9
    assert np.diff(found) / found[:-1] == pytest.approx([1 / n0] * 2, rel=0.35)
    # each window after code 0 holds three resets, so two whole periods on ramps after the change
    resets = waves.crossings(time[keep], columns["vs"][keep], trim.RAMP_LEVEL, "fall")
    for low, high in trim.code_windows(time[keep], columns["code"][keep], 3)[1:]:
        high = min(high, time[after[0]])
        assert len(resets[(resets > low - 20e-9) & (resets < high - 20e-9)]) == 3
    # and the whole post script stops at the codes that the short run lacks
    done = run_post("quench.trim", copy.parent)
    assert done.returncode != 0 and "count 0 to 31" in done.stderr


# the trim_dc bench at tt_25, an operating point per code

@pytest.fixture(scope="module")
def trim_dc_run(tmp_path_factory):
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    folder = tmp_path_factory.mktemp("trim_dc")
    return bench.run(ROOT / "benches/trim_dc.sp", "tt_25", folder, includes=[NETLIST], limits=hand.LIMITS,
                     post_command="python3 -m quench.trim_dc")


def test_is_steps_match_the_unit_count(trim_dc_run):
    # IS = Iu * (N0 + code), so the largest step is 1/N0 at code 0 and the smallest 1/(N0 + 30)
    n0 = hand.load_design()["trim"]["n0"]
    assert trim_dc_run["max_step_pct"] == pytest.approx(100 / n0, rel=0.05)
    assert trim_dc_run["min_step_pct"] == pytest.approx(100 / (n0 + 30), rel=0.05)
