import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import demux  # noqa: E402
import slicer  # noqa: E402
import spicerun  # noqa: E402


# decision offsets

def ripple_wave(early, late):
    """Clock rising at 100 ps in every 250 ps, Vref EARLY mV up for 10 ps after it, then LATE."""
    time = np.arange(0.0, 3000e-12, 0.5e-12)
    phase = (time - 100e-12) % 250e-12
    clk = np.where((phase < 125e-12) & (time >= 100e-12), 0.7, 0.0)
    vref = 0.6 + np.where(phase < 10e-12, early, np.where(phase < 125e-12, late, 0.0)) * 1e-3
    return time, vref, clk


def test_decision_offsets_known_answer():
    time, vref, clk = ripple_wave(-2.0, 0.5)
    early = slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 0.0, 5e-12)
    late = slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 0.0, 40e-12)
    assert early == pytest.approx(-2e-3, abs=1e-6)
    assert late == pytest.approx(0.5e-3, abs=1e-6)
    assert early.size == 12


def test_decision_offsets_uses_the_rising_edge():
    # Sampling after the falling edge would see the precharge level of zero
    time, vref, clk = ripple_wave(0.0, 1.0)
    sampled = slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 0.0, 40e-12)
    assert sampled == pytest.approx(1e-3, abs=1e-6)
    inverted = slicer.decision_offsets(time, vref, 0.7 - clk, 0.35, 0.6, 0.0, 40e-12)
    assert inverted == pytest.approx(0.0, abs=1e-6)


def test_decision_offsets_too_few_edges_or_garbled_raises():
    time, vref, clk = ripple_wave(-2.0, 0.5)
    with pytest.raises(ValueError):
        slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 2.5e-9, 5e-12)
    with pytest.raises(ValueError):
        slicer.decision_offsets(time, vref, clk[:-1], 0.35, 0.6, 0.0, 5e-12)
    with pytest.raises(ValueError):
        slicer.decision_offsets(time, vref, np.zeros_like(clk), 0.35, 0.6, 0.0, 5e-12)


# transistor bench

def test_neutralisation_halves_the_kick_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=slicer.CELLS)
    figures = slicer.measure_kickback(ctx, 1) | slicer.measure_kickback(ctx, 0)
    assert figures["kick_peak_mv_kn1"] < 0.5 * figures["kick_peak_mv_kn0"]
    assert figures["kick_peak_mv_kn0"] > 1.0
    for label in demux.AMPLITUDES:
        assert 5 < figures[f"decision_ps_{label}_kn1"] < 60
