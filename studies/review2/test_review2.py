import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("review2_run", Path(__file__).with_name("run.py"))
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

def test_missing_figure_fails():
    found = {"peak_ua_shifted_3v3": 6.05564}
    with pytest.raises(study.StudyError, match="end_ua_shifted_3v3"):
        study.require(found, ["peak_ua_shifted_3v3", "end_ua_shifted_3v3"], "tt_25")


def test_corners_come_from_the_limits_file():
    for corner in study.CORNERS:
        assert study.bench.corner(corner, study.LIMITS)["name"] == corner


# period and trim window

def test_first_order_period():
    # 1 pF charged by 1 uA to 1 V takes 1 us, and the delay adds to the period
    assert study.frequency(1e-12, 1e-6, delay=0) == pytest.approx(1e6)
    assert study.frequency(1e-12, 2e-6, delay=0) == pytest.approx(2e6)
    assert study.frequency(1e-12, 1e-6, delay=73e-9) == pytest.approx(1e6 / 1.073)


def test_unit_window_edges():
    slow, fast = 1.386e-12, 0.923e-12
    lowest, highest = study.unit_bounds(slow, fast)
    top = study.UNITS_ON + study.CODE_TOP
    assert study.frequency(slow, lowest * top) == pytest.approx(study.FREQ_MIN)
    assert study.frequency(slow, lowest * 0.995 * top) < study.FREQ_MIN
    assert study.frequency(fast, highest * study.UNITS_ON) == pytest.approx(study.FREQ_MAX)
    assert study.frequency(fast, highest * 1.005 * study.UNITS_ON) > study.FREQ_MAX


def test_balanced_unit_sits_inside_the_window():
    slow, fast = 1.386e-12, 0.923e-12
    unit = study.balanced_unit(slow, fast)
    top, bottom = study.margins(unit, slow, fast)
    assert top > 0 and bottom > 0
    assert abs(top - bottom) < 0.01
    for neighbour in (unit - 0.1e-9, unit + 0.1e-9):
        assert min(study.margins(neighbour, slow, fast)) <= min(top, bottom)


def test_empty_window_fails():
    with pytest.raises(study.StudyError, match="no unit current"):
        study.balanced_unit(1.6e-12, 0.85e-12)


def test_trim_position_at_the_design_point():
    unit = 1e-12 * study.VREF / ((1e-6 - study.DELAY) * (study.UNITS_ON + 16))
    assert study.trim_position(1e-12, unit) == pytest.approx(16)
    assert study.trim_position(1.1e-12, unit) > 16 > study.trim_position(0.9e-12, unit)
