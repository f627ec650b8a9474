"""Write waveform at the DRAM pin with our driver as its IBIS model, through the channel's RLGC ladder."""

import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.signal import fftconvolve

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402

UI = channel.UI
STEP = 1e-12
TAIL = 12e-9  # the channel's slowest dielectric branch and skin tail, kept out of the FFT's wrap
REFERENCE_OHM = channel.Z0
RECEIVER_OHM = 48.0  # the DRAM's write termination to VDDQ, and each neighbour's far end
PAD_FARAD = 200e-15
AGGRESSOR_OHM = 34.0
AGGRESSOR_EDGE = 20e-12  # 0-100 %, as the write bench drives the neighbours
INPUT_EDGE = 20e-12  # the ramp into the predriver when the tables were written; their time 0 is its start
FIXTURE_OHM = 50.0
# The write direction starts at our pad, so the package comes first.
WRITE_SEGMENTS = tuple(reversed(channel.SEGMENTS))


@dataclass
class IbisDriver:
    """A 3-state IBIS model at one column: I-V tables and the switching coefficients of each edge.

    Table currents flow into the pin, the pull-up's against VDDQ less the
    pin. KU and KD hold, for each edge, the pull-up and pull-down weights on
    the waveform's time grid TIMES, whose origin is the start of the input
    ramp.
    """

    vddq: float
    c_comp: float
    volts: np.ndarray
    pullup: np.ndarray
    pulldown: np.ndarray
    times: np.ndarray
    ku: dict
    kd: dict

    def current(self, pin, ku, kd):
        """Current out of the driver into the pad node with the pin at PIN volts."""
        return -(ku * np.interp(self.vddq - pin, self.volts, self.pullup)
                 + kd * np.interp(pin, self.volts, self.pulldown))

    def weights(self, edge, since):
        """Pull-up and pull-down weights SINCE seconds after the start of an EDGE's input ramp."""
        return (np.interp(since, self.times, self.ku[edge]), np.interp(since, self.times, self.kd[edge]))

    def pin_range(self):
        """Pin voltages that both I-V tables cover."""
        return (max(self.volts[0], self.vddq - self.volts[-1]), min(self.volts[-1], self.vddq - self.volts[0]))


def switching(volts, pullup, pulldown, times, waves, vddq, c_comp, fixture_ohm=FIXTURE_OHM):
    """Pull-up and pull-down weights of an edge from its two waveforms into the fixtures.

    WAVES maps the fixture ("vddq" or "vss") to the pad voltage into 50 ohm
    to that rail. At each time the driver's current out of the pin feeds
    C_comp and the fixture in both waveforms:
        ku Iout_pu(w) + kd Iout_pd(w) = C_comp dw/dt + (w - V_fixture) / R_fixture,
    two equations for ku and kd.
    """
    times = np.asarray(times, dtype=float)
    rows, loads = [], []
    for fixture, level in (("vddq", vddq), ("vss", 0.0)):
        wave = np.asarray(waves[fixture], dtype=float)
        if wave.shape != times.shape:
            raise ValueError(f"the waveform into {fixture} is not on the time grid")
        rows.append(np.stack([-np.interp(vddq - wave, volts, pullup), -np.interp(wave, volts, pulldown)], axis=-1))
        loads.append(c_comp * np.gradient(wave, times) + (wave - level) / fixture_ohm)
    matrix = np.stack(rows, axis=1)
    if np.min(np.abs(np.linalg.det(matrix))) < 1e-12:
        raise ValueError("the two fixture waveforms do not separate the pull-up from the pull-down")
    weights = np.linalg.solve(matrix, np.stack(loads, axis=1)[..., None])[..., 0]
    return weights[:, 0], weights[:, 1]


def driver_from_tables(model, column, fixture_ohm=FIXTURE_OHM):
    """An IbisDriver from a model that ibis_file.read gave, at COLUMN (typ, min or max)."""
    tables = model["tables"]
    if model["type"].lower() != "3-state":
        raise ValueError(f"a {model['type']} model does not drive")
    for key in ("pullup", "pulldown", ("rising", "vddq"), ("rising", "vss"), ("falling", "vddq"), ("falling", "vss")):
        if key not in tables or column not in tables[key]:
            raise ValueError(f"the model has no {key} table in its {column} column")
    if column not in model["c_comp"] or column not in model["vddq"]:
        raise ValueError(f"the model has no C_comp or voltage range in its {column} column")
    vddq, c_comp = model["vddq"][column], model["c_comp"][column]
    volts, pullup = tables["pullup"][column]
    pulldown_volts, pulldown = tables["pulldown"][column]
    if pulldown_volts.shape != volts.shape or np.max(np.abs(pulldown_volts - volts)) > 1e-9:
        raise ValueError("the pull-up and pull-down tables differ in their voltages")
    times = tables[("rising", "vddq")][column][0]
    ku, kd = {}, {}
    for edge in ("rising", "falling"):
        waves = {}
        for fixture in ("vddq", "vss"):
            x, y = tables[(edge, fixture)][column]
            if x.shape != times.shape or np.max(np.abs(x - times)) > 1e-15:
                raise ValueError("the waveforms differ in their time grids")
            waves[fixture] = y
        ku[edge], kd[edge] = switching(volts, pullup, pulldown, times, waves, vddq, c_comp, fixture_ohm)
    return IbisDriver(vddq, c_comp, volts, pullup, pulldown, times, ku, kd)


# channel

def _pad(ohm, s):
    return ohm / (1 + s * ohm * PAD_FARAD)


@functools.lru_cache(maxsize=4)
def kernels(c_comp, points, step):
    """Voltage samples at our pad and at the DRAM pin per volt of EMF on each line at our end.

    The victim's EMF stands behind REFERENCE_OHM with C_comp on the pad, the
    neighbours' behind 34 ohm, and every far end is 48 ohm with 200 fF. Each
    kernel is the response to a unit triangle two steps wide centred on
    t = 0, so a waveform that is linear between its samples gives
        v[n] = sum_m kernel[n - m] e[m].
    Returns (near, far), each (3, POINTS): victim, left and right EMF.
    """
    freq = np.arange(points // 2 + 1) / (points * step)
    s = 2j * np.pi * freq
    divider = 1 / (1 + s * REFERENCE_OHM * c_comp)
    source = np.stack([REFERENCE_OHM * divider, np.full(freq.size, AGGRESSOR_OHM + 0j),
                       np.full(freq.size, AGGRESSOR_OHM + 0j)], axis=1)
    load = np.stack([_pad(RECEIVER_OHM, s)] * 3, axis=1)
    near, far = channel.transfer_matrix(freq, source, load, WRITE_SEGMENTS)
    near, far = near[:, 0, :].copy(), far[:, 0, :].copy()
    near[:, 0] *= divider
    far[:, 0] *= divider
    triangle = np.sinc(freq * step) ** 2
    return (np.fft.irfft(near * triangle[:, None], points, axis=0).T,
            np.fft.irfft(far * triangle[:, None], points, axis=0).T)


def _grid(duration, step):
    return 4096 * int(math.ceil((duration + TAIL) / step / 4096))


# stimulus

def edges_of(bits, before=0):
    """(bit index, edge) of every change in BITS, the line holding BEFORE ahead of them."""
    found, level = [], before
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
        if bit != level:
            found.append((index, "rising" if bit else "falling"))
            level = bit
    return found


def nrz(bits, t, low, high, edge, idle):
    """Levels at T of BITS from t = 0, each change a ramp of EDGE centred on its bit edge, IDLE around them."""
    points_t, points_v = [t[0] - 1.0], [idle]
    level = idle
    for index, bit in enumerate(list(bits) + [None]):
        target = idle if bit is None else (high if bit else low)
        if target != level:
            points_t += [index * UI - edge / 2, index * UI + edge / 2]
            points_v += [level, target]
            level = target
    points_t.append(t[-1] + 1.0)
    points_v.append(level)
    return np.interp(t, points_t, points_v)


# waveform

def write_waveform(driver, bits, left, right, duration, step=STEP):
    """The DRAM pin for BITS sent by DRIVER, with both neighbours driving LEFT and RIGHT.

    t = 0 is the middle of the serialiser's edge into bit 0: the driver's
    input ramp for a change at bit k starts INPUT_EDGE / 2 ahead of k UI, and
    the neighbours' edges are centred on k UI. The driver holds a 0 before the
    bits and the neighbours idle at VDDQ around theirs. Voltages are taken
    from VDDQ, so the far ends carry no source. At each step the pad voltage
    u solves
        u = r0 e + history,   e = u + R0 Iout(u)
    where e is the EMF behind R0 that carries the driver's current and r0 the
    pad's instant response to it. Returns (t, DRAM pin, our pad) in seconds
    and volts.
    """
    step = float(step)
    count = int(round(duration / step)) + 1
    t = np.arange(count) * step
    points = _grid(duration, step)
    near, far = kernels(driver.c_comp, points, step)
    vddq = driver.vddq
    if not (0 < near[0, 0] < 1):
        raise ValueError(f"the pad's instant response {near[0, 0]:.3g} is outside 0..1")

    # the driver's weights at every step, each edge taking over from the last
    ku = np.full(count, driver.ku["falling"][-1])
    kd = np.full(count, driver.kd["falling"][-1])
    for index, edge in edges_of(bits):
        start = index * UI - INPUT_EDGE / 2
        after = t >= start
        ku[after], kd[after] = driver.weights(edge, t[after] - start)

    # neighbours, as EMFs from VDDQ
    history = np.zeros(count)
    pin = np.zeros(count)
    for line, stream in ((1, left), (2, right)):
        emf = nrz(stream, t, 0.0, vddq, AGGRESSOR_EDGE, vddq) - vddq
        history += fftconvolve(emf, near[line, :count])[:count]
        pin += fftconvolve(emf, far[line, :count])[:count]

    # the line settled with the driver low before t = 0
    low, high = driver.pin_range()
    dc_gain = near[0].sum()

    def settled(u):
        return u - dc_gain * (u + REFERENCE_OHM * driver.current(u + vddq, ku[0], kd[0]))

    u_dc = brentq(settled, low - vddq, high - vddq, xtol=1e-9)
    e_dc = u_dc + REFERENCE_OHM * driver.current(u_dc + vddq, ku[0], kd[0])
    history += e_dc * (dc_gain - np.cumsum(near[0, :count]))
    pin += e_dc * (far[0].sum() - np.cumsum(far[0, :count]))

    r0 = near[0, 0]
    emf = np.zeros(count)
    pad = np.zeros(count)
    for n in range(count):
        known = history[n]

        def balance(u, n=n, known=known):
            return u - r0 * (u + REFERENCE_OHM * driver.current(u + vddq, ku[n], kd[n])) - known

        if balance(low - vddq) * balance(high - vddq) > 0:
            raise ValueError(f"no pad voltage balances the driver at {t[n]:.4g} s")
        pad[n] = brentq(balance, low - vddq, high - vddq, xtol=1e-9)
        emf[n] = pad[n] + REFERENCE_OHM * driver.current(pad[n] + vddq, ku[n], kd[n])
        history[n + 1:] += emf[n] * near[0, 1:count - n]
    pin += fftconvolve(emf, far[0, :count])[:count]
    return t, pin + vddq, pad + vddq
