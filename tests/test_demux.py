import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import demux  # noqa: E402
import slicer  # noqa: E402
import spicerun  # noqa: E402


def test_decision_times_known_answer():
    edges = [0.0, 250.0]
    events = [290.0, 40.0, 600.0]
    assert demux.decision_times(edges, events, 100.0) == pytest.approx([40.0, 40.0])


def test_decision_times_ignores_events_before_the_edge():
    assert demux.decision_times([100.0], [90.0, 130.0], 100.0) == pytest.approx([30.0])


def test_decision_times_missing_raises():
    with pytest.raises(ValueError):
        demux.decision_times([0.0, 250.0], [40.0], 100.0)
    with pytest.raises(ValueError):
        demux.decision_times([], [40.0], 100.0)


# latch margins

def test_latch_margins_known_answer():
    setup, hold = demux.latch_margins([70.0, 320.0, 570.0], [175.0, 425.0])
    assert setup == pytest.approx([105.0, 105.0])
    assert hold == pytest.approx([145.0, 145.0])


def test_latch_margins_unequal_sides():
    setup, hold = demux.latch_margins([60.0, 280.0], [200.0])
    assert setup[0] == pytest.approx(140.0)
    assert hold[0] == pytest.approx(80.0)
    setup, hold = demux.latch_margins([100.0, 220.0], [200.0])
    assert setup[0] == pytest.approx(100.0)
    assert hold[0] == pytest.approx(20.0)


def test_latch_margins_swapped_edge():
    # Closing on the wrong phase puts the edge next to the decision
    setup, _ = demux.latch_margins([70.0, 320.0], [75.0])
    assert setup[0] == pytest.approx(5.0)


def test_latch_margins_missing_raises():
    with pytest.raises(ValueError):
        demux.latch_margins([70.0], [175.0])
    with pytest.raises(ValueError):
        demux.latch_margins([], [175.0])


# ladder settling

def test_settling_time_known_answer():
    time = np.arange(0.0, 40.0, 0.01)
    wave = np.where(time < 2.0, 0.0, 1.0 - np.exp(-(time - 2.0) / 3.0))
    # exp(-t/3) < 0.01 from t = 3 ln 100 = 13.8
    assert slicer.settling_time(time, wave, 2.0, 1.0, 0.01) == pytest.approx(13.82, abs=0.02)


def test_settling_time_falling_step():
    time = np.arange(0.0, 40.0, 0.01)
    wave = np.where(time < 2.0, 1.0, np.exp(-(time - 2.0) / 6.0))
    assert slicer.settling_time(time, wave, 2.0, 0.0, 0.01) == pytest.approx(27.63, abs=0.02)


def test_settling_time_unsettled_or_garbled_raises():
    time = np.arange(0.0, 10.0, 0.01)
    wave = 1.0 - np.exp(-time / 3.0)
    with pytest.raises(ValueError):
        slicer.settling_time(time, wave, 0.0, 1.0, 0.01)
    with pytest.raises(ValueError):
        slicer.settling_time(time, wave[:-1], 0.0, 1.0, 0.5)
    with pytest.raises(ValueError):
        slicer.settling_time(time, wave, 20.0, 1.0, 0.5)


# kickback

def kick_wave(ones_extra):
    """Clock every 250 ps, decisions 1, 0, 1, 0, and a kick after each rise."""
    sample = np.arange(4000)
    time = sample * 0.5e-12
    phase = sample % 500
    clk = np.where(phase < 250, 0.7, 0.0)
    d = np.where((sample // 500) % 2 == 0, 0.7, 0.0)
    bump = np.where((phase > 10) & (phase < 80), 1.0, 0.0)
    inn = 0.5 - 2e-3 * bump - ones_extra * bump * (d > 0.35)
    return {"time": time, "clk": clk, "d": d, "inn": inn}


def test_kick_figures_known_answer():
    peak, dependent = slicer.kick_figures(kick_wave(1e-3), 0.5, 100e-12, 0.35)
    assert peak == pytest.approx(3e-3, rel=0.01)
    assert dependent == pytest.approx(1e-3, rel=0.01)


def test_kick_figures_without_decision_part():
    peak, dependent = slicer.kick_figures(kick_wave(0.0), 0.5, 100e-12, 0.35)
    assert peak == pytest.approx(2e-3, rel=0.01)
    assert dependent == pytest.approx(0.0, abs=1e-6)


def test_kick_figures_one_sided_raises():
    wave = kick_wave(1e-3)
    wave["d"] = np.zeros_like(wave["d"])
    with pytest.raises(ValueError):
        slicer.kick_figures(wave, 0.5, 100e-12, 0.35)


# transistor bench

def test_demux_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=demux.CELLS)
    figures = demux.measure(ctx)
    for label in demux.AMPLITUDES:
        for latch in ("qa_master", "qb_latch", "qa_slave"):
            assert figures[f"{latch}_setup_ps_{label}"] > 0
            assert figures[f"{latch}_hold_ps_{label}"] > 0
        assert figures[f"d_extra_edges_{label}"] == 0
        assert figures[f"bits_checked_{label}"] >= 14
        assert figures[f"bit_errors_{label}"] == 0
