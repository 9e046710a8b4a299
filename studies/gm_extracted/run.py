#!/usr/bin/env python3
"""Runs the Ibias bench and the loop-node capacitance deck with the extracted transconductor in place of the schematic one."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench, swap_cell  # noqa: E402

NODES_DECK = HERE / "nodes.sp"
IBIAS_DECK = ROOT / "benches/ibias.sp"
LIMITS = ROOT / "signoff/quench_osc.limits.toml"
NETLIST = ROOT / "build/xschem/quench_osc.spice"
EXTRACTED = ROOT / "build/extracted/qo_gm.spice"
RUNS = ROOT / "build/gm_extracted"
MINUTES = 10

NODES = ["sense", "lift", "upper", "lower"]
# each compensation capacitor by its plates, top first, as the extraction writes it
CAPACITORS = {"csense": ("sense", "vss"), "cvssense": ("vs", "sense"), "cvslift": ("vs", "lift")}
POINTS = {"ss_25": 2.8, "ff_45": 3.6}
ALL_POINTS = [(corner, vdd) for corner in ("tt_25", "tt_45", "ss_25", "ss_45", "ff_25", "ff_45") for vdd in (2.8, 3.3, 3.6)]
LIMIT = {"peak_ua": (4.0, None), "end_ua": (None, 0.5), "rise_ua": (None, 0.05)}


class StudyError(Exception):
    pass


def resized(text, sides):
    """A qo_gm subcircuit with its compensation capacitors drawn at new square sides (um), in
    either the schematic's or the extraction's spelling."""
    out = text
    for name, side in sides.items():
        top, bottom = CAPACITORS[name]
        line = re.compile(rf"^X\S+\s+{top}\s+{bottom}\s+sky130_fd_pr__cap_mim_m3_1\s.*$", re.M | re.I)
        found = line.findall(out)
        if len(found) != 1:
            raise StudyError(f"qo_gm has {len(found)} capacitors from {top} to {bottom}, not one")
        new = re.sub(r"\b([wl])=\S+", lambda m: f"{m.group(1)}={side:g}", found[0], flags=re.I)
        out = out.replace(found[0], new)
    return out


def cell_text(netlist_text, name="qo_gm"):
    start, end = swap_cell.subcircuit(netlist_text, name, "the netlist")
    return netlist_text[start:end]


def netlists(run_dir, extracted, sides):
    if not NETLIST.is_file():
        raise StudyError(f"no netlist {NETLIST}: run make views")
    if not extracted.is_file():
        raise StudyError(f"no extracted cell {extracted}: run signoff extract signoff/quench_osc.toml qo_gm")
    schematic = NETLIST.read_text()
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    paths = {}
    for view, cell in (("schematic", cell_text(schematic)), ("extracted", extracted.read_text())):
        path = Path(run_dir, f"quench_osc_{view}_gm.spice")
        path.write_text(swap_cell.swap(schematic, "qo_gm", resized(cell, sides)))
        paths[view] = path
    return paths


def nodes(netlist, run_dir):
    copy = bench.prepare(NODES_DECK, "tt_25", run_dir, includes=[netlist], limits=LIMITS)
    found = bench.figures(bench.simulate(copy, MINUTES))
    missing = [node for node in NODES if f"c_{node}" not in found]
    if missing:
        raise StudyError(f"{copy} printed no capacitance for {', '.join(missing)}")
    return {node: found[f"c_{node}"] for node in NODES}


def ibias(netlist, corner, vdd, run_dir):
    found = bench.run(IBIAS_DECK, corner, run_dir, includes=[netlist], limits=LIMITS, params={"vdd": vdd},
                      post_command="python3 -m quench.ibias")
    missing = [name for name in LIMIT if name not in found]
    if missing:
        raise StudyError(f"the ibias bench at {corner} and {vdd} V printed no {', '.join(missing)}")
    return {name: found[name] for name in LIMIT}


def verdict(figures):
    failed = []
    for name, (low, high) in LIMIT.items():
        if (low is not None and figures[name] < low) or (high is not None and figures[name] > high):
            failed.append(name)
    return "meets" if not failed else "fails " + ", ".join(failed)


def side(text):
    name, _, value = text.partition("=")
    if name not in CAPACITORS:
        raise argparse.ArgumentTypeError(f"--side wants one of {', '.join(CAPACITORS)}, not {name!r}")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"--side wants NAME=UM, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--side", type=side, action="append", default=[], metavar="NAME=UM",
                        help="draw a compensation capacitor at this square side, in both views")
    parser.add_argument("--all", action="store_true", help="every corner at 2.8, 3.3 and 3.6 V, not only the two of the review")
    parser.add_argument("--extracted-only", action="store_true", help="run the Ibias bench on the extracted view alone")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--run-dir", type=Path, default=RUNS)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        paths = netlists(arguments.run_dir, arguments.extracted, dict(arguments.side))
        points = ALL_POINTS if arguments.all else list(POINTS.items())
        views = ["extracted"] if arguments.extracted_only else list(paths)
        jobs = [(view, corner, vdd) for view in views for corner, vdd in points]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            capacitance = {view: pool.submit(nodes, path, arguments.run_dir / f"nodes-{view}") for view, path in paths.items()}
            runs = {job: pool.submit(ibias, paths[job[0]], job[1], job[2], arguments.run_dir / f"ibias-{job[0]}-{job[1]}-{job[2]:g}")
                    for job in jobs}
            capacitance = {view: future.result() for view, future in capacitance.items()}
            runs = {job: future.result() for job, future in runs.items()}
    except (StudyError, bench.BenchError, swap_cell.SwapError) as error:
        print(f"gm_extracted: {error}", file=sys.stderr)
        return 1

    print("node capacitance at tt_25 with VS at 0.05 V (fF): schematic, extracted, change")
    for node in NODES:
        before, after = capacitance["schematic"][node], capacitance["extracted"][node]
        print(f"c_{node}: {before:.1f} {after:.1f} {(after / before - 1) * 100:+.0f}%")
    print("ibias bench: peak_ua end_ua rise_ua")
    for (view, corner, vdd), figures in runs.items():
        print(f"{view} {corner} {vdd:g} V: {figures['peak_ua']:.3f} {figures['end_ua']:.4f} {figures['rise_ua']:.4f} {verdict(figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
