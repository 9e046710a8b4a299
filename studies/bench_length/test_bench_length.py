"""The study scripts refuse what they cannot rerun."""

import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


def rerun(*arguments):
    return subprocess.run(["bash", str(HERE / "rerun_step.sh"), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60)


def sign_off_folder(root, deck):
    folder = root / "spec/trim/tt_25"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "post.log.cmd").write_text("cd /x && bash -e -o pipefail -c 'python3 -m quench.trim'\n")
    (root / "spice").mkdir()
    (root / "spice/.spiceinit").write_text("set num_threads=1\n")
    return root


def test_wrong_argument_count_fails():
    done = rerun("only", "two")
    assert done.returncode == 2 and "usage" in done.stderr


def test_missing_run_folder_fails(tmp_path):
    done = rerun(tmp_path / "nothing", "trim", "tt_25", "1n", tmp_path / "out")
    assert done.returncode == 1 and "no " in done.stderr


def test_deck_without_its_supply_fails(tmp_path):
    # the post script's supply comes from the deck, never from the corner's name
    run = sign_off_folder(tmp_path / "run", "* run at tt, 3.6 V, 25 C\n.temp 25\n.control\ntran 2n 5u\n.endc\n.end\n")
    done = rerun(run, "trim", "tt_25", "1n", tmp_path / "out")
    assert done.returncode == 1 and "does not give its process, .param vdd and .temp" in done.stderr


def test_deck_without_a_step_to_change_fails(tmp_path):
    run = sign_off_folder(tmp_path / "run", "title\n.control\ntran 0.01u 5u\n.endc\n.end\n")
    done = rerun(run, "trim", "tt_25", "1n", tmp_path / "out")
    assert done.returncode == 1 and "no tran line with a step in ns" in done.stderr


def test_long_decks_want_pairs_of_bench_and_corner(tmp_path):
    done = subprocess.run(["bash", str(HERE / "long_decks.sh"), str(tmp_path / "work"), "trim"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "usage" in done.stderr
