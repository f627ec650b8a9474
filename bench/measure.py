"""Bit comparison, eye and energy measurements shared by the lane and write benches."""

from pathlib import Path

import numpy as np


def prbs7(count, seed=0x7F):
    """COUNT bits of PRBS7 (x^7 + x^6 + 1) as a list of 0/1, period 127.

    Each new bit is the XOR of the bits 6 and 7 places before it, and the
    seed holds the 7 bits before the first one.
    """
    if int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, not {count!r}")
    if int(seed) != seed or not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1..127, not {seed!r}")

    state = int(seed)
    bits = []
    for _ in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def compare_bits(received, sent, max_shift):
    """Count bit errors of RECEIVED against SENT at the best alignment.

    received[i] is compared with sent[i + offset] for every offset in
    0..max_shift, so a positive offset means the receiver started that many
    bits into the sent stream (it missed the first bits). The offset with the
    fewest errors wins, and the smaller offset on a tie.

    Returns (errors, bits_compared, offset).
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if int(max_shift) != max_shift or max_shift < 0:
        raise ValueError(f"max_shift must be a whole number >= 0, not {max_shift!r}")

    best = None
    for offset in range(int(max_shift) + 1):
        count = min(received.size, sent.size - offset)
        if count < 8:
            raise ValueError(
                f"only {max(count, 0)} bits overlap at offset {offset}, need 8"
            )
        errors = int(np.count_nonzero(received[:count] != sent[offset:offset + count]))
        if best is None or errors < best[0]:
            best = (errors, count, offset)
    return best


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("waveforms must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples but the waveform has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    return t, v


def _reference(vref, t):
    if np.ndim(vref) == 0:
        level = float(vref)
        if not np.isfinite(level):
            raise ValueError("reference level is not finite")
        return np.full(t.size, level)
    _, vref = _waveform(t, vref)
    return vref


def sample_bits(t, v, threshold, times):
    """Logic value (1 above THRESHOLD) of V at each of TIMES, interpolated.

    THRESHOLD can be a number or a waveform on the same time base.
    """
    t, v = _waveform(t, v)
    level = _reference(threshold, t)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(
            f"sample times {times.min():.4g}..{times.max():.4g} s fall outside "
            f"the waveform {t[0]:.4g}..{t[-1]:.4g} s"
        )
    return [int(bit) for bit in np.interp(times, t, v - level) > 0]


def sampling_margins(t, v, threshold, samples, sent, t_first, ui, centre=None):
    """Left and right sampling margin of a slicer at its own THRESHOLD.

    Bit k of SENT occupies [t_first + k*ui, t_first + (k+1)*ui) at this node,
    and a sample decides the bit whose slot centre (or the eye centre CENTRE
    into the slot, when given) lies nearest to it. The left margin
    of a bit is the time from the crossing into it to its sample, and the
    right margin the time from its sample to the crossing out of it. Only
    bits with a change on that side count, since a run of equal bits has no
    edge there. A sample on the wrong side of the threshold counts minus its
    distance to the nearest crossing on both sides.

    Returns {"left": worst left (s), "right": worst right (s), "bits": bits judged}.
    """
    t, v = _waveform(t, v)
    level = _reference(threshold, t)
    sent = _bits(sent, "sent")
    samples = np.atleast_1d(np.asarray(samples, dtype=float))
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a non-empty set of finite times")
    if not ui > 0:
        raise ValueError("ui must be positive")
    difference = v - level
    above = difference > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    d0, d1 = difference[index], difference[index + 1]
    crossings = t[index] - d0 * (t[index + 1] - t[index]) / (d1 - d0)

    left, right, judged = [], [], 0
    for sample in samples:
        slot = int(np.round((sample - t_first - (ui / 2 if centre is None else centre)) / ui))
        if not 1 <= slot < sent.size - 1 or not t[0] <= sample <= t[-1]:
            continue
        bit = sent[slot]
        before = crossings[crossings <= sample]
        after = crossings[crossings > sample]
        wrong = (np.interp(sample, t, difference) > 0) != bool(bit)
        if wrong:
            distances = ([sample - before[-1]] if before.size else []) + ([after[0] - sample] if after.size else [])
            nearest = min(distances) if distances else ui
            left.append(-nearest)
            right.append(-nearest)
            judged += 1
            continue
        # A neighbour that never crossed (a runt) leaves no edge on that side.
        if sent[slot - 1] != bit and before.size:
            left.append(sample - before[-1])
        if sent[slot + 1] != bit and after.size:
            right.append(after[0] - sample)
        judged += 1
    if not left or not right:
        raise ValueError("no sample has a bit change on both sides")
    return {"left": float(min(left)), "right": float(min(right)), "bits": judged}


def _crossing(phase, margin, inside, outside):
    # Phase where the margin passes zero between two neighbouring samples
    a, b = margin[outside], margin[inside]
    return phase[outside] + (phase[inside] - phase[outside]) * a / (a - b)


def eye(t, v, vref, sent, ui, t_first, shifts=range(-4, 5), skip=8, step=1e-12):
    """Eye height and width of V - VREF for the bit stream SENT.

    Bit k of sent is expected in [t_first + (k + shift)*ui, ... + ui) at this
    node, for the best whole-UI shift in SHIFTS. We fold every bit from
    `skip` on over a window of two UI starting at its own slot, so an eye that
    straddles the slot boundary is still judged against its own bit. At each
    phase the upper rail is the lowest 1-bit and the lower rail the highest
    0-bit.

    Returns a dict:
      height  largest upper - lower over the phase (V), negative when closed
      width   longest run of phase with upper > 0 > lower (UI), 0 when closed
      centre  middle of that run (s), 0 <= centre < ui, or the phase of the
              largest height when closed
      shift   whole UI, so bit k is sampled at t_first + (k + shift)*ui + centre
      bits    bits folded into the eye
    """
    t, v = _waveform(t, v)
    level = _reference(vref, t)
    sent = _bits(sent, "sent")
    shifts = sorted(int(shift) for shift in shifts)
    if not shifts:
        raise ValueError("no shift to try")
    if not (ui > 0 and step > 0 and step < ui):
        raise ValueError(f"need 0 < step < ui, got step {step} and ui {ui}")
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a whole number >= 0, not {skip!r}")
    if np.ptp(v) == 0 or np.ptp(v - level) == 0:
        raise ValueError("waveform is constant")

    steps = max(int(round(ui / step)), 2)
    delta = ui / steps
    phase = np.arange(2 * steps) * delta

    # Bits whose two-UI window lies inside the waveform at every shift
    slack = 1e-6 * delta
    labels = np.arange(int(skip), sent.size)
    start = t_first + (labels + shifts[0]) * ui
    end = t_first + (labels + shifts[-1] + 2) * ui - delta
    labels = labels[(start >= t[0] - slack) & (end <= t[-1] + slack)]
    if labels.size < 16:
        raise ValueError(f"only {labels.size} bits lie inside the waveform, need 16")
    ones = sent[labels] == 1
    if ones.all() or not ones.any():
        raise ValueError("the bits inside the waveform need both 0s and 1s")

    # Slot samples, one row per UI
    first = labels[0] + shifts[0]
    slots = np.arange(first, labels[-1] + shifts[-1] + 2)
    grid = t_first + slots[:, None] * ui + phase[None, :steps]
    grid = np.clip(grid, t[0], t[-1])
    samples = np.interp(grid, t, v - level)

    best = None
    for shift in shifts:
        rows = labels + shift - first
        window = np.concatenate([samples[rows], samples[rows + 1]], axis=1)
        upper = window[ones].min(axis=0)
        lower = window[~ones].max(axis=0)
        found = _open_run(phase, upper, lower)
        rank = (found["height"], found["width"], -abs(shift))
        if best is None or rank > best[0]:
            best = (rank, shift, found)

    _, shift, found = best
    wraps = int(found["centre"] // ui)
    return {
        "height": found["height"],
        "width": found["width"] / ui,
        "centre": found["centre"] - wraps * ui,
        "shift": shift + wraps,
        "bits": int(labels.size),
    }


def _open_run(phase, upper, lower):
    opening = upper - lower
    margin = np.minimum(upper, -lower)
    open_ = margin > 0
    height = float(opening.max())
    if not open_.any():
        return {"height": height, "width": 0.0, "centre": float(phase[opening.argmax()])}

    # Longest run of open samples
    edges = np.diff(np.concatenate([[0], open_.astype(int), [0]]))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    index = int(np.argmax(stops - starts))
    first, last = int(starts[index]), int(stops[index])

    # Interpolate both ends to the zero of the margin
    left = phase[first] if first == 0 else _crossing(phase, margin, first, first - 1)
    right = (
        phase[last]
        if last == phase.size - 1
        else _crossing(phase, margin, last, last + 1)
    )
    return {"height": height, "width": float(right - left), "centre": float((left + right) / 2)}


def energy(t, v, i, t0, t1):
    """Energy a supply delivers in [t0, t1] (J), from its voltage and current.

    ngspice gives the current through a voltage source as negative while the
    source delivers power, so the integral of v*i is negated. V can be a
    number or a waveform.
    """
    t, i = _waveform(t, i)
    v = _reference(v, t)
    if not t0 < t1:
        raise ValueError(f"energy window needs t0 < t1, got {t0} and {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(
            f"energy window {t0:.4g}..{t1:.4g} s falls outside the waveform "
            f"{t[0]:.4g}..{t[-1]:.4g} s"
        )

    power = v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]])
    return -float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def plot_eye(path, t, v, vref, ui, t_first, centre, title, overlay=None):
    """Write a PNG of V - VREF folded over two UI, centred on the sampling point.

    OVERLAY (t, v, t_first) adds a second waveform against the same VREF,
    folded from its own T_FIRST with the same centre.
    """
    from matplotlib.figure import Figure

    t, v = _waveform(t, v)
    level = _reference(vref, t)
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui}")
    keep = t >= t_first
    if np.count_nonzero(keep) < 2:
        raise ValueError("no waveform after t_first")
    traces = [(t[keep], (v - level)[keep], t_first, "tab:blue")]
    if overlay is not None:
        other_t, other_v = _waveform(overlay[0], overlay[1])
        other_keep = other_t >= overlay[2]
        if np.count_nonzero(other_keep) < 2:
            raise ValueError("no overlay waveform after its t_first")
        traces.append((other_t[other_keep], (other_v - _reference(vref, other_t))[other_keep], overlay[2],
                       "tab:orange"))

    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.add_subplot()
    for trace_t, difference, first, colour in traces:
        # fold so the sampling point sits at zero, one UI from either side
        phase = np.mod(trace_t - (first + centre - ui), 2 * ui) - ui
        breaks = np.flatnonzero(np.diff(phase) < 0) + 1
        x = np.insert(phase, breaks, np.nan) * 1e12
        y = np.insert(difference, breaks, np.nan) * 1e3
        axes.plot(x, y, color=colour, linewidth=0.5, alpha=0.6)
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.axvline(0, color="tab:red", linestyle="--", linewidth=0.8)
    axes.plot([0], [0], marker="+", color="tab:red", markersize=12, markeredgewidth=2)
    axes.set_xlim(-ui * 1e12, ui * 1e12)
    axes.set_xlabel("time from sampling point (ps)")
    axes.set_ylabel("v - vref (mV)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path)
    return path
