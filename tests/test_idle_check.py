import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from idle_check import busy_windows, idle_check  # noqa: E402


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
