import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import charge_return  # noqa: E402
import lane  # noqa: E402
import spicerun  # noqa: E402

VDD = 0.7


def sweep_decisions(levels, flip_up, flip_down):
    """A clean slicer that flips at FLIP_UP on the way up and FLIP_DOWN on the way down."""
    half = len(levels) // 2
    up = np.asarray(levels[:half]) > flip_up
    down = np.asarray(levels[half:]) > flip_down
    return np.concatenate([up, down])


# best split of a staircase

def test_split_level_known_flip():
    sweep = np.round(np.arange(-6e-3, 6.01e-3, 0.5e-3), 6)
    levels = np.concatenate([sweep, sweep[::-1]])
    decisions = sweep_decisions(levels, 1.1e-3, 1.1e-3)
    assert charge_return.split_level(levels, decisions) == pytest.approx(1.25e-3, abs=1e-9)


def test_split_level_takes_the_middle_of_a_hysteresis():
    sweep = np.round(np.arange(-6e-3, 6.01e-3, 0.5e-3), 6)
    levels = np.concatenate([sweep, sweep[::-1]])
    decisions = sweep_decisions(levels, 2.2e-3, -1.2e-3)
    # flips at 2.25 mV up and -1.25 mV down
    assert charge_return.split_level(levels, decisions) == pytest.approx(0.5e-3, abs=1e-9)


def test_split_level_ignores_one_stray_decision():
    sweep = np.round(np.arange(-3e-3, 3.01e-3, 0.5e-3), 6)
    levels = np.concatenate([sweep, sweep[::-1]])
    decisions = sweep_decisions(levels, -1.1e-3, -1.1e-3)
    decisions[np.argmin(np.abs(levels - 2e-3))] = False
    assert charge_return.split_level(levels, decisions) == pytest.approx(-1.25e-3, abs=1e-9)


def test_split_level_sign():
    # ones above the flip; the same flip read the other way round is a different level
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    assert charge_return.split_level(levels, levels > 0.5e-3) == pytest.approx(0.5e-3)
    assert charge_return.split_level(levels, levels > -1.5e-3) == pytest.approx(-1.5e-3)


def test_split_level_refuses_bad_input():
    levels = np.array([-2e-3, -1e-3, 0.0, 1e-3, 2e-3])
    with pytest.raises(ValueError):
        charge_return.split_level(levels, levels > 3e-3)  # no flip inside the range
    with pytest.raises(ValueError):
        charge_return.split_level(levels, levels < 0.0)  # ones below, zeros above
    with pytest.raises(ValueError):
        charge_return.split_level(levels, (levels > 0).astype(int))
    with pytest.raises(ValueError):
        charge_return.split_level(levels[:-1], levels > 0)
    with pytest.raises(ValueError):
        charge_return.split_level(np.where(levels == 0, np.nan, levels), levels > 0)
    with pytest.raises(ValueError):
        charge_return.split_level([], [])


# decisions of the two far slicers from their waveforms

def synthetic_wave(static, flips, offsets=None):
    """Far DQ on the sweep staircase, both slicer clocks, and outputs that flip at FLIPS."""
    offsets = charge_return.sweep_levels() if offsets is None else offsets
    time = np.arange(0.0, charge_return.START + (len(offsets) + 0.5) * lane.TCK, 1e-12)
    index = np.clip(np.floor((time - charge_return.START + lane.UI / 2) / lane.TCK).astype(int),
                    0, len(offsets) - 1)
    dq = static + offsets[index]
    wave = {"time": time, "dq": dq, "vref": np.full_like(time, static)}
    for group, delay in (("rise", 0.0), ("fall", lane.UI)):
        phase = (time - charge_return.START - delay - 12e-12) % lane.TCK
        started = time >= charge_return.START + delay
        wave[f"ck_{group}"] = np.where(started & (phase < lane.UI), VDD, 0.0)
        # each output takes its own clock's decision and holds it for a cycle
        cycle = np.floor((time - charge_return.START - delay - 12e-12) / lane.TCK).astype(int)
        held = np.clip(cycle, 0, len(offsets) - 1)
        wave[f"out_{group}"] = np.where(offsets[held] > flips[group], VDD, 0.0)
    return wave


def test_thresholds_known_answer():
    wave = synthetic_wave(0.5, {"rise": 1.1e-3, "fall": -2.1e-3})
    found = charge_return.thresholds(wave, VDD, 0.5)
    assert found["rise"] == pytest.approx(1.5e-3, abs=1e-9)
    assert found["fall"] == pytest.approx(-2.5e-3, abs=1e-9)


def test_thresholds_keep_rise_and_fall_apart():
    wave = synthetic_wave(0.5, {"rise": -2.1e-3, "fall": 1.1e-3})
    found = charge_return.thresholds(wave, VDD, 0.5)
    assert found["rise"] == pytest.approx(-2.5e-3, abs=1e-9)
    assert found["fall"] == pytest.approx(1.5e-3, abs=1e-9)


def test_thresholds_against_the_static_level():
    wave = synthetic_wave(0.5, {"rise": 1.1e-3, "fall": 1.1e-3})
    found = charge_return.thresholds(wave, VDD, 0.501)
    assert found["rise"] == pytest.approx(0.5e-3, abs=1e-9)


def test_thresholds_refuse_a_short_or_garbled_run():
    wave = synthetic_wave(0.5, {"rise": 1.1e-3, "fall": -2.1e-3})
    short = {name: values[: values.size // 2] for name, values in wave.items()}
    with pytest.raises(ValueError):
        charge_return.thresholds(short, VDD, 0.5)
    floating = dict(wave, out_fall=np.full_like(wave["time"], VDD / 2))
    with pytest.raises(ValueError):
        charge_return.thresholds(floating, VDD, 0.5)
    broken = dict(wave, dq=np.where(wave["time"] > 5e-9, np.nan, wave["dq"]))
    with pytest.raises(ValueError):
        charge_return.thresholds(broken, VDD, 0.5)
    with pytest.raises(KeyError):
        charge_return.thresholds({name: wave[name] for name in wave if name != "ck_fall"}, VDD, 0.5)


def test_staircase_steps_between_the_two_groups_edges():
    offsets = np.array([0.0, 0.0, 1e-3, 2e-3])
    points = charge_return.staircase(0.5, offsets)
    times = [time for time, _ in points[1:]]
    steps = [charge_return.START + k * lane.TCK - lane.UI / 2 for k in (2, 3)]
    assert times == pytest.approx([steps[0] - 10e-12, steps[0] + 10e-12, steps[1] - 10e-12, steps[1] + 10e-12])
    assert points[-1][1] == pytest.approx(0.502)


def test_read_of_a_missing_waveform_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(tmp_path / "threshold.txt", charge_return.WAVES)


# on transistors

def test_static_level_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=charge_return.CELLS)
    level = charge_return.static_level(ctx)
    assert level == pytest.approx(ctx.params["vddq"] * (0.45 + 0.5 * charge_return.VREF_CODE / 63), abs=2e-3)
