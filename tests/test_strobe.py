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


# one burst on transistors

def test_gate_passes_one_burst(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=strobe.CELLS)
    result = strobe.gate_check(ctx)
    assert result["rises"] == 11
    assert result["falls"] == 11
    assert not result["runt"]
    assert not result["late"]
    assert 0 < result["div_rst_start_ps"] < 500
    assert result["div_rst_lead_ps"] > 0
