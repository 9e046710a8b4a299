#!/usr/bin/env python3
"""Runs the second-review study deck at its corners and prints every figure as name = number."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench  # noqa: E402
DECK = HERE / "review2.sp"
RUNS = ROOT / "build/review2"
MINUTES = 10

# corners of signoff/quench_osc.limits.toml in run order, the first one sizing the resistors
CORNERS = ["ff_45", "tt_25", "ss_25"]
PEAK_TARGET = 8.6e-6
START_LENGTHS = {"shifted_rlen": 20.0, "replica_rlen": 30.0}

# trim and period of the plan
UNITS_ON = 56
CODE_TOP = 31
UNIT_CURRENT = 15.6e-9
DELAY = 73e-9
VREF = 1.0
CS_TYPICAL = 1.0e-12
VS_PARASITIC = 50e-15
VS_LOAD = 0.2e-12
FREQ_MIN = 0.97e6
FREQ_MAX = 1.03e6
CAP_LOW_ROUNDED = -0.12

COPIES = [f"{structure}_{supply}" for structure in ("shifted", "replica") for supply in ("2v8", "3v3", "3v6")]
EXPECTED = (
    [f"{what}_ua_{copy}" for copy in COPIES for what in ("peak", "mid", "end", "mean", "rise")]
    + [f"{what}_{structure}" for what in ("rlen_um", "rest_ua", "r_kohm") for structure in ("shifted", "replica")]
    + ["array_pf"]
)

LIMITS = ROOT / "signoff/quench_osc.limits.toml"


class StudyError(Exception):
    pass


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_corner(corner, parameters, run_dir):
    copy = bench.prepare(DECK, corner, Path(run_dir, corner), limits=LIMITS, params=parameters)
    found = bench.figures(bench.simulate(copy, MINUTES))
    return require(found, EXPECTED, corner)


def frequency(capacitance, current, delay=DELAY):
    return 1 / (capacitance * VREF / current + delay)


def unit_bounds(slow_capacitance, fast_capacitance, delay=DELAY):
    lowest = slow_capacitance * VREF / ((1 / FREQ_MIN - delay) * (UNITS_ON + CODE_TOP))
    highest = fast_capacitance * VREF / ((1 / FREQ_MAX - delay) * UNITS_ON)
    return lowest, highest


def margins(unit, slow_capacitance, fast_capacitance, delay=DELAY):
    top = frequency(slow_capacitance, unit * (UNITS_ON + CODE_TOP), delay) / FREQ_MIN - 1
    bottom = 1 - frequency(fast_capacitance, unit * UNITS_ON, delay) / FREQ_MAX
    return top, bottom


def balanced_unit(slow_capacitance, fast_capacitance, step=0.1e-9):
    lowest, highest = unit_bounds(slow_capacitance, fast_capacitance)
    if lowest > highest:
        raise StudyError(f"no unit current meets both ends: {lowest * 1e9:.2f} nA > {highest * 1e9:.2f} nA")
    candidates = [step * count for count in range(math.ceil(lowest / step), math.floor(highest / step) + 1)]
    if not candidates:
        raise StudyError("the unit current window holds no step of 0.1 nA")
    return max(candidates, key=lambda unit: min(margins(unit, slow_capacitance, fast_capacitance)))


def trim_position(capacitance, unit, target=1e6):
    return capacitance * VREF / ((1 / target - DELAY) * unit) - UNITS_ON


def vs_load(arrays):
    typical, slow, fast = arrays["tt_25"], arrays["ss_25"], arrays["ff_45"]
    slow_cs = CS_TYPICAL * slow / typical
    fast_cs = CS_TYPICAL * fast / typical
    fast_rounded = CS_TYPICAL * (1 + CAP_LOW_ROUNDED)
    slow_bare = slow_cs + VS_PARASITIC
    slow_full = slow_bare + VS_LOAD
    fast_bare = fast_cs + VS_PARASITIC
    top_current = UNIT_CURRENT * (UNITS_ON + CODE_TOP)
    room = (1 / FREQ_MIN - DELAY) * top_current / VREF - slow_bare

    unit = balanced_unit(slow_full, fast_bare)
    top_margin, bottom_margin = margins(unit, slow_full, fast_bare)
    lowest, highest = unit_bounds(slow_full, fast_bare)
    _, highest_rounded = unit_bounds(slow_full, fast_rounded + VS_PARASITIC)
    new_room = (1 / FREQ_MIN - DELAY) * unit * (UNITS_ON + CODE_TOP) / VREF - slow_bare
    typical_bare = CS_TYPICAL + VS_PARASITIC
    return {
        "cap_high_pct": (slow / typical - 1) * 100,
        "cap_low_pct": (fast / typical - 1) * 100,
        "f31_ss_bare_mhz": frequency(slow_bare, top_current) / 1e6,
        "f31_ss_loaded_mhz": frequency(slow_full, top_current) / 1e6,
        "largest_load_pf": room * 1e12,
        "unit_min_na": lowest * 1e9,
        "unit_max_na": highest * 1e9,
        "unit_max_rounded_low_na": highest_rounded * 1e9,
        "unit_na": unit * 1e9,
        "margin_code31_pct": top_margin * 100,
        "margin_code0_pct": bottom_margin * 100,
        "largest_load_new_pf": new_room * 1e12,
        "code_tt_bare": trim_position(typical_bare, unit),
        "code_tt_loaded": trim_position(typical_bare + VS_LOAD, unit),
        "code_ss_loaded": trim_position(slow_full, unit),
        "code_ff_bare": trim_position(fast_bare, unit),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=RUNS, help="default build/review2")
    arguments = parser.parse_args(argv)
    try:
        first, *others = CORNERS
        sizing = dict(START_LENGTHS, size_here=1, peak_target=PEAK_TARGET)
        results = {first: run_corner(first, sizing, arguments.run_dir)}
        sized = dict(shifted_rlen=results[first]["rlen_um_shifted"],
                     replica_rlen=results[first]["rlen_um_replica"], size_here=0, peak_target=PEAK_TARGET)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {corner: pool.submit(run_corner, corner, sized, arguments.run_dir) for corner in others}
            results.update({corner: job.result() for corner, job in jobs.items()})
        derived = vs_load({corner: found["array_pf"] for corner, found in results.items()})
    except (StudyError, bench.BenchError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1

    for corner, found in results.items():
        for name, value in found.items():
            print(f"{corner}.{name} = {value:.6g}")
    for name, value in derived.items():
        print(f"vs_load.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
