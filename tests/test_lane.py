import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import edges  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402

DATA = measure.prbs7(136, 0x7F)


def captured(data, lead_bits, drop_end=0):
    """A stream as the lane captures it: LEAD_BITS idle ones, then the data."""
    stream = [1] * lead_bits + list(data)
    return stream[:len(stream) - drop_end] if drop_end else stream


# read_errors

def test_clean_stream_has_no_errors_at_its_offset():
    stream = captured(DATA, 4)
    errors, bits, offset, wrong = lane.read_errors(stream, stream, DATA)
    assert (errors, bits, offset) == (0, 136, 4)
    assert not wrong.any()


def test_rotated_stream_found_at_other_offset():
    stream = captured(DATA, 3)
    errors, _, offset, _ = lane.read_errors(stream, stream, DATA)
    assert (errors, offset) == (0, 5)


def test_planted_errors_counted_where_they_are():
    early = captured(DATA, 4)
    late = list(early)
    early[4 + 10] ^= 1
    late[4 + 100] ^= 1
    errors, _, _, wrong = lane.read_errors(early, late, DATA)
    assert errors == 2
    assert list(np.nonzero(wrong)[0]) == [10, 100]


def test_lost_last_nibble_counts_as_four_errors():
    stream = captured(DATA, 4, drop_end=4)
    errors, bits, _, wrong = lane.read_errors(stream, stream, DATA)
    assert (errors, bits) == (4, 136)
    assert wrong[-4:].all() and not wrong[:-4].any()


def test_inverted_stream_is_all_wrong():
    stream = [1 - bit for bit in captured(DATA, 4)]
    errors, _, _, _ = lane.read_errors(stream, stream, DATA)
    assert errors > 50


def test_garbled_capture_raises():
    stream = captured(DATA, 4)
    stream[20] = 2
    with pytest.raises(ValueError):
        lane.read_errors(stream, stream, DATA)
    with pytest.raises(ValueError):
        lane.read_errors(stream[:-1], captured(DATA, 4), DATA)
    with pytest.raises(ValueError):
        lane.read_errors([], [], DATA)


# capture_window

def test_capture_window_known_answer():
    captures = [550e-12, 1050e-12]
    changes = [445e-12, 675e-12, 990e-12, 1100e-12]
    setup, hold = lane.capture_window(captures, changes)
    assert setup == pytest.approx(60e-12)
    assert hold == pytest.approx(50e-12)


def test_capture_window_picks_worst_in_both_orders():
    first = lane.capture_window([500e-12, 1000e-12], [480e-12, 530e-12, 900e-12, 1090e-12])
    second = lane.capture_window([500e-12, 1000e-12], [400e-12, 590e-12, 990e-12, 1030e-12])
    assert first == pytest.approx((20e-12, 30e-12))
    assert second == pytest.approx((10e-12, 30e-12))


def test_capture_window_without_changes_raises():
    with pytest.raises(ValueError):
        lane.capture_window([500e-12], [])


# code choices

def test_vref_code_at_typical_levels():
    # 34 ohm against 48 ohm at 0.7 V: low 0.290 V, middle 0.707 VDDQ, code 32.4
    assert lane.choose_vref_code(0.7, 48.0) == 32


def test_vref_code_follows_the_termination():
    assert lane.choose_vref_code(0.7, 96.0) < lane.choose_vref_code(0.7, 48.0) - 5
    with pytest.raises(ValueError):
        lane.choose_vref_code(0.7, 1.0)


def test_delay_code_nearest_modulo_one_ui():
    target = 67.5e-12
    near_start = [68e-12, 100e-12, 150e-12, 160e-12]
    near_end = [10e-12, 100e-12, 150e-12, 190e-12]
    assert lane.choose_delay_code(near_start, target) == 0
    assert lane.choose_delay_code(near_end, target) == 3
    assert lane.choose_delay_code(near_end[::-1], target) == 0


def test_delay_code_garbled_table_raises():
    with pytest.raises(ValueError):
        lane.choose_delay_code([], 60e-12)
    with pytest.raises(ValueError):
        lane.choose_delay_code([1e-12, float("nan")], 60e-12)


# stimulus

def test_nrz_edges_are_centred_on_bit_edges():
    points = lane.nrz([0, 1, 1, 0], 1e-9, 125e-12, 0.0, 0.7, 40e-12, 0.7)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    falls = edges.crossings(t, v, 0.35, -1)
    rises = edges.crossings(t, v, 0.35, 1)
    assert falls == pytest.approx([1e-9, 1.375e-9], abs=1e-15)
    # the last rise is the return to the idle level after the bits
    assert rises == pytest.approx([1.125e-9, 1.5e-9], abs=1e-15)


def test_strobe_pattern_has_preamble_data_and_postamble():
    burst = lane.Burst(3e-9, DATA[:16])
    pattern = burst.strobe_pattern()
    assert pattern[:8] == [0, 0, 0, 0, 1, 0, 1, 0]
    assert pattern[8:24] == [1, 0] * 8
    assert pattern[24:] == [1, 0, 0]
    assert burst.t_release - burst.t_postamble == pytest.approx(375e-12)


# crossings

def test_crossings_known_answer_and_direction():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * (t - 100e-12))
    rises = edges.crossings(t, v, 0.35, 1)
    falls = edges.crossings(t, v, 0.35, -1)
    assert rises == pytest.approx([100e-12, 600e-12], abs=2e-14)
    assert falls == pytest.approx([350e-12, 850e-12], abs=2e-14)


def test_crossings_garbled_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        edges.crossings(t, np.full(10, 0.1), 0.35, 1)
    with pytest.raises(ValueError):
        edges.crossings(t[::-1], np.zeros(11), 0.35, 1)
    with pytest.raises(ValueError):
        edges.crossings(t, np.full(11, np.nan), 0.35, 1)
    with pytest.raises(ValueError):
        edges.first_after([1e-9], 2e-9)


# gate timing

TIMING = {
    "tx_rises": 1.149e-9 + 0.5e-9 * np.arange(400),
    "static_window": (0.382e-9, 0.913e-9),
    "open_after_tx_rise": [185e-12, 306e-12, 436e-12, 556e-12],
}


def test_gate_opens_in_preamble_and_shuts_in_postamble_window():
    close_window = (7.257e-9, 7.507e-9)
    gate = lane.choose_gate(TIMING, 3e-9, close_window)
    assert 3.382e-9 < gate["open_at"] < 3.913e-9
    assert close_window[0] < gate["close_at"] < close_window[1]
    # both edges keep the same phase, so they are whole tx_clk periods apart
    periods = (gate["close_at"] - gate["open_at"]) / 0.5e-9
    assert periods == pytest.approx(round(periods))
    assert (gate["phase"], gate["open_at"]) == (0, pytest.approx(3.834e-9))


def test_gate_close_window_moves_the_phase():
    early = lane.choose_gate(TIMING, 3e-9, (7.007e-9, 7.257e-9))
    late = lane.choose_gate(TIMING, 3e-9, (7.257e-9, 7.507e-9))
    assert early["phase"] != late["phase"]
    assert 7.007e-9 < early["close_at"] < 7.257e-9


def test_gate_without_an_edge_in_the_preamble_raises():
    narrow = dict(TIMING, static_window=(0.400e-9, 0.410e-9))
    with pytest.raises(ValueError):
        lane.choose_gate(narrow, 3e-9, (7.257e-9, 7.507e-9))


def test_unknown_corner_fails_with_the_list_of_corners(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        lane.main(["lane", "--corner", "xx", "--folder", str(tmp_path / "xx")])
    assert stop.value.code == 2
    assert "tt, ss, ff" in capsys.readouterr().err
    assert not (tmp_path / "xx").exists()
