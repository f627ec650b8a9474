import copy
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import zq  # noqa: E402


def params(hot_shift=0):
    """Legs falling 8 ohm a code from 400 ohm, so code 20 is exactly 240 ohm."""
    pu = [400.0 - 8.0 * code for code in range(32)]
    pd = [410.0 - 8.0 * code for code in range(32)]
    shifted = lambda table: [table[max(code - hot_shift, 0)] for code in range(32)]  # noqa: E731
    return {"temp": 25.0, "legs": {"pu_ohm": pu, "pd_ohm": pd, "step_temp": 75.0,
                                   "pu_ohm_step": shifted(pu), "pd_ohm_step": shifted(pd)}}


def curved():
    """Legs whose step shrinks with the code, like the built trims."""
    pu = [120.0 + 4000.0 / (code + 12.0) for code in range(32)]
    pd = [118.0 + 4100.0 / (code + 12.5) for code in range(32)]
    return {"temp": 0.0, "legs": {"pu_ohm": pu, "pd_ohm": pd, "step_temp": 50.0,
                                  "pu_ohm_step": [value * 1.04 for value in pu],
                                  "pd_ohm_step": [value * 1.04 for value in pd]}}


# nodes and decisions

def test_pin_node_known_answers():
    table = params()
    assert zq.node_fraction(table, 0, 20, 0) == pytest.approx(0.5)
    assert zq.node_fraction(table, 0, 0, 0) == pytest.approx(240 / 640)
    assert zq.node_fraction(table, 0, 0, 0, pin="open") == 1.0
    assert zq.node_fraction(table, 0, 0, 0, pin="short") == 0.0


def test_internal_node_is_pull_down_over_both():
    table = params()
    assert zq.node_fraction(table, 1, 20, 21) == pytest.approx(242 / (242 + 240))


def test_leg_interpolates_over_temperature():
    table = params(hot_shift=2)
    assert zq.leg_ohm(table, "pu", 10, 50.0) == pytest.approx((320 + 336) / 2)
    assert zq.leg_ohm(table, "pu", 10, 25.0) == pytest.approx(320.0)


def test_lsb_is_one_code_step_at_the_pin():
    table = params()
    step = zq.node_fraction(table, 0, 21, 0) - zq.node_fraction(table, 0, 20, 0)
    assert zq.lsb_fraction(table) == pytest.approx(step)
    assert step > 0


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_swap_turns_the_offset(offset):
    comparator = zq.Comparator(params(), offset)
    first = zq.search(comparator, 0, 0)
    second = zq.search(comparator, 0, 1)
    low, high = (first, second) if offset > 0 else (second, first)
    assert low < 20 < high
    assert 3 <= high - low <= 5


def test_searches_end_on_the_weak_side():
    comparator = zq.Comparator(params())
    assert zq.search(comparator, 0, 0) == 20
    # pull-down against the replica at 20 (240 ohm): code 21 gives 242 ohm, still weak
    assert zq.search(comparator, 1, 0, 20) == 21


# rounding rule

def test_rounding_rules():
    assert zq.pull_up_code(5, 5) == 5
    assert zq.pull_up_code(5, 6) == 6
    assert zq.pull_down_code(5, 5) == 6
    assert zq.pull_down_code(5, 6) == 6
    assert zq.pull_down_code(31, 31) == 31


@pytest.mark.parametrize("table", [params(), curved()])
def test_rule_keeps_both_within_one_and_a_half_lsb(table):
    worst = [0.0, 0.0]
    for step in range(25):
        pin = 237.6 + 0.2 * step
        for offset in (-1.0, -0.5, 0.0, 0.5, 1.0):
            result = zq.calibrate(zq.Comparator(table, offset, pin_ohm=pin))
            worst[0] = max(worst[0], abs(zq.error_lsb(table, "pu", result["pu_code"], pin)))
            worst[1] = max(worst[1], abs(zq.error_lsb(table, "pd", result["pd_code"], pin)))
    assert worst[0] <= 1.0
    assert worst[1] <= 1.5


def test_rounding_down_would_break_the_rule():
    # both searches end weak, so the pull-down halved down would land 1.6 LSB weak
    table = curved()
    result = zq.calibrate(zq.Comparator(table, pin_ohm=238.0))
    down = (result["pd_results"][0] + result["pd_results"][1]) // 2
    assert zq.error_lsb(table, "pd", down, 238.0) > 1.5
    assert abs(zq.error_lsb(table, "pd", result["pd_code"], 238.0)) <= 1.5


# flags

def test_open_and_shorted_pin_are_flagged():
    for pin in ("open", "short"):
        result = zq.calibrate(zq.Comparator(params(), pin=pin))
        assert result["range_flag"]


def test_spread_flag_above_nine_codes_only():
    # 4.5 LSB leaves the pull-up results 9 codes apart, 5 LSB 10
    assert not zq.calibrate(zq.Comparator(params(), 3.0))["spread_flag"]
    assert not zq.calibrate(zq.Comparator(params(), 4.5))["spread_flag"]
    assert zq.calibrate(zq.Comparator(params(), 5.0))["spread_flag"]
    assert zq.calibrate(zq.Comparator(params(), -5.0))["spread_flag"]


# short ZQ

def test_tracker_walks_to_the_threshold():
    tracker = zq.Tracker(10)
    compares = 0
    while not tracker.done:
        tracker.step(tracker.trial() <= 13)
        compares += 1
    assert (tracker.code, compares) == (13, 4)


def test_tracker_walks_down():
    tracker = zq.Tracker(10)
    compares = 0
    while not tracker.done:
        tracker.step(tracker.trial() <= 7)
        compares += 1
    assert (tracker.code, compares) == (7, 5)


def test_short_zq_without_drift_takes_two_compares_a_swap_state():
    assert zq.short_zq_ns(params()) == pytest.approx((8 * 2 + 5) * 2.0)


def test_short_zq_after_three_codes_of_drift():
    assert zq.short_zq_ns(params(hot_shift=3)) == pytest.approx((16 * 2 + 5) * 2.0)


def test_short_zq_follows_full_calibration_at_the_new_temperature():
    table = curved()
    cold = zq.Comparator(table, 1.5)
    hot = zq.Comparator(table, 1.5, temp=50.0)
    tracked = zq.short_zq(hot, zq.calibrate(cold))
    assert tracked["finished"]
    full = zq.calibrate(hot)
    assert tracked["pu_results"] == full["pu_results"]
    assert tracked["pd_results"] == full["pd_results"]


# garbled input

def test_missing_or_garbled_legs_raise():
    table = params()
    del table["legs"]["pd_ohm_step"]
    with pytest.raises(KeyError):
        zq.leg_ohm(table, "pu", 3)
    table = params()
    table["legs"]["pu_ohm"][4] = math.nan
    with pytest.raises(ValueError):
        zq.leg_ohm(table, "pu", 3)
    table = params()
    table["legs"]["pd_ohm"] = table["legs"]["pd_ohm"][:31]
    with pytest.raises(ValueError):
        zq.leg_ohm(table, "pd", 3)
    table = copy.deepcopy(params())
    table["legs"]["step_temp"] = 25.0
    with pytest.raises(ValueError):
        zq.Comparator(table)


def test_bad_arguments_raise():
    with pytest.raises(ValueError):
        zq.node_fraction(params(), 2, 0, 0)
    with pytest.raises(ValueError):
        zq.node_fraction(params(), 0, 0, 0, pin="floating")
    with pytest.raises(ValueError):
        zq.leg_ohm(params(), "pu", 32)
    with pytest.raises(ValueError):
        zq.Comparator(params(), math.inf)


def test_slow_corner_calibrates_at_the_lower_table_and_heats_up():
    # The slow corner sits at 100 C and its second table at 50 C. The same
    # drift as params(hot_shift=3) seen from the other end must cost the same.
    rising = params(hot_shift=3)
    legs = rising["legs"]
    falling = {"temp": 100.0, "legs": {"pu_ohm": legs["pu_ohm_step"], "pd_ohm": legs["pd_ohm_step"],
                                       "step_temp": 50.0,
                                       "pu_ohm_step": legs["pu_ohm"], "pd_ohm_step": legs["pd_ohm"]}}
    assert zq.leg_ohm(falling, "pu", 10, temp=50.0) == pytest.approx(legs["pu_ohm"][10])
    assert zq.short_zq_ns(falling) == pytest.approx(zq.short_zq_ns(rising))
