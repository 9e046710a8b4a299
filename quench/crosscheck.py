"""Figures of the last sign-off run of the oscillator against the hand analysis or a second simulation.

Sign-off's runs are the only whole oscillator transients, so the comparisons that need one read
that run's folders after `signoff run signoff/quench_osc.toml` (`make crosscheck`)."""

import argparse
import importlib
import math
import sys
from pathlib import Path

from quench import bench

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/signoff/quench_osc/spec"

# every module that compares one of its bench's figures holds a CROSSCHECKS list
MODULES = ()


class CrossError(Exception):
    pass


def read(bench_name, run, runs=RUNS):
    """Every 'name = number' that a run of a bench printed, from the deck's run.log and the post script's post.log."""
    folder = Path(runs, bench_name, run)
    if not folder.is_dir():
        raise CrossError(f"no run {folder}; run `signoff run signoff/quench_osc.toml` first")
    found = {}
    for name in ("run.log", "post.log"):
        log = folder / name
        if name == "run.log" and not log.is_file():
            raise CrossError(f"no {log}")
        if log.is_file():
            try:
                found.update(bench.figures(log.read_text(), required=False))
            except bench.BenchError as error:
                raise CrossError(f"{log}: {error}") from None
    if not found:
        raise CrossError(f"{folder} holds no figure")
    return found


def figure(bench_name, run, name, runs=RUNS):
    found = read(bench_name, run, runs)
    if name not in found:
        raise CrossError(f"{bench_name} at {run} printed no {name} (it printed {', '.join(sorted(found))})")
    return found[name]


def within(simulated, expected, rel):
    """True when simulated lies within rel of expected, both finite and non-zero."""
    if not all(math.isfinite(value) for value in (simulated, expected)) or expected == 0:
        raise CrossError(f"cannot compare {simulated} with {expected}")
    return abs(simulated - expected) <= rel * abs(expected)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.crosscheck", description=__doc__.split("\n")[0])
    parser.add_argument("--runs", default=RUNS, help="the spec folder of a sign-off run of quench_osc")
    arguments = parser.parse_args(argv)
    failed = 0
    try:
        found = checks()
    except (CrossError, ImportError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    for check in found:
        try:
            print(f"ok   {check(lambda *where: figure(*where, runs=arguments.runs))}")
        except CrossError as error:
            failed += 1
            print(f"FAIL {check.__name__}: {error}")
    print(f"crosscheck: {len(found) - failed} of {len(found)} comparisons hold")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
