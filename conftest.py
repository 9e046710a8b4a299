"""pytest in parallel: one worker for each core that this process may run on, each with its own run folders."""

import os

import pytest

from quench import bench, hand


def pytest_xdist_auto_num_workers(config):
    # psutil would count the machine's physical cores, not the ones that taskset leaves us
    return len(os.sched_getaffinity(0))


@pytest.fixture(autouse=True, scope="session")
def own_run_folders():
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    bench.RUNS = bench.ROOT / "build/runs" / worker
    characterise = hand.characterise

    # the hand analysis keeps its device runs in one folder for each corner unless told otherwise
    def own_folder(corner, *arguments, run_dir=None, **keywords):
        return characterise(corner, *arguments, run_dir=run_dir or bench.RUNS / "hand" / corner, **keywords)

    hand.characterise = own_folder
    yield
    hand.characterise = characterise
