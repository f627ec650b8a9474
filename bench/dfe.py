"""The read DFE's measurements on the lane's waveforms: the logic's resolution, the conditional eye and the model's."""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import dram  # noqa: E402
import measure  # noqa: E402
from byte import UI  # noqa: E402

BEFORE = 1  # DQ rests on the ODT before a burst, so a burst's first bit follows a 1
HALVES = (("high", 1), ("low", 0))  # each half of the eye and the bit before it


# the logic's resolution

def _stream(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a sequence of 0s and 1s")
    return array.astype(int)


def _level(value, name):
    if isinstance(value, bool) or value not in (0, 1):
        raise ValueError(f"{name} is 0 or 1, not {value!r}")
    return int(value)


def resolve(high, low, before=BEFORE):
    """The bits that the logic resolves from the high and low decisions, d[n] = d[n-1] ? high[n] : low[n].

    BEFORE is the level DQ held ahead of the first bit.
    """
    high, low = _stream(high, "high"), _stream(low, "low")
    if high.size != low.size:
        raise ValueError(f"{high.size} high decisions but {low.size} low ones")
    previous = _level(before, "before")
    resolved = np.empty(high.size, dtype=int)
    for index in range(high.size):
        previous = high[index] if previous else low[index]
        resolved[index] = previous
    return resolved


def resolved_wrong(high_early, high_late, low_early, low_late, data, slip, before=BEFORE):
    """Flags of the data bits that the resolution gets wrong, with the burst's first bit SLIP bits into the capture.

    Each decision is sampled before (EARLY) and after (LATE) its rx_clk rise,
    as lane.slip_errors takes them, and each set is resolved on its own. A
    bit is wrong when either resolution misses it, or when no edge captured it.
    """
    data = _stream(data, "data")
    if int(slip) != slip or slip < 0:
        raise ValueError(f"slip must be a whole number of bits, not {slip!r}")
    slip = int(slip)
    lengths = {len(stream) for stream in (high_early, high_late, low_early, low_late)}
    if len(lengths) != 1:
        raise ValueError("the four captured streams differ in length")
    count = min(max(lengths.pop() - slip, 0), data.size)
    wrong = np.ones(data.size, dtype=bool)
    wrong[:count] = False
    for high, low in ((high_early, low_early), (high_late, low_late)):
        resolved = resolve(np.asarray(high)[slip:slip + count], np.asarray(low)[slip:slip + count], before)
        wrong[:count] |= resolved != data[:count]
    return wrong


def deck_decisions(high, low, data, slip):
    """One deck's high and low decisions of each of its bits, as (high early, high late, low early, low late).

    HIGH and LOW are the captured (early, late) streams, with the deck's
    first bit SLIP bits into them. A bit that no edge captured takes the
    wrong value, so that it counts as an error wherever it is read.
    """
    data = _stream(data, "data")
    if int(slip) != slip or slip < 0:
        raise ValueError(f"slip must be a whole number of bits, not {slip!r}")
    streams = [high[0], high[1], low[0], low[1]]
    if len({len(stream) for stream in streams}) != 1:
        raise ValueError("the four captured streams differ in length")
    found = []
    for stream in streams:
        values = 1 - data
        taken = _stream(stream, "captured stream")[int(slip):int(slip) + data.size]
        values[:taken.size] = taken
        found.append(values)
    return found


def burst_wrong(count, ranges, decisions, data, before=BEFORE):
    """Flags of the burst's bits that the logic's rule resolves wrong, each bit decided in the deck that owns it.

    RANGES are the decks' (first, own, own_end, end) bit ranges and
    DECISIONS each deck's deck_decisions(). The whole burst is resolved in
    one pass from BEFORE, the level DQ holds ahead of it, as the logic
    resolves one burst.
    """
    data = _stream(data, "data")
    if data.size != count or len(ranges) != len(decisions):
        raise ValueError(f"{data.size} bits and {len(decisions)} decks' decisions for {count} bits and "
                         f"{len(ranges)} decks")
    merged = [np.full(count, -1) for _ in range(4)]
    for (first, own, own_end, end), found in zip(ranges, decisions):
        if len(found) != 4 or any(np.size(stream) != end - first for stream in found):
            raise ValueError(f"the deck of bits {first}..{end - 1} gave decisions of another length")
        for whole, stream in zip(merged, found):
            whole[own:own_end] = np.asarray(stream)[own - first:own_end - first]
    if any((whole < 0).any() for whole in merged):
        raise ValueError("some bits of the burst are owned by no deck")
    return resolved_wrong(*merged, data, 0, before)


# the eye split by the bit before

def _predecessors(sent, before):
    return np.concatenate([[before], sent[:-1]])


def conditional_heights(t, v, vref_high, vref_low, samples_high, samples_low, sent, middle, ui, before=BEFORE):
    """The two halves of the eye at the slicers' own sampling instants, each against its own threshold.

    Bit k of SENT has its eye's middle at MIDDLE + k * UI, and a sample
    decides the bit whose middle is nearest. The half after a 1 takes the
    high slicers' samples of V - VREF_HIGH, the half after a 0 the low
    slicers' of V - VREF_LOW (each a number or a waveform on T). Bit 0
    follows BEFORE. Each half's height is its lowest 1 less its highest 0.
    Returns {"high": half, "low": half, "height": the smaller} with each
    half's height, upper, lower and bits (V).
    """
    t, v = measure._waveform(t, v)
    sent = _stream(sent, "sent")
    if sent.size == 0:
        raise ValueError("no bits sent")
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui!r}")
    previous = _predecessors(sent, _level(before, "before"))
    found = {}
    for (half, predecessor), samples, vref in zip(HALVES, (samples_high, samples_low), (vref_high, vref_low)):
        samples = np.atleast_1d(np.asarray(samples, dtype=float))
        if samples.size == 0 or not np.all(np.isfinite(samples)):
            raise ValueError(f"the {half} slicers' samples must be a non-empty set of finite times")
        if samples.min() < t[0] or samples.max() > t[-1]:
            raise ValueError(f"the {half} slicers' samples fall outside the waveform")
        slots = np.round((samples - middle) / ui).astype(int)
        keep = (slots >= 0) & (slots < sent.size)
        slots, samples = slots[keep], samples[keep]
        keep = previous[slots] == predecessor
        slots, samples = slots[keep], samples[keep]
        values = np.interp(samples, t, v - measure._reference(vref, t))
        ones = sent[slots] == 1
        if not ones.any() or ones.all():
            raise ValueError(f"the half after a {predecessor} needs 1s and 0s at its samples")
        upper, lower = float(values[ones].min()), float(values[~ones].max())
        found[half] = {"height": upper - lower, "upper": upper, "lower": lower, "bits": int(slots.size)}
    found["height"] = min(found[half]["height"] for half, _ in HALVES)
    return found


def conditional_fold(t, v, vref_high, vref_low, sent, middle, ui, before=BEFORE, skip=8, step=1e-12):
    """The two halves of the eye each at its own best phase, within half a UI of MIDDLE.

    Bit k of SENT has its eye's middle near MIDDLE + k * UI. Bits from SKIP
    on whose half a UI either side lies inside the waveform are folded, and
    at each phase a half's height is its lowest 1 less its highest 0 against
    its own threshold, as in conditional_heights. Returns the same dict,
    each half with the phase (s from MIDDLE) of its best height.
    """
    t, v = measure._waveform(t, v)
    sent = _stream(sent, "sent")
    if not (ui > 0 and 0 < step < ui):
        raise ValueError(f"need 0 < step < ui, got step {step!r} and ui {ui!r}")
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a whole number of bits, not {skip!r}")
    previous = _predecessors(sent, _level(before, "before"))
    phases = np.arange(-ui / 2, ui / 2 + step / 2, step)
    labels = np.arange(int(skip), sent.size)
    labels = labels[(middle + labels * ui - ui / 2 >= t[0]) & (middle + labels * ui + ui / 2 <= t[-1])]
    found = {}
    for (half, predecessor), vref in zip(HALVES, (vref_high, vref_low)):
        chosen = labels[previous[labels] == predecessor]
        ones = sent[chosen] == 1
        if not ones.any() or ones.all():
            raise ValueError(f"the half after a {predecessor} needs 1s and 0s inside the waveform")
        grid = middle + chosen[:, None] * ui + phases[None, :]
        values = np.interp(grid, t, v - measure._reference(vref, t))
        opening = values[ones].min(axis=0) - values[~ones].max(axis=0)
        best = int(np.argmax(opening))
        found[half] = {"height": float(opening[best]), "upper": float(values[ones][:, best].min()),
                       "lower": float(values[~ones][:, best].max()), "bits": int(chosen.size),
                       "phase": float(phases[best])}
    found["height"] = min(found[half]["height"] for half, _ in HALVES)
    return found


def model_error_pct(model_height, lane_height):
    """The model's height against the transistors' (%), both in the same unit."""
    if not (math.isfinite(model_height) and math.isfinite(lane_height)) or lane_height <= 0:
        raise ValueError(f"cannot compare a model height of {model_height!r} with a lane height of {lane_height!r}")
    return abs(model_height / lane_height - 1) * 100


# setup

def trained_skews(codes):
    """The bit skews (s) that the training ran with, one a bit of the byte."""
    values = codes.get("skews_ps")
    if not isinstance(values, (list, tuple)) or len(values) != dram.BITS:
        raise ValueError(f"the training gave no {dram.BITS} bit skews, but {values!r}")
    skews = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(skews)) or np.abs(skews).max() > 0.5 * UI * 1e12:
        raise ValueError(f"bit skews {values!r} are not finite values within half a UI")
    return skews * 1e-12


def check_training(codes):
    """The trained thresholds as (VrefH, VrefL), if the training ran with the DFE on and gave both."""
    if not codes.get("dfe"):
        raise ValueError("the training ran with the DFE off")
    thresholds = []
    for name in ("vref_high_code", "vref_low_code"):
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 64:
            raise ValueError(f"{name} {value!r} is not a ladder code of 0 to 63")
        thresholds.append(value)
    if thresholds[0] <= thresholds[1]:
        raise ValueError(f"VrefH at code {thresholds[0]} is not above VrefL at code {thresholds[1]}")
    return tuple(thresholds)
