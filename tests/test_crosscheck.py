"""The comparisons after sign-off, on made-up run folders."""

import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, calibrate, crosscheck, hand, ibias, sweep, trim  # noqa: E402


def made_up_run(runs, bench_name, run, run_log="Circuit: made up\n", post_log=None, deck=None):
    folder = Path(runs, bench_name, run)
    folder.mkdir(parents=True, exist_ok=True)
    if run_log is not None:
        (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    if deck is not None:
        (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("* made up\n")
    return folder


def lines(**figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


# reading a run

def test_figures_come_from_both_logs(tmp_path):
    made_up_run(tmp_path, "calib", "tt_25", run_log="point code 16\ncode = 11\n", post_log=lines(freq_mhz=1.00677))
    assert crosscheck.figure("calib", "tt_25", "code", tmp_path) == 11
    assert crosscheck.figure("calib", "tt_25", "freq_mhz", tmp_path) == pytest.approx(1.00677)


def test_a_meas_name_repeated_in_a_run_log_is_read(tmp_path):
    # a deck's run.log repeats its meas names from point to point, so only a caller that asks for
    # once (doc_figures, on a post script's output) refuses a name printed twice
    made_up_run(tmp_path, "calib", "tt_25", run_log="reset_first = 1e-06\nreset_first = 2e-06\n",
                post_log=lines(freq_mhz=1.0))
    assert crosscheck.figure("calib", "tt_25", "reset_first", tmp_path) == pytest.approx(2e-6)
    with pytest.raises(bench.BenchError, match="reset_first is printed twice"):
        bench.figures((tmp_path / "calib/tt_25/run.log").read_text(), once=True)


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(crosscheck.CrossError, match="no run"):
        crosscheck.figure("calib", "tt_25", "freq_mhz", tmp_path)


def test_a_missing_run_log_fails(tmp_path):
    made_up_run(tmp_path, "calib", "tt_25", run_log=None, post_log=lines(freq_mhz=1.0))
    with pytest.raises(crosscheck.CrossError, match="run.log"):
        crosscheck.figure("calib", "tt_25", "freq_mhz", tmp_path)


@pytest.mark.parametrize("log", ["run_log", "post_log"])
def test_a_garbled_figure_line_fails(tmp_path, log):
    made_up_run(tmp_path, "calib", "tt_25", **{log: "freq_mhz = one\n"})
    with pytest.raises(crosscheck.CrossError, match="does not parse"):
        crosscheck.figure("calib", "tt_25", "freq_mhz", tmp_path)


def test_a_missing_figure_fails(tmp_path):
    made_up_run(tmp_path, "calib", "tt_25", post_log=lines(reset_floor_mv=4.5))
    with pytest.raises(crosscheck.CrossError, match="printed no freq_mhz"):
        crosscheck.figure("calib", "tt_25", "freq_mhz", tmp_path)


def test_a_run_with_no_figure_fails(tmp_path):
    made_up_run(tmp_path, "calib", "tt_25")
    with pytest.raises(crosscheck.CrossError, match="holds no figure"):
        crosscheck.read("calib", "tt_25", tmp_path)


def test_seed_and_samples_of_a_run(tmp_path):
    runs = crosscheck.Runs(tmp_path)
    made_up_run(tmp_path, "calib", "tt_25_sample_7", deck="* run\n.option seed=7 \n.temp 25\n")
    made_up_run(tmp_path, "calib", "tt_25_sample_12", deck="* run\n.option seed=12\n")
    made_up_run(tmp_path, "calib", "tt_25")
    assert runs.seed("calib", "tt_25_sample_7") == 7
    assert runs.samples("calib", "tt_25") == ["tt_25_sample_12", "tt_25_sample_7"]
    assert runs.netlist("calib", "tt_25").name == "cells.spice"
    with pytest.raises(crosscheck.CrossError, match="no .*run.sp"):
        runs.seed("calib", "tt_25")
    with pytest.raises(crosscheck.CrossError, match="no mismatch run"):
        runs.samples("calib", "ss_25")


def test_a_seed_set_twice_fails(tmp_path):
    made_up_run(tmp_path, "calib", "tt_25_sample_3", deck=".option seed=3\n.option seed=4\n")
    with pytest.raises(crosscheck.CrossError, match="2 times"):
        crosscheck.Runs(tmp_path).seed("calib", "tt_25_sample_3")


# comparing

@pytest.mark.parametrize("simulated, holds", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_a_comparison_just_inside_and_just_outside_its_tolerance(simulated, holds):
    if holds:
        assert "within 3.000%" in crosscheck.compare("made up", simulated, 1.0, 0.03)
    else:
        with pytest.raises(crosscheck.CrossError, match="apart"):
            crosscheck.compare("made up", simulated, 1.0, 0.03)


@pytest.mark.parametrize("value, holds", [(2.01, True), (2.99, True), (1.99, False), (3.01, False)])
def test_a_figure_just_inside_and_just_outside_its_bounds(value, holds):
    if holds:
        crosscheck.between("made up", value, 2.0, 3.0)
    else:
        with pytest.raises(crosscheck.CrossError, match="outside"):
            crosscheck.between("made up", value, 2.0, 3.0)


@pytest.mark.parametrize("pair", [(float("nan"), 1.0), (1.0, float("inf")), (1.0, 0.0)])
def test_a_comparison_with_no_number_fails(pair):
    with pytest.raises(crosscheck.CrossError, match="cannot compare"):
        crosscheck.compare("made up", *pair, 0.03)


# the runner

def made_up_module(monkeypatch, *found):
    module = types.ModuleType("made_up_checks")
    module.CROSSCHECKS = list(found)
    monkeypatch.setitem(sys.modules, "made_up_checks", module)
    return "made_up_checks"


def holds(figure):
    return crosscheck.compare("calib freq", figure("calib", "tt_25", "freq_mhz"), 1.0, 0.03)


def misses(figure):
    return crosscheck.compare("calib freq", figure("calib", "tt_25", "freq_mhz"), 1.1, 0.03)


def crashes(figure):
    return 1 / 0


def test_main_passes_when_every_comparison_holds(tmp_path, monkeypatch, capsys):
    made_up_run(tmp_path, "calib", "tt_25", post_log=lines(freq_mhz=1.01))
    assert crosscheck.main(["--runs", str(tmp_path)], [made_up_module(monkeypatch, holds)]) == 0
    assert "1 of 1 comparisons hold" in capsys.readouterr().out


@pytest.mark.parametrize("failing", [misses, crashes])
def test_main_fails_on_a_miss_or_a_crash(tmp_path, monkeypatch, capsys, failing):
    made_up_run(tmp_path, "calib", "tt_25", post_log=lines(freq_mhz=1.01))
    assert crosscheck.main(["--runs", str(tmp_path)], [made_up_module(monkeypatch, holds, failing)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {failing.__name__}" in out and "1 of 2 comparisons hold" in out


def test_a_listed_miss_is_printed_and_fails_nothing(tmp_path, monkeypatch, capsys):
    made_up_run(tmp_path, "calib", "tt_25", post_log=lines(freq_mhz=1.01))
    name = made_up_module(monkeypatch, holds, misses)
    sys.modules[name].CROSSCHECK_MISSES = {"misses": "made up"}
    assert crosscheck.main(["--runs", str(tmp_path)], [name]) == 0
    out = capsys.readouterr().out
    assert "MISS misses:" in out and "a listed miss: made up" in out and "1 of 2 comparisons hold, 1 listed miss" in out


def test_a_listed_miss_that_holds_fails(tmp_path, monkeypatch, capsys):
    made_up_run(tmp_path, "calib", "tt_25", post_log=lines(freq_mhz=1.01))
    name = made_up_module(monkeypatch, holds)
    sys.modules[name].CROSSCHECK_MISSES = {"holds": "made up"}
    assert crosscheck.main(["--runs", str(tmp_path)], [name]) == 1
    assert "FAIL holds: holds but is listed as a miss" in capsys.readouterr().out


def test_a_miss_listed_under_no_comparison_fails(tmp_path, monkeypatch, capsys):
    name = made_up_module(monkeypatch, holds)
    sys.modules[name].CROSSCHECK_MISSES = {"gone": "made up"}
    assert crosscheck.main(["--runs", str(tmp_path)], [name]) == 1
    assert "lists gone as a miss" in capsys.readouterr().err


def test_main_fails_without_the_runs(tmp_path, monkeypatch, capsys):
    assert crosscheck.main(["--runs", str(tmp_path / "missing")], [made_up_module(monkeypatch, holds)]) == 1
    assert "no run" in capsys.readouterr().out


def test_main_fails_with_no_comparison_at_all(tmp_path, monkeypatch, capsys):
    assert crosscheck.main(["--runs", str(tmp_path)], [made_up_module(monkeypatch)]) == 1
    assert crosscheck.main(["--runs", str(tmp_path)], []) == 1
    assert "no comparison" in capsys.readouterr().err


def test_a_module_without_its_list_fails(monkeypatch):
    module = types.ModuleType("made_up_bare")
    monkeypatch.setitem(sys.modules, "made_up_bare", module)
    with pytest.raises(crosscheck.CrossError, match="no CROSSCHECKS"):
        crosscheck.checks(["made_up_bare"])


def test_every_listed_module_brings_its_comparisons():
    found = crosscheck.checks()
    assert len(found) == sum(len(__import__(name, fromlist=["CROSSCHECKS"]).CROSSCHECKS) for name in crosscheck.MODULES)
    assert all(callable(check) for check in found)


# the oscillator's comparisons on made-up runs

def trim_post(curve):
    return lines(min_step_pct=1.3, max_step_pct=2.1, **{f"freq_code{code}_mhz": freq for code, freq in enumerate(curve)})


def rising_curve(at_11=1.004):
    return [at_11 * 1.015 ** (code - 11) for code in range(32)]


def oscillator_runs(runs, code=11, freq_mhz=1.0043, curve=None, hand_mhz=None):
    curve = curve or rising_curve()
    made_up_run(runs, "calib", "tt_25", run_log=f"code = {code}\n",
                post_log=lines(freq_mhz=freq_mhz, reset_floor_mv=4.5, ibias_peak_ua=6.6))
    made_up_run(runs, "trim", "tt_25", post_log=trim_post(curve))
    made_up_run(runs, "hand", "tt_25", run_log=lines(freq_mhz=hand_mhz or curve[16]))
    return crosscheck.Runs(runs)


def test_calib_code_on_the_trim_curve(tmp_path):
    assert "within" in calibrate.check_code_on_the_trim_curve(oscillator_runs(tmp_path))


@pytest.mark.parametrize("case", ["neighbour", "far", "freq over", "freq under"])
def test_calib_code_off_the_trim_curve_fails(tmp_path, case):
    keywords = {"neighbour": dict(code=12), "far": dict(code=20, freq_mhz=1.004 * 1.015 ** 9),
                "freq over": dict(freq_mhz=1.004 * 1.0031), "freq under": dict(freq_mhz=1.004 * 0.9969)}[case]
    with pytest.raises(crosscheck.CrossError):
        calibrate.check_code_on_the_trim_curve(oscillator_runs(tmp_path, **keywords))


def test_calib_code_just_inside_the_trim_curves_frequency(tmp_path):
    for freq in (1.004 * 1.0029, 1.004 * 0.9971):
        calibrate.check_code_on_the_trim_curve(oscillator_runs(tmp_path, freq_mhz=freq))


@pytest.mark.parametrize("ratio, holds", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
                                          (1.05, False), (1 / 1.05, False)])
def test_trim_code_16_on_the_hand_bench(tmp_path, ratio, holds):
    # steps of 5%, so that 2% either side of code 16 still lies nearest to it, and a code either side does not
    curve = [1.004 * 1.05 ** (code - 11) for code in range(32)]
    runs = oscillator_runs(tmp_path, curve=curve, hand_mhz=curve[16] / ratio)
    if holds:
        trim.check_code_16_on_the_hand_bench(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            trim.check_code_16_on_the_hand_bench(runs)


@pytest.mark.parametrize("steps, holds", [((1.3, 2.1), True), ((2.1, 1.3), False), ((1.3, 4.2), False),
                                          ((0.6, 2.1), False)])
def test_trim_steps_on_the_unit_count(tmp_path, steps, holds):
    made_up_run(tmp_path, "trim", "tt_25", post_log=lines(min_step_pct=steps[0], max_step_pct=steps[1]))
    runs = crosscheck.Runs(tmp_path)
    if holds:
        trim.check_steps_on_the_unit_count(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            trim.check_steps_on_the_unit_count(runs)


def sweep_runs(runs, supply_16=1.09, drift_16=1.09, hand_mhz=1.09, rising=True):
    supply = {sweep.point_name(code, vdd, "V"): supply_16 * (1 + 0.01 * (code - 16) * (1 if rising else -1))
              for code in sweep.CODES for vdd in sweep.SUPPLIES}
    drift = {sweep.point_name(code, temp, "C"): drift_16 for code in sweep.CODES for temp in sweep.TEMPS}
    made_up_run(runs, "supply", "tt_25", post_log=lines(freq_spread_pct=0.3, idd_ua=8.4, **supply))
    made_up_run(runs, "drift", "tt_25", post_log=lines(freq_drift_pct=0.05, **drift))
    made_up_run(runs, "hand", "tt_25", run_log=lines(freq_mhz=hand_mhz))
    return crosscheck.Runs(runs)


@pytest.mark.parametrize("ratio, holds", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
@pytest.mark.parametrize("bench_name", ["supply", "drift"])
def test_sweep_frequency_on_the_hand_bench(tmp_path, ratio, holds, bench_name):
    runs = sweep_runs(tmp_path, **{f"{bench_name}_16": 1.09 * ratio})
    check = {"supply": sweep.check_supply_frequency_on_the_hand_bench,
             "drift": sweep.check_drift_frequency_on_the_hand_bench}[bench_name]
    if holds:
        check(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            check(runs)


def test_frequency_falling_with_the_code_fails(tmp_path):
    sweep.check_frequency_rises_with_the_code(sweep_runs(tmp_path))
    with pytest.raises(crosscheck.CrossError, match="not rising"):
        sweep.check_frequency_rises_with_the_code(sweep_runs(tmp_path, rising=False))


DEVICE = dict(unit_vsg=1.07, tail_ua=1.05, stage_ua=1.09, bias_ua=0.23, sink_bias_ua=0.5, switch_ohm=534.0,
              pulse_ua=15.7, res_kohm=126.0, pair_gm_us=8.6, load_gm_us=7.9, load_vgs=0.87, pair_vsg=1.0,
              gm_currents_ua=[0.05 * 2 ** point for point in range(9)],
              gm_vsg=[0.884, 0.918, 0.952, 0.987, 1.024, 1.063, 1.108, 1.162, 1.232])


@pytest.mark.parametrize("ratio, holds", [(1.149, True), (0.851, True), (1.151, False), (0.849, False)])
def test_supply_current_on_the_hand_analysis(tmp_path, monkeypatch, ratio, holds):
    monkeypatch.setattr(hand, "characterise", lambda *arguments, **keywords: DEVICE)
    trim_sizes = hand.load_design()["trim"]
    total = hand.branches(DEVICE, hand.corner_entry("tt_25"), trim_sizes["n0"], trim_sizes["iu_na"])["total"]
    made_up_run(tmp_path, "supply", "tt_25", post_log=lines(idd_ua=total * ratio))
    runs = crosscheck.Runs(tmp_path)
    if holds:
        sweep.check_supply_current_on_the_hand_analysis(runs, run_dir=tmp_path / "devices")
    else:
        with pytest.raises(crosscheck.CrossError):
            sweep.check_supply_current_on_the_hand_analysis(runs, run_dir=tmp_path / "devices")


def second_runs(monkeypatch, found):
    """second_run of crosscheck standing in for ngspice: the figures of each case by name, and the calls."""
    calls = []

    def second_run(deck, corner, name, netlist, out=crosscheck.OUT, **params):
        calls.append((Path(deck).name, corner, name, Path(netlist).name, params))
        return found[name]

    monkeypatch.setattr(crosscheck, "second_run", second_run)
    return calls


@pytest.mark.parametrize("dip_mv, holds", [(-4.95, True), (-4.1, True), (-5.01, False), (-4.08, False), (4.5, False)])
def test_reset_floor_on_a_fine_step_run(tmp_path, monkeypatch, dip_mv, holds):
    calls = second_runs(monkeypatch, {"reset_fine": {"dip_mv": dip_mv}})
    runs = oscillator_runs(tmp_path)
    if holds:
        calibrate.check_reset_floor_on_a_fine_step_run(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            calibrate.check_reset_floor_on_a_fine_step_run(runs)
    assert calls == [("reset_fine.sp", "tt_25", "reset_fine", "cells.spice", {"code": 11})]


@pytest.mark.parametrize("start_ua, holds", [(6.001, True), (7.3, True), (5.99, False), (7.34, False), (-6.6, False)])
def test_ibias_peak_on_the_operating_point(tmp_path, monkeypatch, start_ua, holds):
    calls = second_runs(monkeypatch, {"ibias_start_op": {"ibias_ua": start_ua}})
    runs = oscillator_runs(tmp_path)
    if holds:
        calibrate.check_ibias_peak_on_the_operating_point(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            calibrate.check_ibias_peak_on_the_operating_point(runs)
    assert calls[0][2:] == ("ibias_start_op", "cells.spice", {"code": 11})


def ibias_runs(runs, peak_ua=6.0, end_ua=0.2):
    made_up_run(runs, "ibias", "tt_25_vdd_3.3", post_log=lines(peak_ua=peak_ua, end_ua=end_ua, rise_ua=0.01))
    return crosscheck.Runs(runs)


@pytest.mark.parametrize("ratio, holds", [(1.019, True), (0.71, True), (1.021, False), (0.69, False)])
def test_ibias_peak_on_the_hand_value(tmp_path, monkeypatch, ratio, holds):
    second_runs(monkeypatch, {"ibias_op": {"gm_vsg": 1.10, "replica_vsg": 0.95}})
    monkeypatch.setattr(hand, "characterise", lambda *arguments, **keywords: dict(DEVICE, res_kohm=130.0))
    expected = (1.0 - 0.15) / 130e3 * 1e6
    runs = ibias_runs(tmp_path, peak_ua=expected * ratio)
    if holds:
        ibias.check_peak_on_the_hand_value(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            ibias.check_peak_on_the_hand_value(runs)


@pytest.mark.parametrize("held_ua, holds", [(0.161, True), (0.266, True), (0.159, False), (0.267, False)])
def test_ibias_end_on_the_operating_point(tmp_path, monkeypatch, held_ua, holds):
    calls = second_runs(monkeypatch, {"ibias_end_op": {"ibias_ua": held_ua}})
    runs = ibias_runs(tmp_path, end_ua=0.2)
    if holds:
        ibias.check_end_on_the_operating_point(runs)
    else:
        with pytest.raises(crosscheck.CrossError):
            ibias.check_end_on_the_operating_point(runs)
    assert calls == [("ibias_end_op.sp", "tt_25", "ibias_end_op", "cells.spice", {"vs_held": ibias.END_FROM})]


def sample_runs(runs, freqs, codes=None):
    for sample, freq in freqs.items():
        code = (codes or {}).get(sample, 11)
        made_up_run(runs, "calib", f"tt_25_sample_{sample}", run_log=f"code = {code}\n",
                    post_log=lines(freq_mhz=freq), deck=f".option seed={sample}\n")
    return oscillator_runs(runs)


def stand_in_runner(monkeypatch, freq, code=11):
    calls = []

    def simulate(corner, seed, netlist, out):
        calls.append((corner, seed, Path(netlist).parent.name))
        return {"code": code, "freq_mhz": f"{freq:.5f}"}

    monkeypatch.setattr(calibrate, "simulate", simulate)
    return calls


def test_runner_draws_the_sample_farthest_from_the_target(tmp_path, monkeypatch):
    runs = sample_runs(tmp_path, {3: 0.9951, 7: 1.00884, 12: 0.99202})
    calls = stand_in_runner(monkeypatch, 1.00884)
    assert "tt_25_sample_7" in calibrate.check_runner_draws_the_signoff_sample(runs, out=tmp_path / "out")
    assert calls == [("tt_25", 7, "tt_25_sample_7")]
    # the worst in either direction
    runs = sample_runs(tmp_path / "other", {3: 0.9951, 7: 1.00884, 12: 0.99002})
    calls = stand_in_runner(monkeypatch, 0.99002)
    calibrate.check_runner_draws_the_signoff_sample(runs, out=tmp_path / "out")
    assert calls == [("tt_25", 12, "tt_25_sample_12")]


@pytest.mark.parametrize("case", ["other code", "other frequency", "nominal"])
def test_runner_off_the_signoff_sample_fails(tmp_path, monkeypatch, case):
    if case == "nominal":
        # a sample that runs at the nominal frequency cannot tell whether mismatch acted
        runs = sample_runs(tmp_path, {7: 1.0047})
        stand_in_runner(monkeypatch, 1.0047)
    else:
        runs = sample_runs(tmp_path, {7: 1.00884})
        stand_in_runner(monkeypatch, 1.00887 if case == "other frequency" else 1.00884,
                        code=12 if case == "other code" else 11)
    with pytest.raises(crosscheck.CrossError):
        calibrate.check_runner_draws_the_signoff_sample(runs, out=tmp_path / "out")
