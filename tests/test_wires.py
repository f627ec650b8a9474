"""Tests of the wires bench's moves."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wires_bench", ROOT / "bench" / "wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)


def eye(margin, height):
    return {"margin_ps": margin, "eye_height_1e12_mv": height, "eye_width_1e12_ps": 70.0}


def test_moves_are_wired_less_plain():
    out = wires.moves(eye(40.0, 150.0), eye(33.0, 141.5))
    assert out["margin_move_ps"] == pytest.approx(-7.0, abs=1e-12)
    assert out["height_move_mv"] == pytest.approx(-8.5, abs=1e-12)


def test_moves_change_sign_with_the_order():
    out = wires.moves(eye(33.0, 141.5), eye(40.0, 150.0))
    assert out["margin_move_ps"] == pytest.approx(7.0, abs=1e-12)
    assert out["height_move_mv"] == pytest.approx(8.5, abs=1e-12)


def test_margin_and_height_are_not_swapped():
    out = wires.moves(eye(10.0, 100.0), eye(12.0, 130.0))
    assert (out["margin_move_ps"], out["height_move_mv"]) == pytest.approx((2.0, 30.0), abs=1e-12)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("figure", ["margin_ps", "eye_height_1e12_mv"])
def test_missing_figure_fails(side, figure):
    pair = [eye(40.0, 150.0), eye(33.0, 141.5)]
    del pair[side][figure]
    with pytest.raises(ValueError, match=figure):
        wires.moves(*pair)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "40", True])
def test_garbled_figure_fails(bad):
    with pytest.raises(ValueError, match="margin_ps"):
        wires.moves(eye(40.0, 150.0), eye(bad, 141.5))


# the line's code-to-delay curve

def curve(fine=4e-12, coarse=32e-12):
    codes = np.arange(128)
    return 500e-12 + coarse * (codes >> 3) + fine * (codes & 7)


def test_wrap_error_of_an_even_curve_is_zero():
    assert wires.wrap_error(curve()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("coarse, error", [(24e-12, 4 + 388 / 127), (48e-12, 20 - 748 / 127)])
def test_wrap_error_of_a_fold_and_of_a_jump(coarse, error):
    # 4 ps fine steps: a 24 ps tap goes back 4 ps at each wrap, a 48 ps tap jumps 20 ps
    assert wires.wrap_error(curve(coarse=coarse)) == pytest.approx(error, abs=1e-9)


def test_wrap_error_sees_one_wrap_only():
    delays = curve()
    delays[72:] += 5e-12
    mean = (delays[-1] - delays[0]) / 127
    assert wires.wrap_error(delays) == pytest.approx((4e-12 + 5e-12 - mean) * 1e12, abs=1e-9)
    inner = curve()
    inner[70:] += 5e-12  # a step inside tap 8 is not a wrap
    assert wires.wrap_error(inner) == pytest.approx(abs(4e-12 - (inner[-1] - inner[0]) / 127) * 1e12, abs=1e-9)


@pytest.mark.parametrize("delays", [np.zeros(127), np.where(np.arange(128) == 9, np.nan, 0.0), np.zeros((2, 128))])
def test_wrap_error_garbled_raises(delays):
    with pytest.raises(ValueError):
        wires.wrap_error(delays)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_curve_figures_keep_the_edges_apart(worse):
    sweep = {"rise": curve(), "fall": curve()}
    sweep[worse] = curve(fine=5e-12, coarse=20e-12)
    figures = wires.curve_figures(sweep)
    other = "fall" if worse == "rise" else "rise"
    assert figures[f"{worse}_step_ps"] == pytest.approx(15.0, abs=1e-9)  # 35 ps back at each wrap from +20
    assert figures[f"{other}_step_ps"] == pytest.approx(4.0, abs=1e-9)
    assert figures[f"{other}_range_ui"] == pytest.approx((15 * 32 + 7 * 4) / 125, rel=1e-9)
    assert figures[f"{worse}_wrap_error_ps"] > 15.0


def test_unit_wires_swaps_every_unit_capacitor():
    netlist = (ROOT / "spice" / "delay_line.sp").read_text()
    text = wires.unit_wires(netlist)
    assert text.count("{0.15f*wire*cscale}") == netlist.count("{0.15f*wire*cscale}") + wires.UNITS
    assert "Cu0 " not in text and "Cwu13 u13 vss {0.15f*wire*cscale}" in text


def test_unit_wires_refuses_a_changed_line():
    netlist = (ROOT / "spice" / "delay_line.sp").read_text()
    with pytest.raises(ValueError, match="13 fine unit"):
        wires.unit_wires(netlist.replace("Cu5 u5 vss {0.15f*cscale}", "Cu5 u5 vss {0.3f*cscale}"))
    with pytest.raises(ValueError, match="found 0"):
        wires.unit_wires("")
