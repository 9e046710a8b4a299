"""The hand analysis against second simulations of the schematic, one point for each kind of figure."""

from pathlib import Path

import pytest

from quench import bench, hand, hand_error

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/xschem/quench_osc.spice"


@pytest.fixture(scope="module")
def design():
    assert NETLIST.is_file(), "run make first; it netlists the schematic"
    return hand.load_design()


@pytest.fixture(scope="module")
def device(design, tmp_path_factory):
    return hand.characterise("tt_25", nref=design["trim"]["nref"], run_dir=tmp_path_factory.mktemp("devices"))


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    return bench.run(ROOT / "tests/cases/branches_op.sp", "tt_25", tmp_path_factory.mktemp("op"),
                     includes=[NETLIST], limits=hand.LIMITS)


def test_is_array_current_matches_the_unit_count(design, operating_point):
    trim = design["trim"]
    assert operating_point["is_array_ua"] == pytest.approx((trim["n0"] + 31) * trim["iu_na"] * 1e-3, rel=0.02)


def test_branch_currents_match_the_operating_point(device, operating_point):
    assert operating_point["tail_ua"] + operating_point["stage_ua"] == pytest.approx(
        device["tail_ua"] + device["stage_ua"], rel=0.2)
    bias = operating_point["follower_bias_ua"] + operating_point["sink_bias_ua"] + operating_point["sink_ua"]
    assert bias == pytest.approx(device["bias_ua"] + 2 * device["sink_bias_ua"], rel=0.2)
    assert operating_point["ibias_ua"] == pytest.approx(hand.ibias_ua(device, 0.5), rel=0.25)


def test_static_supply_current_adds_up(design, device, operating_point):
    trim = design["trim"]
    static = (hand.IREF_UA + (trim["n0"] + 31) * trim["iu_na"] * 1e-3 + device["tail_ua"] + device["stage_ua"]
              + device["bias_ua"] + 2 * device["sink_bias_ua"] + hand.ibias_ua(device, 0.5))
    assert operating_point["idd_ua"] == pytest.approx(static, rel=0.15)


def test_hand_deck_and_post_script_agree(design, tmp_path):
    """The deck itself is one period at one corner, so it is the short run: its frequency, and
    the post script's error against the design file's prediction."""
    simulated = bench.run(ROOT / "benches/hand.sp", "tt_25", tmp_path, includes=[NETLIST], limits=hand.LIMITS,
                          post_command="python3 -m quench.hand_error")
    predicted = design["prediction"]["freq_code16_tt_25_mhz"]
    assert abs(predicted - simulated["freq_mhz"]) / simulated["freq_mhz"] < 0.10
    assert simulated["error_pct"] == pytest.approx(hand_error.error_pct(simulated["freq_mhz"], predicted), rel=1e-3)
