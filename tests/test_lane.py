import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import edges  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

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


def test_stream_behind_real_bits_is_aligned_on_them():
    before = DATA[-8:]
    stream = list(before[-4:]) + list(DATA)
    errors, _, offset, _ = lane.read_errors(stream, stream, DATA, before=before)
    assert (errors, offset) == (0, 4)
    with pytest.raises(ValueError):
        lane.read_errors(stream, stream, DATA, before=[2] * 8)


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


def test_bits_ahead_of_the_burst_start_whole_bits_earlier():
    burst = lane.Burst(3e-9, [0, 1])
    points = burst.dq(0.7, before=[1, 0, 1])
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    falls = edges.crossings(t, v, 0.35, -1)
    assert falls == pytest.approx([burst.t_data - 2 * lane.UI, burst.t_data], abs=1e-15)
    assert burst.dq(0.7) == lane.nrz(burst.bits, burst.t_data, lane.UI, 0.0, 0.7, lane.EDGE, 0.7)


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


# decks of one burst

def test_burst_split_into_equal_decks_of_whole_nibbles():
    ranges = lane.split_burst(136, 3, 8, 4)
    assert ranges == [(0, 0, 52, 56), (44, 52, 96, 100), (88, 96, 136, 136)]
    owned = [bit for _, own, own_end, _ in ranges for bit in range(own, own_end)]
    assert owned == list(range(136))
    assert [end - first for first, _, _, end in ranges] == [56, 56, 48]


def test_one_deck_carries_the_whole_burst():
    assert lane.split_burst(136, 1, 8, 4) == [(0, 0, 136, 136)]


def test_split_refuses_broken_nibbles_and_empty_decks():
    with pytest.raises(ValueError):
        lane.split_burst(134, 3, 8, 4)
    with pytest.raises(ValueError):
        lane.split_burst(136, 3, 6, 4)
    with pytest.raises(ValueError):
        lane.split_burst(136, 3, 8, 2)
    with pytest.raises(ValueError):
        lane.split_burst(16, 3, 8, 4)
    with pytest.raises(ValueError):
        lane.split_burst(136, 0, 8, 4)


def test_merged_reads_keep_each_error_where_it_was():
    ranges = [(0, 0, 52, 56), (44, 52, 96, 100), (88, 96, 136, 136)]
    flags = [np.zeros(56, bool), np.zeros(56, bool), np.zeros(48, bool)]
    flags[1][3] = True    # bit 47, read again by the second deck
    flags[2][47] = True   # bit 135, the last one
    wrong = lane.merge_reads(136, ranges, flags)
    assert list(np.nonzero(wrong)[0]) == [47, 135]
    flags[0][47] = True   # the same bit misread by both decks counts once
    assert lane.merge_reads(136, ranges, flags).sum() == 2
    flags[0][54] = True   # a bit after the first deck's own, read by two decks
    assert list(np.nonzero(lane.merge_reads(136, ranges, flags))[0]) == [47, 54, 135]


def test_merged_reads_refuse_missing_flags():
    ranges = [(0, 0, 52, 56), (44, 52, 96, 100)]
    with pytest.raises(ValueError):
        lane.merge_reads(100, ranges, [np.zeros(56, bool)])
    with pytest.raises(ValueError):
        lane.merge_reads(100, ranges, [np.zeros(56, bool), np.zeros(55, bool)])
    with pytest.raises(ValueError):
        lane.merge_reads(104, ranges, [np.zeros(56, bool), np.zeros(56, bool)])


def test_stitch_moves_each_piece_into_its_own_window():
    t = np.arange(0, 10e-9, 1e-12)
    first = (t, 0.0, -np.inf, 5e-9, np.full(t.size, 1.0))
    second = (t, 3e-9, 5e-9, np.inf, np.full(t.size, 2.0))
    time, value = lane.stitch([first, second])
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(13e-9 - 1e-12)
    assert np.all(value[time < 5e-9] == 1.0) and np.all(value[time >= 5e-9] == 2.0)
    # the second piece starts 2 ns into its own run
    assert np.count_nonzero(value == 2.0) == pytest.approx(8000, abs=1)


def test_stitch_refuses_gaps_and_empty_windows():
    t = np.arange(0, 10e-9, 1e-12)
    ones = np.ones(t.size)
    with pytest.raises(ValueError):
        lane.stitch([(t, 0.0, -np.inf, 5e-9, ones), (t, 0.0, 6e-9, np.inf, ones)])
    with pytest.raises(ValueError):
        lane.stitch([(t, 0.0, -np.inf, 5e-9, ones), (t, 0.0, 5e-9, 5.0005e-9, ones)])
    with pytest.raises(ValueError):
        lane.stitch([])


def test_dram_driving_from_the_start_releases_at_the_same_time():
    burst = lane.Burst(3e-9, DATA[:16])
    late, early = burst.enable(0.7), burst.enable(0.7, from_start=True)
    assert early[0] == (0.0, 0.7)
    assert early[-2:] == late[-2:]
    assert late[0] == (0.0, 0.0)


def lane_plan(bits):
    burst = lane.Burst(lane.T_PREAMBLE, bits)
    gate = {"phase": 0, "open_rise": 2.149e-9, "close_rise": 8.649e-9}
    streams = {name: list(bits) for name in ["left", "right"] + [f"load{i}" for i in range(7)]}
    before = {name: [1, 0, 0, 1] for name in ("dq", "left", "right")}
    return {"burst": burst, "gate": gate, "own": (8, len(bits)), "streams": streams, "before": before}


def test_lane_deck_runs_past_the_last_eye_window_and_saves_its_probes(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="ss", cells=[])
    plan = lane_plan(DATA[:48])
    codes = {"pu": 26, "pd": 25, "vref": 33, "delay": 53}
    deck = lane.lane_deck(ctx, plan, codes, {"launch_after_tx_rise": 30e-12}, 0.4e-9)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1
    stop = float(tran[0].split()[2])
    last_window = plan["burst"].t_data + 0.4e-9 + (48 + 6) * lane.UI
    assert last_window < stop < last_window + 2 * lane.UI
    assert tran[0].split()[4] == lane.LANE_STEP
    saved = deck.split(".save ")[1].splitlines()[0].split()
    assert saved == [f"v({node})" for node in lane.PROBES] + [f"i(v{name})" for name in lane.METERED]
    assert "Venable enable 0 PWL(\n+ 0.000000e+00 0.665\n" in deck
    # DQ falls for the second of the four bits ahead of the burst
    first_fall = plan["burst"].t_data - 3 * lane.UI - lane.EDGE / 2
    assert f"Vdq_level dram_dq_src 0 PWL(\n+ 0.000000e+00 0.665\n+ {first_fall:.6e} 0.665\n" in deck
