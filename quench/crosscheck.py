"""Figures of the last sign-off run of the oscillator against the hand analysis or a second simulation.

Sign-off's runs are the only whole oscillator transients, so the comparisons that need one read
that run's folders after `signoff run signoff/quench_osc.toml` (`make crosscheck`)."""

import argparse
import importlib
import math
import re
import sys
from pathlib import Path

from quench import bench

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/quench_osc/spec"
OUT = ROOT / "build/crosscheck"
LIMITS = ROOT / "signoff/quench_osc.limits.toml"
CASES = ROOT / "tests/cases"

# every module that compares one of its bench's figures holds a CROSSCHECKS list
MODULES = (
    "quench.calibrate",
    "quench.trim",
    "quench.sweep",
    "quench.ibias",
    "quench.noise",
)


class CrossError(Exception):
    pass


# Sign-off's run folders

def folder(bench_name, run, runs=RUNS):
    found = Path(runs, bench_name, run)
    if not found.is_dir():
        raise CrossError(f"no run {found}; run `signoff run signoff/quench_osc.toml` first")
    return found


def read(bench_name, run, runs=RUNS):
    """Every 'name = number' that a run of a bench printed, from the deck's run.log and the post script's post.log."""
    place = folder(bench_name, run, runs)
    found = {}
    for name in ("run.log", "post.log"):
        log = place / name
        if name == "run.log" and not log.is_file():
            raise CrossError(f"no {log}")
        if log.is_file():
            try:
                found.update(bench.figures(log.read_text(), required=False))
            except bench.BenchError as error:
                raise CrossError(f"{log}: {error}") from None
    if not found:
        raise CrossError(f"{place} holds no figure")
    return found


def figure(bench_name, run, name, runs=RUNS):
    found = read(bench_name, run, runs)
    if name not in found:
        raise CrossError(f"{bench_name} at {run} printed no {name} (it printed {', '.join(sorted(found))})")
    return found[name]


class Runs:
    """What a check is handed: called as figure(bench, run, name) it returns a number, and it
    finds the netlist, deck and seed of a run for a second simulation."""

    def __init__(self, runs=RUNS):
        self.runs = Path(runs)

    def __call__(self, bench_name, run, name):
        return figure(bench_name, run, name, self.runs)

    def folder(self, bench_name, run):
        return folder(bench_name, run, self.runs)

    def netlist(self, bench_name, run):
        """The cells that sign-off simulated in that run, so that a second run sees the same circuit."""
        cells = self.folder(bench_name, run) / "cells.spice"
        if not cells.is_file():
            raise CrossError(f"no {cells}")
        return cells

    def seed(self, bench_name, run):
        deck = self.folder(bench_name, run) / "run.sp"
        if not deck.is_file():
            raise CrossError(f"no {deck}")
        found = re.findall(r"(?mi)^\.option\s+seed\s*=\s*(\d+)\s*$", deck.read_text())
        if len(found) != 1:
            raise CrossError(f"{deck} sets the seed {len(found)} times, not once")
        return int(found[0])

    def samples(self, bench_name, corner):
        """The mismatch runs of a bench at a corner, by name."""
        place = Path(self.runs, bench_name)
        found = sorted(path.name for path in place.glob(f"{corner}_sample_*") if path.is_dir())
        if not found:
            raise CrossError(f"no mismatch run of {bench_name} at {corner} in {place}")
        return found


# Comparisons

def within(simulated, expected, rel):
    """True when simulated lies within rel of expected, both finite and non-zero."""
    if not all(math.isfinite(value) for value in (simulated, expected)) or expected == 0:
        raise CrossError(f"cannot compare {simulated} with {expected}")
    return abs(simulated - expected) <= rel * abs(expected)


def compare(what, simulated, expected, rel):
    """A line that says how close the two lie, or a CrossError when they lie more than rel apart."""
    line = f"{what}: {simulated:.6g} against {expected:.6g}"
    if not within(simulated, expected, rel):
        raise CrossError(f"{line}, {abs(simulated / expected - 1):.3%} apart where {rel:.3%} is allowed")
    return f"{line}, within {rel:.3%}"


def between(what, value, low, high):
    if not all(math.isfinite(number) for number in (value, low, high)):
        raise CrossError(f"cannot place {what} {value} between {low} and {high}")
    if not low < value < high:
        raise CrossError(f"{what} is {value:.6g}, outside {low:.6g} to {high:.6g}")
    return f"{what}: {value:.6g}, inside {low:.6g} to {high:.6g}"


def second_run(deck, corner, name, netlist, out=OUT, post_command=None, **params):
    """A short deck at a corner on sign-off's cells, in its own folder; its figures, and its post
    script's where one is given."""
    try:
        return bench.run(deck, corner, Path(out, name), includes=[netlist], limits=LIMITS, params=params,
                         post_command=post_command)
    except bench.BenchError as error:
        raise CrossError(f"second run {name}: {error}") from None


def checks(modules=MODULES):
    found = []
    for name in modules:
        module = importlib.import_module(name)
        if not hasattr(module, "CROSSCHECKS"):
            raise CrossError(f"{name} has no CROSSCHECKS list")
        found += list(module.CROSSCHECKS)
    if not found:
        raise CrossError("no comparison to make")
    return found


def listed_misses(modules=MODULES):
    """Comparisons that a module lists in CROSSCHECK_MISSES as known to fail, by name, with the reason.
    They run, are printed and fail nothing, but one that holds fails, so that it leaves the list."""
    found = {}
    for name in modules:
        module = importlib.import_module(name)
        listed = getattr(module, "CROSSCHECK_MISSES", {})
        names = {check.__name__ for check in getattr(module, "CROSSCHECKS", [])}
        stale = sorted(set(listed) - names)
        if stale:
            raise CrossError(f"{name} lists {', '.join(stale)} as a miss, which is none of its comparisons")
        found.update(listed)
    return found


def main(argv=None, modules=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.crosscheck", description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default=RUNS, help="the spec folder of a sign-off run of quench_osc")
    arguments = parser.parse_args(argv)
    modules = MODULES if modules is None else modules
    try:
        found = checks(modules)
        known = listed_misses(modules)
    except (CrossError, ImportError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    runs = Runs(arguments.runs)
    failed = missed = 0
    for check in found:
        reason = known.get(check.__name__)
        # a comparison that cannot run is a miss, whatever stopped it
        try:
            line = check(runs)
        except Exception as error:  # noqa: BLE001
            kind = "" if isinstance(error, CrossError) else f"{type(error).__name__}: "
            if reason:
                missed += 1
                print(f"MISS {check.__name__}: {kind}{error} (a listed miss: {reason})")
            else:
                failed += 1
                print(f"FAIL {check.__name__}: {kind}{error}")
            continue
        if reason:
            failed += 1
            print(f"FAIL {check.__name__}: holds but is listed as a miss, so take it off the list: {line}")
        else:
            print(f"ok   {line}")
    held = len(found) - failed - missed
    print(f"crosscheck: {held} of {len(found)} comparisons hold, {missed} listed miss{'es' if missed != 1 else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
