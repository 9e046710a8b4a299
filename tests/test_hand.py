import math

import pytest

from quench import hand, hand_error

# a made-up device set, close to the kit at tt_25, so the arithmetic runs without ngspice
DEVICE = dict(unit_vsg=1.07, tail_ua=1.05, stage_ua=1.09, bias_ua=0.23, sink_bias_ua=0.5, switch_ohm=534.0, pulse_ua=15.7,
              res_kohm=126.0, pair_gm_us=8.6, load_gm_us=7.9, load_vgs=0.87, pair_vsg=1.0,
              gm_currents_ua=[0.05 * 2 ** point for point in range(9)],
              gm_vsg=[0.884, 0.918, 0.952, 0.987, 1.024, 1.063, 1.108, 1.162, 1.232])


# First-order period

def test_first_order_term_is_one_megahertz_at_the_design_point():
    assert hand.first_order_mhz(1.0, 1.0, 1.0) == 1.0
    assert hand.period_ns(1.0, 1.0, 1.0) == 1000.0


def test_doubling_is_doubles_the_first_order_frequency():
    assert hand.first_order_mhz(2.0, 1.0, 1.0) == 2 * hand.first_order_mhz(1.0, 1.0, 1.0)
    assert hand.period_ns(2.0, 1.0) == hand.period_ns(1.0, 1.0) / 2


def test_a_delay_lowers_the_frequency():
    bare = hand.period_ns(1.0, 1.0)
    assert hand.period_ns(1.0, 1.0, compare_ns=50.0) == bare + 50.0
    assert hand.period_ns(1.0, 1.0, reset_ns=7.0) > bare
    # a floor below ground lengthens the ramp, an offset above VREF too
    assert hand.period_ns(1.0, 1.0, floor=-0.01) == pytest.approx(1010.0)
    assert hand.period_ns(1.0, 1.0, offset=0.01) == pytest.approx(1010.0)


def test_period_refuses_a_dead_current_or_capacitor():
    for is_ua, c_pf in ((0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)):
        with pytest.raises(hand.HandError):
            hand.period_ns(is_ua, c_pf)


# Capacitor with the kit's dw

def test_mim_corners_carry_dw():
    nominal = hand.mim_pf(11.0, 4, "typ")
    assert nominal == pytest.approx(4 * 2e-15 * 11.15 ** 2 * 1e12, rel=1e-9)
    high, low = hand.mim_pf(11.0, 4, "high"), hand.mim_pf(11.0, 4, "low")
    assert 1.12 < high / nominal < 1.15
    assert 0.86 < low / nominal < 0.89
    # smaller units gain more from dw at cap high
    assert hand.mim_pf(5.0, 1, "high") / hand.mim_pf(5.0, 1) > hand.mim_pf(22.0, 1, "high") / hand.mim_pf(22.0, 1)


def test_mim_side_inverts_the_capacitance():
    side = hand.mim_side_um(100.0)
    assert hand.mim_pf(side, 1) * 1e3 == pytest.approx(100.0, rel=2e-3)


# Transconductor

def test_ibias_falls_over_the_ramp_and_is_small_at_vref():
    currents = [hand.ibias_ua(DEVICE, vs / 10) for vs in range(11)]
    assert all(later < earlier for earlier, later in zip(currents, currents[1:]))
    assert currents[-1] < 0.5
    # about (VREF - VS - dVSG) / R at VS = 0
    peak = currents[0]
    replica = DEVICE["sink_bias_ua"] * hand.SIZES["gm"]["w"] / hand.SIZES["replica"]["w"]
    delta = hand.vsg_at(DEVICE, peak) - hand.vsg_at(DEVICE, replica)
    assert peak == pytest.approx((1.0 - delta) / DEVICE["res_kohm"] * 1e3, rel=1e-3)


def test_a_larger_resistor_lowers_ibias():
    larger = dict(DEVICE, res_kohm=2 * DEVICE["res_kohm"])
    assert hand.ibias_ua(larger, 0.0) < hand.ibias_ua(DEVICE, 0.0) * 0.6


# Supply current

def test_branch_lines_add_up_to_the_total():
    entry = hand.corner_entry("tt_25")
    lines = hand.branches(DEVICE, entry, 50, 20.83)
    total = lines.pop("total")
    assert total == pytest.approx(sum(lines.values()), rel=1e-12)
    assert lines["reference"] == hand.IREF_UA
    assert lines["is_array"] == pytest.approx(81 * 20.83e-3)
    assert lines["comparator"] == pytest.approx(DEVICE["tail_ua"] + DEVICE["stage_ua"])


def test_supply_current_rises_with_iu():
    entry = hand.corner_entry("tt_25")
    assert hand.branches(DEVICE, entry, 50, 25.0)["total"] > hand.branches(DEVICE, entry, 50, 20.0)["total"]


# Comparator

def test_comparator_delay_shrinks_with_a_steeper_ramp():
    slow = hand.compare_ns(DEVICE, 0.8, 3.3)
    fast = hand.compare_ns(DEVICE, 1.6, 3.3)
    assert fast < slow
    # the first stage's part goes as one over the square root of the slope
    stronger = dict(DEVICE, pair_gm_us=4 * DEVICE["pair_gm_us"])
    assert hand.compare_ns(stronger, 1.0, 3.3) < hand.compare_ns(DEVICE, 1.0, 3.3)


def test_floor_is_below_ground_and_shrinks_with_capacitance():
    assert hand.floor_mv(1.0, 3.3) < 0
    assert abs(hand.floor_mv(2.0, 3.3)) == pytest.approx(abs(hand.floor_mv(1.0, 3.3)) / 2)


def test_jitter_is_noise_over_slope():
    one = hand.noise_jitter(DEVICE, 1.0, 1000.0, 25)
    two = hand.noise_jitter(DEVICE, 2.0, 1000.0, 25)
    # a steeper ramp shortens the decision, which widens its band: the crossing goes as slope^-3/4
    assert two["crossing_ns"] == pytest.approx(one["crossing_ns"] * 2 ** -0.75)
    assert one["crossing_ns"] == pytest.approx(one["decision_rms_uv"] * 1e-6 / 1e6 * 1e9)
    # the crossing is decided within the first stage's recovery, well under its small-signal band
    assert one["decision_mhz"] < one["bandwidth_mhz"] / 4
    assert one["period_jitter_pct"] == pytest.approx(math.sqrt(2) * one["crossing_ns"] / 1000.0 * 100)


# Design file

def test_design_round_trip(tmp_path):
    path = tmp_path / "design.toml"
    trim = dict(n0=50, nref=24, iu_na=20.833)
    hand.write_design(path, trim, 1.157)
    design = hand.load_design(path)
    assert design["trim"]["n0"] == 50
    assert design["prediction"]["freq_code16_tt_25_mhz"] == pytest.approx(1.157)
    units = [entry for entry in design["device"] if entry["role"] == "reference units"]
    assert units[0]["count"] == 24


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(hand.HandError, match="no design file"):
        hand.load_design(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("[trim\nn0 = 50\n", "does not parse"),
    ("[prediction]\nfreq_code16_tt_25_mhz = 1.1\n", r"no \[trim\]"),
    ("[trim]\nn0 = 50\nnref = 24\niu_na = 20.8\niref_ua = 0.5\n[prediction]\nfreq_code16_tt_25_mhz = \"fast\"\n",
     "positive number"),
    ("[trim]\nn0 = 50\nnref = 24\niu_na = 20.8\niref_ua = 0.5\n[prediction]\nfreq_code16_tt_25_mhz = 1.1\n",
     "no \\[\\[device\\]\\]"),
])
def test_garbled_design_file_fails(tmp_path, text, message):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(hand.HandError, match=message):
        hand.load_design(path)


def test_committed_design_file_reads():
    design = hand.load_design()
    assert design["trim"]["iu_na"] == pytest.approx(design["trim"]["iref_ua"] * 1e3 / design["trim"]["nref"], rel=1e-3)


# Hand bench post script

def test_error_is_relative_to_the_simulation_in_both_orders():
    assert hand_error.error_pct(1.0, 1.1) == pytest.approx(10.0)
    assert hand_error.error_pct(1.1, 1.0) == pytest.approx(100 * 0.1 / 1.1)
    assert hand_error.error_pct(1.0, 0.9) == pytest.approx(10.0)


def test_error_just_past_the_limit_reads_over_it():
    assert hand_error.error_pct(1.0, 1.1001) > 10.0
    assert hand_error.error_pct(1.0, 1.0999) < 10.0


def test_error_refuses_a_zero_frequency():
    with pytest.raises(hand.HandError):
        hand_error.error_pct(0.0, 1.0)


def test_post_script_reads_the_bench_output(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("first = 1e-06\nfreq_mhz = 1.0234\n")
    assert hand_error.simulated_mhz(log) == pytest.approx(1.0234)


@pytest.mark.parametrize("text", ["first = 1e-06\n", "freq_mhz = nan\n", "freq_mhz = \n", "freq_mhz = fast\n"])
def test_post_script_fails_on_garbled_output(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(hand.HandError):
        hand_error.simulated_mhz(log)


def test_post_script_fails_on_missing_output(tmp_path):
    with pytest.raises(hand.HandError):
        hand_error.simulated_mhz(tmp_path / "run.log")
