"""Runs one bench deck at one corner of a limits file and prints the figures that it writes."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/primitives.limits.toml"
CELLS = ROOT / "build/spice"
RUNS = ROOT / "build/runs"
MINUTES = 30

# the settings that sign-off's runs start with: one thread, no model checks, ten digits in every
# file and HSPICE compatibility, which also reads the kit's models three times faster
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|unknown subckt|unable to find definition|could not find|cannot open|can't open"
    r"|^\s*undefined parameter|is not a valid .* line|singular matrix|no such vector",
    re.I,
)


class BenchError(Exception):
    pass


def corner(name, limits=LIMITS):
    limits = Path(limits)
    if not limits.is_file():
        raise BenchError(f"no limits file {limits}")
    corners = tomllib.loads(limits.read_text()).get("corner", [])
    found = [entry for entry in corners if entry.get("name") == name]
    if not found:
        known = ", ".join(entry.get("name", "?") for entry in corners) or "none"
        raise BenchError(f"no corner {name} in {limits} (it has: {known})")
    entry = dict(found[0])
    missing = [key for key in ("process", "vdd", "temp") if key not in entry]
    if missing:
        raise BenchError(f"corner {name} in {limits} lacks {', '.join(missing)}")
    entry.setdefault("res", "typ")
    entry.setdefault("cap", "typ")
    passives = (entry["res"], entry["cap"])
    if passives != ("typ", "typ") and not set(passives) <= {"low", "high"}:
        raise BenchError(f"corner {name}: give res and cap together, each low or high")
    return entry


def model_lines(entry):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    library = Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise BenchError(f"no model library {library}")
    process = entry["process"]
    if entry["res"] == entry["cap"] == "typ":
        return [f'.lib "{library}" {process}']

    # The kit pairs low and high passives with typical transistors only (sections ll, hh,
    # hl, lh), so we write out the process section with its passive files swapped.
    section = re.search(rf"^\.lib {process}[ \t]*\n(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not section:
        raise BenchError(f"no section {process} in {library}")
    swaps = {"res_nom": f"res_{entry['res']}", "cap_nom": f"cap_{entry['cap']}",
             "res_typical__cap_typical": f"res_{entry['res']}__cap_{entry['cap']}"}
    lines, swapped = [], 0
    for line in section[1].splitlines():
        if line.startswith(".include"):
            name = line.split()[1].strip("\"'")
            for old, new in swaps.items():
                if old in name:
                    name, swapped = name.replace(old, new), swapped + 1
            path = library.parent / name
            if not path.is_file():
                raise BenchError(f"section {process} of {library} needs {path}, which is missing")
            lines.append(f'.include "{path}"')
        elif line.startswith("."):
            lines.append(line)
    if swapped < 4:
        raise BenchError(f"section {process} of {library} does not name the passive files to swap")
    return lines


def instantiated(text):
    names, control = [], False
    for line in re.sub(r"\n[ \t]*\+", " ", text).splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and word.startswith("x"):
            words = [part for part in line.split() if "=" not in part and part.lower() != "params:"]
            if len(words) > 2 and words[-1] not in names:
                names.append(words[-1])
    return names


def header(entry, deck_text, cells=CELLS, includes=None, params=None):
    lines = model_lines(entry)
    lines += [".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in params.items()))
    if includes:
        files = [Path(path).resolve() for path in includes]
        for path in files:
            if not path.is_file():
                raise BenchError(f"no include file {path}")
    else:
        files = [Path(cells, f"{name}.spice").resolve() for name in instantiated(deck_text)]
        files = [path for path in files if path.is_file()]
    lines += [f'.include "{path}"' for path in files]
    return "\n".join(lines) + "\n"


def prepare(deck, corner_name, run_dir=None, cells=CELLS, includes=None, limits=LIMITS, params=None):
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"no deck {deck}")
    text = deck.read_text()
    title, _, body = text.partition("\n")
    entry = corner(corner_name, limits)
    params = dict(params or {})
    # a row's `at` moves the corner's own supply or temperature
    for key in ("vdd", "temp"):
        if key in params:
            entry[key] = params.pop(key)
    run_dir = Path(run_dir or RUNS / f"{deck.stem}-{corner_name}")
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = run_dir / deck.name
    copy.write_text(f"{title}\n{header(entry, text, cells, includes, params)}{body}")
    (run_dir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return copy


def simulate(copy, minutes=MINUTES):
    if not shutil.which("ngspice"):
        raise BenchError("ngspice not found on PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(copy.parent))
    try:
        done = subprocess.run(["ngspice", "-b", copy.name], cwd=copy.parent, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {copy}") from None
    log = copy.with_suffix(".log")
    log.write_text(done.stdout + ("\n* stderr\n" + done.stderr if done.stderr else ""))
    # post scripts read the deck's output as run.log, as they do under sign-off
    (copy.parent / "run.log").write_text(done.stdout)

    errors = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice error in {copy}: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {copy} (see {log})")
    return done.stdout


def figures(text, required=True, once=False):
    """Every 'name = number' line of a run's output. With once, a name printed twice fails, for
    output where each figure stands once; a deck's run.log may repeat a meas name from run to run."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        if once and match[1] in found:
            raise BenchError(f"{match[1]} is printed twice")
        value = match[2].split()[0] if match[2].split() else ""
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"figure line does not parse: {line.strip()!r}")
        found[match[1]] = number
    if required and not found:
        raise BenchError("the deck printed no figure ('name = number')")
    return found


def post(command, run_dir, corner_name, limits=LIMITS, params=None, minutes=MINUTES):
    """Runs a bench's post script in its run folder, with the variables that sign-off sets."""
    entry = corner(corner_name, limits)
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(run_dir).resolve()), SIGNOFF_CORNER=corner_name,
                       SIGNOFF_PROCESS=str(entry["process"]), SIGNOFF_VDD=str(entry["vdd"]),
                       SIGNOFF_TEMP=str(entry["temp"]), SIGNOFF_SEED="1")
    for name, value in (params or {}).items():
        environment[f"SIGNOFF_{name.upper()}"] = str(value)
    try:
        done = subprocess.run(command, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"post script {command!r} ran past {minutes} minutes") from None
    if done.returncode != 0:
        raise BenchError(f"post script {command!r} failed: {done.stderr.strip() or done.stdout.strip()}")
    return figures(done.stdout)


def run(deck, corner_name, run_dir=None, cells=CELLS, includes=None, limits=LIMITS, params=None, post_command=None):
    copy = prepare(deck, corner_name, run_dir, cells, includes, limits, params)
    # a deck whose post script measures everything may print no figure of its own
    found = figures(simulate(copy), required=not post_command)
    if post_command:
        found.update(post(post_command, copy.parent, corner_name, limits, params))
    return found


def parameter(text):
    name, _, value = text.partition("=")
    try:
        return name.strip(), float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--param wants NAME=NUMBER, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quench.bench", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", default=CELLS, help="folder of NAME.spice subcircuits (default build/spice)")
    parser.add_argument("--include", nargs="+", action="extend", metavar="FILE",
                        help="subcircuit files to include in place of the cells folder")
    parser.add_argument("--run-dir", help="default build/runs/DECK-CORNER")
    parser.add_argument("--limits", default=LIMITS, help="file with the [[corner]] tables")
    parser.add_argument("--param", type=parameter, action="append", default=[], metavar="NAME=NUMBER",
                        help="a .param of the deck, as a row's `at` sets it (vdd=2.8)")
    parser.add_argument("--post", metavar="COMMAND", help="post script to run in the run folder, as sign-off does")
    arguments = parser.parse_args(argv)
    params = dict(arguments.param)
    try:
        found = run(arguments.deck, arguments.corner, arguments.run_dir, arguments.cells,
                    arguments.include, arguments.limits, params, arguments.post)
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
