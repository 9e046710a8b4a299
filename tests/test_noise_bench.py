"""Post scripts of the start-up and jitter benches on made-up waves, their comparisons with the hand
analysis on made-up figures, the noise bench against the hand analysis and one short run of each deck."""

import math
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

from quench import bench, crosscheck, hand, noise, waves  # noqa: E402

NETLIST = ROOT / "build/xschem/quench_osc.spice"
BENCHES = ROOT / "benches"
CONFIG = ROOT / "signoff/quench_osc.toml"
VDD = 3.3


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
def test_window_takes_exactly_the_periods_after_the_first_edge(first):
    # periods far off the mean stand before the window and after its last period
    periods = [0.5 * PERIOD] + one_off(first) + [3 * PERIOD, 0.2 * PERIOD]
    edges = 0.3e-6 + np.concatenate(([0], np.cumsum(periods)))
    taken = noise.periods_after(edges)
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
    edges = np.arange(COUNT + noise.SKIP_EDGES) * PERIOD
    with pytest.raises(noise.NoiseError, match=f"{OTHERS} whole periods"):
        noise.periods_after(edges)


@pytest.mark.parametrize("bad", [0.0, -PERIOD, math.nan])
def test_a_period_that_is_not_positive_fails(bad):
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.period_jitter_pct([PERIOD] * OTHERS + [bad])


# first cycle, reset pulses and Ibias with EN low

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


@pytest.mark.parametrize("current, over", [(1.01e-9, True), (0.99e-9, False)])
def test_off_current_just_either_side_of_the_limit(current, over):
    time = np.linspace(0, 1e-6, 1001)
    mean = noise.off_current(time, np.where(time < 0.3e-6, current, 5e-6), 0.305e-6)
    assert mean == pytest.approx(current, rel=1e-3)
    assert (mean * 1e9 > 1) == over


def test_off_current_is_the_mean_before_en():
    time = np.linspace(0, 1e-6, 10001)
    current = np.where(time < 0.3e-6, 0.8e-9, 5e-6)
    current[(time > 0.1e-6) & (time < 0.15e-6)] = 1.6e-9
    assert noise.off_current(time, current, 0.305e-6) == pytest.approx(1.0e-9, rel=1e-3)


def test_off_window_before_the_run_fails():
    time = np.linspace(0.1e-6, 3e-6, 301)
    with pytest.raises(noise.NoiseError, match="before the run"):
        noise.off_current(time, np.zeros_like(time), 0.3e-6)


def test_running_period_is_the_second_whole_one():
    assert noise.running_period([0.05e-6, 1.25e-6, 2.47e-6, 3.69e-6]) == pytest.approx(1.22e-6)
    with pytest.raises(noise.NoiseError, match="needs 3"):
        noise.running_period([0.05e-6, 1.25e-6])


# made-up start-up runs: EN rises at 0.3 us; VS ramps at 1 V/us from EN and from the end of each
# reset pulse, and the pulse starts when VS reaches 1 V

EDGE = 0.3e-6
PULSE = 7e-9


def startup_waves(folder, ibias_off=0.5e-9, spurious=None, resets=5, running=1.2e-6, running_en=VDD,
                  edges=1, first_ramp=0.9e-6):
    time = np.arange(0, 5.4e-6, 1e-9)
    enable = np.clip((time - EDGE) / 10e-9, 0, 1) * VDD
    if edges == 2:
        enable = np.where((time > 4e-6) & (time < 4.2e-6), 0.0, enable)
    switch = np.where(time < EDGE + 5e-9, VDD, 0.0)
    vs = np.zeros_like(time)
    start, ramp = EDGE + 5e-9, first_ramp
    for _ in range(resets):
        rising = (time >= start) & (time < start + ramp)
        vs[rising] = (time[rising] - start) / ramp
        pulse = (time >= start + ramp) & (time < start + ramp + PULSE)
        switch[pulse] = VDD
        start, ramp = start + ramp + PULSE, 1.2e-6 - PULSE
    if spurious:
        # a pulse on VSW while VS is still at ground after EN
        width = spurious
        switch[(time >= EDGE + 12e-9) & (time < EDGE + 12e-9 + width)] = VDD
    current = np.where(time < EDGE, ibias_off, 5e-6)
    wrdata(folder / noise.STARTUP_WAVES, time, enable, switch, vs, current, np.full_like(time, VDD))

    steady = np.arange(0, 3.1e-6, 1e-9)
    switch = np.zeros_like(steady)
    for start in (0.05e-6, 0.05e-6 + running * 0.99, 0.05e-6 + running * 1.99):
        switch[(steady >= start) & (steady < start + PULSE)] = VDD
    enable = np.full_like(steady, VDD) if running_en == VDD else np.where(steady < 1e-6, VDD, running_en)
    wrdata(folder / noise.RUNNING_WAVES, steady, enable, switch)


def test_startup_post_on_a_healthy_run(tmp_path):
    startup_waves(tmp_path)
    found = figures(post(tmp_path, "startup"))
    assert found["first_ramp_us"] == pytest.approx(0.9, abs=2e-3)
    assert found["first_cycle_us"] == pytest.approx(2.1, abs=2e-3)
    assert found["first_period_us"] == pytest.approx(1.2, abs=2e-3)
    assert found["running_period_us"] == pytest.approx(1.2, abs=2e-3)
    assert found["first_period_pct"] == pytest.approx(0.0, abs=0.2)
    assert found["first_cycle_us"] == pytest.approx(found["first_ramp_us"] + found["first_period_us"], abs=1e-4)


@pytest.mark.parametrize("ibias_off", [1.01e-9, -1.01e-9, 0.99e-9, -0.99e-9])
def test_startup_post_prints_the_magnitude_either_side_of_the_limit(tmp_path, ibias_off):
    startup_waves(tmp_path, ibias_off)
    done = post(tmp_path, "startup")
    found = figures(done)
    assert found["ibias_off_na"] == pytest.approx(abs(ibias_off) * 1e9, rel=1e-3)
    assert (found["ibias_off_na"] > 1) == (abs(ibias_off) > 1e-9)
    assert ("sunk into" in done.stdout) == (ibias_off < 0)


@pytest.mark.parametrize("width", [1e-9, PULSE], ids=["short", "as long as a reset"])
def test_a_pulse_on_vsw_after_en_is_not_the_first_reset(tmp_path, width):
    # the review's case: a pulse on VSW right after EN, with VS still at ground
    startup_waves(tmp_path, spurious=width)
    found = figures(post(tmp_path, "startup"))
    assert found["first_cycle_us"] == pytest.approx(2.1, abs=2e-3)
    assert found["first_ramp_us"] == pytest.approx(0.9, abs=2e-3)


def test_reset_starts_skip_pulses_without_a_ramp():
    time = np.arange(0, 3e-6, 1e-9)
    vs = np.where(time > 1e-6, np.clip((time - 1e-6) / 1e-6, 0, 1.0), 0.0)
    vs[time >= 2e-6] = 0.0
    switch = np.zeros_like(time)
    for start in (0.5e-6, 0.6e-6, 2e-6, 2.1e-6):
        switch[(time >= start) & (time < start + PULSE)] = VDD
    assert noise.reset_starts(time, switch, vs, VDD, 0.4e-6) == pytest.approx([2e-6], abs=2e-9)


def test_startup_post_with_one_reset_fails(tmp_path):
    startup_waves(tmp_path, resets=1)
    done = post(tmp_path, "startup")
    assert done.returncode != 0 and "needs two" in done.stderr


def test_startup_post_with_en_rising_twice_fails(tmp_path):
    startup_waves(tmp_path, edges=2)
    done = post(tmp_path, "startup")
    assert done.returncode != 0 and "not once" in done.stderr


def test_startup_post_with_en_falling_in_the_running_run_fails(tmp_path):
    startup_waves(tmp_path, running_en=0.0)
    done = post(tmp_path, "startup")
    assert done.returncode != 0 and "must hold it high" in done.stderr


def jitter_waves(folder, periods):
    # a ramp of 1 V/us that restarts at every edge, so VS rises through 0.5 V 0.5 us after it;
    # the first edge is the reset that the operating point leads to
    edges = 0.05e-6 + np.concatenate(([0], np.cumsum([0.98 * PERIOD] + list(periods))))
    time = np.sort(np.concatenate((np.linspace(0, edges[-1] + 0.7e-6, 20001), edges - 1e-9, edges + 1e-9)))
    since = time - edges[np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)]
    ramp = np.where(time < edges[0], 0.0, since * 1e6)
    wrdata(folder / noise.JITTER_WAVES, time, ramp)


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


def test_missing_running_waves_fail(tmp_path):
    startup_waves(tmp_path)
    (tmp_path / noise.RUNNING_WAVES).unlink()
    done = post(tmp_path, "startup")
    assert done.returncode != 0 and "no waveform file" in done.stderr


@pytest.mark.parametrize("which", ["startup", "jitter"])
def test_garbled_waves_fail(tmp_path, which):
    name = noise.STARTUP_WAVES if which == "startup" else noise.JITTER_WAVES
    (tmp_path / name).write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.0 1e-9 oops\n")
    done = post(tmp_path, which)
    assert done.returncode != 0 and "failed" in done.stderr


@pytest.mark.parametrize("which", ["startup", "jitter"])
def test_cut_waves_fail(tmp_path, which):
    # a file with the wrong number of columns, as a deck that writes other vectors leaves it
    name = noise.STARTUP_WAVES if which == "startup" else noise.JITTER_WAVES
    (tmp_path / name).write_text(" 0.0 1.0 0.0 1.0\n 1e-9 1.0 1e-9 1.0\n")
    done = post(tmp_path, which)
    assert done.returncode != 0 and "columns" in done.stderr


def test_post_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "quench.noise", "jitter"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# comparisons with the hand analysis on made-up figures

ESTIMATE = dict(startup_us=2.0, period0_us=1.2, period_jitter_pct=0.03, density_nv=80.0, bandwidth_mhz=170.0,
                rms_uv=1000.0)
BASE = {("startup", "first_cycle_us"): 2.0, ("startup", "running_period_us"): 1.2,
        ("jitter", "period_jitter_pct"): 0.03, ("noise", "density_nv"): 80.0, ("noise", "bandwidth_mhz"): 170.0,
        ("noise", "rms_uv"): 1000.0}


def made_up(**changes):
    values = dict(BASE)
    for key, value in changes.items():
        bench_name, name = key.split("__")
        values[bench_name, name] = value

    def figure(bench_name, run, name):
        assert run == "tt_25"
        if (bench_name, name) not in values:
            raise crosscheck.CrossError(f"{bench_name} at {run} printed no {name}")
        return values[bench_name, name]
    return figure


# the tolerances are written out, so that a looser one in the module fails here
RELATIVE = [
    (noise.check_first_cycle, "startup__first_cycle_us", 2.0, 0.25),
    (noise.check_running_period, "startup__running_period_us", 1.2, 0.10),
]
TWOFOLD = [
    (noise.check_density, "noise__density_nv", 80.0),
    (noise.check_rms, "noise__rms_uv", 1000.0),
    (noise.check_rms, "noise__bandwidth_mhz", 170.0),
]


@pytest.mark.parametrize("check, key, expected, tolerance", RELATIVE)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("margin, holds", [(0.999, True), (1.001, False)])
def test_relative_checks_just_either_side_of_their_tolerance(check, key, expected, tolerance, side, margin, holds):
    figure = made_up(**{key: expected * (1 + side * tolerance * margin)})
    if holds:
        assert "against" in check(figure, ESTIMATE)
    else:
        with pytest.raises(crosscheck.CrossError, match="outside"):
            check(figure, ESTIMATE)


@pytest.mark.parametrize("check, key, expected", TWOFOLD)
@pytest.mark.parametrize("factor, holds", [(1.41, True), (1.415, False), (1 / 1.41, True), (1 / 1.415, False)])
def test_twofold_checks_just_either_side_of_sqrt_2(check, key, expected, factor, holds):
    figure = made_up(**{key: expected * factor})
    if holds:
        assert "hand analysis" in check(figure, ESTIMATE)
    else:
        with pytest.raises(crosscheck.CrossError, match="sqrt"):
            check(figure, ESTIMATE)


def seeded(period_jitter_pct, noise_rms=None):
    """A stand-in for the seeded run, with the source's full rms unless told otherwise."""
    def run(figure, deck):
        density, sample = noise.deck_params(deck)
        rms = density * 1e-9 / math.sqrt(2 * sample * 1e-9) if noise_rms is None else noise_rms
        return {"period_jitter_pct": period_jitter_pct, "noise_rms": rms}
    return run


def jitter_check(tmp_path, value, density):
    deck = jitter_deck(tmp_path, density=density)
    return noise.check_jitter(made_up(), ESTIMATE, deck, seeded(value))


@pytest.mark.parametrize("density", ["80", "160", "40"])
@pytest.mark.parametrize("factor, holds", [(1.41, True), (1.415, False), (1 / 1.41, True), (1 / 1.415, False)])
def test_jitter_just_either_side_of_sqrt_2_at_the_decks_density(tmp_path, density, factor, holds):
    # the hand's 0.03% at 80 nV/rtHz is scaled to the deck's density: 0.06% at 160 and 0.015% at 40
    expected = 0.03 * float(density) / 80.0
    if holds:
        assert "hand analysis" in jitter_check(tmp_path, expected * factor, density)
    else:
        with pytest.raises(crosscheck.CrossError, match="sqrt"):
            jitter_check(tmp_path, expected * factor, density)


@pytest.mark.parametrize("density, unscaled", [("160", 0.03), ("40", 0.03), ("160", 0.015), ("40", 0.06)])
def test_jitter_scaled_the_wrong_way_fails(tmp_path, density, unscaled):
    # at twice or half the hand's density, the hand's own figure and the inverse scaling are each a
    # factor of 2 or 4 off
    with pytest.raises(crosscheck.CrossError, match="sqrt"):
        jitter_check(tmp_path, unscaled, density)


@pytest.mark.parametrize("ratio, holds", [(1.099, True), (1.101, False), (0.901, True), (0.899, False),
                                          (math.sqrt(2 / 3), False)])
def test_seeded_source_just_either_side_of_its_tolerance(tmp_path, ratio, holds):
    # at 99.7 nV/rtHz and 2 ns a held sample has 1.5763 mV rms; a trnoise's 2/3 of the power fails
    deck = jitter_deck(tmp_path, density="99.7")
    run = seeded(0.03, 99.7e-9 / math.sqrt(4e-9) * ratio)
    figure = made_up(jitter__noise_rms=1.0)
    if holds:
        assert "trrandom source" in noise.check_seeded_source(figure, deck, run)
    else:
        with pytest.raises(crosscheck.CrossError, match="outside 10%"):
            noise.check_seeded_source(figure, deck, run)


def test_seeded_deck_swaps_the_trnoise_source():
    text = noise.seeded_deck(noise.JITTER_DECK.read_text())
    assert "trnoise(" not in text
    assert "Vnoise vref quiet dc 0 trrandom(2 {sample} 0 {density_nv*1e-9/sqrt(2*sample)} 0)" in text
    assert text.replace("trrandom(2 {sample} 0 {density_nv*1e-9/sqrt(2*sample)} 0)", "") == \
        noise.JITTER_DECK.read_text().replace("trnoise({density_nv*1e-9/sqrt(2*sample)} {sample} 0 0)", "")


@pytest.mark.parametrize("line", ["Vnoise vref quiet dc 0", "Vnoise vref quiet dc 0 trnoise({na} 2n 0 0)",
                                  "Vnoise vref quiet trnoise({na} {sample} 0 0)\nV2 a 0 trnoise({na} {sample} 0 0)"])
def test_seeded_deck_without_one_trnoise_source_fails(line):
    with pytest.raises(crosscheck.CrossError, match="not one"):
        noise.seeded_deck(f"Made-up deck\n{line}\n.end\n")


def test_trrandom_repeats_under_the_runners_seed(tmp_path):
    # ngspice 45 repeats a trrandom source from run to run under the runner's .option seed
    deck = tmp_path / "random.sp"
    deck.write_text("Held Gaussian samples\nV1 a 0 dc 0 trrandom(2 1n 0 1 0)\nR1 a 0 1k\n.control\ntran 1n 50n\n"
                    "meas tran level find v(a) at=37.5n\n.endc\n.end\n")
    first, second = (bench.run(deck, "tt_25", tmp_path / name)["level"] for name in ("one", "two"))
    assert first == second != 0


@pytest.mark.parametrize("text", ["Made-up jitter deck\n.end\n", ""])
def test_jitter_with_a_garbled_deck_fails(tmp_path, text):
    deck = tmp_path / "jitter.sp"
    deck.write_text(text)
    with pytest.raises(crosscheck.CrossError, match="no .param line"):
        noise.check_jitter(made_up(), ESTIMATE, deck, seeded(0.03))


def test_jitter_with_no_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.check_jitter(made_up(), ESTIMATE, tmp_path / "none.sp", seeded(0.03))


def test_jitter_with_a_seeded_run_that_fails_fails(tmp_path):
    def broken(figure, deck):
        raise crosscheck.CrossError("second run jitter_seeded/run: ngspice error")
    with pytest.raises(crosscheck.CrossError, match="ngspice error"):
        noise.check_jitter(made_up(), ESTIMATE, jitter_deck(tmp_path, density="80"), broken)


HAND_CHECKS = [noise.check_first_cycle, noise.check_running_period, noise.check_jitter, noise.check_density,
               noise.check_rms]
DECK_CHECKS = [noise.check_density_param, noise.check_noise_source, noise.check_seeded_source]


def test_every_check_is_listed():
    assert sorted(check.__name__ for check in noise.CROSSCHECKS) == sorted(
        check.__name__ for check in HAND_CHECKS + DECK_CHECKS)


def test_a_check_with_a_missing_figure_fails():
    def figure(bench_name, run, name):
        raise crosscheck.CrossError(f"no run {bench_name}/{run}")
    for check in HAND_CHECKS:
        with pytest.raises(crosscheck.CrossError, match="no run"):
            check(figure, ESTIMATE)
    for check in DECK_CHECKS:
        with pytest.raises(crosscheck.CrossError, match="no run"):
            check(figure)


def jitter_deck(folder, density="99.7", sample="2n"):
    deck = folder / "jitter.sp"
    deck.write_text(f"Made-up jitter deck\n.param code=16 density_nv={density} sample={sample}\n.end\n")
    return deck


@pytest.mark.parametrize("ratio, holds", [(1.00499, True), (1.00501, False), (0.99501, True), (0.99499, False)])
def test_density_param_just_either_side_of_half_a_percent(tmp_path, ratio, holds):
    figure = made_up(noise__density_nv=100.0)
    deck = jitter_deck(tmp_path, density=f"{100.0 * ratio:.6f}")
    if holds:
        assert "against" in noise.check_density_param(figure, deck)
    else:
        with pytest.raises(crosscheck.CrossError, match="outside"):
            noise.check_density_param(figure, deck)


@pytest.mark.parametrize("ratio, holds", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_noise_source_just_either_side_of_ten_percent(tmp_path, ratio, holds):
    amplitude = 100e-9 / math.sqrt(2 * 2e-9) * math.sqrt(2 / 3)
    figure = made_up(jitter__noise_rms=amplitude * ratio)
    deck = jitter_deck(tmp_path, density="100")
    if holds:
        assert "against" in noise.check_noise_source(figure, deck)
    else:
        with pytest.raises(crosscheck.CrossError, match="outside"):
            noise.check_noise_source(figure, deck)


def test_a_jitter_deck_without_its_params_fails(tmp_path):
    deck = tmp_path / "jitter.sp"
    deck.write_text("Made-up jitter deck\n.param code=16\n.end\n")
    with pytest.raises(crosscheck.CrossError, match="no .param line"):
        noise.check_density_param(made_up(), deck)


def test_the_checks_read_sign_off_run_folders(tmp_path):
    # crosscheck.figure reads run.log and post.log of spec/BENCH/RUN
    folder = tmp_path / "startup/tt_25"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("point code 0 vdd 3.3 V temp 25 C\n")
    (folder / "post.log").write_text("first_cycle_us = 2.1\nrunning_period_us = 1.25\n")
    figure = lambda *where: crosscheck.figure(*where, runs=tmp_path)  # noqa: E731
    assert "2.1 us" in noise.check_first_cycle(figure, ESTIMATE)
    with pytest.raises(crosscheck.CrossError, match="no run"):
        noise.check_jitter(figure, ESTIMATE)


# the noise bench, its stretch limit and one short run of the start-up and jitter decks

@pytest.fixture(scope="module")
def estimate():
    return noise.hand_estimate()


def shortened(deck, folder, replacements):
    text = deck.read_text()
    for old, new in replacements:
        assert old in text, f"{deck} has no {old!r}"
        text = text.replace(old, new)
    copy = folder / deck.name
    copy.write_text(text)
    return copy


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    folder = tmp_path_factory.mktemp("noise_benches")
    # the start-up deck cut to the first cycle and two running periods at tt_25, the jitter deck to
    # five periods; their post scripts' own counts are kept, so the jitter is measured below
    startup = shortened(BENCHES / "startup.sp", folder, [("tran 2n 5.4u", "tran 2n 2.6u"),
                                                        ("tran 2n 3.1u", "tran 2n 2.6u")])
    jitter = shortened(BENCHES / "jitter.sp", folder, [("tran 2n 24u", "tran 2n 7u"), ("to=24u", "to=7u")])
    jobs = {
        "noise": (BENCHES / "noise.sp", None),
        "startup": (startup, "python3 -m quench.noise startup"),
        "jitter": (jitter, None),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(bench.run, deck, "tt_25", folder / name, includes=[NETLIST],
                                     limits=hand.LIMITS, post_command=command)
                   for name, (deck, command) in jobs.items()}
        found = {name: future.result() for name, future in futures.items()}
    found["jitter_folder"] = folder / "jitter"
    return found


def test_noise_density_matches_the_hand_analysis(runs, estimate):
    figure = lambda bench_name, run, name: runs[bench_name][name]  # noqa: E731
    noise.check_density(figure, estimate)
    noise.check_rms(figure, estimate)


def test_jitter_density_param_equals_the_noise_bench(runs):
    noise.check_density_param(lambda bench_name, run, name: runs[bench_name][name])


def test_noise_stretch_limit_follows_the_jitter_limit(estimate):
    # the hand's jitter is proportional to the density, so the density limit is the jitter limit
    # over the hand's jitter per nV/rtHz, rounded down
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    limits = {row["name"]: row for row in tomllib.loads(hand.LIMITS.read_text())["spec"]}
    derived = limits["period_jitter"]["max"] / estimate["period_jitter_pct"] * estimate["density_nv"]
    row = rows["comparator_noise"]
    assert row["figure"] == "noise.density_nv" and row["stretch"] and row["cell"] == "qo_comp"
    assert derived * 0.99 < row["max"] <= derived


# A listed miss: the hand analysis takes the first cycle as two settled periods at code 0 and
# leaves out the step that EN rising puts on PREF. Since the dump path opens with EN as well, all
# 77 switched units leave triode at that edge, PREF dips by about 80 mV instead of 50 mV, and the
# first cycle at tt_25 runs 27% short of the estimate (1.72 us against 2.36 us), past 25%.
@pytest.mark.xfail(strict=True, reason="the hand analysis leaves out the EN step on PREF, which shortens the first "
                                       "cycle by 27% at tt_25 (doc/design_review.rst, row 25)")
def test_startup_first_cycle_against_the_hand_analysis(runs, estimate):
    assert runs["startup"]["first_cycle_us"] == pytest.approx(estimate["startup_us"], rel=0.25)


def test_startup_deck_and_script_agree(runs, estimate):
    found = runs["startup"]
    assert found["running_period_us"] == pytest.approx(estimate["period0_us"], rel=noise.RUNNING_PERIOD_TOLERANCE)
    assert found["first_cycle_us"] == pytest.approx(found["first_ramp_us"] + found["first_period_us"], rel=1e-4)
    # the reference gate steps as EN rises, so the first period runs short of the running one
    assert -20 < found["first_period_pct"] < 0
    assert 0 <= found["ibias_off_na"] < 1


def test_jitter_deck_and_script_agree(runs):
    time, data = waves.read_wrdata(runs["jitter_folder"] / noise.JITTER_WAVES, ["vs"])
    periods = noise.periods_after(waves.crossings(time, data["vs"], noise.RAMP_LEVEL, "rise"), count=4)
    design = hand.load_design()["prediction"]
    assert periods.mean() * 1e6 == pytest.approx(1 / design["freq_code16_tt_25_mhz"], rel=0.1)
    assert noise.period_jitter_pct(periods, least=4) < 0.5
