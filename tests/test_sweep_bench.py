"""The supply and drift benches' post script on made-up waveforms, their loop on a diode, and a short run of each."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, hand, sweep, waves  # noqa: E402

NETLIST = ROOT / "build/xschem/quench_osc.spice"
CASES = ROOT / "tests/cases"


# made-up run folders

def write_wave(path, freq_mhz, stop=10e-6, first=0.3e-6, idle_ua=5.0, ramp_ua=2.0, current=True):
    """A sawtooth VS with resets every 1/freq, and a supply current of idle plus ramp times VS
    unless current is False, as every point but the supply bench's current wave is written."""
    period = 1e-6 / freq_mhz
    time, vs = [0.0], [0.0]
    for edge in np.arange(first, stop, period):
        time += [edge, edge + 2e-9]
        vs += [1.0, 0.0]
    time.append(stop)
    vs.append(min((stop - time[-1]) / period, 1.0))
    time, vs = np.array(time), np.array(vs)
    supply = -(idle_ua + ramp_ua * vs) * 1e-6
    np.savetxt(path, np.column_stack([time, vs, time, supply] if current else [time, vs]))


def point_line(code, vdd, temp, wave, trim=None, en=None):
    trim = code if trim is None else trim
    en = vdd if en is None else en
    return f"point code {code} trim {trim} vdd {vdd} V en {en} V temp {temp} C wave {wave}"


def supply_folder(folder, freqs=None, temp=25, **wave):
    """A supply bench's run folder; freqs maps (code, vdd) to MHz, 1 MHz where it is not given."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: made up"]
    for code in sweep.CODES:
        for vdd in sweep.SUPPLIES:
            name = f"supply-{code}-{vdd}.txt"
            write_wave(folder / name, (freqs or {}).get((code, vdd), 1.0), current=False, **wave)
            lines.append(point_line(code, vdd, temp, name))
    write_wave(folder / sweep.CURRENT_WAVE, (freqs or {}).get((31, 3.3), 1.0), **wave)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def drift_folder(folder, freqs=None, vdd=3.3):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for code in sweep.CODES:
        for temp in (25, 35, 45):
            name = f"drift-{code}-{temp}.txt"
            write_wave(folder / name, (freqs or {}).get((code, temp), 1.0), current=False)
            lines.append(point_line(code, vdd, temp, name))
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def post(kind, folder, **environment):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="25", SIGNOFF_VDD="3.3", **environment)
    return subprocess.run([sys.executable, "-m", "quench.sweep", kind], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(kind, folder, **environment):
    done = post(kind, folder, **environment)
    assert done.returncode == 0, done.stderr
    return bench.figures(done.stdout)


def fails(kind, folder, words, **environment):
    done = post(kind, folder, **environment)
    assert done.returncode != 0
    assert words in done.stderr
    assert "_pct =" not in done.stdout and "_ua =" not in done.stdout


# spread and worst code

@pytest.mark.parametrize("freqs", [[0.99, 1.0, 1.0, 1.0101], [1.0101, 1.0, 1.0, 0.99]])
def test_spread_takes_max_and_min_in_either_order(freqs):
    assert sweep.spread_pct(freqs, 1.0) == pytest.approx(2.01, abs=1e-9)


def test_spread_is_relative_to_the_reference():
    assert sweep.spread_pct([1.98, 2.0, 2.02], 2.0) == pytest.approx(2.0)
    assert sweep.spread_pct([0.5, 0.6], 0.5) == pytest.approx(20.0)


@pytest.mark.parametrize("spreads, code", [({0: 1.5, 16: 0.2, 31: 0.5}, 0), ({0: 0.5, 16: 0.2, 31: 1.5}, 31),
                                           ({0: 0.2, 16: 1.5, 31: 0.5}, 16)])
def test_worst_code_has_the_largest_spread(spreads, code):
    assert sweep.worst(spreads) == (code, spreads[code])


@pytest.mark.parametrize("bad", [[1.0], [1.0, 0.0], [1.0, -1.0], [1.0, float("nan")]])
def test_spread_refuses_too_few_or_bad_points(bad):
    with pytest.raises(sweep.SweepError):
        sweep.spread_pct(bad, 1.0)


@pytest.mark.parametrize("worst_code", [0, 31])
@pytest.mark.parametrize("rising", [True, False])
def test_supply_bench_picks_the_worst_code(tmp_path, worst_code, rising):
    other = 31 - worst_code
    low, high = (0.995, 1.005) if rising else (1.005, 0.995)
    freqs = {(worst_code, 2.8): low, (worst_code, 3.6): high, (other, 2.8): 1.002, (other, 3.6): 0.999}
    done = post("supply", supply_folder(tmp_path, freqs))
    assert done.returncode == 0, done.stderr
    assert f"worst code {worst_code}\n" in done.stdout
    found = bench.figures(done.stdout)
    assert found["freq_spread_pct"] == pytest.approx(1.0, abs=1e-3)
    # and each point's frequency, by the name that the comparisons after sign-off read
    assert found[sweep.point_name(worst_code, 2.8, "V")] == pytest.approx(low, abs=2e-5)
    assert found[sweep.point_name(other, 3.6, "V")] == pytest.approx(0.999, abs=2e-5)
    assert len([name for name in found if name.startswith("freq_code")]) == 12


@pytest.mark.parametrize("high, over", [(1.0101, True), (1.0099, False)])
def test_supply_spread_just_past_the_limit(tmp_path, high, over):
    # row supply_sensitivity is max 2 %
    found = figures("supply", supply_folder(tmp_path, {(16, 2.8): 0.99, (16, 3.6): high}))
    assert found["freq_spread_pct"] == pytest.approx(2.01 if over else 1.99, abs=1e-3)
    assert (found["freq_spread_pct"] > 2) is over


@pytest.mark.parametrize("low, over", [(0.9899, True), (0.9901, False)])
def test_drift_just_past_the_limit(tmp_path, low, over):
    # row temp_drift is max 1 %; the coldest point is the reference, here the fastest
    found = figures("drift", drift_folder(tmp_path, {(31, 45): low}))
    assert found["freq_drift_pct"] == pytest.approx(1.01 if over else 0.99, abs=1e-3)
    assert (found["freq_drift_pct"] > 1) is over


@pytest.mark.parametrize("order", [(1.006, 1.0, 0.997), (0.997, 1.0, 1.006)])
def test_drift_takes_max_and_min_in_either_order(tmp_path, order):
    freqs = {(0, temp): freq for temp, freq in zip((25, 35, 45), order)}
    found = figures("drift", drift_folder(tmp_path, freqs))
    assert found["freq_drift_pct"] == pytest.approx(0.9 / order[0], abs=1e-3)


# periods and current

def test_mean_period_starts_after_the_first_reset(tmp_path):
    # The edges before START come every 0.05 us and later ones every 1 us, so a window that
    # started early would read short.
    path = tmp_path / "wave.txt"
    edges = np.concatenate([np.arange(0.01e-6, sweep.START, 0.05e-6), sweep.START + 0.05e-6 + np.arange(0, 6) * 1e-6])
    time = np.sort(np.concatenate([[0.0], edges, edges + 2e-9, [10e-6]]))
    vs = np.interp(time, np.sort(np.concatenate([edges, edges + 2e-9])),
                   np.tile([1.0, 0.0], len(edges)))
    np.savetxt(path, np.column_stack([time, vs, time, vs]))
    time, values = waves.read_wrdata(path, ["vs", "current"])
    assert sweep.mean_period(time, values["vs"]) == pytest.approx(1e-6, rel=1e-6)


def test_supply_current_by_hand(tmp_path):
    # VS averages 0.5 over every whole period, so the current averages idle + ramp / 2.
    found = figures("supply", supply_folder(tmp_path, idle_ua=6.0, ramp_ua=3.0))
    assert found["idd_ua"] == pytest.approx(7.5, rel=1e-6)


@pytest.mark.parametrize("idle_ua, over", [(8.51, True), (8.49, False)])
def test_supply_current_just_past_the_limit(tmp_path, idle_ua, over):
    # row supply_current is max 10 uA; VS averages 0.5, so the current is idle + 1.5 uA
    found = figures("supply", supply_folder(tmp_path, idle_ua=idle_ua, ramp_ua=3.0))
    assert found["idd_ua"] == pytest.approx(10.01 if over else 9.99, abs=1e-6)
    assert (found["idd_ua"] > 10) is over


def test_mean_current_interpolates_the_window_ends():
    time = np.linspace(0, 10e-6, 1001)
    current = 1e-6 * (2 + np.sin(2 * np.pi * time / 1.37e-6))
    first = 1.234e-6
    last = first + 4 * 1.37e-6
    assert sweep.mean_current(time, current, first, last) == pytest.approx(2e-6, rel=1e-4)
    # half a period more moves it, so the window matters
    assert sweep.mean_current(time, current, first, last + 0.685e-6) != pytest.approx(2e-6, rel=1e-2)


def test_point_with_too_few_whole_periods_fails(tmp_path):
    folder = supply_folder(tmp_path)
    # no whole period after the first reset where one is needed
    write_wave(folder / "supply-0-3.0.txt", 1.0, stop=1.2e-6, current=False)
    fails("supply", folder, f"0 whole periods after 0.20 us, {sweep.PERIODS} needed")


def test_point_with_no_reset_fails(tmp_path):
    folder = supply_folder(tmp_path)
    time = np.linspace(0, 10e-6, 500)
    np.savetxt(folder / "supply-16-2.8.txt", np.column_stack([time, np.full(500, 1.2)]))
    fails("supply", folder, "0 whole periods")


# missing and garbled input

def test_missing_run_log_fails(tmp_path):
    fails("supply", tmp_path, "no bench output")


def test_missing_run_folder_variable_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "quench.sweep", "drift"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_log_without_points_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: made up\nNo. of Data Rows : 59\n")
    fails("supply", tmp_path, "no point line")


@pytest.mark.parametrize("line, words", [
    ("point code 16 trim 16 vdd 3.3 V temp 25 C wave supply-16-3.3.txt", "does not parse"),
    ("point code 16 trim 16 vdd three V en 3.3 V temp 25 C wave supply-16-3.3.txt", "vdd is not a number"),
    ("point code 16 trim 16 vdd 3.3 V en 3.3 V temp nan C wave supply-16-3.3.txt", "temp is nan"),
])
def test_garbled_point_line_fails(tmp_path, line, words):
    folder = supply_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace(point_line(16, 3.3, 25, "supply-16-3.3.txt"), line))
    fails("supply", folder, words)


def test_missing_wave_file_fails(tmp_path):
    folder = supply_folder(tmp_path)
    (folder / "supply-31-3.6.txt").unlink()
    fails("supply", folder, "no waveform file")


def test_missing_current_wave_fails(tmp_path):
    folder = supply_folder(tmp_path)
    (folder / sweep.CURRENT_WAVE).unlink()
    fails("supply", folder, "no waveform file")


def test_current_wave_of_another_point_fails(tmp_path):
    # the point at code 31 and 3.3 V runs at 1.02 MHz, the current wave at 1 MHz
    folder = supply_folder(tmp_path)
    write_wave(folder / "supply-31-3.3.txt", 1.02, current=False)
    fails("supply", folder, "is not the wave of code 31 at 3.3 V")


def test_current_wave_without_its_current_fails(tmp_path):
    folder = supply_folder(tmp_path)
    write_wave(folder / sweep.CURRENT_WAVE, 1.0, current=False)
    fails("supply", folder, "not time and value for each of vs, current")


def test_garbled_wave_file_fails(tmp_path):
    folder = drift_folder(tmp_path)
    path = folder / "drift-16-35.txt"
    lines = path.read_text().splitlines()
    lines[10] = "1.0e-6 garbage"
    path.write_text("\n".join(lines) + "\n")
    fails("drift", folder, "does not parse")


def test_missing_point_fails(tmp_path):
    folder = supply_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace(point_line(0, 2.8, 25, "supply-0-2.8.txt") + "\n", ""))
    fails("supply", folder, "no point for code 0 at vdd 2.8")


def test_supply_that_fell_back_fails(tmp_path):
    # an alter made before the reset leaves every point at the corner's 3.3 V
    folder = supply_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("vdd 2.8 V en 2.8 V", "vdd 3.3 V en 3.3 V"))
    fails("supply", folder, "ran twice at vdd 3.3")


def test_temperature_that_fell_back_fails(tmp_path):
    folder = drift_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("temp 45 C", "temp 25 C"))
    fails("drift", folder, "ran twice at temp 25")


def test_supply_bench_away_from_the_corner_temperature_fails(tmp_path):
    fails("supply", supply_folder(tmp_path, temp=35), "not at the corner's 25")


def test_drift_bench_away_from_the_corner_supply_fails(tmp_path):
    fails("drift", drift_folder(tmp_path, vdd=3.0), "not at the corner's 3.3")


@pytest.mark.parametrize("change, words", [({"trim": 17}, "TRIM pins read code 17"),
                                           ({"en": 0.0}, "EN sits at 0.0000 V")])
def test_wrong_pins_fail(tmp_path, change, words):
    folder = supply_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace(point_line(16, 3.0, 25, "supply-16-3.0.txt"),
                                           point_line(16, 3.0, 25, "supply-16-3.0.txt", **change)))
    fails("supply", folder, words)


def test_runner_takes_figures_from_the_post_script_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "prepare", lambda *arguments, **keywords: tmp_path / "tiny.sp")
    monkeypatch.setattr(bench, "simulate", lambda copy: "point lines only\n")
    monkeypatch.setattr(bench, "post", lambda *arguments, **keywords: {"spread_pct": 1.5})
    assert bench.run("tiny.sp", "tt_25", post_command="post") == {"spread_pct": 1.5}
    with pytest.raises(bench.BenchError, match="no figure"):
        bench.run("tiny.sp", "tt_25")


# the loop on a diode

def control(deck):
    text = Path(deck).read_text()
    return text[text.index(".control"):]


@pytest.mark.parametrize("name", ["supply", "drift"])
def test_diode_cases_run_the_benches_loop(name):
    assert control(CASES / f"diode_{name}.sp") == control(ROOT / f"benches/{name}.sp")


def diode_points(folder):
    """Gate of the forced diode by (code, vdd, temp)."""
    found = {}
    for point in sweep.read_points(folder / "run.log"):
        sweep.check_point(point)
        time, values = waves.read_wrdata(point["wave"], ["vgs"])
        found[int(point["code"]), round(point["vdd"], 3), round(point["temp"], 2)] = values["vgs"][-1]
    return found


# The loops with the temperature set before the reset, and the supply as an alter of its
# source before the reset, where ngspice drops both
TRAPS = {
    "drift": ("    reset\n    * a temperature set before the reset would fall back to the corner's\n"
              "    option temp=$celsius\n", "    option temp=$celsius\n    reset\n"),
    "supply": ("    alterparam vdd=$supply\n    reset\n", "    alter vsupply dc=$supply\n    reset\n"),
}


def trap_deck(folder, name):
    text = (CASES / f"diode_{name}.sp").read_text()
    old, new = TRAPS[name]
    assert old in text
    path = folder / f"trap_{name}.sp"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")

    def simulate(deck, name):
        copy = bench.prepare(deck, "tt_25", folder / name, limits=hand.LIMITS)
        bench.simulate(copy)
        return copy.parent

    return {
        "diode_supply": simulate(CASES / "diode_supply.sp", "diode_supply"),
        "diode_drift": simulate(CASES / "diode_drift.sp", "diode_drift"),
        "trap_drift": simulate(trap_deck(folder, "drift"), "trap_drift"),
        "trap_supply": simulate(trap_deck(folder, "supply"), "trap_supply"),
    }


def test_diode_current_from_the_supply_is_written_at_code_31_and_3p3_v(runs):
    # I = (VDD - VGS) / 200k through the fed diode, with VGS near 0.85 V
    folder = runs["diode_supply"]
    time, values = waves.read_wrdata(folder / sweep.CURRENT_WAVE, sweep.CURRENT_COLUMNS)
    assert -values["current"][-1] == pytest.approx((3.3 - 0.85) / 200e3, rel=0.1)
    assert values["vs"][-1] == pytest.approx(diode_points(folder)[31, 3.3, 25.0], abs=1e-9)


def test_diode_gate_at_fixed_current_ignores_the_supply_and_follows_the_code(runs):
    points = diode_points(runs["diode_supply"])
    for code in sweep.CODES:
        gates = [points[code, vdd, 25.0] for vdd in sweep.SUPPLIES]
        assert max(gates) - min(gates) < 1e-4
    assert points[0, 3.3, 25.0] < points[16, 3.3, 25.0] < points[31, 3.3, 25.0]


def test_diode_gate_at_fixed_current_falls_with_temperature(runs):
    points = diode_points(runs["diode_drift"])
    for code in sweep.CODES:
        gates = [points[code, 3.3, temp] for temp in (25.0, 35.0, 45.0)]
        assert np.all(np.diff(gates) < 0), gates
        slope = (gates[-1] - gates[0]) / 20
        assert -3e-3 < slope < -1e-3


def test_temperature_set_before_the_reset_is_caught(runs):
    with pytest.raises(sweep.SweepError, match="ran twice at temp 25"):
        sweep.drift(runs["trap_drift"], 3.3)


def test_supply_altered_before_the_reset_is_caught(runs):
    with pytest.raises(sweep.SweepError, match="ran twice at vdd 3.3"):
        sweep.supply(runs["trap_supply"], 25.0)


# N0 in the decks

def design_n0():
    return hand.load_design()["trim"]["n0"]


@pytest.mark.parametrize("deck", ["benches/supply.sp", "benches/drift.sp"])
def test_benches_scale_the_period_by_n0_of_the_design_file(deck):
    # the slowest period of each code scales with the always-on units over the units that run
    text = (ROOT / deck).read_text()
    found = re.findall(r"\* (\d+) / \((\d+) \+ \$code\)", text)
    assert found, f"{deck} scales no period by N0 / (N0 + code)"
    assert {int(number) for pair in found for number in pair} == {design_n0()}


@pytest.mark.parametrize("name", ["supply", "drift"])
def test_diode_cases_force_the_unit_current_of_the_design_file(name):
    # IS = Iu (N0 + code), which the forced diode stands in for
    trim = hand.load_design()["trim"]
    match = re.search(r"(?m)^Iforce 0 vs \{([0-9.]+)n\*\((\d+)\+code\)\}$", (CASES / f"diode_{name}.sp").read_text())
    assert match, f"diode_{name}.sp has no Iforce line"
    assert int(match[2]) == design_n0()
    assert float(match[1]) == pytest.approx(trim["iu_na"], rel=1e-3)


# one short run of each bench on the schematic

SHORT_LOOPS = {
    "supply": (("foreach code 0 16 31\n", "foreach code 31\n"),
               ("foreach supply 2.8 3.0 3.3 3.6\n", "foreach supply 3.3\n")),
    "drift": (("foreach code 0 16 31\n", "foreach code 31\n"),
              ("foreach celsius 25 35 45\n", "foreach celsius 45\n")),
}


@pytest.mark.parametrize("name", ["supply", "drift"])
def test_deck_and_post_script_agree_on_a_short_run(tmp_path, name):
    """One point at tt_25 (code 31, and 45 C for the drift bench), read as the post script reads each point."""
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    text = (ROOT / f"benches/{name}.sp").read_text()
    for old, new in SHORT_LOOPS[name]:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (tmp_path / "short").mkdir()
    deck = tmp_path / f"short/{name}.sp"
    deck.write_text(text)
    copy = bench.prepare(deck, "tt_25", deck.parent, includes=[NETLIST], limits=hand.LIMITS)
    bench.simulate(copy)

    points = sweep.read_points(copy.parent / "run.log")
    assert len(points) == 1
    point = points[0]
    sweep.check_point(point)
    assert (point["code"], point["vdd"], point["temp"]) == (31, 3.3, 45.0 if name == "drift" else 25.0)
    columns = sweep.WAVE_COLUMNS[name]
    time, values = waves.read_wrdata(point["wave"], columns)
    first, last = sweep.window(time, values["vs"])
    assert 1.0 < sweep.PERIODS / (last - first) * 1e-6 < 1.5
    if name == "supply":
        # the current wave is written at this point only; the hand analysis's branches add up to
        # 8.5 uA at tt_25 and code 31
        current_time, current = waves.read_wrdata(copy.parent / sweep.CURRENT_WAVE, sweep.CURRENT_COLUMNS)
        assert np.array_equal(current_time, time) and np.array_equal(current["vs"], values["vs"])
        assert 5 < -sweep.mean_current(current_time, current["current"], first, last) * 1e6 < 10
    else:
        assert not (copy.parent / sweep.CURRENT_WAVE).exists()

    # and the whole post script stops at the points that the short run lacks
    done = post(name, copy.parent)
    assert done.returncode != 0 and "no point for code 0" in done.stderr
