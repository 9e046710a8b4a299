"""CPU time of each bench in a sign-off run, read from the time stamps of its logs.

signoff writes a step's command line to NAME.log.cmd as it starts the step and streams its
output into NAME.log, so the two files' modification times bound the step. Every ngspice run is
one thread and signoff starts no more runs than there are cores, so a run's time between the two
stamps is its CPU time."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/quench_osc"


class TimeError(Exception):
    pass


def step_seconds(folder, stem):
    """Seconds from NAME.log.cmd to the last write of NAME.log, or None where the step has no command."""
    command = Path(folder, f"{stem}.log.cmd")
    log = Path(folder, f"{stem}.log")
    if not command.is_file():
        if log.is_file():
            raise TimeError(f"{log} has no {command.name}, so its start is not known")
        return None
    if not log.is_file():
        raise TimeError(f"{folder}: {stem} started and wrote no {log.name}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{log} is older than {command.name}")
    return seconds


def benches(spec):
    """Runs, simulation seconds, post-script seconds and the longest run of each bench under spec/."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"no run folder {spec}")
    found = defaultdict(lambda: {"runs": 0, "simulation": 0.0, "post": 0.0, "longest": 0.0})
    for bench_folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            simulation = step_seconds(run, "run")
            if simulation is None:
                raise TimeError(f"{run} holds no run.log.cmd")
            post = step_seconds(run, "post") or 0.0
            entry = found[bench_folder.name]
            entry["runs"] += 1
            entry["simulation"] += simulation
            entry["post"] += post
            entry["longest"] = max(entry["longest"], simulation)
    if not found:
        raise TimeError(f"{spec} holds no bench run")
    return dict(found)


def faults(folder):
    """Build seconds and the benches' times of each fault under faults/."""
    folder = Path(folder)
    if not folder.is_dir():
        raise TimeError(f"no fault folder {folder}")
    found = {}
    for fault in sorted(path for path in folder.iterdir() if path.is_dir()):
        build = step_seconds(fault, "build")
        if build is None:
            raise TimeError(f"{fault} holds no build.log.cmd")
        found[fault.name] = {"build": build, "benches": benches(fault / "run/spec")}
    if not found:
        raise TimeError(f"{folder} holds no fault")
    return found


def total(entries):
    return sum(entry["simulation"] + entry["post"] for entry in entries.values())


def table(entries, indent=""):
    lines = []
    for name, entry in sorted(entries.items(), key=lambda item: -(item[1]["simulation"] + item[1]["post"])):
        lines.append(f"{indent}{name:16s} {entry['runs']:4d} runs  {entry['simulation'] / 60:7.2f} min  "
                     f"post {entry['post'] / 60:5.2f} min  longest run {entry['longest']:6.1f} s")
    return lines


def report(run):
    run = Path(run)
    spec = benches(run / "spec")
    lines = ["spec, by bench:"] + table(spec, "  ") + [f"  all benches {total(spec) / 60:.2f} CPU min"]
    fault_folder = run / "faults"
    if fault_folder.is_dir():
        lines.append("faults:")
        for name, fault in faults(fault_folder).items():
            lines.append(f"  {name}: build {fault['build']:.0f} s, benches {total(fault['benches']) / 60:.2f} CPU min")
            lines += table(fault["benches"], "    ")
    else:
        lines.append(f"faults: no folder {fault_folder}, none run")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.bench_times", description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=str(RUN), help="a sign-off run folder (default: build/signoff/quench_osc)")
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.run))
    except TimeError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
