import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

UI = 125e-12
EDGE = 20e-12
AMPLITUDE = 0.1
VREF = 0.35
T_FIRST = 200e-12
PS = 1e-12


def nrz(bits, levels=None, rise_delay=0.0, fall_delay=0.0, delay=0.0, dt=0.5e-12):
    """Bits as NRZ around zero with linear edges, bit k starting at T_FIRST + k*UI + delay."""
    if levels is None:
        levels = [AMPLITUDE if bit else -AMPLITUDE for bit in bits]
    points_t = [0.0]
    points_v = [levels[0]]
    for k in range(1, len(bits)):
        boundary = T_FIRST + k * UI + delay
        start = boundary + (rise_delay if levels[k] > levels[k - 1] else fall_delay)
        points_t += [start, start + EDGE]
        points_v += [levels[k - 1], levels[k]]
    end = T_FIRST + (len(bits) + 1) * UI + delay
    t = np.arange(0.0, end, dt)
    return t, np.interp(t, points_t, points_v)


@pytest.fixture(scope="module")
def pattern():
    return measure.prbs7(140)


# PRBS7

def test_prbs7_period_balance_and_recurrence():
    bits = measure.prbs7(400)
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_prbs7_seed():
    assert measure.prbs7(0) == []
    other = measure.prbs7(254, seed=0x01)
    assert other[:127] != measure.prbs7(127)
    assert other[:127] == other[127:]
    for seed in (0, 0x80, -1):
        with pytest.raises(ValueError):
            measure.prbs7(10, seed=seed)
    with pytest.raises(ValueError):
        measure.prbs7(-1)


# bit comparison

def test_compare_planted_errors(pattern):
    received = list(pattern[5:5 + 127])
    for place in (0, 60, 126):
        received[place] ^= 1
    assert measure.compare_bits(received, pattern, 8) == (3, 127, 5)
    assert measure.compare_bits(pattern[:127], pattern, 8) == (0, 127, 0)


def test_compare_received_longer_than_sent(pattern):
    received = pattern[2:] + [1, 0, 1]
    assert measure.compare_bits(received, pattern, 4) == (0, 138, 2)


@pytest.mark.parametrize(
    "flips, expected",
    [
        # sent[1] hurts offset 0 only, sent[121..123] offset 4 only
        ((1, 121, 122), (1, 120, 0)),
        ((1, 2, 121), (1, 120, 4)),
    ],
)
def test_compare_keeps_fewest_errors_in_both_orders(flips, expected):
    sent = [0, 0, 1, 1] * 31
    for place in flips:
        sent[place] ^= 1
    received = [0, 0, 1, 1] * 30
    assert measure.compare_bits(received, sent, 4) == expected


def test_compare_tie_takes_smaller_offset():
    sent = [0, 0, 1, 1] * 31
    received = [0, 0, 1, 1] * 30
    assert measure.compare_bits(received, sent, 4) == (0, 120, 0)


@pytest.mark.parametrize(
    "received, sent, max_shift",
    [
        ([], [0, 1] * 10, 0),
        ([0, 1] * 10, [], 0),
        ([0, 1, 2, 1, 0, 1, 0, 1, 0, 1], [0, 1] * 10, 0),
        ([0, 1, 0.5, 1, 0, 1, 0, 1, 0, 1], [0, 1] * 10, 0),
        ([0, 1] * 10, [0, 1, -1] + [0, 1] * 10, 0),
        ([0, 1] * 10, [0, 1] * 6, 5),
        ([0, 1] * 10, [0, 1] * 10, -1),
    ],
)
def test_compare_rejects_bad_input(received, sent, max_shift):
    with pytest.raises(ValueError):
        measure.compare_bits(received, sent, max_shift)


# sampling

def test_sample_bits_interpolates():
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    v = np.array([0.0, 0.7, 0.7, 0.0])
    times = np.array([4.0, 6.0, 15.0, 24.0, 26.0]) * PS
    assert measure.sample_bits(t, v, 0.35, times) == [0, 1, 1, 1, 0]
    assert measure.sample_bits(t, v, [0.3, 0.3, 0.5, 0.5], times) == [0, 1, 1, 0, 0]
    assert measure.sample_bits(t, -v, -0.35, times) == [1, 0, 0, 0, 1]


@pytest.mark.parametrize("times", [[-1e-12], [31e-12], [5e-12, float("nan")]])
def test_sample_bits_outside_raises(times):
    t = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    with pytest.raises(ValueError):
        measure.sample_bits(t, [0.0, 0.7, 0.7, 0.0], 0.35, times)


# eye

def test_eye_clean_nrz(pattern):
    t, v = nrz(pattern)
    result = measure.eye(t, v + VREF, VREF, pattern, UI, T_FIRST)
    assert result["height"] == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    # Every edge crosses the threshold at 10 ps, so the eye is open a full UI
    assert result["width"] * UI == pytest.approx(UI, abs=1 * PS)
    assert result["centre"] == pytest.approx(EDGE / 2 + UI / 2, abs=1 * PS)
    assert result["shift"] == 0
    assert result["bits"] > 100


def test_eye_width_with_late_falling_edges(pattern):
    # Rising edges cross at 10 ps and falling edges at 30 ps, 20 ps of spread
    t, v = nrz(pattern, fall_delay=EDGE)
    result = measure.eye(t, v + VREF, VREF, pattern, UI, T_FIRST)
    assert result["height"] == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert result["width"] * UI == pytest.approx(UI - EDGE, abs=1 * PS)
    assert result["centre"] == pytest.approx((30 * PS + 10 * PS + UI) / 2, abs=1 * PS)

    t, v = nrz(pattern, rise_delay=EDGE)
    result = measure.eye(t, v + VREF, VREF, pattern, UI, T_FIRST)
    assert result["width"] * UI == pytest.approx(UI - EDGE, abs=1 * PS)


def test_eye_reference_waveform(pattern):
    t, v = nrz(pattern, fall_delay=EDGE)
    reference = VREF + 0.05 * np.sin(2 * np.pi * t / (37 * UI))
    result = measure.eye(t, v + reference, reference, pattern, UI, T_FIRST)
    assert result["height"] == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    assert result["width"] * UI == pytest.approx(UI - EDGE, abs=1 * PS)

    # Against a fixed level the moving common mode closes the eye by 0.1 V
    fixed = measure.eye(t, v + reference, VREF, pattern, UI, T_FIRST)
    assert fixed["height"] < 2 * AMPLITUDE - 0.09


@pytest.mark.parametrize("worst_late", [False, True])
def test_eye_height_takes_worst_bits(pattern, worst_late):
    # Isolated bits, so no weak level recovers toward a like neighbour
    single = [k for k in range(10, 130) if pattern[k - 1] != pattern[k] != pattern[k + 1]]
    ones = [k for k in single if pattern[k] == 1]
    zeros = [k for k in single if pattern[k] == 0]
    early_one, late_one = ones[2], ones[-3]
    early_zero, late_zero = zeros[2], zeros[-3]
    levels = [AMPLITUDE if bit else -AMPLITUDE for bit in pattern]

    # Weak bits at unequal levels, the worst early or late
    worst_one, other_one = 0.5 * AMPLITUDE, 0.7 * AMPLITUDE
    worst_zero, other_zero = -0.6 * AMPLITUDE, -0.8 * AMPLITUDE
    if worst_late:
        levels[late_one], levels[early_one] = worst_one, other_one
        levels[early_zero], levels[late_zero] = worst_zero, other_zero
    else:
        levels[early_one], levels[late_one] = worst_one, other_one
        levels[late_zero], levels[early_zero] = worst_zero, other_zero

    # Start-up bits before skip are garbage and must be ignored
    for k in range(8):
        levels[k] = -levels[k]

    t, v = nrz(pattern, levels=levels)
    result = measure.eye(t, v, 0.0, pattern, UI, T_FIRST)
    assert result["height"] == pytest.approx(worst_one - worst_zero, abs=1e-9)
    assert result["shift"] == 0


@pytest.mark.parametrize("delay", [UI / 2, -UI / 2])
def test_eye_half_ui_delay(pattern, delay):
    t, v = nrz(pattern)
    reference = measure.eye(t, v, 0.0, pattern, UI, T_FIRST)
    t, v = nrz(pattern, delay=delay)
    delayed = measure.eye(t, v, 0.0, pattern, UI, T_FIRST)
    assert delayed["height"] == pytest.approx(reference["height"], abs=1e-9)
    assert delayed["width"] == pytest.approx(reference["width"], abs=0.01)

    def sampling_time(result):
        return result["shift"] * UI + result["centre"]

    assert sampling_time(delayed) - sampling_time(reference) == pytest.approx(delay, abs=1 * PS)
    assert 0 <= delayed["centre"] < UI


@pytest.mark.parametrize("shift", [3, -2])
def test_eye_finds_whole_ui_shift(pattern, shift):
    t, v = nrz(pattern, delay=shift * UI)
    result = measure.eye(t, v, 0.0, pattern, UI, T_FIRST)
    assert result["shift"] == shift
    assert result["height"] == pytest.approx(2 * AMPLITUDE, abs=1e-9)
    times = T_FIRST + (np.arange(len(pattern)) + shift) * UI + result["centre"]
    inside = (times > t[0]) & (times < t[-1])
    assert measure.sample_bits(t, v, 0.0, times[inside]) == list(np.array(pattern)[inside])


def test_eye_inverted_is_closed(pattern):
    t, v = nrz(pattern)
    result = measure.eye(t, -v, 0.0, pattern, UI, T_FIRST)
    assert result["height"] < -AMPLITUDE
    assert result["width"] == 0.0


def test_eye_rejects_bad_input(pattern):
    t, v = nrz(pattern)
    cases = [
        dict(v=np.where(np.arange(v.size) == 500, np.nan, v)),
        dict(v=v[:-1]),
        dict(t=t[::-1]),
        dict(t=np.where(np.arange(t.size) == 10, t[9], t)),
        dict(v=np.full(v.size, 0.3)),
        dict(vref=np.zeros(v.size - 1)),
        dict(vref=float("nan")),
        dict(sent=[2] + pattern[1:]),
        dict(sent=[]),
        dict(t_first=t[-1] - 20 * UI),
        dict(sent=[1] * len(pattern)),
        dict(step=UI),
        dict(skip=-1),
        dict(shifts=[]),
    ]
    for change in cases:
        arguments = dict(t=t, v=v, vref=0.0, sent=pattern, ui=UI, t_first=T_FIRST) | change
        with pytest.raises(ValueError):
            measure.eye(**arguments)


# energy

def test_energy_constant_current():
    t = np.arange(0.0, 300.0, 7.0) * PS
    current = np.full(t.size, -1e-3)
    assert measure.energy(t, 0.7, current, 50 * PS, 150 * PS) == pytest.approx(0.7e-3 * 100e-12, rel=1e-9, abs=0)
    # Current into the source is energy taken, not delivered
    assert measure.energy(t, 0.7, -current, 50 * PS, 150 * PS) == pytest.approx(-0.7e-3 * 100e-12, rel=1e-9, abs=0)


def test_energy_ramp():
    t = np.arange(0.0, 300.0, 7.0) * PS
    slope = -2e-3 / (200 * PS)
    current = slope * t
    expected = -0.7 * slope * ((150 * PS) ** 2 - (50 * PS) ** 2) / 2
    assert measure.energy(t, 0.7, current, 50 * PS, 150 * PS) == pytest.approx(expected, rel=1e-9, abs=0)

    # Ramped supply into a constant current, as waveforms
    voltage = 0.6 + 0.1 * t / (300 * PS)
    expected = 1e-3 * (0.6 * 100 * PS + 0.1 / (300 * PS) * ((150 * PS) ** 2 - (50 * PS) ** 2) / 2)
    energy = measure.energy(t, voltage, np.full(t.size, -1e-3), 50 * PS, 150 * PS)
    assert energy == pytest.approx(expected, rel=1e-9, abs=0)


def test_energy_counts_only_the_window():
    # A heavier draw after the window must not leak in
    t = np.arange(0.0, 300.0, 1.0) * PS
    current = np.interp(t, [0.0, 160 * PS, 170 * PS, 300 * PS], [-1e-3, -1e-3, -5e-3, -5e-3])
    energy = measure.energy(t, 0.7, current, 50.5 * PS, 150.5 * PS)
    assert energy == pytest.approx(0.7e-3 * 100e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize(
    "change",
    [
        dict(t0=150 * PS, t1=50 * PS),
        dict(t0=50 * PS, t1=50 * PS),
        dict(t0=-1 * PS),
        dict(t1=400 * PS),
        dict(i=np.full(42, -1e-3)),
        dict(i=np.where(np.arange(43) == 20, np.nan, -1e-3)),
        dict(v=np.full(10, 0.7)),
        dict(t=np.arange(43.0)[::-1] * 7 * PS),
    ],
)
def test_energy_rejects_bad_input(change):
    t = np.arange(43.0) * 7 * PS
    arguments = dict(t=t, v=0.7, i=np.full(43, -1e-3), t0=50 * PS, t1=150 * PS) | change
    with pytest.raises(ValueError):
        measure.energy(**arguments)


# plot

def test_plot_eye_writes_png(tmp_path, pattern):
    t, v = nrz(pattern)
    result = measure.eye(t, v + VREF, VREF, pattern, UI, T_FIRST)
    path = measure.plot_eye(
        tmp_path / "eye.png", t, v + VREF, VREF, UI, T_FIRST, result["centre"], "clean NRZ"
    )
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (600, 400)

    with pytest.raises(ValueError):
        measure.plot_eye(tmp_path / "bad.png", t, v[:-1], VREF, UI, T_FIRST, 0.0, "bad")


# sampling margins

def ramped(bits, ui=125e-12, edge=20e-12, t_first=0.0, step=0.5e-12, high=1.0):
    """NRZ of BITS with linear edges of EDGE centred on each slot boundary, levels 0 and HIGH."""
    t = np.arange(t_first - ui, t_first + (len(bits) + 1) * ui, step)
    levels = [bits[0]] + list(bits) + [bits[-1]]
    v = np.zeros_like(t)
    for index, time in enumerate(t):
        slot = (time - t_first) / ui
        k = int(np.floor(slot))
        here = levels[min(max(k + 1, 0), len(levels) - 1)]
        v[index] = here * high
        into = (slot - k) * ui
        if into < edge / 2 and k + 1 > 0:
            before = levels[min(max(k, 0), len(levels) - 1)]
            v[index] = (before + (here - before) * (0.5 + into / edge)) * high
        elif into > ui - edge / 2:
            after = levels[min(max(k + 2, 0), len(levels) - 1)]
            v[index] = (here + (after - here) * (into - ui + edge / 2) / edge) * high
    return t, v


def test_sampling_margins_known_answer():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    ui = 125e-12
    t, v = ramped(bits, ui)
    samples = (np.arange(len(bits)) + 0.5) * ui + 20e-12  # 20 ps late in every slot
    result = measure.sampling_margins(t, v, 0.5, samples, bits, 0.0, ui)
    assert result["left"] == pytest.approx(ui / 2 + 20e-12, abs=0.5e-12)
    assert result["right"] == pytest.approx(ui / 2 - 20e-12, abs=0.5e-12)


def test_sampling_margins_follow_the_threshold():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    ui, edge = 125e-12, 20e-12
    t, v = ramped(bits, ui, edge)
    samples = (np.arange(len(bits)) + 0.5) * ui
    # a threshold at 3/4 of the swing moves each crossing 5 ps into the high bit
    result = measure.sampling_margins(t, v, 0.75, samples, bits, 0.0, ui)
    assert result["left"] == pytest.approx(ui / 2 - edge / 4, abs=0.5e-12)
    assert result["right"] == pytest.approx(ui / 2 - edge / 4, abs=0.5e-12)


def test_sampling_margins_take_the_worst_in_either_order():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    ui = 125e-12
    t, v = ramped(bits, ui)
    early = (np.arange(len(bits)) + 0.5) * ui
    late = early.copy()
    late[2] += 30e-12  # bit 2 sampled 30 ps late
    for samples in (late, late[::-1]):
        result = measure.sampling_margins(t, v, 0.5, samples, bits, 0.0, ui)
        assert result["right"] == pytest.approx(ui / 2 - 30e-12, abs=0.5e-12)
        assert result["left"] == pytest.approx(ui / 2, abs=0.5e-12)


def test_sampling_margins_count_a_wrong_sample_negative():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    ui = 125e-12
    t, v = ramped(bits, ui)
    v[(t > 0.9 * ui) & (t < 2.1 * ui)] = np.minimum(v[(t > 0.9 * ui) & (t < 2.1 * ui)], 0.4)  # bit 1 a runt
    samples = (np.arange(len(bits)) + 0.5) * ui
    result = measure.sampling_margins(t, v, 0.5, samples, bits, 0.0, ui)
    # the nearest crossing to bit 1's sample is the first edge at 0, 1.5 UI away
    assert result["left"] == pytest.approx(-1.5 * ui, abs=0.5e-12)
    assert result["right"] == pytest.approx(-1.5 * ui, abs=0.5e-12)


def test_sampling_margins_take_the_slot_from_the_eye_centre():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    ui = 125e-12
    t, v = ramped(bits, ui)
    samples = (np.arange(len(bits)) + 0.9) * ui  # every sample 50 ps late
    result = measure.sampling_margins(t, v, 0.5, samples, bits, 0.0, ui, centre=0.9 * ui)
    assert result["right"] == pytest.approx(0.1 * ui, abs=0.5e-12)
    assert result["left"] == pytest.approx(0.9 * ui, abs=0.5e-12)


def test_sampling_margins_garbled_input_raises():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    ui = 125e-12
    t, v = ramped(bits, ui)
    samples = (np.arange(len(bits)) + 0.5) * ui
    with pytest.raises(ValueError):
        measure.sampling_margins(t, v, 0.5, [], bits, 0.0, ui)
    with pytest.raises(ValueError):
        measure.sampling_margins(t, v[:-1], 0.5, samples, bits, 0.0, ui)
    with pytest.raises(ValueError):
        measure.sampling_margins(t, v, 0.5, samples, [0, 2, 1], 0.0, ui)
    broken = t.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        measure.sampling_margins(broken, v, 0.5, samples, bits, 0.0, ui)
