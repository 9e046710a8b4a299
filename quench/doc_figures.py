"""Tables of doc/figures/ from one sign-off run of the oscillator (its spec/values.csv and calib logs)."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from quench import bench, ibias, noise, waves

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/quench_osc/spec"
OUT = ROOT / "doc/figures"
CONFIG = ROOT / "signoff/quench_osc.toml"
LIMITS = ROOT / "signoff/quench_osc.limits.toml"

CORNERS = ("tt_25", "tt_45", "ss_25", "ss_45", "ff_25", "ff_45")
SUPPLIES = ("2.8", "3.3", "3.6")
STANDBY = ("3.3", "3.6")
STARTUP = ["first_ramp_us", "first_period_us", "running_period_us", "first_period_pct"]
CODE = re.compile(r"^code\s*=\s*(\d+)\s*$", re.M)
WHERE = re.compile(r"^(?P<corner>[a-z]+_\d+)(?: sample (?P<sample>\d+)| vdd=(?P<vdd>[0-9.]+))?$")


class FigureError(Exception):
    pass


# Reading the run

def read_values(path):
    """{(row, where): value} from sign-off's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no {path}; run `signoff run signoff/quench_osc.toml` first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{path} has no row, where and value columns")
        for line, entry in enumerate(reader, start=2):
            if not WHERE.match(entry["where"] or ""):
                raise FigureError(f"{path}:{line}: where {entry['where']!r} does not parse")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{path}:{line}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise FigureError(f"{path}:{line}: value is {value}")
            values[entry["row"], entry["where"]] = value
    if not values:
        raise FigureError(f"{path} holds no value")
    return values


def value(values, row, where):
    if (row, where) not in values:
        raise FigureError(f"the run has no {row} at {where}")
    return values[row, where]


def calib_code(run, bench_name, where):
    log = Path(run, bench_name, where.replace(" ", "_"), "run.log")
    if not log.is_file():
        raise FigureError(f"no {log}")
    codes = CODE.findall(log.read_text())
    if len(codes) != 1:
        raise FigureError(f"{log} prints {len(codes)} codes, not one")
    return int(codes[0])


def post_figures(run, bench_name, folder, names):
    """The named figures that a bench's post script printed in one run folder, each exactly once."""
    log = Path(run, bench_name, folder, "post.log")
    if not log.is_file():
        raise FigureError(f"no {log}")
    try:
        found = bench.figures(log.read_text(), required=False, once=True)
    except bench.BenchError as error:
        raise FigureError(f"{log}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{log} prints no {', '.join(missing)}")
    return {name: found[name] for name in names}


def startup_ibias(run, corner):
    """Ibias's worst peak, end and rise in uA over the startup run's whole periods after the first
    ramp (VSW is high while EN is low, so ibias.cycles starts at the end of the first reset pulse)."""
    try:
        time, data = waves.read_wrdata(Path(run, "startup", corner, noise.STARTUP_WAVES),
                                       ["en", "vsw", "vs", "ibias", "vdd"])
        vdd = noise.supply(data["vdd"])
        found, count = ibias.figures(time, data["vs"], data["ibias"] * 1e6, data["vsw"], vdd, least=1)
    except (waves.WaveError, noise.NoiseError, ibias.IbiasError) as error:
        raise FigureError(f"startup run {corner}: {error}") from None
    return found, count


def rows(config=CONFIG, limits=LIMITS):
    """Every [[spec]] row of the limits file and of the configuration, in that order."""
    found = []
    for path in (limits, config):
        try:
            found += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise FigureError(f"{path}: {error}") from None
    return found


def margin(entry, number):
    """How far a value lies inside its row's limits, in the row's unit; negative outside."""
    sides = []
    if "min" in entry:
        sides.append(number - entry["min"])
    if "max" in entry:
        sides.append(entry["max"] - number)
    if not sides:
        raise FigureError(f"row {entry['name']} has no limit")
    return min(sides)


def worst(entry, values):
    """The value of a row with the least margin, and where it was measured."""
    found = [(where, number) for (row, where), number in values.items() if row == entry["name"]]
    if not found:
        raise FigureError(f"the run has no value of row {entry['name']}")
    return min(found, key=lambda item: margin(entry, item[1]))


# Tables

def table(header, lines):
    text = ".. list-table::\n   :header-rows: 1\n\n"
    for cells in [header] + lines:
        text += "   * - " + "\n     - ".join(cells) + "\n"
    return text


def limit_text(entry):
    unit = entry.get("unit", "")
    if "min" in entry and "max" in entry:
        return f"{entry['min']:g} to {entry['max']:g} {unit}".strip()
    if "min" in entry:
        return f"at least {entry['min']:g} {unit}".strip()
    return f"at most {entry['max']:g} {unit}".strip()


def figures(run=RUN, config=CONFIG, limits=LIMITS):
    """Every table's text, by file name."""
    values = read_values(Path(run, "values.csv"))
    written = {}

    lines = []
    for corner in CORNERS:
        lines.append([corner, str(calib_code(run, "calib", corner)),
                      f"{value(values, 'freq_trimmed', corner):.4f}", f"{value(values, 'reset_depth', corner):.2f}",
                      f"{value(values, 'ibias_peak', corner):.2f}"])
    written["calib.rst"] = table(["Corner", "Code", "Frequency (MHz)", "Reset floor (mV)", "Ibias peak (uA)"], lines)

    samples = sorted((int(WHERE.match(where)["sample"]), number) for (row, where), number in values.items()
                     if row == "freq_trimmed_mc")
    if not samples:
        raise FigureError("the run has no freq_trimmed_mc sample")
    codes = [calib_code(run, "calib", f"tt_25 sample {sample}") for sample, _ in samples]
    farthest = max(samples, key=lambda item: abs(item[1] - 1.0))
    written["calib_mc.rst"] = table(
        ["Samples", "Codes", "Frequency (MHz)", "Farthest from 1.00 MHz"],
        [[str(len(samples)), f"{min(codes)} to {max(codes)}",
          f"{min(number for _, number in samples):.4f} to {max(number for _, number in samples):.4f}",
          f"sample {farthest[0]}, code {codes[samples.index(farthest)]}, {farthest[1]:.4f} MHz"]])

    lines = []
    for corner in CORNERS:
        cells = [corner]
        for row, digits in (("ibias_supply_peak", 3), ("ibias_supply_end", 3), ("ibias_shape", 3)):
            cells.append(" / ".join(f"{value(values, row, f'{corner} vdd={vdd}'):.{digits}g}" for vdd in SUPPLIES))
        lines.append(cells)
    written["ibias.rst"] = table(["Corner", "Peak (uA), 2.8 / 3.3 / 3.6 V", "End (uA)", "Rise (uA)"], lines)

    lines = [[corner, f"{value(values, 'freq_trimmed', corner):.4f} / {value(values, 'freq_trimmed_vs_load', corner):.4f}",
              f"{value(values, 'reset_depth', corner):.2f} / {value(values, 'reset_depth_vs_load', corner):.2f}"]
             for corner in CORNERS]
    written["load.rst"] = table(["Corner", "Trimmed (MHz), no load / 0.2 pF", "Reset depth (mV), no load / 0.2 pF"],
                                lines)

    lines = []
    for corner in CORNERS:
        cells = [corner]
        for row, digits in (("standby_current", 3), ("powerdown_current", 3)):
            cells.append(" / ".join(f"{value(values, row, f'{corner} vdd={vdd}'):.{digits}f}" for vdd in STANDBY))
        cells.append(" / ".join(
            f"{post_figures(run, 'standby', f'{corner}_vdd_{vdd}', ['pref_settle_us'])['pref_settle_us']:.2f}"
            for vdd in STANDBY))
        lines.append(cells)
    written["standby.rst"] = table(["Corner", "EN low, IREF flowing (uA), 3.3 / 3.6 V",
                                    "EN low, IREF removed (nA), 3.3 / 3.6 V", "PREF settling (us), 3.3 / 3.6 V"],
                                   lines)

    lines = []
    for corner in CORNERS:
        found = post_figures(run, "startup", corner, STARTUP)
        lines.append([corner, f"{found['first_ramp_us']:.3f}", f"{found['first_period_us']:.3f}",
                      f"{found['running_period_us']:.3f}", f"{found['first_period_pct']:+.1f}%",
                      f"{value(values, 'startup', corner):.3f}"])
    written["startup.rst"] = table(["Corner", "First ramp (us)", "First period (us)", "Running period (us)",
                                    "First period against running", "First cycle (us)"], lines)

    lines = []
    for corner in CORNERS:
        found, count = startup_ibias(run, corner)
        lines.append([corner, str(count), f"{found['peak_ua']:.3f}", f"{found['end_ua']:.3f}",
                      f"{found['rise_ua']:.4f}"])
    written["startup_ibias.rst"] = table(["Corner", "Cycles", "Peak (uA)", "End (uA)", "Rise (uA)"], lines)

    lines = []
    for entry in rows(config, limits):
        if entry["name"] == "area":
            continue
        where, number = worst(entry, values)
        state = "met" if margin(entry, number) >= 0 else "missed"
        kind = "stretch" if entry.get("stretch") else "binding"
        lines.append([entry["name"], kind, limit_text(entry), f"{number:.4g} {entry.get('unit', '')}".strip(), where,
                      state])
    written["rows.rst"] = table(["Row", "Kind", "Limit", "Worst", "Where", "On the schematic"], lines)
    return written


def banner(commit):
    return (f".. Generated by ``python3 -m quench.doc_figures --commit {commit}`` from the sign-off run\n"
            f".. ``signoff run signoff/quench_osc.toml`` at commit {commit}. Edit the generator, never this file.\n\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.doc_figures", description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit that the sign-off run ran on")
    parser.add_argument("--run", default=RUN, help="the run's spec folder")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--config", default=CONFIG, help="the configuration whose [[spec]] rows the row table lists")
    parser.add_argument("--limits", default=LIMITS, help="the limits file that it includes")
    arguments = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"--commit wants a commit hash, not {arguments.commit!r}")
    try:
        written = figures(arguments.run, arguments.config, arguments.limits)
    except FigureError as error:
        print(f"doc_figures: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (out / name).write_text(banner(arguments.commit) + text)
        print(f"wrote {out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
