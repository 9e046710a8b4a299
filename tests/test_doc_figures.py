"""The doc tables' generator on made-up sign-off runs."""

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import doc_figures  # noqa: E402

SAMPLES = 3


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
    return folder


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
    config, path = limits(tmp_path, [{"name": "startup", "max": 5, "unit": "us"}])
    with pytest.raises(doc_figures.FigureError, match="no value of row startup"):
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
    path = run / "calib/tt_45/run.log"
    if log is None:
        path.unlink()
    else:
        path.write_text(log)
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
