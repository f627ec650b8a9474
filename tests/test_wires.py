"""Tests of the wires bench's moves."""

import importlib.util
import math
import sys
from pathlib import Path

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
