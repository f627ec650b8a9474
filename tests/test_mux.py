import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mux  # noqa: E402
import spicerun  # noqa: E402


# crossings

def test_crossings_interpolate_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    wave = [0.0, 0.0, 1.0, 1.0, 0.0]
    assert np.allclose(mux.crossings(time, wave, 0.25), [1.25, 3.75])
    assert np.allclose(mux.crossings(time, wave, 0.25, "rise"), [1.25])
    assert np.allclose(mux.crossings(time, wave, 0.25, "fall"), [3.75])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        mux.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        mux.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(ValueError):
        mux.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# margins against a window

def test_window_margins_known_answer():
    assert mux.window_margins([10.0, 70.0, 230.0], 100.0, 150.0) == (30.0, 80.0)


def test_window_margins_capture_edge():
    assert mux.window_margins([10.0, 70.0, 230.0], 100.0, 100.0) == (30.0, 130.0)


def test_window_margins_negative_inside_window():
    assert mux.window_margins([10.0, 120.0, 230.0], 100.0, 150.0) == (-20.0, -30.0)


def test_window_margins_swapped_edges_raise():
    with pytest.raises(ValueError):
        mux.window_margins([10.0, 230.0], 150.0, 100.0)


@pytest.mark.parametrize("crossings", [None, [], [math.nan, 20.0]])
def test_window_margins_missing_input_raises(crossings):
    with pytest.raises(ValueError):
        mux.window_margins(crossings, 100.0, 150.0)


def test_window_margins_one_sided_signal_is_unbounded():
    assert mux.window_margins([10.0], 100.0, 150.0) == (90.0, math.inf)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margins_takes_each_side_from_its_own_window(order):
    # first window: setup 30, hold 80; second: setup 70, hold 20
    windows = [(100.0, 150.0), (300.0, 350.0)][::order]
    assert mux.worst_margins([70.0, 230.0, 370.0], windows) == (30.0, 20.0)


def test_worst_margins_without_windows_or_crossings_raise():
    with pytest.raises(ValueError):
        mux.worst_margins([70.0, 230.0], [])
    with pytest.raises(ValueError):
        mux.worst_margins([10.0], [(100.0, 150.0), (300.0, 350.0)])


# clock edges and skew

def test_edge_times_rise_and_fall():
    # 0 to 1 in 10 units, back down in 20 units
    time = [0.0, 10.0, 20.0, 30.0, 50.0, 60.0]
    wave = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert np.allclose(sorted(mux.edge_times(time, wave, 0.0, 1.0)), [6.0, 12.0])


def test_edge_times_skip_a_runt():
    # a dip to 0.4 between two full edges of 10 units
    time = [0.0, 10.0, 20.0, 30.0, 33.0, 36.0, 50.0, 60.0, 70.0]
    wave = [0.0, 0.0, 1.0, 1.0, 0.4, 1.0, 1.0, 0.0, 0.0]
    assert np.allclose(sorted(mux.edge_times(time, wave, 0.0, 1.0)), [6.0, 6.0])


def test_edge_times_flat_or_inverted_raise():
    with pytest.raises(ValueError):
        mux.edge_times([0.0, 1.0, 2.0], [0.5, 0.5, 0.5], 0.0, 1.0)
    with pytest.raises(ValueError):
        mux.edge_times([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.0, 0.0)


def test_pair_skew_worst_in_either_order():
    assert mux.pair_skew([0.0, 100.0], [1.0, 105.0], 20.0) == pytest.approx(5.0)
    assert mux.pair_skew([1.0, 105.0], [0.0, 100.0], 20.0) == pytest.approx(5.0)


def test_pair_skew_missing_partner_raises():
    with pytest.raises(ValueError):
        mux.pair_skew([0.0, 100.0], [1.0], 20.0)
    with pytest.raises(ValueError):
        mux.pair_skew([], [1.0], 20.0)


# stimulus

def test_data_pwl_changes_after_launch():
    text = mux.data_pwl([1, 1, 0], [0.0, 500e-12, 1000e-12], 0.7)
    values = [float(token) for token in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    expected = [(0.0, 0.0), (30e-12, 0.0), (55e-12, 0.7), (1030e-12, 0.7), (1055e-12, 0.0)]
    assert np.allclose(points, expected)


# launch comparison

def launch_run(latency, errors=0, bits=48):
    return {"bits_checked": bits, "bit_errors": errors, "latency_ps": latency,
            "tx_data_setup_ps": 80.0, "tx_data_hold_ps": 120.0}


def test_launch_same_place_same_bits():
    figures = mux.launch_figures(launch_run(620.0), launch_run(621.5))
    assert (figures["tx_launch_moves"], figures["tx_launch_errors"]) == (0, 0)


@pytest.mark.parametrize("later", ["early", "late"])
def test_launch_a_word_later_moves_four_bits(later):
    runs = {"early": launch_run(620.0), "late": launch_run(620.0)}
    runs[later] = launch_run(1120.0, errors=1)
    figures = mux.launch_figures(runs["early"], runs["late"])
    assert (figures["tx_launch_moves"], figures["tx_launch_errors"]) == (4, 1)


def test_launch_takes_the_smaller_margins():
    early, late = launch_run(620.0), launch_run(620.0)
    early["tx_data_hold_ps"], late["tx_data_setup_ps"] = 30.0, 45.0
    figures = mux.launch_figures(early, late)
    assert (figures["tx_launch_setup_ps"], figures["tx_launch_hold_ps"]) == (45.0, 30.0)


def test_launch_garbled_raises():
    with pytest.raises(ValueError):
        mux.launch_figures(launch_run(620.0), {"bits_checked": 48, "bit_errors": 0})
    with pytest.raises(ValueError):
        mux.launch_figures(launch_run(620.0), launch_run(float("nan")))
    with pytest.raises(ValueError):
        mux.launch_figures(launch_run(620.0), launch_run(620.0, bits=44))


# transistors

def test_serialiser_at_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=mux.CELLS)
    figures = mux.measure(ctx, words=12)
    margins = {name: value for name, value in figures.items() if name.endswith(("_setup_ps", "_hold_ps"))}
    assert len(margins) == 10
    assert all(value > 0 for value in margins.values()), margins
    assert figures["bits_ok"], figures
    assert figures["bits_checked"] == 48
    assert figures["first_toggle_edge"] == 1
