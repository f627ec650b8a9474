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


def first_after(times, start):
    """The first of TIMES at or after START."""
    later = np.asarray(times)[np.asarray(times) >= start]
    if later.size == 0:
        raise ValueError(f"no crossing after {start:.4g} s")
    return float(later[0])
