"""Threshold crossings of sampled waveforms."""

import numpy as np


def crossings(t, v, level, direction=None):
    """Times at which V crosses LEVEL, rising (+1), falling (-1) or both (None), interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if direction not in (1, -1, None):
        raise ValueError("direction is +1 (rising), -1 (falling) or None (both)")

    above = v > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == -1:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transitions(t, v, low, high, fraction):
    """Durations of every full edge between LOW and HIGH, from FRACTION to 1 - FRACTION of the swing.

    Returns {+1: rise times, -1: fall times}. An excursion that turns back
    through its starting level before it reaches the far one is a runt and
    is not counted.
    """
    if not high > low:
        raise ValueError("high must be above low")
    if not 0 < fraction < 0.5:
        raise ValueError("fraction must lie between 0 and 0.5")
    near = low + fraction * (high - low)
    far = high - fraction * (high - low)
    found = {}
    for direction, first, second in ((1, near, far), (-1, far, near)):
        starts = crossings(t, v, first, direction)
        ends = crossings(t, v, second, direction)
        back = crossings(t, v, first)
        durations = []
        for begin in starts:
            later = ends[ends > begin]
            if not later.size or np.any((back > begin) & (back < later[0])):
                continue
            durations.append(later[0] - begin)
        found[direction] = np.array(durations)
    return found


def first_after(times, start):
    """The first of TIMES at or after START."""
    later = np.asarray(times)[np.asarray(times) >= start]
    if later.size == 0:
        raise ValueError(f"no crossing after {start:.4g} s")
    return float(later[0])
