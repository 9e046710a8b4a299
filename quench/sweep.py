"""Post script of the supply and drift benches: frequency spread of each code, the worst code and the supply current."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from quench import crosscheck, hand, waves

CODES = (0, 16, 31)
SUPPLIES = (2.8, 3.0, 3.3, 3.6)
TEMPS = (25.0, 35.0, 45.0)

# EN is high from the operating point, so the first reset comes at once and the periods after it
# are settled. Periods are taken between reset edges (VS falling through 0.5 V), and every period
# after the first reset is the same, so one is measured.
START = 0.2e-6
PERIODS = 1
LEVEL = 0.5

# every point's wave holds VS, and the supply bench writes its current at code 31 and 3.3 V only
WAVE_COLUMNS = {"supply": ["vs"], "drift": ["vs"]}
CURRENT_WAVE = "supply-current.txt"
CURRENT_COLUMNS = ["vs", "current"]

SUPPLY_TOLERANCE = 1e-3
TEMP_TOLERANCE = 0.01

POINT = re.compile(r"^point code (?P<code>\S+) trim (?P<trim>\S+) vdd (?P<vdd>\S+) V en (?P<en>\S+) V "
                   r"temp (?P<temp>\S+) C wave (?P<wave>\S+)\s*$")


class SweepError(Exception):
    pass


# Points

def read_points(log):
    log = Path(log)
    if not log.is_file():
        raise SweepError(f"no bench output {log}")
    found = []
    for line in log.read_text().splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line)
        if not match:
            raise SweepError(f"{log}: a point line does not parse: {line.strip()!r}")
        point = {"wave": log.parent / match["wave"]}
        for key in ("code", "trim", "vdd", "en", "temp"):
            point[key] = waves.number(match[key], f"{log}: {key}", line)
        found.append(point)
    if not found:
        raise SweepError(f"{log} holds no point line")
    return found


def check_point(point):
    label = f"code {point['code']:g} at {point['vdd']:.3f} V"
    if point["code"] not in CODES:
        raise SweepError(f"{label}: the bench runs codes {CODES} only")
    if abs(point["trim"] - point["code"]) > 0.01:
        raise SweepError(f"{label}: the TRIM pins read code {point['trim']:.3f}")
    if abs(point["en"] - point["vdd"]) > SUPPLY_TOLERANCE:
        raise SweepError(f"{label}: EN sits at {point['en']:.4f} V, not at the supply")


def on_grid(value, grid, tolerance, name):
    near = [level for level in grid if abs(value - level) <= tolerance]
    if not near:
        raise SweepError(f"a point ran at {name} {value:g}, which is not one of {', '.join(map(str, grid))}")
    return near[0]


def arrange(points, key, grid, tolerance):
    """Points by (code, grid value), exactly one for each pair."""
    arranged = {}
    for point in points:
        check_point(point)
        place = (int(point["code"]), on_grid(point[key], grid, tolerance, key))
        if place in arranged:
            raise SweepError(f"code {place[0]} ran twice at {key} {place[1]:g}")
        arranged[place] = point
    missing = [f"code {code} at {key} {level:g}" for code in CODES for level in grid if (code, level) not in arranged]
    if missing:
        raise SweepError(f"no point for {', '.join(missing)}")
    return arranged


def check_fixed(points, key, value, tolerance):
    for point in points:
        if abs(point[key] - value) > tolerance:
            raise SweepError(f"code {point['code']:g} ran at {key} {point[key]:g}, not at the corner's {value:g}")


# Measurements

def window(time, vs, start=START, count=PERIODS):
    """First and last of the reset edges that bound the first count whole periods after start."""
    edges = waves.crossings(time, vs, LEVEL, "fall")
    inside = edges[edges >= start]
    if len(inside) < count + 1:
        periods = max(len(inside) - 1, 0)
        raise SweepError(f"{periods} whole period{'s' if periods != 1 else ''} after {start * 1e6:.2f} us, "
                         f"{count} needed")
    return inside[0], inside[count]


def mean_period(time, vs, start=START, count=PERIODS):
    first, last = window(time, vs, start, count)
    return (last - first) / count


def mean_current(time, current, first, last):
    """Average of current over [first, last], interpolated at both ends."""
    if not last > first:
        raise SweepError(f"empty averaging window {first} to {last}")
    if first < time[0] or last > time[-1]:
        raise SweepError("the averaging window runs past the waveform")
    inner = (time > first) & (time < last)
    t = np.concatenate(([first], time[inner], [last]))
    i = np.concatenate(([np.interp(first, time, current)], current[inner], [np.interp(last, time, current)]))
    return np.trapezoid(i, t) / (last - first)


def spread_pct(freqs, reference):
    freqs = np.asarray(list(freqs), dtype=float)
    if len(freqs) < 2:
        raise SweepError("a spread needs two points or more")
    if not np.all(np.isfinite(freqs)) or not np.all(freqs > 0) or not reference > 0:
        raise SweepError(f"frequencies must be positive (points {freqs.tolist()}, reference {reference})")
    if not freqs.min() <= reference <= freqs.max():
        raise SweepError(f"the reference {reference} lies outside the points")
    return (freqs.max() - freqs.min()) / reference * 100


def worst(spreads):
    """The code with the largest spread, and that spread."""
    if not spreads:
        raise SweepError("no code to pick from")
    code = max(spreads, key=lambda key: spreads[key])
    return code, spreads[code]


def frequencies(arranged, columns):
    found = {}
    for place, point in arranged.items():
        time, values = waves.read_wrdata(point["wave"], columns)
        try:
            found[place] = 1 / mean_period(time, values["vs"])
        except SweepError as error:
            raise SweepError(f"code {place[0]} at {place[1]:g}: {error}") from None
    return found


def spreads(freqs, grid, reference):
    return {code: spread_pct([freqs[code, level] for level in grid], freqs[code, reference]) for code in CODES}


# Benches

def supply(folder, temp):
    points = read_points(Path(folder, "run.log"))
    check_fixed(points, "temp", temp, TEMP_TOLERANCE)
    arranged = arrange(points, "vdd", SUPPLIES, SUPPLY_TOLERANCE)
    freqs = frequencies(arranged, WAVE_COLUMNS["supply"])
    code, spread = worst(spreads(freqs, SUPPLIES, 3.3))

    time, values = waves.read_wrdata(Path(folder, CURRENT_WAVE), CURRENT_COLUMNS)
    point_time, point_values = waves.read_wrdata(arranged[31, 3.3]["wave"], WAVE_COLUMNS["supply"])
    if not (np.array_equal(time, point_time) and np.array_equal(values["vs"], point_values["vs"])):
        raise SweepError(f"{CURRENT_WAVE} is not the wave of code 31 at 3.3 V")
    first, last = window(time, values["vs"])
    idd = -mean_current(time, values["current"], first, last) * 1e6
    if not idd > 0:
        raise SweepError(f"the supply delivers {idd:.4g} uA at code 31 and 3.3 V")
    return dict(freqs=freqs, worst_code=code, freq_spread_pct=spread, idd_ua=idd)


def drift(folder, vdd):
    points = read_points(Path(folder, "run.log"))
    check_fixed(points, "vdd", vdd, SUPPLY_TOLERANCE)
    arranged = arrange(points, "temp", TEMPS, TEMP_TOLERANCE)
    freqs = frequencies(arranged, WAVE_COLUMNS["drift"])
    code, spread = worst(spreads(freqs, TEMPS, 25.0))
    return dict(freqs=freqs, worst_code=code, freq_drift_pct=spread)


def point_name(code, level, unit):
    """The figure of one point's frequency, such as freq_code16_3p3v_mhz."""
    return f"freq_code{code}_{level:g}{unit.lower()}_mhz".replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.sweep", description=__doc__)
    parser.add_argument("bench", choices=("supply", "drift"))
    arguments = parser.parse_args(argv)
    try:
        folder = waves.run_folder()
        if arguments.bench == "supply":
            result = supply(folder, waves.corner_value("SIGNOFF_TEMP"))
            unit, figures = "V", ("freq_spread_pct", "idd_ua")
        else:
            result = drift(folder, waves.corner_value("SIGNOFF_VDD"))
            unit, figures = "C", ("freq_drift_pct",)
        # each point's frequency, for the comparisons after sign-off
        for (code, level), freq in sorted(result["freqs"].items()):
            print(f"{point_name(code, level, unit)} = {freq * 1e-6:.5f}")
        print(f"worst code {result['worst_code']}")
        for name in figures:
            print(f"{name} = {result[name]:.4g}")
    except (SweepError, waves.WaveError) as error:
        print(f"{arguments.bench} bench post script failed: {error}", file=sys.stderr)
        return 1
    return 0


# Comparisons with the hand analysis and the hand bench, after sign-off

CROSS_CORNER = "tt_25"


def check_supply_frequency_on_the_hand_bench(figure):
    """Both run code 16 at 3.3 V and tt_25."""
    return crosscheck.compare(f"supply code 16 at 3.3 V and {CROSS_CORNER} against the hand bench",
                              figure("supply", CROSS_CORNER, point_name(16, 3.3, "V")),
                              figure("hand", CROSS_CORNER, "freq_mhz"), 0.02)


def check_drift_frequency_on_the_hand_bench(figure):
    """Both run code 16 at 25 C and tt_25."""
    return crosscheck.compare(f"drift code 16 at 25 C and {CROSS_CORNER} against the hand bench",
                              figure("drift", CROSS_CORNER, point_name(16, 25, "C")),
                              figure("hand", CROSS_CORNER, "freq_mhz"), 0.02)


def check_frequency_rises_with_the_code(figure):
    found = []
    for vdd in SUPPLIES:
        freqs = [figure("supply", CROSS_CORNER, point_name(code, vdd, "V")) for code in CODES]
        if not freqs[0] < freqs[1] < freqs[2]:
            raise crosscheck.CrossError(f"supply at {vdd:g} V and {CROSS_CORNER}: codes {CODES} run at "
                                        f"{', '.join(f'{freq:.5f}' for freq in freqs)} MHz, not rising")
        found.append(f"{vdd:g} V {freqs[0]:.4f} < {freqs[1]:.4f} < {freqs[2]:.4f}")
    return f"supply at {CROSS_CORNER}, frequency rises with the code: " + ", ".join(found)


def check_supply_current_on_the_hand_analysis(figure, run_dir=crosscheck.OUT / "devices"):
    """The hand analysis adds up every branch at code 31 (8.5 uA at tt_25)."""
    design = hand.load_design()
    trim = design["trim"]
    device = hand.characterise(CROSS_CORNER, nref=trim["nref"], run_dir=run_dir)
    total = hand.branches(device, hand.corner_entry(CROSS_CORNER), trim["n0"], trim["iu_na"])["total"]
    # 15% still catches a lost branch such as Ibias (2.8 uA) or a doubled one
    return crosscheck.compare(f"supply idd_ua at {CROSS_CORNER} against the hand analysis's branches",
                              figure("supply", CROSS_CORNER, "idd_ua"), total, 0.15)


CROSSCHECKS = [check_supply_frequency_on_the_hand_bench, check_drift_frequency_on_the_hand_bench,
               check_frequency_rises_with_the_code, check_supply_current_on_the_hand_analysis]


if __name__ == "__main__":
    sys.exit(main())
