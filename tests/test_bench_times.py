"""Bench times from a sign-off run's log stamps, on made-up folders and on one real ngspice run."""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from quench import bench_times  # noqa: E402


def step(folder, stem, seconds, start=1.0e9):
    """A step's command and log, stamped seconds apart."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{stem}.log.cmd"
    log = folder / f"{stem}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def run_folder(root, times):
    """spec/BENCH/RUN folders; times maps (bench, run) to (simulation, post or None) seconds."""
    for (bench, run), (simulation, post) in times.items():
        folder = root / "spec" / bench / run
        step(folder, "run", simulation)
        if post is not None:
            step(folder, "post", post)
    return root


def test_benches_add_up_their_runs(tmp_path):
    run_folder(tmp_path, {("calib", "tt_25"): (14.0, 0.5), ("calib", "ss_45"): (12.0, 0.25),
                          ("hand", "tt_25"): (2.0, None)})
    found = bench_times.benches(tmp_path / "spec")
    assert found["calib"] == {"runs": 2, "simulation": pytest.approx(26.0), "post": pytest.approx(0.75),
                              "longest": pytest.approx(14.0)}
    assert found["hand"]["post"] == 0.0


@pytest.mark.parametrize("first, second", [(14.0, 9.0), (9.0, 14.0)])
def test_longest_run_in_both_orders(tmp_path, first, second):
    run_folder(tmp_path, {("trim", "a_first"): (first, None), ("trim", "b_second"): (second, None)})
    assert bench_times.benches(tmp_path / "spec")["trim"]["longest"] == pytest.approx(14.0)


@pytest.mark.parametrize("first, second", [(30.0, 5.0), (5.0, 30.0)])
def test_table_lists_the_costliest_bench_first(tmp_path, first, second):
    run_folder(tmp_path, {("alpha", "tt_25"): (first, None), ("beta", "tt_25"): (second, None)})
    lines = bench_times.table(bench_times.benches(tmp_path / "spec"))
    assert lines[0].startswith("alpha" if first > second else "beta")


def test_faults_read_their_build_and_their_own_runs(tmp_path):
    fault = tmp_path / "faults/reset_depth"
    step(fault, "build", 6.0)
    run_folder(fault / "run", {("calib", "tt_25"): (20.0, 1.0)})
    found = bench_times.faults(tmp_path / "faults")
    assert found["reset_depth"]["build"] == pytest.approx(6.0)
    assert bench_times.total(found["reset_depth"]["benches"]) == pytest.approx(21.0)


def test_report_prints_minutes(tmp_path):
    run_folder(tmp_path, {("calib", "tt_25"): (90.0, 30.0)})
    text = bench_times.report(tmp_path)
    assert "1.50 min" in text and "all benches 2.00 CPU min" in text
    assert "none run" in text


# missing and garbled input

def test_run_that_never_wrote_its_log_fails(tmp_path):
    run_folder(tmp_path, {("calib", "tt_25"): (14.0, None)})
    (tmp_path / "spec/calib/tt_25/run.log").unlink()
    with pytest.raises(bench_times.TimeError, match="wrote no run.log"):
        bench_times.benches(tmp_path / "spec")


def test_log_without_its_command_fails(tmp_path):
    run_folder(tmp_path, {("calib", "tt_25"): (14.0, 1.0)})
    (tmp_path / "spec/calib/tt_25/post.log.cmd").unlink()
    with pytest.raises(bench_times.TimeError, match="start is not known"):
        bench_times.benches(tmp_path / "spec")


def test_run_folder_without_a_run_fails(tmp_path):
    (tmp_path / "spec/calib/tt_25").mkdir(parents=True)
    with pytest.raises(bench_times.TimeError, match="holds no run.log.cmd"):
        bench_times.benches(tmp_path / "spec")


def test_log_older_than_its_command_fails(tmp_path):
    run_folder(tmp_path, {("calib", "tt_25"): (-1.0, None)})
    with pytest.raises(bench_times.TimeError, match="older than"):
        bench_times.benches(tmp_path / "spec")


def test_empty_and_missing_folders_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.TimeError, match="holds no bench run"):
        bench_times.benches(tmp_path / "spec")
    with pytest.raises(bench_times.TimeError, match="no run folder"):
        bench_times.benches(tmp_path / "nothing")
    (tmp_path / "faults").mkdir()
    with pytest.raises(bench_times.TimeError, match="holds no fault"):
        bench_times.faults(tmp_path / "faults")


def test_fault_without_a_build_fails(tmp_path):
    run_folder(tmp_path / "faults/reset_depth/run", {("calib", "tt_25"): (20.0, None)})
    with pytest.raises(bench_times.TimeError, match="no build.log.cmd"):
        bench_times.faults(tmp_path / "faults")


def test_command_line_fails_plainly_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "quench.bench_times", str(tmp_path / "nothing")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and "no run folder" in done.stderr


# one real run, timed a second way

DECK = """RC ladder driven for a while, to take about a second of one core
V1 in 0 sin(0 1 1meg)
R1 in a 1k
C1 a 0 1n
R2 a b 1k
C2 b 0 1n
.control
tran 1n 1m
.endc
.end
"""


def test_stamps_agree_with_the_clock_and_bound_the_cpu_time(tmp_path):
    # The stamps bound the run as signoff writes them. The second measurement is the clock read
    # around the run, and the kernel's count of its CPU time, which one thread cannot exceed;
    # other tests share the cores, so the CPU time is only a lower bound here.
    folder = tmp_path / "spec/rc/tt_25"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True, timeout=300)
    wall = time.time() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    stamped = bench_times.benches(tmp_path / "spec")["rc"]["simulation"]
    assert cpu > 0.3, "the run was too short to time"
    assert stamped == pytest.approx(wall, abs=0.2)
    assert stamped > 0.9 * cpu
