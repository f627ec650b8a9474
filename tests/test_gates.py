import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import gates  # noqa: E402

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

