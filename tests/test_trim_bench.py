"""The trim and trim_dc benches: their step figures, their post scripts and one run of each."""

import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, hand, trim, trim_dc, waves  # noqa: E402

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

HOLD = 4.2e-6
SETTLE = 4.2e-6
EN_RISE = 0.105e-6
EDGE = 5e-9


def synthetic_run(folder, periods):
    """trim.txt of a sawtooth from 0 to 1 V whose period is periods[k] in code k's window."""
    starts = SETTLE + HOLD * np.arange(len(periods))
    stop = starts[-1] + HOLD

    # the ramp's phase is piecewise linear, and each whole number of it is a reset edge
    knots = np.r_[EN_RISE, starts[1:], stop]
    phases = np.r_[0, np.cumsum(np.diff(knots) / np.asarray(periods))]
    drops = np.interp(np.arange(1, int(phases[-1]) + 1), phases, knots)

    grid = np.arange(0, stop, 20e-9)
    time = np.unique(np.r_[grid, drops - 1e-12, drops, starts, starts + EDGE, EN_RISE - EDGE, EN_RISE, stop])
    phase = np.interp(time, knots, phases, left=0)
    vs = phase - np.floor(phase)
    vs[np.isin(time, drops - 1e-12)] = 1.0
    vs[np.isin(time, drops)] = 0.0
    enable = np.clip((time - (EN_RISE - EDGE)) / EDGE, 0, 1)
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
    assert set(figures) == {"min_step_pct", "max_step_pct", "freq16_mhz"}
    assert figures["max_step_pct"] == pytest.approx(2.8, abs=0.01)
    assert figures["min_step_pct"] == pytest.approx(1.5, abs=0.01)
    assert figures["freq16_mhz"] == pytest.approx(1e-6 / periods[16], rel=1e-4)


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


# one run of each bench at tt_25

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    folder = tmp_path_factory.mktemp("trim")
    jobs = {
        "trim": (ROOT / "benches/trim.sp", "python3 -m quench.trim"),
        "trim_dc": (ROOT / "benches/trim_dc.sp", "python3 -m quench.trim_dc"),
        "hand": (ROOT / "benches/hand.sp", None),
    }
    # two ngspice runs at a time, the long one first
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(bench.run, deck, "tt_25", folder / name, includes=[NETLIST],
                                     limits=hand.LIMITS, post_command=post)
                   for name, (deck, post) in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    found["folder"] = folder
    return found


def test_code_16_matches_the_hand_bench(runs):
    # The hand bench averages five periods of a longer run at code 16, so the two agree closely.
    # 2% still catches a factor of 2, and its neighbours are 1.5% away, so the nearest code must be 16.
    hand_mhz = runs["hand"]["freq_mhz"]
    assert runs["trim"]["freq16_mhz"] == pytest.approx(hand_mhz, rel=0.02)
    time, columns = waves.read_wrdata(runs["folder"] / "trim" / trim.WAVES, ["vs", "enable", "code"])
    found = trim.frequencies(time, columns["vs"], columns["enable"], columns["code"]) / 1e6
    assert int(np.argmin(np.abs(found - hand_mhz))) == 16
    assert runs["trim"]["freq16_mhz"] == pytest.approx(found[16], rel=1e-4)


def test_is_steps_match_the_unit_count(runs):
    # IS = Iu * (N0 + code), so the largest step is 1/N0 at code 0 and the smallest 1/(N0 + 30)
    n0 = hand.load_design()["trim"]["n0"]
    assert runs["trim_dc"]["max_step_pct"] == pytest.approx(100 / n0, rel=0.05)
    assert runs["trim_dc"]["min_step_pct"] == pytest.approx(100 / (n0 + 30), rel=0.05)


def test_frequency_steps_follow_the_is_steps(runs):
    # The comparator delay and reset take about 7% of the period off each IS step, and a 2 ns
    # time step moves a single period by up to 2 ns, so these bounds are loose, but they still
    # catch a doubled figure or min and max swapped.
    n0 = hand.load_design()["trim"]["n0"]
    assert 0.75 * 100 / n0 < runs["trim"]["max_step_pct"] < 1.3 * 100 / n0
    assert 0.6 * 100 / (n0 + 30) < runs["trim"]["min_step_pct"] < 1.35 * 100 / (n0 + 30)
