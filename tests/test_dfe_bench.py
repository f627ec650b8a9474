import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import channel  # noqa: E402
import dfe  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from test_lane import DATA, lane_codes, lane_plan, standins  # noqa: E402

UI = lane.UI


# resolution

def test_resolution_follows_the_bit_before():
    data = [0, 1, 1, 0, 0, 1, 0]
    # each bit is decided right by the slicer that its predecessor picks, wrong by the other
    predecessors = [1] + data[:-1]
    high = [bit if before else 1 - bit for bit, before in zip(data, predecessors)]
    low = [1 - bit if before else bit for bit, before in zip(data, predecessors)]
    assert dfe.resolve(high, low).tolist() == data


def test_first_bit_follows_the_level_before_the_burst():
    # a 0 whose high slicer reads it right and whose low slicer reads it wrong
    assert dfe.resolve([0, 1], [1, 0], before=1).tolist() == [0, 0]
    assert dfe.resolve([0, 1], [1, 0], before=0).tolist() == [1, 1]


def test_a_wrong_decision_carries_into_the_next_pick():
    data = [1, 0, 1, 1]
    high = [1, 1, 1, 1]  # bit 1 wrong on the high slicer, the one that a 1 before it picks
    low = [0, 0, 0, 1]  # bit 2 wrong on the low slicer, which the wrong bit 1 then picks
    assert dfe.resolve(high, low).tolist() == [1, 1, 1, 1]
    wrong = dfe.resolved_wrong(high, high, low, low, data, 0)
    assert wrong.tolist() == [False, True, False, False]


def test_resolved_wrong_takes_the_slip_and_both_samples():
    data = [0, 1, 0, 0, 1, 1]
    predecessors = [1] + data[:-1]
    high = [bit if before else 1 - bit for bit, before in zip(data, predecessors)]
    low = [1 - bit if before else bit for bit, before in zip(data, predecessors)]
    stale = [1, 1]
    clean = dfe.resolved_wrong(stale + high, stale + high, stale + low, stale + low, data, 2)
    assert not clean.any()
    assert dfe.resolved_wrong(stale + high, stale + high, stale + low, stale + low, data, 1).any()

    # bit 3 changes between its two samples on the slicer it needs
    late = list(low)
    late[3] = 1 - late[3]
    flags = dfe.resolved_wrong(stale + high, stale + high, stale + low, stale + late, data, 2)
    assert flags[3] and not flags[:3].any()


def test_bits_past_the_last_capture_are_wrong():
    data = [1, 0, 1, 1]
    flags = dfe.resolved_wrong([1, 0], [1, 0], [0, 0], [0, 0], data, 0)
    assert flags.tolist() == [False, False, True, True]


@pytest.mark.parametrize("high, low, before", [
    ([1, 0], [1], 1),
    ([1, 2], [1, 0], 1),
    ([1, 0], [1, 0], 2),
    ([1, 0], [1, 0], True),
])
def test_garbled_decisions_fail(high, low, before):
    with pytest.raises(ValueError):
        dfe.resolve(high, low, before)


def test_resolved_wrong_refuses_unequal_streams_and_a_broken_slip():
    with pytest.raises(ValueError):
        dfe.resolved_wrong([1, 0], [1, 0], [1], [1, 0], [1, 0], 0)
    with pytest.raises(ValueError):
        dfe.resolved_wrong([1, 0], [1, 0], [1, 0], [1, 0], [1, 0], -1)
    with pytest.raises(ValueError):
        dfe.resolved_wrong([1, 0], [1, 0], [1, 0], [1, 0], [1, 0], 0.5)


# the eye split by the bit before

SENT = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0]
MIDDLE = 1.0e-9


def levels(sent, after_one, after_zero, before=1):
    """DQ at each bit's middle: after a 1 at 0.6 V plus or minus AFTER_ONE, after a 0 at 0.4 V plus or minus AFTER_ZERO."""
    previous = [before] + list(sent[:-1])
    return [(0.6, after_one if bit else -after_one) if last else (0.4, after_zero if bit else -after_zero)
            for bit, last in zip(sent, previous)]


def waveform(values, peak=0.0, ui=UI, step=1e-12):
    """Each bit flat at its level within 0.4 of a half UI of PEAK past its middle, and ramping to its half's centre at its edges."""
    t = MIDDLE - ui + np.arange(int(round((len(values) + 1) * ui / step)) + 1) * step
    slots = np.clip(np.round((t - MIDDLE - peak) / ui).astype(int), 0, len(values) - 1)
    x = np.abs(t - MIDDLE - peak - slots * ui) / (ui / 2)
    shape = np.clip((1 - x) / 0.6, 0.0, 1.0)
    centres = np.array([centre for centre, _ in values])[slots]
    deviations = np.array([deviation for _, deviation in values])[slots]
    return t, centres + deviations * shape


def instants(count, offset=0.0):
    return MIDDLE + np.arange(count) * UI + offset


@pytest.mark.parametrize("after_one, after_zero", [(0.05, 0.08), (0.08, 0.05)])
def test_conditional_heights_known_answer_and_the_smaller_half(after_one, after_zero):
    t, v = waveform(levels(SENT, after_one, after_zero))
    found = dfe.conditional_heights(t, v, 0.6, 0.4, instants(len(SENT), 3e-12), instants(len(SENT), -3e-12),
                                    SENT, MIDDLE, UI)
    assert found["high"]["height"] == pytest.approx(2 * after_one)
    assert found["low"]["height"] == pytest.approx(2 * after_zero)
    assert found["height"] == pytest.approx(2 * min(after_one, after_zero))
    assert found["high"]["upper"] == pytest.approx(after_one)
    assert found["low"]["lower"] == pytest.approx(-after_zero)


def test_each_half_is_judged_against_its_own_threshold():
    t, v = waveform(levels(SENT, 0.05, 0.05))
    # VrefH 30 mV low of its half's middle: the half keeps its height but moves against it
    found = dfe.conditional_heights(t, v, 0.57, 0.4, instants(len(SENT)), instants(len(SENT)), SENT, MIDDLE, UI)
    assert found["high"]["upper"] == pytest.approx(0.08)
    assert found["high"]["lower"] == pytest.approx(-0.02)
    # swapped thresholds put each threshold outside its own half
    swapped = dfe.conditional_heights(t, v, 0.4, 0.6, instants(len(SENT)), instants(len(SENT)), SENT, MIDDLE, UI)
    assert swapped["high"]["lower"] > 0 and swapped["low"]["upper"] < 0


def test_the_first_bit_follows_the_level_before_the_burst():
    sent = [0] + SENT
    # with a 1 before the burst the first 0 sits in the upper half, 50 mV under VrefH
    values = levels(sent, 0.05, 0.05, before=1)
    t, v = waveform(values)
    found = dfe.conditional_heights(t, v, 0.6, 0.4, instants(len(sent)), instants(len(sent)), sent, MIDDLE, UI)
    assert found["height"] == pytest.approx(0.1)
    # taken as following a 0 it would sit 150 mV above VrefL and close the lower half
    wrong = dfe.conditional_heights(t, v, 0.6, 0.4, instants(len(sent)), instants(len(sent)), sent, MIDDLE, UI,
                                    before=0)
    assert wrong["low"]["height"] < 0


def test_conditional_heights_take_the_samples_slicer_by_slicer():
    t, v = waveform(levels(SENT, 0.05, 0.08))
    # the low slicers' samples a half UI late land on the step between bits and pull their half in
    late = dfe.conditional_heights(t, v, 0.6, 0.4, instants(len(SENT)), instants(len(SENT), 0.49 * UI),
                                   SENT, MIDDLE, UI)
    assert late["high"]["height"] == pytest.approx(0.1)
    assert late["low"]["height"] < 0.16


@pytest.mark.parametrize("change", ["empty", "nan", "outside", "one_sided", "short_time"])
def test_conditional_heights_refuse_garbled_input(change):
    t, v = waveform(levels(SENT, 0.05, 0.05))
    high, low, sent = instants(len(SENT)), instants(len(SENT)), list(SENT)
    if change == "empty":
        high = []
    elif change == "nan":
        low = np.append(low[:-1], np.nan)
    elif change == "outside":
        high = np.append(high, t[-1] + 1e-9)
    elif change == "one_sided":
        sent = [1] * len(SENT)
    else:
        t = t[:-1]
    with pytest.raises(ValueError):
        dfe.conditional_heights(t, v, 0.6, 0.4, high, low, sent, MIDDLE, UI)


@pytest.mark.parametrize("after_one, after_zero", [(0.05, 0.08), (0.08, 0.05)])
def test_conditional_fold_finds_each_half_at_its_best_phase(after_one, after_zero):
    t, v = waveform(levels(SENT, after_one, after_zero), peak=10e-12)
    found = dfe.conditional_fold(t, v, 0.6, 0.4, SENT, MIDDLE, UI, skip=1)
    assert found["high"]["height"] == pytest.approx(2 * after_one)
    assert found["low"]["height"] == pytest.approx(2 * after_zero)
    assert found["height"] == pytest.approx(2 * min(after_one, after_zero))
    assert -0.25 * UI + 10e-12 <= found["high"]["phase"] <= 0.25 * UI + 10e-12


def test_conditional_fold_refuses_garbled_input():
    t, v = waveform(levels(SENT, 0.05, 0.05))
    with pytest.raises(ValueError):
        dfe.conditional_fold(t, v, 0.6, 0.4, [1] * len(SENT), MIDDLE, UI)
    with pytest.raises(ValueError):
        dfe.conditional_fold(t, v, 0.6, 0.4, SENT, MIDDLE, UI, step=UI)
    with pytest.raises(ValueError):
        dfe.conditional_fold(t, v[:-1], 0.6, 0.4, SENT, MIDDLE, UI)


def test_model_error_is_relative_to_the_transistors():
    assert dfe.model_error_pct(0.09, 0.1) == pytest.approx(10.0)
    assert dfe.model_error_pct(0.2, 0.1) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        dfe.model_error_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        dfe.model_error_pct(float("nan"), 0.1)


# training

def trained(**changes):
    codes = {"dfe": 1, "vref_high_code": 40, "vref_low_code": 28, "skews_ps": [1.0, -2.0, 3.0, -4.0, 5.0, -6.0, 7.0, -8.0]}
    codes.update(changes)
    return codes


def test_training_gives_both_thresholds_and_the_skews():
    assert dfe.check_training(trained()) == (40, 28)
    assert dfe.trained_skews(trained())[7] == pytest.approx(-8e-12)


@pytest.mark.parametrize("changes", [{"dfe": 0}, {"vref_high_code": None}, {"vref_low_code": 64},
                                     {"vref_high_code": 28, "vref_low_code": 40}, {"vref_low_code": True}])
def test_training_without_the_dfe_or_with_broken_thresholds_fails(changes):
    with pytest.raises(ValueError):
        dfe.check_training(trained(**changes))


@pytest.mark.parametrize("skews", [None, [1.0] * 7, [1.0] * 7 + [float("nan")], [1.0] * 7 + [100.0]])
def test_missing_or_garbled_skews_fail(skews):
    with pytest.raises(ValueError):
        dfe.trained_skews(trained(skews_ps=skews))


# the deck with the DFE on

def dfe_deck(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="ss", cells=[])
    plan = lane_plan(DATA[:48])
    plan["load_skews"] = {index: (index - 3) * 1e-12 for index in range(7)}
    codes = dict(lane_codes(), vref=40, vref_low=28)
    return lane.lane_deck(ctx, plan, codes, 0.9e-9, reset_at=lane.LANE_RESET, standins=standins(), dfe=True,
                          segments=channel.LONG_SEGMENTS), tmp_path


def test_dfe_deck_enables_every_low_slicer_on_vrefl(tmp_path):
    deck, folder = dfe_deck(tmp_path)
    lines = deck.splitlines()
    (slice_line,) = [line for line in lines if line.startswith("Xslice ")]
    assert slice_line.split()[-6] == "vdd_deskew"  # dfe_en
    lows = [line.split() for line in lines if line.startswith("Xload_") and "_low" in line]
    assert len(lows) == 14
    assert all(words[2].startswith("vrefl") and words[-1] == "slicer" for words in lows)
    assert len([line for line in lines if line.startswith("* sl_")]) == 14
    assert not [line for line in lines if line.startswith("Cheld")]
    assert "transistors on VrefL" in deck


def test_dfe_deck_sets_both_spines_and_the_long_channel(tmp_path):
    deck, folder = dfe_deck(tmp_path)
    (ladder,) = [line for line in deck.splitlines() if line.startswith("Xvref ")]
    pins = ladder.split()[1:13]
    high = sum(1 << bit for bit, pin in enumerate(pins[:6]) if pin != "0")
    low = sum(1 << bit for bit, pin in enumerate(pins[6:]) if pin != "0")
    assert (high, low) == (40, 28)
    (start,) = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert f"v(vref7)={lane.ladder_level(0.665, 40):.4f}" in start
    assert f"v(vrefl7)={lane.ladder_level(0.665, 28):.4f}" in start
    assert "882.5 ps" in (folder / "channel.sp").read_text()
    assert "v(vrefl7)" in deck.split(".save ")[1].splitlines()[0]


def test_dfe_deck_skews_each_load_line_by_its_own_bit(tmp_path):
    deck, _ = dfe_deck(tmp_path)
    plan = lane_plan(DATA[:48])
    for index in (0, 6):
        points = plan["burst"].dq(0.665, plan["streams"][f"load{index}"], skew=(index - 3) * 1e-12, delay=0.9e-9)
        assert f"{points[1][0]:.6e}" in deck.split(f"Bload{index} ")[1].split("Rload")[0]


def test_dfe_deck_takes_no_held_slicer(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="ss", cells=[])
    codes = dict(lane_codes(), vref_low=28)
    with pytest.raises(ValueError):
        lane.lane_deck(ctx, lane_plan(DATA[:48]), codes, 0.9e-9, standins=standins(),
                       held={"dq_f": 0.9e-15, "vref_f": 0.6e-15}, dfe=True)
    with pytest.raises(KeyError):
        lane.lane_deck(ctx, lane_plan(DATA[:48]), lane_codes(), 0.9e-9, standins=standins(), dfe=True)


# the burst over both decks

def right_by_picked(data, before=1):
    """High and low decisions that are right on the slicer that each bit's predecessor picks, wrong on the other."""
    predecessors = [before] + list(data[:-1])
    high = [bit if last else 1 - bit for bit, last in zip(data, predecessors)]
    low = [1 - bit if last else bit for bit, last in zip(data, predecessors)]
    return high, low


def test_deck_decisions_follow_the_slip_and_fill_uncaptured_bits_wrong():
    data = [1, 0, 0, 1]
    high = ([1, 1, 0, 1], [1, 1, 0, 1])
    low = ([0, 0, 1, 1], [0, 0, 1, 0])
    found = dfe.deck_decisions(high, low, data, 1)
    assert [values.tolist() for values in found] == [[1, 0, 1, 0], [1, 0, 1, 0], [0, 1, 1, 0], [0, 1, 0, 0]]
    with pytest.raises(ValueError):
        dfe.deck_decisions(([1, 0], [1]), ([1, 0], [1, 0]), data, 0)
    with pytest.raises(ValueError):
        dfe.deck_decisions(([1, 2], [1, 0]), ([1, 0], [1, 0]), data, 0)


def test_burst_takes_each_bit_from_the_deck_that_owns_it():
    data = list(DATA[:32])
    high, low = right_by_picked(data)
    ranges = [(0, 0, 16, 24), (8, 16, 32, 32)]
    first = [np.array(high[:24]), np.array(high[:24]), np.array(low[:24]), np.array(low[:24])]
    second = [np.array(high[8:]), np.array(high[8:]), np.array(low[8:]), np.array(low[8:])]
    assert not dfe.burst_wrong(32, ranges, [first, second], data).any()

    # a wrong low decision at the second deck's first bit, which the first deck owns, is not read
    for stream in second:
        stream[0] = 1 - stream[0]
    assert not dfe.burst_wrong(32, ranges, [first, second], data).any()

    # one in a bit that the second deck owns is, on the slicer that the bit before picks
    owned = [stream.copy() for stream in second]
    picked = 0 if data[19] else 2
    owned[picked][20 - 8] = 1 - owned[picked][20 - 8]
    flags = dfe.burst_wrong(32, ranges, [first, owned], data)
    assert np.flatnonzero(flags).tolist()[0] == 20


def test_burst_starts_from_the_level_before_it():
    data = [0, 1, 1, 0, 1, 0, 0, 1]
    high, low = right_by_picked(data, before=1)
    found = [np.array(high), np.array(high), np.array(low), np.array(low)]
    assert not dfe.burst_wrong(8, [(0, 0, 8, 8)], [found], data).any()
    assert dfe.burst_wrong(8, [(0, 0, 8, 8)], [found], data, before=0)[0]


def test_burst_refuses_gaps_and_garbled_decks():
    data = [0, 1, 1, 0, 1, 0, 0, 1]
    high, low = right_by_picked(data)
    found = [np.array(high), np.array(high), np.array(low), np.array(low)]
    with pytest.raises(ValueError):
        dfe.burst_wrong(8, [(0, 0, 6, 8)], [found], data)
    with pytest.raises(ValueError):
        dfe.burst_wrong(8, [(0, 0, 8, 8)], [found[:3]], data)
    with pytest.raises(ValueError):
        dfe.burst_wrong(8, [(0, 0, 8, 8)], [[stream[:7] for stream in found]], data)
    with pytest.raises(ValueError):
        dfe.burst_wrong(9, [(0, 0, 8, 8)], [found], data)
