"""Post scripts of the start-up and jitter benches on made-up waves, and the three benches against the hand analysis."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, hand, noise  # noqa: E402

NETLIST = ROOT / "build/xschem/quench_osc.spice"
BENCHES = ROOT / "benches"


def wrdata(path, time, *columns):
    # ngspice's wrdata repeats the time before every vector
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table, fmt="%.10e")


def post(folder, which):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "quench.noise", which], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    return bench.figures(done.stdout)


# period jitter

PERIOD = 1e-6
STEP = 0.1e-9


COUNT = noise.PERIODS
OTHERS = COUNT - 1


def one_off(first):
    # the others a step short and one period OTHERS steps long: the mean is PERIOD and the RMS is
    # sqrt(OTHERS) steps
    periods = [PERIOD + OTHERS * STEP] + [PERIOD - STEP] * OTHERS
    return periods if first else periods[::-1]


@pytest.mark.parametrize("first", [True, False])
def test_jitter_of_a_known_rms(first):
    expected = math.sqrt(OTHERS) * STEP / PERIOD * 100
    assert noise.period_jitter_pct(one_off(first)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first", [True, False])
def test_window_takes_exactly_the_periods_after_settling(first):
    # periods far off the mean stand before the window and after its last period
    periods = [0.5 * PERIOD, 2 * PERIOD] + one_off(first) + [3 * PERIOD, 0.2 * PERIOD]
    edges = 0.3e-6 + np.concatenate(([0], np.cumsum(periods)))
    start = edges[2] - 1e-9
    taken = noise.periods_after(edges, start)
    assert len(taken) == COUNT
    assert noise.period_jitter_pct(taken) == pytest.approx(math.sqrt(OTHERS) * STEP / PERIOD * 100, rel=1e-6)


@pytest.mark.parametrize("deviation, over", [(0.00501, True), (0.00499, False)])
def test_jitter_just_either_side_of_the_limit(deviation, over):
    # alternating deviations of +-d give an RMS of exactly d; the stretch row is max 0.5 %
    periods = [PERIOD * (1 + deviation * (-1) ** index) for index in range(COUNT)]
    assert (noise.period_jitter_pct(periods) > 0.5) == over


def test_too_few_periods_fail():
    with pytest.raises(noise.NoiseError, match=f"at least {COUNT}"):
        noise.period_jitter_pct([PERIOD] * OTHERS)
    edges = np.arange(COUNT) * PERIOD
    with pytest.raises(noise.NoiseError, match=f"{OTHERS} whole periods"):
        noise.periods_after(edges, 0.0)


@pytest.mark.parametrize("bad", [0.0, -PERIOD, math.nan])
def test_a_period_that_is_not_positive_fails(bad):
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.period_jitter_pct([PERIOD] * 39 + [bad])


# first cycle and Ibias with EN low

@pytest.mark.parametrize("second, over", [(5.01e-6, True), (4.99e-6, False)])
def test_first_cycle_just_either_side_of_the_limit(second, over):
    edge = 2e-6
    pulses = [edge + 2.5e-6, edge + second, edge + second + 2.5e-6]
    assert noise.first_cycle(edge, pulses) == pytest.approx(second)
    assert (noise.first_cycle(edge, pulses) * 1e6 > 5) == over


def test_first_cycle_counts_only_pulses_after_en():
    assert noise.first_cycle(2e-6, [1e-6, 1.5e-6, 3e-6, 4e-6]) == pytest.approx(2e-6)


@pytest.mark.parametrize("pulses", [[], [3e-6], [1e-6, 3e-6]])
def test_fewer_than_two_pulses_fail(pulses):
    with pytest.raises(noise.NoiseError, match="needs two"):
        noise.first_cycle(2e-6, pulses)


def test_off_current_is_the_mean_before_en():
    time = np.linspace(0, 3e-6, 3001)
    current = np.where(time < 2e-6, 0.8e-9, 5e-6)
    current[(time > 1.2e-6) & (time < 1.4e-6)] = 1.8e-9
    assert noise.off_current(time, current, 2.005e-6) == pytest.approx(1.0e-9, rel=1e-3)


def test_off_window_before_the_run_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(noise.NoiseError, match="before the run"):
        noise.off_current(time, np.zeros_like(time), 0.5e-6)


# post scripts

def startup_waves(folder, ibias_off=0.5e-9, pulses=(4.5e-6, 7.0e-6), edges=1):
    vdd = 3.3
    time = np.linspace(0, 10e-6, 10001)
    enable = np.clip((time - 2e-6) / 10e-9, 0, 1) * vdd
    if edges == 2:
        enable = np.where(time > 8e-6, 0.0, enable)
        enable = np.where(time > 9e-6, vdd, enable)
    switch = np.where(time < 2.02e-6, vdd, 0.0)
    for start in pulses:
        switch = np.where((time >= start) & (time < start + 6e-9), vdd, switch)
    current = np.where(time < 2e-6, ibias_off, 5e-6)
    wrdata(folder / noise.STARTUP_WAVES, time, enable, switch, current, np.full_like(time, vdd))


@pytest.mark.parametrize("ibias_off", [1.01e-9, -1.01e-9])
def test_startup_post_prints_the_magnitude_just_past_the_limit(tmp_path, ibias_off):
    startup_waves(tmp_path, ibias_off)
    done = post(tmp_path, "startup")
    found = figures(done)
    assert found["ibias_off_na"] == pytest.approx(1.01, rel=1e-3)
    assert found["first_cycle_us"] == pytest.approx(7.0 - 2.005, abs=2e-3)
    assert ("sunk into" in done.stdout) == (ibias_off < 0)


def test_startup_post_with_one_pulse_fails(tmp_path):
    startup_waves(tmp_path, pulses=(4.5e-6,))
    done = post(tmp_path, "startup")
    assert done.returncode != 0 and "needs two" in done.stderr


def test_startup_post_with_en_rising_twice_fails(tmp_path):
    startup_waves(tmp_path, edges=2)
    done = post(tmp_path, "startup")
    assert done.returncode != 0 and "not once" in done.stderr


def jitter_waves(folder, periods):
    vdd = 3.3
    edges = noise.SETTLE + 0.2e-6 + np.concatenate(([0], np.cumsum(periods)))
    time = np.sort(np.concatenate((np.linspace(0, edges[-1] + 0.5e-6, 20001), edges - 1e-9, edges + 1e-9)))
    enable = np.clip((time - 100e-9) / 10e-9, 0, 1) * vdd
    # a ramp of 1 V/us that restarts at every edge, so VS rises through 0.5 V 0.5 us after it
    since = time - edges[np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)]
    ramp = np.where(time < edges[0], 0.0, since * 1e6)
    wrdata(folder / noise.JITTER_WAVES, time, ramp, enable, np.full_like(time, vdd))


def test_jitter_post_on_a_known_rms(tmp_path):
    jitter_waves(tmp_path, one_off(True) + [PERIOD] * 3)
    found = figures(post(tmp_path, "jitter"))
    assert found["period_jitter_pct"] == pytest.approx(math.sqrt(OTHERS) * STEP / PERIOD * 100, rel=0.01)


def test_jitter_post_with_too_few_periods_fails(tmp_path):
    jitter_waves(tmp_path, [PERIOD] * (COUNT - 5))
    done = post(tmp_path, "jitter")
    assert done.returncode != 0 and f"the jitter needs {COUNT}" in done.stderr


@pytest.mark.parametrize("which", ["startup", "jitter"])
def test_missing_waves_fail(tmp_path, which):
    done = post(tmp_path, which)
    assert done.returncode != 0 and "no waveform file" in done.stderr


@pytest.mark.parametrize("which", ["startup", "jitter"])
def test_garbled_waves_fail(tmp_path, which):
    name = noise.STARTUP_WAVES if which == "startup" else noise.JITTER_WAVES
    (tmp_path / name).write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.0 1e-9 oops\n")
    done = post(tmp_path, which)
    assert done.returncode != 0 and "failed" in done.stderr


@pytest.mark.parametrize("which", ["startup", "jitter"])
def test_cut_waves_fail(tmp_path, which):
    # a file with too few columns, as a deck that writes fewer vectors leaves it
    name = noise.STARTUP_WAVES if which == "startup" else noise.JITTER_WAVES
    (tmp_path / name).write_text(" 0.0 1.0\n 1e-9 1.0\n")
    done = post(tmp_path, which)
    assert done.returncode != 0 and "columns" in done.stderr


def test_post_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "quench.noise", "jitter"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# benches against the hand analysis

@pytest.fixture(scope="module")
def estimate():
    design = hand.load_design()
    trim = design["trim"]
    device = hand.characterise("tt_25", nref=trim["nref"])
    entry = hand.corner_entry("tt_25")
    code16 = hand.oscillator(device, entry, 16, trim["n0"], trim["iu_na"])
    code0 = hand.oscillator(device, entry, 0, trim["n0"], trim["iu_na"])
    jitter = hand.noise_jitter(device, code16["slope"], code16["period_ns"], entry["temp"])
    return dict(jitter, startup_us=2 * code0["period_ns"] * 1e-3)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    folder = tmp_path_factory.mktemp("noise_benches")
    jobs = {
        "jitter": ("jitter.sp", "python3 -m quench.noise jitter"),
        "noise": ("noise.sp", None),
        "startup": ("startup.sp", "python3 -m quench.noise startup"),
    }
    # two ngspice runs at a time, the long jitter run beside the other two
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(bench.run, BENCHES / deck, "tt_25", folder / name, includes=[NETLIST],
                                     limits=hand.LIMITS, post_command=command)
                   for name, (deck, command) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def within_twofold(simulated, estimated):
    # a factor of sqrt(2) either way, so a doubled or halved figure fails
    return 1 / math.sqrt(2) < simulated / estimated < math.sqrt(2)


def test_noise_density_matches_the_hand_analysis(runs, estimate):
    # the simulated density at 1 MHz carries some flicker noise on top of the hand's thermal noise
    assert within_twofold(runs["noise"]["density_nv"], estimate["density_nv"])


def test_noise_rms_matches_the_hand_analysis(runs, estimate):
    # both are taken over the noise bandwidth of one pole at the first stage's unity-gain frequency
    assert within_twofold(runs["noise"]["bandwidth_mhz"], estimate["bandwidth_mhz"])
    assert within_twofold(runs["noise"]["rms_uv"], estimate["rms_uv"])


def test_jitter_matches_the_hand_analysis(runs, estimate):
    assert within_twofold(runs["jitter"]["period_jitter_pct"], estimate["period_jitter_pct"])


def density_param():
    deck = (BENCHES / "jitter.sp").read_text()
    match = re.search(r"(?m)^\.param\b.*\bdensity_nv=([0-9.eE+-]+)", deck)
    assert match, "benches/jitter.sp has no .param density_nv"
    return float(match[1])


def test_jitter_density_param_follows_the_noise_bench(runs):
    assert density_param() == pytest.approx(runs["noise"]["density_nv"], rel=0.2)


def test_jitter_noise_source_has_the_density(runs):
    # NA = density / sqrt(2 NT), and a linearly interpolated trnoise has 2/3 of NA^2 as its power
    # averaged over time
    sample = re.search(r"(?m)^\.param\b.*\bsample=([0-9.]+)n", (BENCHES / "jitter.sp").read_text())
    assert sample, "benches/jitter.sp has no .param sample in ns"
    amplitude = density_param() * 1e-9 / math.sqrt(2 * float(sample[1]) * 1e-9)
    assert runs["jitter"]["noise_rms"] == pytest.approx(amplitude * math.sqrt(2 / 3), rel=0.1)


def test_first_cycle_matches_the_hand_analysis(runs, estimate):
    assert runs["startup"]["first_cycle_us"] == pytest.approx(estimate["startup_us"], rel=0.25)


def test_ibias_off_is_small_and_was_measured(runs):
    assert 0 < runs["startup"]["ibias_off_na"] < 1
