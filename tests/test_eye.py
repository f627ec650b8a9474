"""Read eye model: waveform against ngspice, statistical eye, margin and plot."""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import channel  # noqa: E402
import edges  # noqa: E402
import eye  # noqa: E402
import measure  # noqa: E402

UI = 125e-12
PARAMS = {"vddq": 0.70}
LOW = 0.70 * (1 - 48 / (48 + 34 + channel.dc_resistance()))


# read_waveform
def test_idle_line_stays_at_vddq():
    t, v = eye.read_waveform(PARAMS, 48.0, [1] * 16, [1] * 16, [1] * 16, lead=4)
    assert t[0] == pytest.approx(-4 * UI)
    assert np.allclose(v, 0.70, atol=1e-6)


def test_long_low_settles_to_the_divider():
    # the skin-effect tail takes nanoseconds to settle
    t, v = eye.read_waveform(PARAMS, 48.0, [0] * 96, None, None)
    assert v[np.searchsorted(t, 12e-9)] == pytest.approx(LOW, abs=1e-3)
    assert v[-1] > 0.65


def test_first_edge_arrives_after_the_channel_delay():
    t, v = eye.read_waveform(PARAMS, 48.0, [0] * 8, None, None)
    arrival = edges.crossings(t, v, (0.70 + LOW) / 2, -1)[0]
    # 370 ps of line and a few ps of pad RC behind the source's mid-ramp
    assert 375e-12 < arrival < 400e-12


def test_odt_sets_the_low_level():
    t, v = eye.read_waveform(PARAMS, 96.0, [0] * 96, None, None)
    expected = 0.70 * (1 - 96 / (96 + 34 + channel.dc_resistance()))
    assert v[np.searchsorted(t, 12e-9)] == pytest.approx(expected, abs=1e-3)


def test_falling_neighbour_pushes_victim_up_on_either_side():
    quiet = [1] * 24
    falling = [1] * 8 + [0] * 16
    t, from_left = eye.read_waveform(PARAMS, 48.0, quiet, falling, None)
    _, from_right = eye.read_waveform(PARAMS, 48.0, quiet, None, falling)
    # the neighbour returns to idle after its last bit, so look before that
    bump = (from_left - 0.70)[t < 24 * UI]
    assert 3e-3 < bump.max() < 20e-3
    assert abs(bump.min()) < bump.max() / 2
    assert np.allclose(from_left, from_right, atol=1e-9)


def test_waveform_rejects_garbled_input():
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, 48.0, [0, 1, 2], None, None)
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, 48.0, [0, 1, 1], [0, 1], None)
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, -48.0, [0, 1, 1], None, None)
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, 48.0, [0, 1, 1], None, None, step=0.7e-12)
    with pytest.raises(eye.ParameterError):
        eye.read_waveform({}, 48.0, [0, 1, 1], None, None)
    with pytest.raises(eye.ParameterError):
        eye.read_waveform({"vddq": float("nan")}, 48.0, [0, 1, 1], None, None)


# read_waveform against the ngspice ladder
@pytest.fixture(scope="module")
def spice_read(tmp_path_factory):
    bits = measure.prbs7(32, 0x7F)
    left = measure.prbs7(32, 0x15)
    right = measure.prbs7(32, 0x5A)
    folder = tmp_path_factory.mktemp("read")
    spice = eye.spice_read_waveform(folder, PARAMS, 48.0, bits, left, right, lead=2)
    model = eye.read_waveform(PARAMS, 48.0, bits, left, right, lead=2)
    return model, spice


def waveform_agreement(model, spice):
    """Worst point difference (V) and worst edge shift (s) at the middle level."""
    (t, v), (t_spice, v_spice) = model, spice
    assert np.array_equal(t, t_spice)
    middle = (v.max() + v.min()) / 2
    model_edges = edges.crossings(t, v, middle)
    spice_edges = edges.crossings(t, v_spice, middle)
    if model_edges.size != spice_edges.size or model_edges.size == 0:
        return np.inf, np.inf
    return np.abs(v - v_spice).max(), np.abs(model_edges - spice_edges).max()


def test_waveform_matches_ngspice(spice_read):
    model, spice = spice_read
    swing = model[1].max() - model[1].min()
    assert swing > 0.3
    difference, shift = waveform_agreement(model, spice)
    assert difference < 0.02 * swing
    assert shift < 1e-12


def test_comparison_catches_a_late_model(spice_read):
    (t, v), spice = spice_read
    late = (t, np.interp(t - 3e-12, t, v))
    difference, shift = waveform_agreement(late, spice)
    assert shift > 1e-12


def test_comparison_catches_missing_crosstalk(spice_read):
    (t, _), spice = spice_read
    alone = eye.read_waveform(PARAMS, 48.0, measure.prbs7(32, 0x7F), None, None, lead=2)
    swing = np.ptp(alone[1])
    difference, _ = waveform_agreement(alone, spice)
    assert difference > 0.01 * swing
