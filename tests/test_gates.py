import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import gates  # noqa: E402
import lane  # noqa: E402

STROBE_EDGES = 1e-9 + 125e-12 * np.arange(40)


# launch comparison

def test_same_edges_do_not_move():
    events = [1.53e-9, 4.02e-9]
    assert gates.edge_moves(STROBE_EDGES, events, [1.535e-9, 4.03e-9]) == 0


@pytest.mark.parametrize("late_event", [0, 1])
def test_a_moved_event_counts_its_edges(late_event):
    first = np.array([1.53e-9, 4.02e-9])
    second = first.copy()
    second[late_event] += 250e-12  # two strobe edges later
    assert gates.edge_moves(STROBE_EDGES, first, second) == 2
    assert gates.edge_moves(STROBE_EDGES, second, first) == 2


def test_moves_against_the_right_edges():
    # 5 ps apart, but on either side of the strobe edge at 1.5 ns
    assert gates.edge_moves(STROBE_EDGES, [1.498e-9], [1.503e-9]) == 1


@pytest.mark.parametrize("first, second", [
    ([1.5e-9], [1.5e-9, 2e-9]),
    ([], []),
    ([np.nan], [1.5e-9]),
])
def test_edge_moves_garbled_raises(first, second):
    with pytest.raises(ValueError):
        gates.edge_moves(STROBE_EDGES, first, second)


# the lane's gate settings

TIMING = {
    "tx_rises": 0.16e-9 + 0.5e-9 * np.arange(40),
    "static_window": (0.45e-9, 0.95e-9),
    "open_after_tx_rise": [700e-12, 825e-12, 950e-12, 1075e-12],
    "close_after_tx_rise": [680e-12, 805e-12, 930e-12, 1055e-12],
}


def test_lane_gate_opens_in_the_preamble_and_arms_in_its_window():
    close_window = (7.007e-9, 7.257e-9)
    gate = lane.choose_gate(TIMING, 3e-9, close_window)
    assert 3.47e-9 <= gate["open_at"] <= 3.93e-9
    assert close_window[0] + 20e-12 <= gate["close_at"] <= close_window[1] - 20e-12
    assert gate["open_at"] == pytest.approx(gate["open_rise"] + TIMING["open_after_tx_rise"][gate["phase"]])
    assert gate["close_at"] == pytest.approx(
        gate["close_rise"] + TIMING["close_after_tx_rise"][gate["close_phase"]])


def test_lane_gate_without_a_position_raises():
    narrow = dict(TIMING, static_window=(0.40e-9, 0.43e-9))
    with pytest.raises(ValueError):
        lane.choose_gate(narrow, 3e-9, (7.007e-9, 7.257e-9))
