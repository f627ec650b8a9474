"""Read eye at the slicer input, from the pulse and crosstalk responses of the channel."""

import functools
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402

UI = channel.UI
EDGE = 43.75e-12  # DRAM edge, 0-100 %, so 10-90 % is 35 ps
DRAM_OHM = 34.0  # 33 ohm driver and 1 ohm release switch
NEIGHBOUR_OHM = 34.0
NEIGHBOUR_ODT_OHM = 48.0
PAD_FARAD = 200e-15
TAIL = 12e-9  # pulse response kept this long past the waveform, so the skin-effect tail does not wrap


class ParameterError(ValueError):
    pass


# Parameters
def number(params, *keys):
    """A finite number from PARAMS at KEYS, or ParameterError naming the key."""
    value = params
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def table(params, *keys):
    """A non-empty 1-D array of finite numbers from PARAMS at KEYS."""
    value = params
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ParameterError(f"parameter {'.'.join(keys)} is not a table of numbers") from exc
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ParameterError(f"parameter {'.'.join(keys)} is not a table of finite numbers")
    return array


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _bits(values, name, count=None):
    if values is None:
        return None
    array = np.asarray(list(values))
    if array.ndim != 1 or array.size == 0 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a non-empty sequence of 0 and 1")
    if count is not None and array.size != count:
        raise ValueError(f"{name} holds {array.size} bits, the victim {count}")
    return array.astype(int)


# Terminations and transfer
def pad(ohm, freq):
    """Impedance of a resistor in parallel with the 200 fF pad."""
    return ohm / (1 + 2j * np.pi * freq * ohm * PAD_FARAD)


@functools.lru_cache(maxsize=8)
def _transfer(odt_ohm, points, step):
    """Our pad's voltage per volt of source EMF on the victim, left and right lines, shape (F, 3)."""
    freq = np.arange(points // 2 + 1) / (points * step)

    # The DRAM pad capacitance is folded into its Thevenin source: the EMF is
    # divided by 1 + jwRC and the source impedance becomes R parallel C.
    dram_divider = 1 / (1 + 2j * np.pi * freq * DRAM_OHM * PAD_FARAD)
    source_impedance = np.stack([pad(DRAM_OHM, freq), np.full(freq.size, NEIGHBOUR_OHM + 0j),
                                 np.full(freq.size, NEIGHBOUR_OHM + 0j)], axis=1)
    load_impedance = np.stack([pad(odt_ohm, freq), pad(NEIGHBOUR_ODT_OHM, freq),
                               pad(NEIGHBOUR_ODT_OHM, freq)], axis=1)
    _, far = channel.transfer_matrix(freq, source_impedance, load_impedance)
    far = far[:, 0, :]
    far[:, 0] *= dram_divider
    return freq, far


def _grid(step, duration):
    ratio = UI / step
    if abs(ratio - round(ratio)) > 1e-6:
        raise ValueError(f"step {step} s does not divide the UI")
    # whole blocks of 4096 points, so that the cached transfer serves many lengths
    return 4096 * int(math.ceil((duration + TAIL) / step / 4096))


def pulse_responses(params, odt_ohm, duration=4e-9, step=1e-12):
    """Our pad's response to one bit of VDDQ from the DRAM and from each neighbour.

    The bit's leading edge is centred at t = 0 at the DRAM's ideal source and
    its trailing edge at t = UI. Returns t (from 0 to DURATION) and a (3, N)
    array: victim, left and right neighbour.
    """
    vddq = number(params, "vddq")
    odt_ohm = _positive(odt_ohm, "odt_ohm")
    step = _positive(step, "step")
    duration = _positive(duration, "duration")
    points = _grid(step, duration)
    freq, transfer = _transfer(odt_ohm, points, step)
    bit = channel.trapezoid_spectrum(freq, vddq, UI, EDGE, -EDGE / 2)
    responses = np.fft.irfft(transfer * bit[:, None], points, axis=0).T / step
    keep = int(round(duration / step)) + 1
    return np.arange(keep) * step, responses[:, :keep]


# Deterministic waveform
def read_waveform(params, odt_ohm, bits, left, right, step=1e-12, lead=8):
    """DQ at our pad (the slicer input) for BITS read from the DRAM, edge-aligned.

    Time origin: t = 0 is the middle of the DRAM source's ramp into bit 0,
    at its ideal source ahead of its 34 ohm, and bit k's leading edge is
    centred at k * UI there. The channel's delay is in the result, so bit k
    reaches our pad about 0.39 ns later. Before bit 0 the line idles at VDDQ
    for LEAD bits, and after the last bit it returns there. The neighbours
    send LEFT and RIGHT on the same edges (None for a quiet neighbour).
    Our pad has ODT_OHM to VDDQ and 200 fF, the DRAM pad 200 fF, and each
    neighbour ends in 48 ohm to VDDQ and 200 fF.

    Every 0 bit subtracts one pulse response from the idle level, so
        v(t) = VDDQ - sum_k (1 - b_k) p(t - k UI) - sum_k (1 - l_k) x_l(t - k UI) - sum_k (1 - r_k) x_r(t - k UI).
    Returns (t, v) in seconds and volts, from -LEAD * UI to the last bit's
    arrival plus 4 UI.
    """
    bits = _bits(bits, "bits")
    left = _bits(left, "left", bits.size)
    right = _bits(right, "right", bits.size)
    if isinstance(lead, bool) or int(lead) != lead or lead < 0:
        raise ValueError(f"lead must be a whole number of bits, not {lead!r}")
    vddq = number(params, "vddq")
    step = _positive(step, "step")

    start = -lead * UI
    stop = (bits.size + 4) * UI + channel.delay()
    t = start + np.arange(int(round((stop - start) / step)) + 1) * step
    _, responses = pulse_responses(params, odt_ohm, stop - start, step)

    v = np.full(t.size, vddq)
    per_bit = int(round(UI / step))
    for line, stream in enumerate((bits, left, right)):
        if stream is None:
            continue
        for k in np.flatnonzero(stream == 0):
            first = (lead + k) * per_bit
            v[first:] -= responses[line, :t.size - first]
    return t, v


def spice_read_waveform(folder, params, odt_ohm, bits, left, right, step=1e-12, lead=8):
    """The same read as read_waveform through the written channel3 and the bench DRAM in ngspice.

    Returns (t, v) on read_waveform's time axis.
    """
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import lane
    import spicerun

    folder = Path(folder)
    vddq = number(params, "vddq")
    bits = _bits(bits, "bits")
    streams = {"dq": bits, "left": _bits(left, "left", bits.size), "right": _bits(right, "right", bits.size)}
    origin = lead * UI
    stop = origin + (bits.size + 4) * UI + channel.delay()
    channel.write_spice(folder / "channel.sp")

    deck = ["read waveform through channel3", ".include channel.sp", f".include {lane.DRAM_MODEL}",
            f"Vvddq vddq 0 {vddq}", f"Venable enable 0 {vddq}"]
    for name, stream in streams.items():
        levels = [1] * bits.size if stream is None else stream
        deck.append(lane.source(f"{name}_level", f"dram_{name}",
                                lane.nrz(levels, origin, UI, 0.0, vddq, EDGE, vddq), 0.001).strip())
    deck += [
        "Xdram pin_dq dram_dq enable 0 dram_driver",
        "Xleft pin_left dram_left 0 aggressor",
        "Xright pin_right dram_right 0 aggressor",
        "Xline pin_dq dq pin_left left pin_right right 0 channel3",
        f"Rodt dq vddq {odt_ohm}",
        f"Cpad dq 0 {PAD_FARAD}",
        "Xend_left left vddq 0 neighbour_end",
        "Xend_right right vddq 0 neighbour_end",
        f".tran {step} {stop:.6e} 0 {step}",
        ".control", "run", "wrdata read.txt v(dq)", ".endc", ".end", "",
    ]
    spicerun.run_deck(folder, "read", "\n".join(deck))
    trace = spicerun.read_wrdata(folder / "read.txt", ["dq"])
    t = -origin + np.arange(int(round(stop / step)) + 1) * step
    return t, np.interp(t + origin, trace["time"], trace["dq"])
