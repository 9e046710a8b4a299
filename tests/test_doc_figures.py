"""The doc tables' generator on made-up sign-off runs."""

import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import doc_figures  # noqa: E402

SAMPLES = 3

# a made-up start-up run: EN rises at EDGE, VS ramps at 1 V/us to 1 V from EN and from the end of
# each 10 ns reset pulse, and Ibias falls from IBIAS_TOP to zero as VS climbs to 1 V
EDGE = 0.3e-6
RAMP = 1e-6
PULSE = 10e-9
IBIAS_TOP = 6e-6
VDD = 3.3


def startup_waves(path, resets=5, top=None):
    time = np.arange(0, EDGE + resets * (RAMP + PULSE) + 0.3e-6, 1e-9)
    enable = np.where(time >= EDGE, VDD, 0.0)
    switch = np.where(time < EDGE, VDD, 0.0)
    vs = np.zeros_like(time)
    start = EDGE
    for cycle in range(resets):
        rising = (time >= start) & (time < start + RAMP)
        vs[rising] = (time[rising] - start) / RAMP
        switch[(time >= start + RAMP) & (time < start + RAMP + PULSE)] = VDD
        start += RAMP + PULSE
    peak = np.full_like(time, IBIAS_TOP) if top is None else top(time)
    ibias = np.where(time >= EDGE, peak * (1 - vs), 0.0)
    columns = (enable, switch, vs, ibias, np.full_like(time, VDD))
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.10e")


def post_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("# a comment line\n" + "".join(f"{name} = {number}\n" for name, number in figures.items()))


def made_up_run(folder, change=None, codes=None):
    """A run folder with every value that the tables read, each row comfortably met."""
    values = {}
    for corner in doc_figures.CORNERS:
        values["freq_trimmed", corner] = 1.001
        values["freq_trimmed_vs_load", corner] = 0.998
        values["reset_depth", corner] = 5.0
        values["reset_depth_vs_load", corner] = 4.0
        values["ibias_peak", corner] = 7.0
        for vdd in doc_figures.SUPPLIES:
            values["ibias_supply_peak", f"{corner} vdd={vdd}"] = 5.0
            values["ibias_supply_end", f"{corner} vdd={vdd}"] = 0.4
            values["ibias_shape", f"{corner} vdd={vdd}"] = 0.01
        values["startup", corner] = 2.0
        for vdd in doc_figures.STANDBY:
            values["standby_current", f"{corner} vdd={vdd}"] = 0.51
            values["powerdown_current", f"{corner} vdd={vdd}"] = 0.1
    for sample in range(1, SAMPLES + 1):
        values["freq_trimmed_mc", f"tt_25 sample {sample}"] = 1.0 + 0.001 * sample
    values.update(change or {})

    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for (row, where), number in values.items():
            writer.writerow([row, where, number, "x", "schematic"])
    wheres = list(doc_figures.CORNERS) + [f"tt_25 sample {sample}" for sample in range(1, SAMPLES + 1)]
    for where in wheres:
        log = folder / "calib" / where.replace(" ", "_") / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(f"search found code 11, chose code 11\ncode = {(codes or {}).get(where, 11)}\n")
    for corner in doc_figures.CORNERS:
        for vdd in doc_figures.STANDBY:
            post_log(folder / "standby" / f"{corner}_vdd_{vdd}" / "post.log", {"pref_settle_us": 11.5})
        post_log(folder / "startup" / corner / "post.log",
                 {"first_cycle_us": 2.0, "first_ramp_us": 0.8, "first_period_us": 1.2, "running_period_us": 1.25,
                  "first_period_pct": -4.0})
        startup_waves(folder / "startup" / corner / "startup.txt")
    return folder


def replace(path, text):
    """Writes text over a log of a made-up run, or removes the log where text is None."""
    if text is None:
        path.unlink()
    else:
        path.write_text(text)


def limits(tmp_path, rows):
    """A limits file and an empty configuration holding only the given [[spec]] rows."""
    text = ""
    for row in rows:
        text += "[[spec]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in row.items())
    path = tmp_path / "limits.toml"
    path.write_text(text)
    config = tmp_path / "config.toml"
    config.write_text("")
    return config, path


def test_tables_carry_the_runs_values(tmp_path):
    run = made_up_run(tmp_path / "run", {("freq_trimmed", "ss_45"): 0.9876, ("ibias_supply_end", "ff_25 vdd=3.6"): 0.469},
                      codes={"ss_45": 18})
    written = doc_figures.figures(run, *limits(tmp_path, []))
    assert "   * - ss_45\n     - 18\n     - 0.9876\n     - 5.00\n     - 7.00\n" in written["calib.rst"]
    assert "0.4 / 0.4 / 0.469" in written["ibias.rst"]
    assert "   * - ss_45\n     - 0.9876 / 0.9980\n" in written["load.rst"]
    assert "   * - 3\n     - 11 to 11\n     - 1.0010 to 1.0030\n     - sample 3, code 11, 1.0030 MHz" in written["calib_mc.rst"]


@pytest.mark.parametrize("first", [True, False])
def test_the_farthest_sample_wins_in_either_order(tmp_path, first):
    low, high = (0.985, 1.01) if first else (1.01, 0.985)
    run = made_up_run(tmp_path / "run", {("freq_trimmed_mc", "tt_25 sample 1"): low,
                                          ("freq_trimmed_mc", "tt_25 sample 2"): high},
                      codes={"tt_25 sample 1": 9, "tt_25 sample 2": 13})
    text = doc_figures.figures(run, *limits(tmp_path, []))["calib_mc.rst"]
    sample, code = (1, 9) if first else (2, 13)
    assert f"sample {sample}, code {code}, 0.9850 MHz" in text
    assert "9 to 13" in text


@pytest.mark.parametrize("row, values, worst", [
    ({"name": "a", "max": 10}, [9.0, 9.5], 9.5),
    ({"name": "a", "max": 10}, [9.5, 9.0], 9.5),
    ({"name": "a", "min": 0}, [1.2, 1.1], 1.1),
    ({"name": "a", "min": 0}, [1.1, 1.2], 1.1),
    ({"name": "a", "min": 0.97, "max": 1.03}, [0.99, 1.02], 1.02),
    ({"name": "a", "min": 0.97, "max": 1.03}, [1.02, 0.975], 0.975),
])
def test_the_worst_value_is_the_one_with_least_margin(row, values, worst):
    found = {("a", f"tt_{index}"): value for index, value in enumerate(values)}
    assert doc_figures.worst(row, found)[1] == worst


@pytest.mark.parametrize("number, state", [(10.01, "missed"), (9.99, "met")])
def test_a_row_just_past_its_limit_reads_missed(tmp_path, number, state):
    config, path = limits(tmp_path, [{"name": "supply_current", "max": 10, "unit": "uA"}])
    run = made_up_run(tmp_path / "run", {("supply_current", "ff_45"): number, ("supply_current", "tt_25"): 8.0})
    text = doc_figures.figures(run, config, path)["rows.rst"]
    assert f"     - {number:.4g} uA\n     - ff_45\n     - {state}\n" in text


def test_a_row_without_a_value_fails(tmp_path):
    config, path = limits(tmp_path, [{"name": "supply_current", "max": 10, "unit": "uA"}])
    with pytest.raises(doc_figures.FigureError, match="no value of row supply_current"):
        doc_figures.figures(made_up_run(tmp_path / "run"), config, path)


def test_a_missing_value_fails(tmp_path):
    run = made_up_run(tmp_path / "run")
    text = (run / "values.csv").read_text().splitlines()
    (run / "values.csv").write_text("\n".join(line for line in text if not line.startswith("reset_depth,ff_45,")) + "\n")
    with pytest.raises(doc_figures.FigureError, match="no reset_depth at ff_45"):
        doc_figures.figures(run)


@pytest.mark.parametrize("damage, says", [
    (lambda text: "", "no row, where and value"),
    (lambda text: text.replace("1.001,", "fast,", 1), "not a number"),
    (lambda text: text.replace("1.001,", "nan,", 1), "value is nan"),
    (lambda text: text.replace("ff_45 vdd=3.6", "ff_45 at 3.6", 1), "does not parse"),
    (lambda text: text.splitlines()[0] + "\n", "holds no value"),
])
def test_a_garbled_values_file_fails(tmp_path, damage, says):
    run = made_up_run(tmp_path / "run")
    (run / "values.csv").write_text(damage((run / "values.csv").read_text()))
    with pytest.raises(doc_figures.FigureError, match=says):
        doc_figures.figures(run)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(doc_figures.FigureError, match="no .*values.csv"):
        doc_figures.figures(tmp_path)


@pytest.mark.parametrize("log, says", [(None, "no .*run.log"), ("code = 11\ncode = 12\n", "2 codes"),
                                       ("search found code 11\n", "0 codes")])
def test_a_calib_log_without_one_code_fails(tmp_path, log, says):
    run = made_up_run(tmp_path / "run")
    replace(run / "calib/tt_45/run.log", log)
    with pytest.raises(doc_figures.FigureError, match=says):
        doc_figures.figures(run)


def test_the_command_names_its_run_and_refuses_a_made_up_commit(tmp_path):
    run = made_up_run(tmp_path / "run")
    config, path = limits(tmp_path, [])
    where = ["--run", str(run), "--out", str(tmp_path / "out"), "--config", str(config), "--limits", str(path)]
    assert doc_figures.main(["--commit", "abc1234", *where]) == 0
    assert "at commit abc1234" in (tmp_path / "out/calib.rst").read_text()
    with pytest.raises(SystemExit):
        doc_figures.main(["--commit", "latest", *where])


def test_enable_tables_carry_the_runs_values(tmp_path):
    run = made_up_run(tmp_path / "run", {("standby_current", "ss_45 vdd=3.6"): 0.5281,
                                         ("powerdown_current", "ff_45 vdd=3.3"): 0.417, ("startup", "ss_25"): 2.019})
    post_log(run / "standby/ss_45_vdd_3.6/post.log", {"pref_settle_us": 11.89})
    post_log(run / "startup/ss_25/post.log", {"first_ramp_us": 0.808, "first_period_us": 1.211,
                                              "running_period_us": 1.378, "first_period_pct": -12.12})
    written = doc_figures.figures(run, *limits(tmp_path, []))
    assert "   * - ss_45\n     - 0.510 / 0.528\n     - 0.100 / 0.100\n     - 11.50 / 11.89\n" in written["standby.rst"]
    assert "   * - ff_45\n     - 0.510 / 0.510\n     - 0.417 / 0.100\n" in written["standby.rst"]
    assert "   * - ss_25\n     - 0.808\n     - 1.211\n     - 1.378\n     - -12.1%\n     - 2.019\n" in written["startup.rst"]


def test_startup_ibias_against_the_made_up_ramp(tmp_path):
    """Ibias = 6 uA (1 - VS) with VS at 1 V/us sampled every 1 ns: the peak window ends at VS = 0.1 V,
    so its least is 6 (1 - 0.099) = 5.406 uA; the end window starts at VS = 0.9 V, so its most is
    6 (1 - 0.9) = 0.6 uA; and the current never rises. VSW is high while EN is low, so five reset
    pulses leave four whole periods after the first ramp, the last ending at the fifth pulse."""
    run = made_up_run(tmp_path / "run")
    found, count = doc_figures.startup_ibias(run, "tt_25")
    assert count == 4
    assert found["peak_ua"] == pytest.approx(6 * (1 - 0.099), rel=1e-3)
    assert found["end_ua"] == pytest.approx(0.6, rel=1e-3)
    assert found["rise_ua"] == pytest.approx(0.0, abs=1e-9)
    assert "   * - tt_25\n     - 4\n     - 5.406\n     - 0.600\n     - 0.0000\n" in (
        doc_figures.figures(run, *limits(tmp_path, []))["startup_ibias.rst"])


@pytest.mark.parametrize("late", [True, False])
def test_startup_ibias_takes_the_smallest_peak_in_either_order(tmp_path, late):
    """The peak drops to 5 uA in one cycle after the first cycle, the fourth or the fifth ramp."""
    run = made_up_run(tmp_path / "run")
    low_from = EDGE + (4 if late else 3) * (RAMP + PULSE)
    startup_waves(run / "startup/ff_25/startup.txt",
                  top=lambda time: np.where((time >= low_from) & (time < low_from + RAMP), 5e-6, IBIAS_TOP))
    assert doc_figures.startup_ibias(run, "ff_25")[0]["peak_ua"] == pytest.approx(5 * (1 - 0.099), rel=1e-3)


def test_a_startup_run_with_only_its_first_ramp_fails(tmp_path):
    run = made_up_run(tmp_path / "run")
    startup_waves(run / "startup/tt_45/startup.txt", resets=1)
    with pytest.raises(doc_figures.FigureError, match="startup run tt_45: 0 whole cycles"):
        doc_figures.figures(run, *limits(tmp_path, []))


def test_missing_startup_waves_fail(tmp_path):
    run = made_up_run(tmp_path / "run")
    (run / "startup/ss_45/startup.txt").unlink()
    with pytest.raises(doc_figures.FigureError, match="startup run ss_45: no waveform"):
        doc_figures.figures(run, *limits(tmp_path, []))


@pytest.mark.parametrize("log, says", [
    (None, "no .*post.log"),
    ("pref_settle_us = 11.5\npref_settle_us = 11.6\n", "pref_settle_us is printed twice"),
    ("pref_settle_us = slow\n", "does not parse"),
    ("pref_settle_us = nan\n", "does not parse"),
    ("idd_hold_ua = 0.5\n", "prints no pref_settle_us"),
])
def test_a_missing_or_garbled_post_log_fails(tmp_path, log, says):
    run = made_up_run(tmp_path / "run")
    replace(run / "standby/tt_45_vdd_3.6/post.log", log)
    with pytest.raises(doc_figures.FigureError, match=says):
        doc_figures.figures(run, *limits(tmp_path, []))


def test_a_startup_post_log_without_a_figure_fails(tmp_path):
    run = made_up_run(tmp_path / "run")
    post_log(run / "startup/ff_45/post.log", {"first_ramp_us": 0.6, "first_period_us": 0.9, "running_period_us": 1.1})
    with pytest.raises(doc_figures.FigureError, match="prints no first_period_pct"):
        doc_figures.figures(run, *limits(tmp_path, []))
