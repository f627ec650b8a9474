"""Tests of the strobe path bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spicerun  # noqa: E402
import strobe  # noqa: E402


def square(rises, width, stop, edge=20e-12, step=1e-12, vdd=0.7):
    """Sampled pulses of WIDTH starting at each of RISES, with linear edges."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + edge / 2) / edge, 0.0, 1.0)
        down = np.clip((time - rise - width + edge / 2) / edge, 0.0, 1.0)
        value += vdd * (up - down)
    return time, value


# step and range

def test_linear_table():
    delays = 200e-12 + 4e-12 * np.arange(128)
    step, span = strobe.step_and_range(delays)
    assert step == pytest.approx(4.0, abs=1e-9)
    assert span == pytest.approx(127 * 4 / 125, rel=1e-9)


def test_range_follows_ui():
    delays = 8e-12 * np.arange(128)
    _, span = strobe.step_and_range(delays, ui=250e-12)
    assert span == pytest.approx(127 * 8 / 250, rel=1e-9)


@pytest.mark.parametrize("position", [0, 126])
def test_step_at_either_end(position):
    steps = np.full(127, 3e-12)
    steps[position] = 11e-12
    delays = np.concatenate([[0.0], np.cumsum(steps)])
    step, _ = strobe.step_and_range(delays)
    assert step == pytest.approx(11.0, abs=1e-9)


def test_backward_step_counts():
    steps = np.full(127, 3e-12)
    steps[60] = -9e-12
    delays = np.concatenate([[0.0], np.cumsum(steps)])
    step, _ = strobe.step_and_range(delays)
    assert step == pytest.approx(9.0, abs=1e-9)


@pytest.mark.parametrize("delays", [
    np.arange(127) * 1e-12,
    np.arange(129) * 1e-12,
    np.arange(128.0).reshape(2, 64),
    np.where(np.arange(128) == 5, np.nan, np.arange(128) * 1e-12),
    np.where(np.arange(128) == 127, np.inf, np.arange(128) * 1e-12),
    [],
])
def test_garbled_table_raises(delays):
    with pytest.raises(ValueError):
        strobe.step_and_range(delays)


# edge counting

def test_crossing_time_and_direction():
    time, value = square([100e-12], 125e-12, 400e-12)
    rises = strobe.crossings(time, value, 0.35, True)
    falls = strobe.crossings(time, value, 0.35, False)
    assert rises == pytest.approx([100e-12], abs=0.01e-12)
    assert falls == pytest.approx([225e-12], abs=0.01e-12)


def test_burst_known_answer():
    rises = 500e-12 + 250e-12 * np.arange(11)
    time, value = square(rises, 125e-12, 4e-9)
    result = strobe.burst_edges(time, value, 0.35, last=rises[-1] + 200e-12)
    assert result["rises"] == 11
    assert result["falls"] == 11
    assert not result["runt"]
    assert not result["late"]
    assert result["shortest"] == pytest.approx(125e-12, abs=0.1e-12)


def test_runt_is_caught():
    rises = 500e-12 + 250e-12 * np.arange(11)
    time, value = square(rises, 125e-12, 4e-9)
    _, runt = square([3.5e-9], 25e-12, 4e-9)
    result = strobe.burst_edges(time, value + runt, 0.35, last=3.7e-9)
    assert result["runt"]
    assert result["rises"] == 12


def test_late_edge_is_caught():
    rises = list(500e-12 + 250e-12 * np.arange(11)) + [3.5e-9]
    time, value = square(rises, 125e-12, 4e-9)
    result = strobe.burst_edges(time, value, 0.35, last=3.3e-9)
    assert result["late"]
    assert not result["runt"]


def test_two_rises_in_a_row_raise():
    with pytest.raises(ValueError):
        strobe.pulses(np.array([1e-9, 2e-9]), np.array([3e-9]))


def test_garbled_waveform_raises():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.zeros_like(time)
    value[10] = np.nan
    with pytest.raises(ValueError):
        strobe.crossings(time, value, 0.35, True)


# both edges of the delay table

def test_edge_figures_known_answer():
    rise = 200e-12 + 4e-12 * np.arange(128)
    fall = 203e-12 + 5e-12 * np.arange(128)
    figures = strobe.edge_figures(rise, fall)
    assert figures["step_ps"] == pytest.approx(5.0, abs=1e-9)
    assert figures["range_ui"] == pytest.approx(127 * 4 / 125, rel=1e-9)
    assert figures["duty_error_ps"] == pytest.approx(3.0 + 127, abs=1e-9)
    assert figures["duty_worst_code"] == 127


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_edge_figures_take_the_worse_edge(worse):
    good = 4e-12 * np.arange(128)
    bad = good.copy()
    bad[64:] += 6e-12  # one 10 ps step at the wrap into tap 8
    rise, fall = (bad, good) if worse == "rise" else (good, bad)
    figures = strobe.edge_figures(rise, fall)
    assert figures["step_ps"] == pytest.approx(10.0, abs=1e-9)
    assert figures["range_ui"] == pytest.approx(127 * 4 / 125, rel=1e-9)
    assert figures["duty_error_ps"] == pytest.approx(6.0, abs=1e-9)


def test_duty_error_keeps_its_size_for_either_sign():
    rise = 4e-12 * np.arange(128)
    assert strobe.edge_figures(rise, rise - 2e-12)["duty_error_ps"] == pytest.approx(2.0, abs=1e-9)
    assert strobe.edge_figures(rise, rise + 2e-12)["duty_error_ps"] == pytest.approx(2.0, abs=1e-9)


def test_edge_figures_garbled_raise():
    with pytest.raises(ValueError):
        strobe.edge_figures(np.arange(128) * 1e-12, np.arange(127) * 1e-12)


def test_compose_taps_and_steps():
    taps = 200e-12 + 30e-12 * np.arange(16)
    steps = 4e-12 * np.arange(8)
    table = strobe.compose(taps, steps)
    codes = np.arange(128)
    assert table == pytest.approx(200e-12 + 30e-12 * (codes >> 3) + 4e-12 * (codes & 7), abs=1e-18)
    assert table[9] - table[8] == pytest.approx(4e-12, abs=1e-18)
    assert table[8] - table[7] == pytest.approx(30e-12 - 28e-12, abs=1e-18)


@pytest.mark.parametrize("taps, steps", [
    (np.zeros(15), np.zeros(8)),
    (np.zeros(16), np.zeros(7)),
    (np.zeros(16), np.arange(1, 9) * 1e-12),
    (np.where(np.arange(16) == 3, np.nan, 0.0), np.zeros(8)),
    (np.zeros(16), np.where(np.arange(8) == 7, np.inf, 0.0)),
])
def test_compose_garbled_raises(taps, steps):
    with pytest.raises(ValueError):
        strobe.compose(taps, steps)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_table_error_on_either_edge(edge):
    base = 4e-12 * np.arange(128)
    tables = {"rise": base, "fall": base + 1e-12}
    sweeps = {"rise": base.copy(), "fall": base + 1e-12}
    sweeps[edge] = sweeps[edge].copy()
    sweeps[edge][77] -= 2.5e-12
    assert strobe.table_error(tables, sweeps) == pytest.approx(2.5, abs=1e-9)
    assert strobe.table_error(sweeps, tables) == pytest.approx(2.5, abs=1e-9)


def test_table_error_garbled_raises():
    good = {"rise": np.zeros(128), "fall": np.zeros(128)}
    with pytest.raises(ValueError):
        strobe.table_error(good, {"rise": np.zeros(128), "fall": np.zeros(64)})
    with pytest.raises(ValueError):
        strobe.table_error(good, {"rise": np.zeros(128), "fall": np.full(128, np.nan)})
    with pytest.raises(KeyError):
        strobe.table_error(good, {"rise": np.zeros(128)})




def test_table_figures_give_each_edge_its_own_step_and_range():
    codes = np.arange(128)
    tables = {"rise": 4e-12 * codes, "fall": 1e-12 + 6e-12 * codes}
    figures = strobe.table_figures(tables)
    assert (figures["rise_step_ps"], figures["fall_step_ps"]) == pytest.approx((4.0, 6.0), abs=1e-9)
    assert figures["rise_range_ui"] == pytest.approx(127 * 4 / 125, rel=1e-9)
    assert figures["fall_range_ui"] == pytest.approx(127 * 6 / 125, rel=1e-9)
    assert (figures["step_ps"], figures["range_ui"]) == pytest.approx((6.0, 127 * 4 / 125), rel=1e-9)
    with pytest.raises(KeyError):
        strobe.table_figures({"rise": tables["rise"]})

@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_sweep_figures_anchor_on_the_path_and_take_the_worse_edge(worse):
    codes = np.arange(128)
    good = 900e-12 + 4e-12 * codes
    bad = 900e-12 + 5e-12 * codes
    line = {"rise": bad, "fall": good} if worse == "rise" else {"rise": good, "fall": bad}
    base = {"rise": 300e-12, "fall": 310e-12}
    tables = {edge: base[edge] + line[edge] - line[edge][0] for edge in ("rise", "fall")}
    tables[worse] = tables[worse].copy()
    tables[worse][40] += 1.5e-12
    full, figures = strobe.sweep_figures({"base": base, "tables": tables}, line)
    assert full["rise"][0] == pytest.approx(300e-12, abs=1e-18)
    assert full["fall"][127] == pytest.approx(310e-12 + 127 * (5e-12 if worse == "fall" else 4e-12), abs=1e-18)
    assert figures["step_ps"] == pytest.approx(5.0, abs=1e-9)
    assert figures["range_ui"] == pytest.approx(127 * 4 / 125, rel=1e-9)
    assert figures[f"{worse}_step_ps"] == pytest.approx(5.0, abs=1e-9)
    other = "fall" if worse == "rise" else "rise"
    assert figures[f"{other}_range_ui"] == pytest.approx(127 * 4 / 125, rel=1e-9)
    assert figures[f"{worse}_range_ui"] == pytest.approx(127 * 5 / 125, rel=1e-9)
    assert figures["table_error_ps"] == pytest.approx(1.5, abs=1e-9)


def test_sweep_figures_garbled_raise():
    base = {"rise": 0.0, "fall": 0.0}
    tables = {"rise": np.zeros(128), "fall": np.zeros(128)}
    with pytest.raises(ValueError):
        strobe.sweep_figures({"base": base, "tables": tables}, {"rise": np.zeros(128), "fall": np.zeros(100)})
    with pytest.raises(KeyError):
        strobe.sweep_figures({"base": base, "tables": tables}, {"rise": np.zeros(128)})
    with pytest.raises(KeyError):
        strobe.sweep_figures({"base": base}, {"rise": np.zeros(128), "fall": np.zeros(128)})


# static preamble at the gate

def test_static_window_after_a_high_release():
    # released strobe left the receiver high until 600 ps, first rise at 1100 ps
    time, value = square([100e-12], 500e-12, 1.5e-9)
    time, rise = square([1100e-12], 125e-12, 1.5e-9)
    window = strobe.static_window(time, value + rise, 0.35, 550e-12, 1100e-12)
    assert window == pytest.approx((600e-12, 1100e-12), abs=0.1e-12)


def test_static_window_after_a_low_release():
    time, value = square([1100e-12], 125e-12, 1.5e-9)
    window = strobe.static_window(time, value, 0.35, 550e-12, 1100e-12)
    assert window == pytest.approx((550e-12, 1100e-12), abs=0.1e-12)


def test_static_window_starts_after_chatter():
    time, value = square([600e-12, 700e-12, 1100e-12], 40e-12, 1.5e-9)
    window = strobe.static_window(time, value, 0.35, 550e-12, 1100e-12)
    assert window == pytest.approx((740e-12, 1100e-12), abs=0.1e-12)


def test_static_window_without_a_low_raises():
    time, value = square([700e-12], 500e-12, 1.5e-9)
    with pytest.raises(ValueError):
        strobe.static_window(time, value, 0.35, 800e-12, 1100e-12)
    with pytest.raises(ValueError):
        strobe.static_window(time, value, 0.35, 1200e-12, 1100e-12)


def test_nearest_edge_single_or_raise():
    times = np.array([100e-12, 225e-12, 350e-12])
    assert strobe.nearest(times, 230e-12, 62.5e-12) == pytest.approx(225e-12)
    with pytest.raises(spicerun.SimulationError):
        strobe.nearest(times, 290e-12, 50e-12)
    with pytest.raises(spicerun.SimulationError):
        strobe.nearest(times, 290e-12, 200e-12)


# DRAM strobe

def test_dram_strobe_levels_and_enable():
    events = [(300e-12, "lo"), (800e-12, "hi"), (925e-12, "lo"), (1175e-12, "rel")]
    true, comp, enable = strobe.dram_strobe(events, high=0.7)
    edge = strobe.DRAM_EDGE / 2
    expected = [(0.0, 0.7), (300e-12 - edge, 0.7), (300e-12 + edge, 0), (800e-12 - edge, 0),
                (800e-12 + edge, 0.7), (925e-12 - edge, 0.7), (925e-12 + edge, 0)]
    assert np.allclose(np.array(true, dtype=float), np.array(expected), rtol=0, atol=1e-16)
    assert [value for _, value in comp] == [0.7, 0.7, 0.7, 0.7, 0, 0, 0.7]
    assert np.allclose(np.array(enable[-2:], dtype=float), [(1175e-12, 0.7), (1180e-12, 0)], rtol=0, atol=1e-16)
    assert np.allclose(enable[2], (300e-12 - strobe.DRAM_EDGE, 0.7), rtol=0, atol=1e-16)


@pytest.mark.parametrize("events", [
    [],
    [(300e-12, "hi"), (425e-12, "lo")],
    [(300e-12, "lo"), (320e-12, "hi")],
    [(300e-12, "lo"), (500e-12, "rel"), (800e-12, "hi")],
    [(300e-12, "lo"), (800e-12, "up")],
])
def test_dram_strobe_garbled_raises(events):
    with pytest.raises(ValueError):
        strobe.dram_strobe(events)


def test_burst_events_and_expected_edges():
    events, times = strobe.burst_events(1e-9, bits=16)
    highs = [time for time, state in events if state == "hi"]
    assert len(highs) == strobe.expected_edges(16)[0] == 11
    assert strobe.expected_edges(16)[1] == 6
    assert times["first_rise"] == pytest.approx(1.5e-9)
    assert times["last_fall"] == pytest.approx(1.5e-9 + 19 * 125e-12)
    assert times["post_fall"] == pytest.approx(times["last_fall"] + 250e-12)
    assert events[-1] == (pytest.approx(times["release"]), "rel")
    with pytest.raises(ValueError):
        strobe.expected_edges(6)


# gate positions as training picks them

GATE = {"open": [700e-12, 825e-12, 950e-12, 1075e-12],
        "close": [680e-12, 805e-12, 930e-12, 1055e-12]}
RISES = 160e-12 + 500e-12 * np.arange(20)


def test_open_in_the_middle_of_the_preamble_and_close_in_its_window():
    window = (2.0e-9, 2.5e-9)
    close_window = (6.0e-9, 6.25e-9)
    chosen = strobe.choose_positions(GATE, RISES, window, close_window)
    # positions inside 2.02 to 2.48 ns: 2.11, 2.235 and 2.36 ns
    assert chosen["open_positions"] == 3
    assert chosen["open_at"] == pytest.approx(2.235e-9)
    assert chosen["phase"] == 3 and chosen["open_rise"] == pytest.approx(1.16e-9)
    # close positions inside 6.02 to 6.23 ns: 6.09 and 6.215 ns, middle 6.125 ns
    assert chosen["close_at"] == pytest.approx(6.09e-9)
    assert chosen["close_phase"] == 2
    assert chosen["close_rise"] == pytest.approx(5.16e-9)


def test_open_and_close_phases_move_independently():
    early = strobe.choose_positions(GATE, RISES, (2.0e-9, 2.5e-9), (6.0e-9, 6.25e-9))
    late = strobe.choose_positions(GATE, RISES, (2.0e-9, 2.5e-9), (6.1e-9, 6.35e-9))
    assert early["phase"] == late["phase"]
    assert early["close_phase"] != late["close_phase"]
    shifted = strobe.choose_positions(GATE, RISES, (2.1e-9, 2.6e-9), (6.0e-9, 6.25e-9))
    assert shifted["phase"] != early["phase"]
    assert shifted["close_phase"] == early["close_phase"]


def test_no_position_raises():
    with pytest.raises(ValueError):
        strobe.choose_positions(GATE, RISES, (2.0e-9, 2.03e-9), (6.0e-9, 6.25e-9))
    with pytest.raises(ValueError):
        strobe.choose_positions(GATE, RISES, (2.0e-9, 2.5e-9), (6.0e-9, 6.03e-9))
    with pytest.raises(ValueError):
        strobe.choose_positions(GATE, RISES, (2.5e-9, 2.0e-9), (6.0e-9, 6.25e-9))
    with pytest.raises(ValueError):
        strobe.choose_positions({"open": GATE["open"][:3], "close": GATE["close"]}, RISES,
                                (2.0e-9, 2.5e-9), (6.0e-9, 6.25e-9))


# tables from the path and the line's taps and steps

def test_compose_line_known_answer():
    tap_codes = np.array(strobe.TAP_CODES)
    taps = {"rise": (100 + 39.0 * (tap_codes >> 3)) * 1e-12, "fall": (97 + 38.0 * (tap_codes >> 3)) * 1e-12}
    fine = {"rise": (80 + 4.9 * np.arange(8)) * 1e-12, "fall": (82 + 5.1 * np.arange(8)) * 1e-12}
    tables = strobe.compose_line(taps, fine, {"rise": 327e-12, "fall": 318e-12})
    codes = np.arange(128)
    assert tables["rise"] == pytest.approx((327 + 39 * (codes >> 3) + 4.9 * (codes & 7)) * 1e-12, abs=1e-18)
    assert tables["fall"] == pytest.approx((318 + 38 * (codes >> 3) + 5.1 * (codes & 7)) * 1e-12, abs=1e-18)


def test_compose_line_garbled_raises():
    taps = {"rise": np.zeros(16), "fall": np.zeros(16)}
    fine = {"rise": np.zeros(8), "fall": np.zeros(7)}
    with pytest.raises(ValueError):
        strobe.compose_line(taps, fine, {"rise": 327e-12, "fall": 318e-12})
    with pytest.raises(ValueError):
        strobe.compose_line({"rise": np.zeros(15), "fall": np.zeros(16)}, {"rise": np.zeros(8), "fall": np.zeros(8)},
                            {"rise": 327e-12, "fall": 318e-12})


def test_tap_codes_follow_a_gray_code():
    taps = [code >> 3 for code in strobe.TAP_CODES]
    assert sorted(taps) == list(range(16)) and taps[0] == 0
    assert all(code & 7 == 0 for code in strobe.TAP_CODES)
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(taps, taps[1:]))
    assert strobe.FINE_CODES == list(range(8))


# full sweep plan

TIMING = {"tap0": 27e-12, "coarse": 39e-12, "post": 98e-12, "fine_start": 52e-12, "fine_done": 90e-12}


def test_sweep_plan_changes_codes_only_where_nothing_moves():
    rises, schedule, warm = strobe._sweep_plan(TIMING)
    assert len(rises) == warm + 128
    assert [code for _, code in schedule] == list(range(128))
    for index, (change, code) in enumerate(schedule[1:], start=1):
        old, new = code - 1, code
        before, after = rises[warm + index - 1], rises[warm + index]
        fine_old = (old & 7) * TIMING["coarse"] / 8
        # the old pulse has left the fine stage and the new one has not reached it
        assert change > before + 125e-12 + TIMING["fine_done"] + (old >> 3) * TIMING["coarse"] + fine_old
        assert change < after + TIMING["fine_start"] + (new >> 3) * TIMING["coarse"]
        # the old pulse has passed every tap a coarse change may touch
        if old >> 3 != new >> 3:
            assert change > before + 125e-12 + TIMING["tap0"] + (new >> 3) * TIMING["coarse"]


def test_step_plan_waits_for_both_taps_of_a_gray_step():
    rises, schedule, warm = strobe._sweep_plan(TIMING, strobe.TAP_CODES)
    assert [code for _, code in schedule] == strobe.TAP_CODES
    for index, (change, code) in enumerate(schedule[1:], start=1):
        old = schedule[index - 1][1]
        before, after = rises[warm + index - 1], rises[warm + index]
        high, low = max(old >> 3, code >> 3), min(old >> 3, code >> 3)
        assert change > before + 125e-12 + TIMING["tap0"] + high * TIMING["coarse"]
        assert change < after + TIMING["tap0"] + low * TIMING["coarse"]


def test_sweep_plan_skips_pulses_for_long_coarse_changes():
    rises, _, warm = strobe._sweep_plan(TIMING)
    gaps = np.diff(rises[warm:])
    assert gaps.min() == pytest.approx(250e-12)
    assert gaps[63] > 250e-12  # code 63 to 64 touches all 16 taps


# one gate on transistors

def test_gate_opens_closes_and_restarts_once(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=strobe.CELLS)
    first = strobe.tx_rises(ctx, tmp_path, strobe.SHORT_RESET, strobe.SHORT_RAMP)[0]
    rises = first + 500e-12 * np.arange(8)
    high = "{vdd}"
    # strobe high from 150 to 275 ps after every clk4 period start, so the
    # gate opens with the strobe low
    points = [(0.0, 0)]
    time = rises[0]
    while time < rises[4] + 1.8e-9:
        points += [(time + 145e-12, 0), (time + 155e-12, high), (time + 270e-12, high), (time + 280e-12, 0)]
        time += 250e-12
    gate_open = strobe._gate_open(rises[0] + strobe.LAUNCH, rises[2] + strobe.LAUNCH)
    gates = {"a": (gate_open, 1, 3)}
    probes = ["strobe", "out_a", "rst_a", "xgate_a.en", "xgate_a.open_r"]
    deck = strobe._gate_deck(ctx, "one_gate", gates, points, rises[4] + 1.2e-9, probes)
    wave = strobe._run(tmp_path, "one_gate", deck, probes)
    t = wave["time"]
    opened = strobe.crossings(t, wave["xgate_a.en"], 0.35, True)
    opened = opened[opened > rises[0]]
    armed = strobe.crossings(t, wave["xgate_a.open_r"], 0.35, False)
    armed = armed[armed > rises[0]]
    assert opened.size == 1 and armed.size == 1
    # gate_open is taken on the fall 750 ps after the rise that decided it:
    # open phase 1 and close phase 3 give the open about 1.32 ns after the
    # rise of its rising edge, and the arming about 1.55 ns after that of its
    # falling one
    assert opened[0] - rises[0] == pytest.approx(1320e-12, abs=40e-12)
    assert armed[0] - rises[2] == pytest.approx(1550e-12, abs=40e-12)

    # every strobe pulse from the open to the first fall after the arming, whole
    strobe_rises, strobe_falls = strobe.edges(t, wave["strobe"], 0.35)
    shut = strobe_falls[strobe_falls > armed[0]][0]
    expected = np.count_nonzero((strobe_rises > opened[0]) & (strobe_rises < shut))
    out = strobe.burst_edges(t, wave["out_a"], 0.35, shut + 40e-12)
    assert not out["runt"] and not out["late"]
    assert out["rises"] == out["falls"] == expected

    # one restart pulse, ending as the gate opens
    starts, ends = strobe.edges(t, wave["rst_a"], 0.35)
    starts = starts[starts > rises[0]]
    assert starts.size == 1
    end = ends[ends > starts[0]][0]
    assert 60e-12 < end - starts[0] < 100e-12
    assert abs(end - opened[0]) < 30e-12


# slicer loads behind their deskew cells

def test_every_leaf_drives_a_mid_code_cell_and_its_slicer_behind_it():
    lines = strobe._slicer_loads()
    for leaf in strobe.LEAVES:
        clock = strobe.slicer_clock(leaf)
        (cell,) = [line for line in lines if line.startswith(f"Xdeskew_{leaf} ")]
        fields = cell.split()
        # in, d0..d5 at 100000, en high, out, supply, ground
        assert fields[1:] == [leaf, "0", "0", "0", "0", "0", "vdd", "vdd", clock, "vdd", "0", "deskew"]
        (load,) = [line for line in lines if line.startswith(f"Xload_{leaf} ")]
        assert load.split()[3] == clock and load.split()[-1] == "slicer"
        # and the held cell of the low slicer, enable low
        (held,) = [line for line in lines if line.startswith(f"Xheld_{leaf} ")]
        assert held.split()[1:9] == [leaf, "0", "0", "0", "0", "0", "vdd", "0"]
        assert any(line.startswith(f"Cheld_{leaf} {held.split()[9]} 0 ") for line in lines)
    assert len({strobe.slicer_clock(leaf) for leaf in strobe.LEAVES}) == len(strobe.LEAVES)
    with pytest.raises(ValueError):
        strobe.slicer_clock("ck_r8")


def test_path_deck_with_loads_carries_the_cells(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    events, _ = strobe._pulse_plan(strobe.PATH_PREAMBLE, 2)
    args = (ctx, tmp_path, "path", 12, events, [(0.0, 0)], [(0.0, "{vdd}")], (0, 0), 3e-9, ["dqs_t"])
    loaded = strobe._path_deck(*args)
    bare = strobe._path_deck(*args, loads=False)
    # an enabled and a held cell on every leaf
    assert loaded.count(" deskew\n") == 32 and loaded.count(" slicer\n") == 16
    assert " deskew\n" not in bare and " slicer\n" not in bare
