import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from idle_check import busy_windows, idle_check, settle_check  # noqa: E402


def burst(opened=1000.0, closed=5000.0, rx_last=4500.0):
    """One read: the gate open from OPENED to CLOSED, rx_clk toggling up to RX_LAST, four tx_clk rises after."""
    events = [(opened, "gate", "gate_open", 1)]
    events += [(time, "rx_clk", "rx_clk", index % 2) for index, time in
               enumerate(range(int(opened) + 1000, int(rx_last) + 1, 250))]
    events.append((closed, "gate", "gate_open", 0))
    events += [(closed + 250.0 + 500.0 * index, "tx_rise", "tx_clk", 1) for index in range(4)]
    return sorted(events, key=lambda event: event[0])


def with_changes(events, *times):
    changes = [(time, "code", "deskew_code", index) for index, time in enumerate(times)]
    return sorted(events + changes, key=lambda event: event[0])


def test_window_runs_to_the_third_tx_rise():
    assert busy_windows(burst()) == [(1000.0, 6250.0)]


def test_changes_between_reads_pass():
    result = idle_check(with_changes(burst(), 500.0, 8000.0))
    assert result["violations"] == []
    assert result["changes"] == 2
    assert result["worst"]["margin_ps"] == 500.0


def test_change_inside_the_gate_window_fails():
    result = idle_check(with_changes(burst(), 3000.0))
    assert [change["time_ps"] for change in result["violations"]] == [3000.0]
    assert result["worst"]["margin_ps"] == -2000.0


def test_change_two_tx_rises_after_the_close_fails():
    result = idle_check(with_changes(burst(), 5800.0))
    assert len(result["violations"]) == 1
    assert result["worst"]["margin_ps"] == -450.0


def test_change_at_the_third_tx_rise_fails():
    assert len(idle_check(with_changes(burst(), 6250.0))["violations"]) == 1


def test_change_while_rx_clk_still_toggles_fails():
    events = burst(rx_last=6500.0)
    assert busy_windows(events) == [(1000.0, 6750.0)]
    assert len(idle_check(with_changes(events, 6600.0))["violations"]) == 1


def test_gate_left_open_has_no_end():
    events = [(1000.0, "gate", "gate_open", 1), (90000.0, "code", "vref_code", 33)]
    assert idle_check(events)["worst"]["margin_ps"] == -89000.0


def test_worst_is_the_smallest_margin_in_either_order():
    assert idle_check(with_changes(burst(), 6450.0, 9000.0))["worst"]["time_ps"] == 6450.0
    assert idle_check(with_changes(burst(), 0.0, 6450.0))["worst"]["time_ps"] == 6450.0
    assert idle_check(with_changes(burst(), 2000.0, 3500.0))["worst"]["time_ps"] == 3500.0
    assert idle_check(with_changes(burst(), 3500.0, 5000.0))["worst"]["time_ps"] == 3500.0


@pytest.mark.parametrize("trace", [
    [],
    None,
    burst(),
    [(0.0, "code", "vref_code", 33)],
    [(2000.0, "gate", "gate_open", 1), (1000.0, "code", "vref_code", 33)],
    [(1000.0, "gate", "gate_open", 0), (2000.0, "code", "vref_code", 33)],
    [(1000.0, "gate", "gate_open", 1), (1500.0, "gate", "gate_open", 1), (2000.0, "code", "vref_code", 33)],
    [(1000.0, "strobe", "dqs", 1), (2000.0, "code", "vref_code", 33)],
    [(float("nan"), "gate", "gate_open", 1), (2000.0, "code", "vref_code", 33)],
    [(1000.0, "gate", "gate_open"), (2000.0, "code", "vref_code", 33)],
])
def test_garbled_or_empty_trace_raises(trace):
    with pytest.raises(ValueError):
        idle_check(trace)


# ladder settling before the next read

def ladder_changes(events, *changes):
    found = [(time, "code", name, 1) for time, name in changes]
    return sorted(events + found, key=lambda event: event[0])


def test_settled_change_passes_and_reports_its_distance():
    trace = ladder_changes(burst(opened=30000.0, closed=34000.0, rx_last=33500.0), (5000.0, "vref_high_code"))
    result = settle_check(trace, ("vref_high_code", "vref_low_code"), 20000.0)
    assert result["violations"] == []
    assert result["closest_ps"] == 25000.0


def test_change_too_close_to_the_next_open_fails():
    trace = ladder_changes(burst(opened=30000.0, closed=34000.0, rx_last=33500.0), (15000.0, "vref_low_code"))
    result = settle_check(trace, ("vref_high_code", "vref_low_code"), 20000.0)
    assert [(change["pin"], change["to_open_ps"]) for change in result["violations"]] == [("vref_low_code", 15000.0)]


@pytest.mark.parametrize("order", [(2000.0, 12000.0), (12000.0, 2000.0)])
def test_closest_change_is_found_in_either_order(order):
    changes = [(order[0], "vref_high_code"), (order[1], "dfe_enable")]
    trace = ladder_changes(burst(opened=30000.0, closed=34000.0, rx_last=33500.0), *changes)
    result = settle_check(trace, ("vref_high_code", "dfe_enable"), 20000.0)
    assert result["closest_ps"] == 18000.0
    assert [change["time_ps"] for change in result["violations"]] == [12000.0]


def test_change_with_no_later_read_is_not_judged():
    trace = ladder_changes(burst(), (9000.0, "vref_high_code"))
    result = settle_check(trace, ("vref_high_code",), 20000.0)
    assert (result["changes"], result["judged"], result["violations"]) == (1, 0, [])


def test_other_pins_and_garbled_input_raise():
    with pytest.raises(ValueError):
        settle_check(ladder_changes(burst(), (500.0, "deskew_code")), ("vref_high_code",), 20000.0)
    with pytest.raises(ValueError):
        settle_check([], ("vref_high_code",), 20000.0)
    with pytest.raises(ValueError):
        settle_check(ladder_changes(burst(), (500.0, "vref_high_code")), ("vref_high_code",), 0.0)
    with pytest.raises(ValueError):
        settle_check([(1.0, "gate", "gate_open", 1), (0.0, "code", "vref_high_code", 3)], ("vref_high_code",), 1.0)
