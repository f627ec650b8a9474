import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import legs  # noqa: E402
import spicerun  # noqa: E402


def falling_table():
    # 400 ohm at code 0 down to 90 ohm at code 31, in 10 ohm steps
    return [400.0 - 10.0 * code for code in range(32)]


def test_choose_code_known_answer():
    assert legs.choose_code(falling_table(), target=240.0) == 16
    assert legs.choose_code(falling_table(), target=400.0) == 0
    assert legs.choose_code(falling_table(), target=50.0) == 31


def bracketing_table(above, below, code):
    # falling table with ABOVE at CODE and BELOW at CODE + 1, 5 ohm steps elsewhere
    return [above + 5.0 * (code - index) if index <= code else below - 5.0 * (index - code - 1)
            for index in range(32)]


@pytest.mark.parametrize("code", [0, 16, 30])
def test_choose_code_nearest_below_target(code):
    assert legs.choose_code(bracketing_table(262.0, 238.0, code)) == code + 1


@pytest.mark.parametrize("code", [0, 16, 30])
def test_choose_code_nearest_above_target(code):
    assert legs.choose_code(bracketing_table(242.0, 225.0, code)) == code


def test_choose_code_default_target_is_240():
    table = falling_table()
    assert legs.choose_code(table) == legs.choose_code(table, target=240.0)
    assert legs.choose_code(table, target=300.0) == 10


@pytest.mark.parametrize(
    "table",
    [
        [400.0 - 10.0 * code for code in range(31)],
        [400.0 - 10.0 * code for code in range(33)],
        [],
        falling_table()[:5] + [math.nan] + falling_table()[6:],
        falling_table()[:5] + [math.inf] + falling_table()[6:],
        falling_table()[:20] + [-1.0] * 12,
        falling_table()[::-1],
        falling_table()[:10] + [311.0] + falling_table()[11:],
        [240.0] * 32,
    ],
    ids=["short", "long", "empty", "nan", "inf", "negative", "rising", "bump", "flat"],
)
def test_choose_code_rejects_garbled_table(table):
    with pytest.raises(ValueError):
        legs.choose_code(table)


def test_edge_times_of_a_ramp():
    time = np.arange(0.0, 400e-12, 0.5e-12)
    # 0 to 1 V in 50 ps from 100 ps, back down in 25 ps from 250 ps
    wave = np.interp(time, [0, 100e-12, 150e-12, 250e-12, 275e-12, 400e-12], [0, 0, 1, 1, 0, 0])
    edges = legs.edge_times(time, wave, 0.0, 1.0)
    assert edges["rise"] == pytest.approx(40e-12, abs=1e-12)
    assert edges["fall"] == pytest.approx(20e-12, abs=1e-12)


def test_leg_table_codes_in_range_at_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=legs.CELLS)
    table = legs.leg_table(ctx)
    for side in ("up", "down"):
        assert len(table[side]) == 32
        assert 3 <= legs.choose_code(table[side]) <= 28


def nrz(time, bits, start, low, high, edge, rise_delay, fall_delay, initial=0):
    """Piecewise linear NRZ with separate delays for rising and falling transitions."""
    times, values = [0.0], [high if initial else low]
    level = initial
    for index, bit in enumerate(bits):
        if bit != level:
            begin = start + index * legs.UI + (rise_delay if bit else fall_delay)
            times += [begin, begin + edge]
            values += [high if level else low, high if bit else low]
            level = bit
    return np.interp(time, times, values)


def synthetic_write(bits, start):
    time = np.arange(0.0, start + (len(bits) + 2) * legs.UI, 0.25e-12)
    inverted = [1 - bit for bit in bits]
    return {
        "time": time,
        "din": nrz(time, bits, start, 0.0, 0.7, 20e-12, 0.0, 0.0),
        "pad": nrz(time, bits, start, 0.29, 0.7, 20e-12, 40e-12, 46e-12),
        # PMOS gate falls 30 ps after din, 12 ps from 10 to 90%
        "xup0.gate_main": nrz(time, inverted, start, 0.0, 0.7, 15e-12, 30e-12, 30e-12, initial=1),
        # NMOS gate turns on 2 ps after the PMOS turns off, but turns off 4 ps late
        "xdn0.gate_main": nrz(time, inverted, start, 0.0, 0.7, 15e-12, 32e-12, 34e-12, initial=1),
        # a trim gate that never toggles is skipped
        "xup0.gate4": np.full_like(time, 0.7),
        "xdn0.gate4": nrz(time, inverted, start, 0.0, 0.7, 20e-12, 30e-12, 30e-12, initial=1),
    }


def test_transient_figures_known_answer():
    bits = legs.prbs7(40)
    figures = legs.transient_figures(synthetic_write(bits, 200e-12), bits, 200e-12, 0.7, 0.7)
    assert figures["delay_rise_ps"] == pytest.approx(40.0, abs=0.3)
    assert figures["delay_fall_ps"] == pytest.approx(46.0, abs=0.3)
    assert figures["gate_rise_ps"] == pytest.approx(16.0, abs=0.3)
    assert figures["gate_fall_ps"] == pytest.approx(16.0, abs=0.3)
    assert figures["crowbar_ps"] == pytest.approx(4.0, abs=0.3)
    assert figures["pad_high_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["pad_low_v"] == pytest.approx(0.29, abs=1e-3)
    assert figures["eye_height_mv"] == pytest.approx(410.0, abs=2.0)
    # the eye closes for the 6 ps between the rising and falling crossings
    assert figures["eye_width_ui"] == pytest.approx((125.0 - 6.0) / 125.0, abs=0.02)


def test_transient_figures_without_gate_edges_raises():
    bits = legs.prbs7(40)
    waves = synthetic_write(bits, 200e-12)
    waves["xdn0.gate4"] = np.zeros_like(waves["time"])
    waves["xup0.gate_main"] = np.full_like(waves["time"], 0.7)
    waves["xdn0.gate_main"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        legs.transient_figures(waves, bits, 200e-12, 0.7, 0.7)


# temperature tables

def test_check_table_returns_a_falling_table():
    assert legs.check_table(falling_table()) == pytest.approx(falling_table())


def test_temperature_tables_known_answer():
    cold = falling_table()
    hot = [value * 1.08 for value in cold]
    found_cold, found_hot = legs.temperature_tables(cold, hot)
    assert found_cold == pytest.approx(cold)
    assert found_hot == pytest.approx(hot)


def test_temperature_tables_that_never_moved_raise():
    cold = falling_table()
    with pytest.raises(ValueError):
        legs.temperature_tables(cold, list(cold))
    # one code left behind is enough
    hot = [value * 1.08 for value in cold]
    hot[31] = cold[31]
    with pytest.raises(ValueError):
        legs.temperature_tables(cold, hot)


@pytest.mark.parametrize("hot", [
    [400.0 - 10.0 * code for code in range(31)],
    falling_table()[::-1],
    falling_table()[:5] + [math.nan] + falling_table()[6:],
], ids=["short", "rising", "nan"])
def test_temperature_tables_garbled_raise(hot):
    with pytest.raises(ValueError):
        legs.temperature_tables(falling_table(), hot)
    with pytest.raises(ValueError):
        legs.temperature_tables(hot, falling_table())


def test_analysis_temperature_known_answer():
    log = ("Doing analysis at TEMP = 75.000000 and TNOM = 27.000000\n"
           "up_ohm0 = 3.1e+02\nDoing analysis at TEMP = 75.000000 and TNOM = 27.000000\n")
    assert legs.analysis_temperature(log) == 75.0
    assert legs.analysis_temperature("Doing analysis at TEMP = -5.000000 and TNOM = 27.0\n") == -5.0


@pytest.mark.parametrize("log", [
    "",
    "up_ohm0 = 3.1e+02\n",
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 75.000000 and TNOM = 27.0\n",
], ids=["empty", "none", "two"])
def test_analysis_temperature_missing_or_mixed_raises(log):
    with pytest.raises(spicerun.SimulationError):
        legs.analysis_temperature(log)


def test_hot_deck_sets_its_temperature_after_the_header(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=legs.CELLS)
    lines = legs.leg_table_deck(ctx, 75.0).splitlines()
    assert lines.index(".temp 75") > max(index for index, line in enumerate(lines) if line.startswith(".include"))
    assert ".temp" not in legs.leg_table_deck(ctx)


def test_hot_leg_runs_hot_and_moves_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=legs.CELLS)
    ohms = {}
    for temp in (None, 75.0):
        name = f"leg_{temp}"
        log = spicerun.run_deck(tmp_path / name, name, legs.leg_table_deck(ctx, temp, codes=[16]))
        assert legs.analysis_temperature(log) == (25.0 if temp is None else 75.0)
        ohms[temp] = legs.leg_table_results(log, codes=[16])
    for side in ("up", "down"):
        assert abs(ohms[75.0][side][0] / ohms[None][side][0] - 1) > 0.01


@pytest.mark.parametrize("temp, expected", [(25.0, 75.0), (0.0, 50.0), (100.0, 50.0), (50.0, 100.0)])
def test_step_temperature_stays_in_range(temp, expected):
    assert legs.step_temperature(temp) == expected


@pytest.mark.parametrize("temp", [-10.0, 125.0])
def test_step_temperature_outside_range_raises(temp):
    with pytest.raises(ValueError):
        legs.step_temperature(temp)


@pytest.mark.parametrize("code", [0, 13, 31, np.int64(7)])
def test_check_code_accepts_leg_codes(code):
    assert legs.check_code(code) == int(code)


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, None, "5"])
def test_check_code_rejects_others(code):
    with pytest.raises(ValueError):
        legs.check_code(code)


class RecordingContext:
    """Stands in for a Context: keeps every deck and answers with a fixed figure."""

    params = {"vddq": 0.7}

    def __init__(self):
        self.decks = {}

    def includes(self):
        return ""

    def run(self, name, deck):
        self.decks[name] = deck
        return f"{name} = 35.5\n"


def test_driver_figures_use_given_codes():
    ctx = RecordingContext()
    figures = legs.driver_figures(ctx, codes={"pu_code": 5, "pd_code": 26})
    assert figures["pu_code"] == 5 and figures["pd_code"] == 26
    assert figures["pu_ohm"] == 35.5 and figures["odt_ohm"] == 35.5
    deck = ctx.decks["pu_ohm"]
    assert f"Xup0 up0 {legs.code_nets(5)} pad" in deck
    assert f"Xdn0 dn0 {legs.code_nets(26)} pad" in deck


def test_driver_figures_swapped_codes_reach_the_right_legs():
    ctx = RecordingContext()
    legs.driver_figures(ctx, codes={"pu_code": 26, "pd_code": 5})
    assert f"Xup6 up6 {legs.code_nets(26)} pad" in ctx.decks["odt_ohm"]
    assert f"Xdn6 dn6 {legs.code_nets(5)} pad" in ctx.decks["odt_ohm"]


@pytest.mark.parametrize("codes", [{"pu_code": 5}, {"pu_code": 5, "pd_code": 32}, {"pu_code": "5", "pd_code": 5}])
def test_driver_figures_garbled_codes_raise(codes):
    with pytest.raises(ValueError):
        legs.driver_figures(RecordingContext(), codes=codes)
