import re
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


# slip_errors

def test_clean_stream_has_no_errors_at_its_slip():
    stream = [1, 0, 1] + list(DATA)
    errors, bits, wrong = lane.slip_errors(stream, stream, DATA, 3)
    assert (errors, bits) == (0, 136)
    assert not wrong.any()


def test_wrong_slip_reads_errors():
    stream = [1, 0, 1] + list(DATA)
    assert lane.slip_errors(stream, stream, DATA, 2)[0] > 40
    assert lane.slip_errors(stream, stream, DATA, 4)[0] > 40


def test_planted_errors_counted_where_they_are():
    early = [1, 1] + list(DATA)
    late = list(early)
    early[2 + 10] ^= 1
    late[2 + 100] ^= 1
    errors, _, wrong = lane.slip_errors(early, late, DATA, 2)
    assert errors == 2
    assert list(np.nonzero(wrong)[0]) == [10, 100]


def test_lost_last_nibble_counts_as_four_errors():
    stream = [1] + list(DATA[:-4])
    errors, bits, wrong = lane.slip_errors(stream, stream, DATA, 1)
    assert (errors, bits) == (4, 136)
    assert wrong[-4:].all() and not wrong[:-4].any()


def test_garbled_capture_raises():
    stream = list(DATA)
    with pytest.raises(ValueError):
        lane.slip_errors(stream[:-1], stream, DATA, 0)
    with pytest.raises(ValueError):
        lane.slip_errors(stream, stream, DATA, -1)
    with pytest.raises(ValueError):
        lane.slip_errors(stream, stream, DATA, 1.5)


# training codes in the lane

CODES = {"gate_open_count": 3, "gate_phase": 2, "gate_close_count": 9, "gate_close_phase": 1}
RISES = 0.61e-9 + 0.5e-9 * np.arange(60)


def test_read_command_is_the_first_whose_preamble_is_late_enough():
    index, preamble = lane.read_command(RISES, earliest=2.0e-9, latency=1.5e-9)
    assert index == 0 and preamble == pytest.approx(2.11e-9)
    index, preamble = lane.read_command(RISES, earliest=2.2e-9, latency=1.5e-9)
    assert index == 1 and preamble == pytest.approx(2.61e-9)
    with pytest.raises(ValueError):
        lane.read_command(RISES[:2], earliest=5e-9, latency=1.5e-9)


def test_gate_positions_follow_the_logic_counts():
    gate = lane.gate_positions(CODES, RISES, 2, 1, [0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9])
    assert gate["open_rise"] == pytest.approx(RISES[5])
    assert gate["close_rise"] == pytest.approx(RISES[11])
    assert gate["open_at"] == pytest.approx(RISES[5] + 0.4e-9)
    assert (gate["phase"], gate["close_phase"]) == (2, 1)
    # a seamless burst of four words keeps the gate open three reads longer
    longer = lane.gate_positions(CODES, RISES, 2, 4, [0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9])
    assert longer["close_rise"] == pytest.approx(RISES[23])
    assert longer["open_rise"] == gate["open_rise"]


def test_gate_positions_refuse_broken_words_and_short_clocks():
    with pytest.raises(ValueError):
        lane.gate_positions(CODES, RISES, 2, 1.5, [0.2e-9] * 4)
    with pytest.raises(ValueError):
        lane.gate_positions(CODES, RISES[:10], 2, 1, [0.2e-9] * 4)
    with pytest.raises(ValueError):
        lane.gate_positions(dict(CODES, gate_close_count=2), RISES, 2, 1, [0.2e-9] * 4)


def test_byte_slip_is_the_most_common():
    assert lane.byte_slip([1, 1, 2, 1, 1, 1, 1, 1]) == 1
    assert lane.byte_slip([2, 2, 2, 1, 1, 3, 3, 3][::-1]) == 2
    assert lane.byte_slip([3, 3, 3, 3, 2, 2, 2, 2]) == 2
    with pytest.raises(ValueError):
        lane.byte_slip([1] * 7)
    with pytest.raises(ValueError):
        lane.byte_slip([1] * 7 + [9])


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


def test_unknown_corner_fails_with_the_list_of_corners(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        lane.main(["lane", "--corner", "xx", "--folder", str(tmp_path / "xx")])
    assert stop.value.code == 2
    assert "tt, ss, ff" in capsys.readouterr().err
    assert not (tmp_path / "xx").exists()


# decks of one burst

def test_burst_split_into_decks_of_whole_words():
    ranges = lane.split_words(8, 3, 24, 4)
    assert ranges == [(0, 0, 56, 64), (32, 56, 88, 96), (64, 88, 128, 128)]
    owned = [bit for _, own, own_end, _ in ranges for bit in range(own, own_end)]
    assert owned == list(range(128))
    for first, own, own_end, end in ranges:
        assert first % 16 == 0 and end % 16 == 0
        assert own - first >= 24 or first == 0
        assert end - own_end >= 4 or end == 128


def test_one_deck_carries_the_whole_burst():
    assert lane.split_words(8, 1, 24, 4) == [(0, 0, 128, 128)]


def test_split_refuses_broken_words_and_empty_decks():
    with pytest.raises(ValueError):
        lane.split_words(7.5, 3, 24, 4)
    with pytest.raises(ValueError):
        lane.split_words(8, 0, 24, 4)
    with pytest.raises(ValueError):
        lane.split_words(1, 8, 24, 4)
    with pytest.raises(ValueError):
        lane.split_words(8, 2, -8, 4)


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
    burst = lane.Burst(2.11e-9, bits)
    gate = {"phase": 0, "close_phase": 2, "open_rise": 2.149e-9, "close_rise": 8.649e-9}
    streams = {name: list(bits) for name in ["left", "right"] + [f"load{i}" for i in range(7)]}
    before = {name: [1, 0, 0, 1] for name in ("dq", "left", "right")}
    return {"burst": burst, "gate": gate, "own": (8, len(bits)), "streams": streams, "before": before,
            "skew": 25e-12, "cells": {"rise": 37, "fall": 45}}


DESKEW = {"rise": [30, 31, 32, 33, 34, 35, 36, 37], "fall": [20, 21, 22, 23, 24, 25, 26, 45]}


def lane_codes():
    return {"pu": 26, "pd": 25, "vref": 33, "delay": 53, "deskew": DESKEW}


def test_lane_deck_runs_past_the_last_eye_window_and_saves_its_probes(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="ss", cells=[])
    plan = lane_plan(DATA[:48])
    deck = lane.lane_deck(ctx, plan, lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1
    stop = float(tran[0].split()[2])
    last_window = plan["burst"].t_data + 0.4e-9 + (48 + 6) * lane.UI
    assert last_window < stop < last_window + 2 * lane.UI
    assert tran[0].split()[4] == lane.LANE_STEP
    saved = deck.split(".save ")[1].splitlines()[0].split()
    assert saved == [f"v({node})" for node in lane.PROBES] + [f"i(v{name})" for name in lane.METERED]
    assert "Venable enable 0 PWL(\n+ 0.000000e+00 0.665\n" in deck
    # DQ falls for the second of the four bits ahead of the burst, 25 ps late
    first_fall = plan["burst"].t_data + 25e-12 - 3 * lane.UI - lane.EDGE / 2
    assert f"Vdq_level dram_dq_src 0 PWL(\n+ 0.000000e+00 0.665\n+ {first_fall:.6e} 0.665\n" in deck


# per-bit skews and deskew codes

def test_bit_skews_follow_the_bench_dram():
    assert lane.bit_skew(7) == pytest.approx(25e-12)
    assert lane.bit_skew(0) == pytest.approx(-25e-12)
    assert lane.bit_skew(2) == pytest.approx(-12e-12)
    for bit in (-1, 8, 1.5, True):
        with pytest.raises(ValueError):
            lane.bit_skew(bit)


def test_skew_delays_a_line_and_an_early_skew_advances_it():
    burst = lane.Burst(3e-9, [0, 1, 0])
    for skew in (25e-12, -12e-12):
        points = burst.dq(0.7, skew=skew, delay=0.4e-9)
        t = np.array([p[0] for p in points])
        v = np.array([p[1] for p in points])
        falls = edges.crossings(t, v, 0.35, -1)
        assert falls == pytest.approx([burst.t_data + 0.4e-9 + skew, burst.t_data + 0.4e-9 + skew + 2 * lane.UI],
                                      abs=1e-15)


def dq_first_fall(deck, name):
    """Time of the first fall of a DQ-like source in the deck, from its PWL text."""
    text = deck.split(f"V{name} ")[1].split(" )")[0]
    points = [tuple(float(value) for value in line[1:].split()) for line in text.splitlines()[1:]]
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    return edges.crossings(t, v, v.max() / 2, -1)[0]


def test_each_line_of_the_deck_arrives_by_its_own_bit_skew(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    bits = [0] * 8 + list(DATA[8:48])
    plan = lane_plan(bits)
    plan["before"] = {name: [1, 1, 1, 1] for name in ("dq", "left", "right")}
    deck = lane.lane_deck(ctx, plan, lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET)
    t_data = plan["burst"].t_data
    # DQ and its neighbours come with bit 7, the load slices with their own bits
    for name in ("dq_level", "left_level", "right_level"):
        assert dq_first_fall(deck, name) == pytest.approx(t_data + 25e-12, abs=1e-15)
    for index, skew in enumerate((-25.0, 3.0, -12.0, -2.0, 18.0, -21.0, 9.0)):
        assert dq_first_fall(deck, f"load{index}") == pytest.approx(t_data + 0.4e-9 + skew * 1e-12, abs=1e-15)


def test_code_37_ties_d5_d2_and_d0_high():
    assert lane.deskew_pins(37) == "vdd_deskew 0 vdd_deskew 0 0 vdd_deskew"
    assert lane.deskew_pins(32) == "0 0 0 0 0 vdd_deskew"
    for code in (-1, 64, 3.0, True):
        with pytest.raises(ValueError):
            lane.deskew_pins(code)


def test_deck_sets_every_slicer_cell_at_its_bit_code(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    deck = lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET)
    fields = deck.split("Xslice ")[1].splitlines()[0].split()
    assert fields[1:5] == ["vref7", "vrefl7", "ck_r7", "ck_f7"]
    # both cells at the plan's codes, and dfe_en low
    assert fields[-18:-6] == (lane.deskew_pins(37) + " " + lane.deskew_pins(45)).split()
    assert fields[-6:] == ["0", "vdd_slice", "vdd_deskew", "vddq_dq", "0", "dq_slice"]
    for index in range(7):
        for group in ("rise", "fall"):
            line = next(line for line in deck.splitlines() if line.startswith(f"Xdeskew_{group}{index} "))
            fields = line.split()
            assert fields[1] == f"ck_{group[0]}{index}"
            assert " ".join(fields[2:8]) == lane.deskew_pins(DESKEW[group][index])
            assert fields[8:12] == ["vdd_deskew", lane.slicer_clock(group, index), "vdd_deskew", "0"]
            load = next(line for line in deck.splitlines() if line.startswith(f"Xload_{group}{index} "))
            assert load.split()[3] == lane.slicer_clock(group, index)
            # the held low cell of the same edge takes the same code, its enable low, and clocks a slicer on VrefL
            line = next(line for line in deck.splitlines() if line.startswith(f"Xdeskew_{group}_low{index} "))
            fields = line.split()
            assert fields[1] == f"ck_{group[0]}{index}"
            assert " ".join(fields[2:8]) == lane.deskew_pins(DESKEW[group][index])
            assert fields[8] == "0"
            low = next(line for line in deck.splitlines() if line.startswith(f"Xload_{group}_low{index} "))
            assert low.split()[1:4] == [f"load_dq{index}", f"vrefl{index}", fields[9]]
    assert "Xdeskew_rise7" not in deck and "Xload_rise7" not in deck


def test_deskew_codes_split_by_bit_and_group():
    codes = {"deskew_codes": [10 + value for value in range(16)]}
    found = lane.deskew_codes(codes)
    assert found["rise"] == [10, 12, 14, 16, 18, 20, 22, 24]
    assert found["fall"] == [11, 13, 15, 17, 19, 21, 23, 25]


@pytest.mark.parametrize("codes", [
    {},
    {"deskew_codes": None},
    {"deskew_codes": [32] * 15},
    {"deskew_codes": [32] * 15 + [64]},
    {"deskew_codes": [32] * 15 + [-1]},
    {"deskew_codes": [32] * 15 + [31.5]},
    {"deskew_codes": [32] * 15 + [True]},
])
def test_missing_or_garbled_deskew_codes_fail(codes):
    with pytest.raises(ValueError):
        lane.deskew_codes(codes)


def test_read_lane_fails_without_deskew_codes(tmp_path, monkeypatch):
    trained = {"pu_code": 26, "pd_code": 25, "vref_code": 33, "dqs_code": 53, "slip": [2] * 8,
               "gate_open_count": 3, "gate_phase": 2, "gate_close_count": 9, "gate_close_phase": 1,
               "status": [], "training_cycles": 4000}
    params = {"strobe": {"dram_to_pad_ps": 390.0, "gate_open_ps": [200.0, 300.0, 400.0, 500.0]}}
    monkeypatch.setattr(lane.corner, "characterise", lambda ctx, statistical: params)
    monkeypatch.setattr(lane.corner, "save", lambda found, path: path)
    monkeypatch.setattr(lane.calibration, "comparator_offsets", lambda ctx: None)
    monkeypatch.setattr(lane.calibration, "training_offsets", lambda offsets, found: {
        "comparator_offset_mv": 1.0, "comparator_offset_lsb": 0.1, "offsets_lsb": (0.1, -0.1)})
    monkeypatch.setattr(lane.corner, "train_both_signs", lambda *args: (trained, {1: trained, -1: trained}))
    monkeypatch.setattr(lane.strobe, "tx_rises", lambda *args, **kw: RISES)
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    with pytest.raises(ValueError, match="deskew_codes"):
        lane.read_lane(ctx, tmp_path)


def subckt_ports(path, name):
    """The ports of subcircuit NAME in the SPICE file PATH, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    (line,) = [line for line in text.splitlines() if line.startswith(f".subckt {name} ")]
    return line.split("params:")[0].split()[2:]


def instance_fields(deck, name):
    """The fields of instance NAME in a deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck)
    (line,) = [line for line in text.splitlines() if line.startswith(f"{name} ")]
    return line.split()


def test_slice_instances_fill_every_port(tmp_path):
    ports = subckt_ports(lane.LEVELS[0], "dq_slice")
    assert ports[:3] == ["pad", "vrefh", "vrefl"]
    assert ports[7:15] == [f"rx{bit}" for bit in range(8)]
    assert ports[-5:] == ["dfe_en", "vdd", "vdd_deskew", "vddq", "vss"]
    assert ports[-17:-5] == [f"rk{bit}" for bit in range(6)] + [f"fk{bit}" for bit in range(6)]
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    deck = lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET)
    assert len(instance_fields(deck, "Xslice")) == len(ports) + 2


def test_slice_cells_take_their_codes_and_feed_the_slicers():
    text = re.sub(r"\n\+", " ", lane.LEVELS[0].read_text())
    cells = {line.split()[0]: line.split() for line in text.splitlines() if line.endswith(" deskew")}
    assert cells["Xdeskew_rise"][1:12] == ["ck_rise"] + [f"rk{bit}" for bit in range(6)] + [
        "vdd_deskew", "clk_rise", "vdd_deskew", "vss"]
    assert cells["Xdeskew_fall"][1:12] == ["ck_fall"] + [f"fk{bit}" for bit in range(6)] + [
        "vdd_deskew", "clk_fall", "vdd_deskew", "vss"]
    slicers = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Xslice_")}
    assert slicers["Xslice_rise"][3] == "clk_rise" and slicers["Xslice_fall"][3] == "clk_fall"
    # each low cell takes its edge's code and dfe_en, and clocks a slicer on VrefL
    assert cells["Xdeskew_rise_low"][1:12] == ["ck_rise"] + [f"rk{bit}" for bit in range(6)] + [
        "dfe_en", "clk_rise_low", "vdd_deskew", "vss"]
    assert cells["Xdeskew_fall_low"][1:12] == ["ck_fall"] + [f"fk{bit}" for bit in range(6)] + [
        "dfe_en", "clk_fall_low", "vdd_deskew", "vss"]
    for group in ("rise", "fall"):
        assert slicers[f"Xslice_{group}"][1:4] == ["pad", "vrefh", f"clk_{group}"]
        assert slicers[f"Xslice_{group}_low"][1:4] == ["pad", "vrefl", f"clk_{group}_low"]
    # rx4..rx7 from the low slicers in the order of rx0..rx3
    demux = {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("Xdemux_")}
    assert demux == {"Xdemux_rise": ["bit_rise", "ph_rise", "rx0", "rx2"],
                     "Xdemux_fall": ["bit_fall", "ph_fall", "rx1", "rx3"],
                     "Xdemux_rise_low": ["bit_rise_low", "ph_rise", "rx4", "rx6"],
                     "Xdemux_fall_low": ["bit_fall_low", "ph_fall", "rx5", "rx7"]}


def test_replica_leaves_and_dividers_carry_mid_code_cells():
    text = lane.LEVELS[1].read_text()
    cells = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Xdeskew_")}
    assert sorted(cells) == ["Xdeskew_df", "Xdeskew_dr", "Xdeskew_fall", "Xdeskew_rise"]
    for name, into in (("Xdeskew_dr", "ck_dr"), ("Xdeskew_df", "ck_df"), ("Xdeskew_rise", "stb"),
                       ("Xdeskew_fall", "stbb")):
        fields = cells[name]
        # code 32 (d5 alone) and the enable high
        assert fields[1:9] == [into, "vss", "vss", "vss", "vss", "vss", "vdd", "vdd"]
    assert "Cleaf_dr" not in text and "Cleaf_df" not in text
    # each replica leaf also drives a held cell, as a slice's leaf drives its low slicer's
    held = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Xheld_")}
    assert sorted(held) == ["Xheld_df", "Xheld_dr"]
    for name, into in (("Xheld_dr", "ck_dr"), ("Xheld_df", "ck_df")):
        assert held[name][1:9] == [into, "vss", "vss", "vss", "vss", "vss", "vdd", "vss"]
        assert f"C{name[1:]} {held[name][9]} vss" in text
    dividers = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Xdiv_")}
    assert dividers["Xdiv_rise"][1] == cells["Xdeskew_rise"][9]
    assert dividers["Xdiv_fall"][1] == cells["Xdeskew_fall"][9]


# strobe arrival and energy

def test_leaf_arrival_pairs_the_clock_edge_with_the_leaf_edge_ahead_of_it():
    t = np.arange(0.0, 2e-9, 1e-12)
    period = 250e-12
    leaf = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (t - 100e-12) / period))
    # the clock pin follows the leaf 180 ps later, more than half a period
    clock = np.interp(t - 180e-12, t, leaf)
    at_leaf, at_clock = lane.leaf_arrival(t, leaf, clock, 0.35, 1, 900e-12)
    assert at_clock == pytest.approx(1030e-12, abs=2e-12)
    assert at_leaf == pytest.approx(850e-12, abs=2e-12)
    at_leaf, at_clock = lane.leaf_arrival(t, leaf, clock, 0.35, -1, 900e-12)
    assert at_clock == pytest.approx(905e-12, abs=2e-12)
    assert at_leaf == pytest.approx(725e-12, abs=2e-12)
    with pytest.raises(ValueError):
        lane.leaf_arrival(t, np.full(t.size, 0.7), clock, 0.35, 1, 900e-12)


def test_read_energy_counts_the_slice_whole_and_the_byte_parts_over_eight_bits():
    energy = {"vdd_slice": 1.0, "vddq_dq": 2.0, "vdd_strobe": 8.0, "vddq_dqs": 16.0, "vddq_vref": 0.0,
              "vdd_clock": 8.0, "vdd_deskew": 4.0}
    parts = lane.read_energy(energy)
    assert parts["own"] == pytest.approx(3.0)
    assert parts["shared"] == pytest.approx(4.0)
    assert parts["deskew"] == pytest.approx(0.5)
    assert parts["total"] == pytest.approx(7.5)
    del energy["vdd_deskew"]
    with pytest.raises(KeyError):
        lane.read_energy(energy)


# the far slice's sampling moved from the deskew mid code

def linear_table(step_ps, start_ps=76.0):
    return [start_ps + step_ps * code for code in range(lane.DESKEW_CODES)]


def test_moved_code_is_the_first_to_move_a_quarter_ui_each_way():
    # 2.5 ps a code: 13 codes move 32.5 ps, 12 only 30
    assert lane.moved_code(linear_table(2.5), 1) == 45
    assert lane.moved_code(linear_table(2.5), -1) == 19
    # twice the step takes half the codes
    assert lane.moved_code(linear_table(5.0), 1) == 39
    assert lane.moved_code(linear_table(5.0), -1) == 25


def test_moved_code_follows_a_table_that_falls_with_the_code():
    falling = linear_table(-2.5, start_ps=300.0)
    assert lane.moved_code(falling, 1) == 19
    assert lane.moved_code(falling, -1) == 45


def test_moved_code_refuses_a_short_range_and_garbled_tables():
    # 0.9 ps a code reaches 27.9 ps later and 28.8 ps earlier
    for direction in (1, -1):
        with pytest.raises(ValueError, match="short of 31.25 ps"):
            lane.moved_code(linear_table(0.9), direction)
    for table in (linear_table(2.5)[:-1], linear_table(2.5)[:-1] + [float("nan")], []):
        with pytest.raises(ValueError):
            lane.moved_code(table, 1)
    for direction in (0, 2, True):
        with pytest.raises(ValueError):
            lane.moved_code(linear_table(2.5), direction)


def test_moved_cells_move_dq_by_the_mean_of_both_cells():
    tables = {"rise": linear_table(2.5), "fall": linear_table(2.0)}
    cells, moves, skew = lane.moved_cells(tables, {"rise": 40, "fall": 44}, 1)
    assert cells == {"rise": 45, "fall": 48}
    assert moves["rise"] == pytest.approx(32.5e-12)
    assert moves["fall"] == pytest.approx(32.0e-12)
    # rise moves 12.5 ps from its trained code, fall 8 ps
    assert skew == pytest.approx(25e-12 + 10.25e-12)
    cells, moves, skew = lane.moved_cells(tables, {"rise": 40, "fall": 44}, -1)
    assert cells == {"rise": 19, "fall": 16}
    assert moves["rise"] == pytest.approx(-32.5e-12)
    assert moves["fall"] == pytest.approx(-32.0e-12)
    assert skew == pytest.approx(25e-12 + (-52.5e-12 - 56.0e-12) / 2)


def test_deck_takes_the_far_slice_cells_and_skew_from_its_plan(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    bits = [0] * 8 + list(DATA[8:48])
    plan = lane_plan(bits)
    plan.update(skew=-6e-12, cells={"rise": 5, "fall": 60})
    plan["before"] = {name: [1, 1, 1, 1] for name in ("dq", "left", "right")}
    deck = lane.lane_deck(ctx, plan, lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET)
    fields = instance_fields(deck, "Xslice")
    assert fields[-18:-6] == (lane.deskew_pins(5) + " " + lane.deskew_pins(60)).split()
    for name in ("dq_level", "left_level", "right_level"):
        assert dq_first_fall(deck, name) == pytest.approx(plan["burst"].t_data - 6e-12, abs=1e-15)
    # the load slices keep their trained codes and their own skews
    line = next(line for line in deck.splitlines() if line.startswith("Xdeskew_rise0 "))
    assert " ".join(line.split()[2:8]) == lane.deskew_pins(DESKEW["rise"][0])
    assert dq_first_fall(deck, "load0") == pytest.approx(plan["burst"].t_data + 0.4e-9 - 25e-12, abs=1e-15)


# the lane's deck economy

def standins(delay=90e-12):
    return {(group, index): {"delay_s": delay, "offset_v": 0.01}
            for group in lane.GROUPS for index in range(lane.SLICES) if index != lane.dram.LANE_BIT}


HELD = {"dq_f": 0.9e-15, "vref_f": 0.6e-15}


def test_lane_deck_stands_the_load_cells_in_and_drives_without_breakpoints(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    deck = lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET,
                          standins=standins(), held=HELD)
    rows = deck.splitlines()
    assert not any(row.startswith("Xdeskew_") for row in rows)
    assert sum(row.startswith("Xload_") for row in rows) == 14
    for index in range(7):
        for group in lane.GROUPS:
            leaf, clock = f"ck_{group[0]}{index}", lane.slicer_clock(group, index)
            stage = next(row for row in rows if row.startswith(f"Nsd_{group}{index}_pg1 "))
            assert stage.split()[2] == leaf
            driver = next(row for row in rows if row.startswith(f"Nsd_{group}{index}_po "))
            assert driver.split()[1:5] == [clock, f"sd_{group}{index}_j", "vdd_load", "vdd_load"]
            load = next(row for row in rows if row.startswith(f"Xload_{group}{index} "))
            assert load.split()[3] == clock
            # the held low cell by its input stage on the same leaf, its slicer by capacitors
            held = next(row for row in rows if row.startswith(f"Nsh_{group}{index}_pg1 "))
            assert held.split()[2] == leaf
            assert f"Cheld_dq_{group}{index} load_dq{index} 0 9.000000e-16" in rows
            assert f"Cheld_vref_{group}{index} vrefl{index} 0 6.000000e-16" in rows
    note = "* The load slices' held low slicers stand as their input capacitance"
    assert sum(row.startswith(note) for row in rows) == 1
    # the far slice keeps its two cells, inside the slice
    assert "Xslice " in deck and "vdd_deskew" in deck
    # every stimulus but the supplies' ramps and reset is a B-source
    sources = [row.split()[0] for row in rows if row[:1] == "V"]
    assert sorted(sources) == sorted(["Vreset"] + [f"V{name}" for name in lane.SUPPLIES])
    for name in ("Bdq_level", "Bleft_level", "Bright_level", "Bdqs_t_level", "Bdqs_c_level", "Benable",
                 "Bgate_open", "Bclock", "Bload0"):
        assert any(row.startswith(f"{name} ") for row in rows), name
    assert "rusage all" in rows


def test_lane_deck_wants_a_stand_in_for_every_load_cell(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    short = standins()
    del short["fall", 3]
    with pytest.raises(ValueError):
        lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, standins=short, held=HELD)


@pytest.mark.parametrize("held", [None, {}, {"dq_f": 0.9e-15}, {"dq_f": 0.9e-15, "vref_f": -1e-16},
                                  {"dq_f": float("nan"), "vref_f": 0.6e-15}, {"dq_f": 0.9, "vref_f": 0.6e-15}])
def test_lane_deck_wants_the_held_slicer_capacitances(tmp_path, held):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    with pytest.raises(ValueError):
        lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, standins=standins(), held=held)


def test_full_deck_takes_no_held_capacitances(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    with pytest.raises(ValueError):
        lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, held=HELD)


def test_full_deck_keeps_every_cell_and_breakpoint_sources(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    deck = lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.4e-9, reset_at=lane.LANE_RESET)
    assert sum(row.startswith("Xdeskew_") for row in deck.splitlines()) == 28
    assert sum(row.startswith("Xload_") for row in deck.splitlines()) == 28
    assert "Vclock clock_src 0 PULSE(" in deck and "pwl(time" not in deck


def test_clock_points_follow_the_pulse_source():
    points = lane.clock_points(0.7, 700e-12)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    rises = edges.crossings(t, v, 0.35, 1)
    falls = edges.crossings(t, v, 0.35, -1)
    # PULSE(0 vdd 100p 20p 20p 105p 250p): 50 % of each rise 10 ps after its start, high 105 ps plus an edge
    assert rises == pytest.approx([110e-12, 360e-12, 610e-12], abs=1e-16)
    assert falls == pytest.approx([235e-12, 485e-12, 735e-12], abs=1e-16)


def test_bpwl_holds_the_last_value_and_refuses_one_point():
    text = lane.bpwl([(0.0, 0.0), (1e-10, 0.7)])
    assert text.startswith("V = pwl(time,\n+ 0.000000e+00, 0,\n+ 1.000000e-10, 0.7,\n")
    assert text.endswith("+ 1.000100e-06, 0.7 )")
    with pytest.raises(ValueError):
        lane.bpwl([])


def test_read_energy_counts_two_cells_a_bit_on_either_deskew_supply():
    energy = {"vdd_slice": 1.0, "vddq_dq": 2.0, "vdd_strobe": 8.0, "vddq_dqs": 16.0, "vddq_vref": 0.0,
              "vdd_clock": 8.0, "vdd_deskew": 4.0}
    assert lane.read_energy(energy, cells=16)["deskew"] == pytest.approx(0.5)
    assert lane.read_energy(energy, cells=2)["deskew"] == pytest.approx(4.0)
    with pytest.raises(ValueError):
        lane.read_energy(energy, cells=14)


def test_within_reads_each_kind_of_accuracy():
    assert lane.within("equal", 0, 3, 3) == (0, True)
    assert lane.within("equal", 0, 2, 3) == (-1, False)
    difference, ok = lane.within("pct", 0.6, 100.5, 100.0)
    assert difference == pytest.approx(0.5) and ok
    # the same two values in the other order
    difference, ok = lane.within("pct", 0.6, 100.0, 100.5)
    assert difference == pytest.approx(-0.4975, abs=1e-4) and ok
    assert lane.within("pct", 0.6, 101.0, 100.0)[1] is False
    assert lane.within("ps", 0.5, 10.6, 10.0)[1] is False
    assert lane.within("ps", 0.5, 10.0, 10.4)[1] is True
    with pytest.raises(ValueError):
        lane.within("pct", 1.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        lane.within("volts", 1.0, 1.0, 1.0)


def test_edge_difference_known_answer_and_a_lost_edge():
    assert lane.edge_difference([1e-9, 2e-9], [1e-9 + 0.2e-12, 2e-9 - 0.4e-12]) == pytest.approx(0.4e-12)
    assert lane.edge_difference([1e-9, 2e-9], [1e-9]) == np.inf
    assert lane.edge_difference([], []) == 0.0


def fake_outcome(shift=0.0, vref_shift=0.0, errors=0):
    figures = {name: 10.0 for name in lane.ACCURACY}
    figures.update(read_errors=errors, moved_read_errors=0, last_nibble_errors=0)
    result = {"clock_edges": {"clk_r0": np.array([1e-9, 2e-9]) + shift, "xslice.clk_rise": np.array([1.5e-9]),
                              "xslice.clk_fall": np.array([1.6e-9]) - shift / 2},
              "vref_at_decision": np.array([0.4, 0.41]) + vref_shift}
    return figures, [result, result]


def test_compare_decks_finds_a_late_clock_a_moved_vref_and_an_error():
    rows = {row[0]: row for row in lane.compare_decks(fake_outcome(), fake_outcome())}
    assert all(row[-1] for row in rows.values())
    rows = {row[0]: row for row in lane.compare_decks(fake_outcome(0.4e-12, 0.2e-3, 1), fake_outcome())}
    assert rows["load_clock_crossings_ps"][3] == pytest.approx(0.4) and not rows["load_clock_crossings_ps"][-1]
    assert rows["far_clock_crossings_ps"][3] == pytest.approx(0.2) and rows["far_clock_crossings_ps"][-1]
    assert rows["vref_at_decisions_mv"][3] == pytest.approx(0.2) and not rows["vref_at_decisions_mv"][-1]
    assert not rows["read_errors"][-1] and rows["eye_height_mv"][-1]
    with pytest.raises(ValueError):
        lane.compare_decks(fake_outcome(), (fake_outcome()[0], fake_outcome()[1][:1]))
