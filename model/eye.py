"""Read eye at the slicer input, from the pulse and crosstalk responses of the channel."""

import functools
import math
import sys
from pathlib import Path

import numpy as np
from scipy import special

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
def _find(params, keys):
    value = params
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    return value


def number(params, *keys):
    """A finite number from PARAMS at KEYS, or ParameterError naming the key."""
    value = _find(params, keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def table(params, *keys):
    """A 1-D array of two or more finite numbers from PARAMS at KEYS."""
    value = _find(params, keys)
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
def _transfer(odt_ohm, points, step, segments=channel.SEGMENTS):
    """Our pad's voltage per volt of source EMF on the victim, left and right lines, shape (F, 3)."""
    freq = np.arange(points // 2 + 1) / (points * step)

    # The DRAM pad capacitance is folded into its Thevenin source: the EMF is
    # divided by 1 + jwRC and the source impedance becomes R parallel C.
    dram_divider = 1 / (1 + 2j * np.pi * freq * DRAM_OHM * PAD_FARAD)
    source_impedance = np.stack([pad(DRAM_OHM, freq), np.full(freq.size, NEIGHBOUR_OHM + 0j),
                                 np.full(freq.size, NEIGHBOUR_OHM + 0j)], axis=1)
    load_impedance = np.stack([pad(odt_ohm, freq), pad(NEIGHBOUR_ODT_OHM, freq),
                               pad(NEIGHBOUR_ODT_OHM, freq)], axis=1)
    _, far = channel.transfer_matrix(freq, source_impedance, load_impedance, segments)
    far = far[:, 0, :]
    far[:, 0] *= dram_divider
    return freq, far


def _grid(step, duration):
    ratio = UI / step
    if abs(ratio - round(ratio)) > 1e-6:
        raise ValueError(f"step {step} s does not divide the UI")
    # whole blocks of 4096 points, so that the cached transfer serves many lengths
    return 4096 * int(math.ceil((duration + TAIL) / step / 4096))


def pulse_responses(params, odt_ohm, duration=4e-9, step=1e-12, segments=channel.SEGMENTS):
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
    freq, transfer = _transfer(odt_ohm, points, step, tuple(segments))
    bit = channel.trapezoid_spectrum(freq, vddq, UI, EDGE, -EDGE / 2)
    responses = np.fft.irfft(transfer * bit[:, None], points, axis=0).T / step
    keep = int(round(duration / step)) + 1
    return np.arange(keep) * step, responses[:, :keep]


# Deterministic waveform
def read_waveform(params, odt_ohm, bits, left, right, step=1e-12, lead=8, segments=channel.SEGMENTS):
    """DQ at our pad (the slicer input) for BITS read from the DRAM, edge-aligned.

    Time origin: t = 0 is the middle of the DRAM source's ramp into bit 0,
    at its ideal source ahead of its 34 ohm, and bit k's leading edge is
    centred at k * UI there. The channel's delay is in the result, so bit k
    reaches our pad about 0.39 ns later on the short channel (SEGMENTS, or
    channel.LONG_SEGMENTS for the long one). Before bit 0 the line idles at VDDQ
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
    stop = (bits.size + 4) * UI + channel.delay(segments)
    t = start + np.arange(int(round((stop - start) / step)) + 1) * step
    _, responses = pulse_responses(params, odt_ohm, stop - start, step, segments)

    v = np.full(t.size, vddq)
    per_bit = int(round(UI / step))
    for line, stream in enumerate((bits, left, right)):
        if stream is None:
            continue
        for k in np.flatnonzero(stream == 0):
            first = (lead + k) * per_bit
            v[first:] -= responses[line, :t.size - first]
    return t, v


def spice_read_waveform(folder, params, odt_ohm, bits, left, right, step=1e-12, lead=8,
                        segments=channel.SEGMENTS):
    """The same read as read_waveform through the written channel3 and the bench DRAM in ngspice.

    Returns (t, v) on read_waveform's time axis.
    """
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import byte
    import spicerun

    folder = Path(folder)
    vddq = number(params, "vddq")
    bits = _bits(bits, "bits")
    streams = {"dq": bits, "left": _bits(left, "left", bits.size), "right": _bits(right, "right", bits.size)}
    origin = lead * UI
    stop = origin + (bits.size + 4) * UI + channel.delay(segments)
    channel.write_spice(folder / "channel.sp", segments)

    deck = ["read waveform through channel3", ".include channel.sp", f".include {byte.DRAM_MODEL}",
            f"Vvddq vddq 0 {vddq}", f"Venable enable 0 {vddq}"]
    for name, stream in streams.items():
        levels = [1] * bits.size if stream is None else stream
        deck.append(byte.source(f"{name}_level", f"dram_{name}",
                                byte.nrz(levels, origin, UI, 0.0, vddq, EDGE, vddq), 0.001).strip())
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


# Statistical eye
JITTER_PS = {"dq": 1.0, "dqs": 1.0, "strobe": 1.0}  # rms, DRAM DQ edges, DRAM DQS edges, our strobe path
TARGET = 1e-12
SPAN = 10e-9  # cursors this long after a bit; the rest of its tail enters by its mean


def gaussian_tail(x):
    """Q(x), the probability that a unit Gaussian exceeds X."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def tail_point(probability):
    """x with Q(x) = PROBABILITY (7.03 at 1e-12)."""
    return math.sqrt(2) * float(special.erfcinv(2 * probability))


def _gaussian_weights(sigma, step):
    """Probability of each step-wide bin of a zero-mean Gaussian, out to 9 sigma."""
    if sigma == 0:
        return np.ones(1)
    half = int(math.ceil(9 * sigma / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step / sigma
    weights = -np.diff(gaussian_tail(edges))
    return weights / weights.sum()


def _smear(values, weights):
    """Mix VALUES (phase along the first axis) over neighbouring phases, ends held."""
    half = weights.size // 2
    if half == 0:
        return values
    padded = np.concatenate([np.repeat(values[:1], half, axis=0), values, np.repeat(values[-1:], half, axis=0)])
    out = np.zeros_like(values)
    for offset, weight in enumerate(weights):
        out += weight * padded[offset:offset + values.shape[0]]
    return out


class StatisticalEye:
    """Rail distributions of the read eye at each sampling phase.

    The victim's own bits other than the main one and its two neighbours in
    time, and every bit of the left and right lines, are independent and each
    adds 0 or its cursor to the drop below VDDQ. That sum R is built by
    repeated convolution of two-point distributions and with the slicer's
    Gaussian noise, so
        v1 = VDDQ - R - e,        v0 = VDDQ - R - p0 - e,
    where e = (1 - b[-1]) p[-1] + (1 - b[+1]) p[+1] comes from the bits just
    before and after. Phases are sampling instants on read_waveform's time axis.
    Timing jitter mixes the error over neighbouring phases. The bathtub counts
    it per transition (the bit across the nearer edge taken as the opposite),
    so a clean eye loses 2 x 7.03 sigma of width at 1e-12 as the timing
    budget counts it, where random data would lose 2 x 6.94 sigma.
    """

    def __init__(self, t, responses, dc_drop, vddq, noise_v, jitter_s, phase_step=1e-12, bin_v=0.05e-3):
        self.vddq = vddq
        self.noise_v = noise_v
        self.jitter_s = jitter_s
        self.phase_step = phase_step
        self.bin_v = bin_v
        self.t = t
        self.victim = victim = responses[0]

        # main lobe centre from its half-height crossings
        above = np.flatnonzero(victim > victim.max() / 2)
        self.centre = (t[above[0]] + t[above[-1]]) / 2
        half_span = int(round(0.75 * UI / phase_step))
        self.phases = self.centre + np.arange(-half_span, half_span + 1) * phase_step

        # cursors, bit j seen at phase - j UI
        bits = np.arange(-int(t[-1] // UI) - 1, int(self.phases.max() // UI) + 2)
        lags = self.phases[:, None] - bits[None, :] * UI
        inside = (lags >= 0) & (lags <= t[-1])

        def cursors(response):
            return np.where(inside, np.interp(lags, t, response, left=0.0, right=0.0), 0.0)

        own = cursors(victim)
        column = {j: int(np.flatnonzero(bits == j)[0]) for j in (-1, 0, 1)}
        self.main = own[:, column[0]]
        self.before = own[:, column[-1]]
        self.after = own[:, column[1]]
        rest = np.delete(own, [column[-1], column[0], column[1]], axis=1)
        rest = np.concatenate([rest] + [cursors(response) for response in responses[1:]], axis=1)
        # Bits older than the span add half their summed tail on average.
        tail = 0.5 * (dc_drop - own.sum(axis=1))

        # Cursors under half a bin are dropped, their mean kept.
        shifts = np.rint(rest / bin_v).astype(int)
        start = np.rint((tail + 0.5 * np.where(shifts == 0, rest, 0).sum(axis=1)) / bin_v).astype(int)
        kernel = _gaussian_weights(noise_v, bin_v)
        reach = kernel.size // 2 + 2
        first = int((start + np.minimum(shifts, 0).sum(axis=1)).min()) - reach
        last = int((start + np.maximum(shifts, 0).sum(axis=1)).max()) + reach
        self.drop = np.arange(first, last + 1) * bin_v

        self.below = np.empty((self.phases.size, self.drop.size))
        self.above = np.empty_like(self.below)
        for index in range(self.phases.size):
            pdf = np.zeros(self.drop.size)
            pdf[start[index] - first] = 1.0
            for shift in shifts[index][shifts[index] != 0]:
                moved = np.zeros_like(pdf)
                if shift > 0:
                    moved[shift:] = pdf[:-shift]
                else:
                    moved[:shift] = pdf[-shift:]
                pdf = 0.5 * (pdf + moved)
            pdf = np.convolve(pdf, kernel, mode="same")
            if abs(pdf.sum() - 1) > 1e-9:
                raise RuntimeError(f"drop distribution at phase {index} lost {1 - pdf.sum():.3g} of its mass")
            self.below[index] = np.cumsum(pdf)
            self.above[index] = np.concatenate([np.cumsum(pdf[::-1])[::-1][1:], [0.0]])

    @classmethod
    def from_channel(cls, params, odt_ohm, noise_mv=None, jitter_ps=None, phase_step=1e-12, bin_v=0.05e-3,
                     segments=channel.SEGMENTS):
        vddq = number(params, "vddq")
        if noise_mv is None:
            noise_mv = number(params, "slicer", "noise_mv")
        jitter_ps = dict(JITTER_PS if jitter_ps is None else jitter_ps)
        for name, value in jitter_ps.items():
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} jitter must be a finite number >= 0, not {value!r}")
        if not math.isfinite(noise_mv) or noise_mv < 0:
            raise ValueError(f"noise must be a finite number >= 0, not {noise_mv!r}")
        t, responses = pulse_responses(params, odt_ohm, SPAN, segments=segments)
        odt_ohm = float(odt_ohm)
        dc_drop = vddq * odt_ohm / (odt_ohm + DRAM_OHM + channel.dc_resistance(segments))
        jitter = math.sqrt(sum(value**2 for value in jitter_ps.values())) * 1e-12
        made = cls(t, responses, dc_drop, vddq, noise_mv * 1e-3, jitter, phase_step, bin_v)
        made.assumed = {
            "ber": TARGET,
            "slicer_noise_mv_rms": noise_mv,
            **{f"{name}_jitter_ps_rms": value for name, value in jitter_ps.items()},
            "jitter_ps_rms": jitter * 1e12,
            "jitter": "Gaussian on the sampling phase, counted per transition",
            "data": "independent random bits on DQ and both neighbours, edge-aligned",
            "odt_ohm": odt_ohm,
            "dram": f"{DRAM_OHM:g} ohm, {EDGE * 1e12:g} ps edges 0-100 %, {PAD_FARAD * 1e15:g} fF pads",
        }
        return made

    def _lookup(self, table, x, rows):
        """TABLE at drop X, row by row (ROWS broadcasts against X)."""
        position = np.clip((x - self.drop[0]) / self.bin_v, 0, self.drop.size - 1)
        lower = np.minimum(np.floor(position).astype(int), self.drop.size - 2)
        fraction = position - lower
        return (1 - fraction) * table[rows, lower] + fraction * table[rows, lower + 1]

    def errors(self, threshold, side=None, phases=None, predecessor=None):
        """P(v1 < threshold) and P(v0 > threshold) at each phase (the grid's by default).

        SIDE None averages over the bits before and after. SIDE -1 (+1) takes
        the bit before (after) as the opposite of the main bit, which is the
        error per transition that timing jitter turns into errors.
        Between grid phases the three large cursors are taken exactly and R
        from the two nearest grid phases, because those cursors set the steep
        edges of the bathtub. THRESHOLD broadcasts against PHASES.

        PREDECESSOR (0 or 1) fixes the bit before, as the DFE knows it, and
        gives the half of the eye conditional on it. Then SIDE -1 averages
        over the bit after, since the bit before is no longer free, and only
        the rail with a transition into the main bit closes at the left edge.
        """
        phases = self.phases if phases is None else np.asarray(phases, dtype=float)
        threshold = np.broadcast_to(np.asarray(threshold, dtype=float), phases.shape)
        position = np.clip((phases - self.phases[0]) / self.phase_step, 0, self.phases.size - 1)
        rows = np.minimum(np.floor(position).astype(int), self.phases.size - 2)
        fraction = position - rows
        main = np.interp(phases, self.t, self.victim)
        before = np.interp(phases + UI, self.t, self.victim)
        after = np.interp(phases - UI, self.t, self.victim)
        drop = self.vddq - threshold

        def rest(table, x):
            return (1 - fraction) * self._lookup(table, x, rows) + fraction * self._lookup(table, x, rows + 1)

        if side is None:
            ones = zeros = [(1, 1), (0, 1), (1, 0), (0, 0)]
        elif side == -1:
            ones = [(0, 1), (0, 0)]
            zeros = [(1, 1), (1, 0)]
        elif side == 1:
            ones = [(1, 0), (0, 0)]
            zeros = [(1, 1), (0, 1)]
        else:
            raise ValueError("side is None, -1 or +1")
        if predecessor is not None:
            if predecessor not in (0, 1) or isinstance(predecessor, bool):
                raise ValueError(f"predecessor is 0 or 1, not {predecessor!r}")
            if side == -1:
                ones = zeros = [(predecessor, 1), (predecessor, 0)]
            else:
                ones = [(predecessor, a) for b, a in ones if b == predecessor]
                zeros = [(predecessor, a) for b, a in zeros if b == predecessor]
        one_error = sum(rest(self.above, drop - (1 - b) * before - (1 - a) * after) for b, a in ones) / len(ones)
        zero_error = sum(rest(self.below, drop - main - (1 - b) * before - (1 - a) * after)
                         for b, a in zeros) / len(zeros)
        return one_error, zero_error

    def bathtub(self, low, high=None, fine_step=0.05e-12, predecessor=None):
        """Error probability against phase for thresholds anywhere in [LOW, HIGH].

        At each phase the worse of the two bits is taken, with the bit before
        opposite left of the centre and the bit after opposite right of it.
        Jitter is then convolved on the fine phase grid. Returns (phases, ber).
        PREDECESSOR is that of errors().
        """
        high = low if high is None else high
        if not (math.isfinite(low) and math.isfinite(high)) or high < low:
            raise ValueError(f"threshold band {low!r}..{high!r} is not finite and ordered")
        fine = np.arange(self.phases[0], self.phases[-1] + fine_step / 2, fine_step)
        side = np.where(fine < self.centre, -1, 1)
        error = np.zeros(fine.size)
        for which in (-1, 1):
            mask = side == which
            one = self.errors(high, which, fine[mask], predecessor)[0]
            zero = self.errors(low, which, fine[mask], predecessor)[1]
            error[mask] = np.maximum(one, zero)
        return fine, np.clip(_smear(error, _gaussian_weights(self.jitter_s, fine_step)), 0.0, 1.0)

    def contours(self, target=TARGET, jitter_step=0.25e-12, predecessor=None):
        """Inner rails at TARGET for every grid phase, jitter included: (upper, lower) in volts.

        Each rail's error is monotonic in the threshold, so both are found by
        bisection, with the sampling instant spread over the jitter's Gaussian.
        PREDECESSOR is that of errors().
        """
        weights = _gaussian_weights(self.jitter_s, jitter_step)
        spread = (np.arange(weights.size) - weights.size // 2) * jitter_step
        phases = self.phases[:, None] + spread[None, :]

        def mixed(threshold):
            one, zero = self.errors(threshold[:, None], None, phases, predecessor)
            return one @ weights, zero @ weights

        floor = self.vddq - self.drop[-1] - self.main.max() - np.abs(self.before).max() - np.abs(self.after).max()
        ceiling = self.vddq - self.drop[0]
        bounds = {}
        for rail in (0, 1):
            # rail 1 passes below its contour, rail 0 above its own
            passing = np.full(self.phases.size, floor if rail else ceiling)
            failing = np.full(self.phases.size, ceiling if rail else floor)
            for _ in range(40):
                middle = (passing + failing) / 2
                passes = mixed(middle)[1 - rail] <= target
                passing = np.where(passes, middle, passing)
                failing = np.where(passes, failing, middle)
            never = mixed(passing)[1 - rail] > target
            bounds[rail] = np.where(never, np.nan, passing)
        return bounds[1], bounds[0]


def open_window(phases, ber, target=TARGET, around=None):
    """Edges (left, right) of the run of phases with BER at or below TARGET.

    The run holding AROUND is taken, else the longest. Ends are interpolated
    in log BER. Returns (nan, nan) when no phase passes.
    """
    phases = np.asarray(phases, dtype=float)
    ber = np.asarray(ber, dtype=float)
    if phases.shape != ber.shape or phases.size < 2 or not np.all(np.isfinite(ber)):
        raise ValueError("bathtub must be two equal finite arrays")
    passing = ber <= target
    if not passing.any():
        return math.nan, math.nan
    steps = np.diff(np.concatenate([[0], passing.astype(int), [0]]))
    starts = np.flatnonzero(steps == 1)
    stops = np.flatnonzero(steps == -1) - 1
    runs = list(zip(starts, stops))
    chosen = max(runs, key=lambda run: run[1] - run[0])
    if around is not None:
        for run in runs:
            if phases[run[0]] <= around <= phases[run[1]]:
                chosen = run
    first, last = chosen
    logs = np.log10(np.maximum(ber, 1e-300))
    level = math.log10(target)

    def crossing(inside, outside):
        a, b = logs[outside], logs[inside]
        return phases[outside] + (phases[inside] - phases[outside]) * (a - level) / (a - b)

    left = phases[first] if first == 0 else crossing(first, first - 1)
    right = phases[last] if last == phases.size - 1 else crossing(last, last + 1)
    return float(left), float(right)


def statistical_eye(params, odt_ohm, vref_v, target=TARGET, noise_mv=None, jitter_ps=None, model=None,
                    segments=channel.SEGMENTS):
    """Read eye at TARGET: height at the best phase, width and bathtub at VREF_V.

    Times in the result are in ps from the centre of the pulse response's
    main lobe, which lies centre_ps after the origin of read_waveform.
    """
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, noise_mv, jitter_ps, segments=segments)
    return _eye(model, vref_v, target)


def _eye(model, vref_v, target, predecessor=None):
    if not math.isfinite(vref_v):
        raise ValueError(f"threshold must be finite, not {vref_v!r}")
    upper, lower = model.contours(target, predecessor=predecessor)
    opening = upper - lower
    if np.all(np.isnan(opening)):
        best, height = int(np.argmin(np.abs(model.phases - model.centre))), -math.inf
        middle = math.nan
    else:
        best = int(np.nanargmax(opening))
        height = float(opening[best])
        middle = float(upper[best] + lower[best]) / 2
    phases, ber = model.bathtub(vref_v, predecessor=predecessor)
    left, right = open_window(phases, ber, target, model.centre)
    width = 0.0 if math.isnan(left) else right - left
    return {
        "height_mv": height * 1e3,
        "height_phase_ps": (model.phases[best] - model.centre) * 1e12,
        "middle_mv": middle * 1e3,
        "width_ps": width * 1e12,
        "left_ps": (left - model.centre) * 1e12,
        "right_ps": (right - model.centre) * 1e12,
        "threshold_mv": vref_v * 1e3,
        "centre_ps": model.centre * 1e12,
        "phase_ps": (phases - model.centre) * 1e12,
        "ber": ber,
        "upper_mv": upper * 1e3,
        "lower_mv": lower * 1e3,
        "contour_phase_ps": (model.phases - model.centre) * 1e12,
        "assumed": dict(getattr(model, "assumed", {}), ber=target),
    }


# Timing margin
GROUPS = ("rise", "fall")


def delay_step(params, group, code=None):
    """Largest step of the group's delay table (ps), or the larger one either side of CODE."""
    delays = table(params, "strobe", f"{group}_delay_ps")
    steps = np.abs(np.diff(delays))
    if code is None:
        return float(steps.max())
    if isinstance(code, bool) or int(code) != code or not 0 <= code < delays.size:
        raise ValueError(f"delay code {code!r} is outside the table of {delays.size}")
    code = int(code)
    return float(steps[max(code - 1, 0):code + 1].max())


DESKEW_CODES = 64
DESKEW_MID = 32


def deskew_tables(params):
    """The deskew cell's delay at every code for each edge (ps), as {group: array of 64}.

    Each table must rise with the code, since training and the model both
    read a later code as a later sampling instant.
    """
    tables = {}
    for group in GROUPS:
        delays = table(params, "deskew", f"{group}_ps")
        if delays.size != DESKEW_CODES:
            raise ParameterError(f"parameter deskew.{group}_ps holds {delays.size} delays, not {DESKEW_CODES}")
        if not np.all(np.diff(delays) > 0):
            raise ParameterError(f"parameter deskew.{group}_ps does not rise with the code")
        tables[group] = delays
    return tables


def deskew_code_array(codes, bits=8):
    """Deskew codes as a (bits, 2) int array, rise then fall, from 2 x bits ints or that array."""
    array = np.array(codes, dtype=object)
    if array.shape == (2 * bits,):
        array = array.reshape(bits, len(GROUPS))
    if array.shape != (bits, len(GROUPS)):
        raise ValueError(f"deskew codes must be {2 * bits} values or {bits} x {len(GROUPS)}, not {codes!r}")
    for code in array.flat:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"deskew code {code!r} is not an integer")
        if not 0 <= code < DESKEW_CODES:
            raise ValueError(f"deskew code {code} is outside 0..{DESKEW_CODES - 1}")
    return array.astype(int)


def deskew_shifts(params, codes, bits=8):
    """Sampling moves (ps, later positive) of each slicer at CODES against the mid code, (bits, 2).

    All codes at the mid code need no tables, since that is the byte without
    deskew, but tables that are there are always checked.
    """
    codes = deskew_code_array(codes, bits)
    if "deskew" not in params and np.all(codes == DESKEW_MID):
        return np.zeros(codes.shape)
    tables = deskew_tables(params)
    shifts = np.empty(codes.shape)
    for index, group in enumerate(GROUPS):
        shifts[:, index] = tables[group][codes[:, index]] - tables[group][DESKEW_MID]
    return shifts


def deskew_step(params, group):
    """Largest step of the group's deskew table (ps)."""
    return float(np.diff(deskew_tables(params)[group]).max())


def worst(rows, key="margin_ps"):
    """The row with the smallest KEY; the first one on a tie."""
    rows = list(rows)
    if not rows:
        raise ValueError("no rows to pick from")
    values = [row[key] for row in rows]
    if not all(isinstance(value, (int, float)) and not math.isnan(value) for value in values):
        raise ValueError(f"{key} holds a value that is not a number")
    return rows[int(np.argmin(values))]


def common_phase(windows):
    """Sampling phase that one delay code gives the byte: the middle of the windows' overlap."""
    opened = [(left, right) for left, right in windows if not math.isnan(left)]
    if not opened:
        raise ValueError("no slicer has an open window")
    return (max(left for left, _ in opened) + min(right for _, right in opened)) / 2


def _windows(params, vref_code, bits, model, offsets_mv, skews_ps, predecessor=None):
    """Every slicer's window at 1e-12 in seconds on the model's phase axis, as rows, and the threshold set-up.

    A bit whose DQ arrives late has its window late on the common strobe.
    PREDECESSOR takes the half of the eye after that bit, for the DFE.
    """
    vddq = number(params, "vddq")
    low_frac = number(params, "vref", "low_frac")
    step_frac = number(params, "vref", "step_frac")
    error_mv = number(params, "vref", "error_mv")
    if isinstance(vref_code, bool) or int(vref_code) != vref_code or not 0 <= vref_code <= 63:
        raise ValueError(f"VrefDQ code {vref_code!r} is outside 0..63")
    vref = vddq * (low_frac + vref_code * step_frac)
    band = vddq * step_frac / 2 + error_mv * 1e-3
    if offsets_mv is None:
        offsets_mv = _find(params, ("slicer", "offsets_mv"))
    try:
        offsets = np.asarray(offsets_mv, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError("slicer offsets are not a table of numbers") from error
    skews = np.zeros(bits) if skews_ps is None else np.asarray(skews_ps, dtype=float)
    if offsets.shape != (bits, len(GROUPS)) or skews.shape != (bits,):
        raise ValueError(f"offsets must be {bits} x {len(GROUPS)} and skews {bits} values")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(skews))):
        raise ValueError("offsets and skews must be finite")

    rows = []
    for bit in range(bits):
        for index, group in enumerate(GROUPS):
            threshold = vref + offsets[bit, index] * 1e-3
            phases, ber = model.bathtub(threshold - band, threshold + band, predecessor=predecessor)
            left, right = open_window(phases, ber, TARGET, model.centre)
            left, right = left + skews[bit] * 1e-12, right + skews[bit] * 1e-12
            rows.append({"bit": bit, "group": group, "offset_mv": float(offsets[bit, index]),
                         "skew_ps": float(skews[bit]),
                         "threshold_mv": threshold * 1e3, "left": left, "right": right})
    setup = {"vref": vref, "band": band, "offsets": offsets, "skews": skews}
    return rows, setup


def _assumed(model, setup):
    return dict(getattr(model, "assumed", {}),
                offsets_mv=[[float(value) for value in pair] for pair in setup["offsets"]],
                byte_skew_ps=[float(value) for value in setup["skews"]],
                threshold_band_mv=setup["band"] * 1e3,
                threshold_band="half a VrefDQ step and the whole VrefDQ error at the decisions, either side")


def _finish_row(row, model):
    row["width_ps"] = 0.0 if math.isnan(row["left"]) else (row["right"] - row["left"]) * 1e12
    row["left_ps"] = (row.pop("left") - model.centre) * 1e12
    row["right_ps"] = (row.pop("right") - model.centre) * 1e12


def _common_margins(rows, model, steps, losses_ps):
    """Margin of every window of ROWS at the middle of their overlap, after its edge's step and each of LOSSES_PS.

    One delay code serves them all, so each keeps twice its distance to its
    nearer edge. Returns the sampling instant (s, NaN where the windows do
    not overlap).
    """
    try:
        sample = common_phase([(row["left"], row["right"]) for row in rows])
    except ValueError:
        sample = math.nan

    for row in rows:
        closed = math.isnan(row["left"]) or math.isnan(sample)
        kept = 0.0 if closed else 2 * min(sample - row["left"], row["right"] - sample)
        row["kept_ps"] = kept * 1e12
        row["step_ps"] = steps[row["group"]]
        row["margin_ps"] = row["kept_ps"] - steps[row["group"]]
        for loss in losses_ps:
            row["margin_ps"] -= loss
        _finish_row(row, model)
    return sample


def timing_margin(params, odt_ohm, vref_code, dqs_code=None, bits=8, model=None,
                  offsets_mv=None, skews_ps=None, segments=channel.SEGMENTS):
    """Width left at 1e-12 for every slicer of the byte, after the timing losses.

    Each slicer decides at VrefDQ plus its own offset, which characterisation
    measured on seeded mismatch copies of the slicer (slicer.offsets_mv, bits
    x 2, bit 0 rise first). Its window is where the error stays under 1e-12
    for every threshold within half a Vref step and the whole VrefDQ error at
    the decisions of that level. One delay code serves
    the byte, so every slicer samples at the middle of the overlap of all
    windows, and what it keeps is twice its nearer window edge. From that we
    take one full delay step of its edge's table, the strobe duty error, the
    slicer aperture and the tree skew.

    OFFSETS_MV (bits x 2, rise then fall) and SKEWS_PS (one a bit, DQ
    arriving that much later) may be given so that the margin sees the same
    byte as the bit-level model; otherwise the offsets come from the
    parameters and the bits have no skew.
    """
    aperture = number(params, "slicer", "aperture_ps")
    duty = number(params, "strobe", "duty_error_ps")
    skew = number(params, "strobe", "tree_skew_ps")
    steps = {group: delay_step(params, group, dqs_code) for group in GROUPS}
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, segments=segments)
    rows, setup = _windows(params, vref_code, bits, model, offsets_mv, skews_ps)
    sample = _common_margins(rows, model, steps, (duty, aperture, skew))

    least = worst(rows)
    return {
        "margin_ps": least["margin_ps"],
        "worst": least,
        "rows": rows,
        "sample_ps": (sample - model.centre) * 1e12,
        "vref_mv": setup["vref"] * 1e3,
        "assumed": dict(_assumed(model, setup),
                        delay_step_ps=steps,
                        duty_error_ps=duty,
                        aperture_ps=aperture,
                        tree_skew_ps=skew),
    }


def margin_mid_code(params, odt_ohm, vref_code, dqs_code=None, bits=8, model=None,
                    offsets_mv=None, skews_ps=None, segments=channel.SEGMENTS):
    """The byte with every deskew code at its mid code: timing_margin with all of its losses."""
    return timing_margin(params, odt_ohm, vref_code, dqs_code, bits, model, offsets_mv, skews_ps, segments)


def _sampling(rows, sample_ps, model, bits):
    """Each slicer's sampling instant at the mid code (s, model phase axis), (bits, 2)."""
    if sample_ps is None:
        try:
            sample = common_phase([(row["left"], row["right"]) for row in rows])
        except ValueError:
            sample = math.nan
        return np.full((bits, len(GROUPS)), sample)
    instants = np.asarray(sample_ps, dtype=float)
    if instants.shape != (bits, len(GROUPS)) or not np.all(np.isfinite(instants)):
        raise ValueError(f"sampling instants must be {bits} x {len(GROUPS)} finite values in ps")
    ui = UI * 1e12
    relative = instants - model.centre * 1e12
    relative = (relative + ui / 2) % ui - ui / 2
    return relative * 1e-12 + model.centre


def _deskewed_margins(rows, base, shifts, codes, steps, aperture, model):
    """Margin of every window of ROWS with its slicer at its mid-code instant BASE plus its deskew shift.

    BASE, SHIFTS (ps) and CODES are (bits, 2) arrays, rise first. Each keeps
    twice its distance to its nearer window edge, less one step of its
    edge's deskew table and the aperture.
    """
    for row in rows:
        bit, index = row["bit"], GROUPS.index(row["group"])
        sample = base[bit, index] + shifts[bit, index] * 1e-12
        closed = math.isnan(row["left"]) or math.isnan(sample)
        kept = 0.0 if closed else 2 * min(sample - row["left"], row["right"] - sample)
        row["code"] = int(codes[bit, index])
        row["shift_ps"] = float(shifts[bit, index])
        row["sample_ps"] = (sample - model.centre) * 1e12
        row["kept_ps"] = kept * 1e12
        row["step_ps"] = steps[row["group"]]
        row["margin_ps"] = row["kept_ps"] - steps[row["group"]] - aperture
        _finish_row(row, model)


def deskew_margin(params, odt_ohm, vref_code, dqs_code, deskew_codes, model=None, offsets_mv=None,
                  skews_ps=None, bits=8, sample_ps=None, segments=channel.SEGMENTS):
    """Width left at 1e-12 for every slicer with its own deskew code.

    The windows are timing_margin's. Each slicer samples at its instant at
    the mid code plus the move of its deskew code (deskew_shifts) and keeps
    twice its distance to its nearer window edge. From that we take one
    step of its edge's deskew table (the largest) and the slicer aperture.
    The duty error and the tree skew are no losses here, because every
    slicer is centred on its own window. DQS_CODE only names the byte's
    delay code in the result.

    Without SAMPLE_PS every slicer starts from the middle of the windows'
    overlap, where the byte's centering puts the strobe. SAMPLE_PS gives
    each slicer's instant at the mid code instead (ps on read_waveform's
    time axis, bits x 2, as Byte.sampling_ps forms it, with the tree skew
    and the edge's own delay in it), taken to the bit nearest the pulse
    centre, since a slicer that samples a whole UI later decides the next
    bit. Codes trained on the bit-level byte need it, because they also
    took out that tree skew and the duty error.
    """
    aperture = number(params, "slicer", "aperture_ps")
    steps = {group: deskew_step(params, group) for group in GROUPS}
    shifts = deskew_shifts(params, deskew_codes, bits)
    codes = deskew_code_array(deskew_codes, bits)
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, segments=segments)
    rows, setup = _windows(params, vref_code, bits, model, offsets_mv, skews_ps)
    _deskewed_margins(rows, _sampling(rows, sample_ps, model, bits), shifts, codes, steps, aperture, model)

    least = worst(rows)
    return {
        "margin_ps": least["margin_ps"],
        "worst": least,
        "rows": rows,
        "dqs_code": dqs_code,
        "vref_mv": setup["vref"] * 1e3,
        "assumed": dict(_assumed(model, setup),
                        deskew_codes=codes.tolist(),
                        deskew_step_ps=steps,
                        aperture_ps=aperture,
                        sampling="given instants" if sample_ps is not None else "middle of the windows' overlap"),
    }


def ideal_deskew_codes(params, odt_ohm, vref_code, model=None, offsets_mv=None, skews_ps=None, bits=8,
                       sample_ps=None, segments=channel.SEGMENTS):
    """The code of each slicer that puts it nearest its own window centre, as 2 x bits ints (2 * bit + group).

    SAMPLE_PS is deskew_margin's. A centre beyond the table's reach takes the end code.
    """
    tables = deskew_tables(params)
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, segments=segments)
    rows, _ = _windows(params, vref_code, bits, model, offsets_mv, skews_ps)
    base = _sampling(rows, sample_ps, model, bits)
    codes = []
    for row in rows:
        bit, index = row["bit"], GROUPS.index(row["group"])
        if math.isnan(row["left"]) or math.isnan(base[bit, index]):
            raise ValueError(f"bit {bit} {row['group']} has no open window to centre on")
        wanted = ((row["left"] + row["right"]) / 2 - base[bit, index]) * 1e12
        moves = tables[row["group"]] - tables[row["group"]][DESKEW_MID]
        codes.append(int(np.argmin(np.abs(moves - wanted))))
    return codes


# Read DFE
# The high slicers judge the positions after a 1 against VrefH, the low slicers those after a 0
# against VrefL. A burst's first bit follows the level DQ held before it, a 1 on the ODT.
# These functions take the long channel unless SEGMENTS says otherwise.
HALVES = (("high", 1), ("low", 0))


def vref_volts(params, code):
    """The VrefDQ ladder's output at CODE (V); VrefH and VrefL use the same ladder."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= 63:
        raise ValueError(f"ladder code {code!r} is outside 0..63")
    return number(params, "vddq") * (number(params, "vref", "low_frac") + code * number(params, "vref", "step_frac"))


def ladder_code(params, volts):
    """The ladder code nearest VOLTS, held within 0..63."""
    if not math.isfinite(volts):
        raise ValueError(f"no ladder code for {volts!r} V")
    step = number(params, "vddq") * number(params, "vref", "step_frac")
    low = number(params, "vddq") * number(params, "vref", "low_frac")
    return int(min(max(round((volts - low) / step), 0), 63))


def conditional_eye(params, odt_ohm, vref_high_v, vref_low_v, target=TARGET, noise_mv=None, jitter_ps=None,
                    model=None, segments=channel.LONG_SEGMENTS):
    """The read eye split by the bit before, each half at TARGET against its own threshold.

    With the bit before known, its post-cursor leaves the random part of
    the eye, so the half after a 1 lies one post-cursor (the drop that a 0
    one bit earlier leaves, twice the tap) above the half after a 0, and
    each is the plain eye's distribution conditioned on that bit. Returns the
    half eyes as statistical_eye gives them under "high" (after a 1, at
    VREF_HIGH_V) and "low" (after a 0, at VREF_LOW_V), with the smaller
    height and width and the distance between the halves' middles.
    """
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, noise_mv, jitter_ps, segments=segments)
    halves = {"high": _eye(model, vref_high_v, target, 1), "low": _eye(model, vref_low_v, target, 0)}
    return {
        **halves,
        "height_mv": min(half["height_mv"] for half in halves.values()),
        "width_ps": min(half["width_ps"] for half in halves.values()),
        "separation_mv": halves["high"]["middle_mv"] - halves["low"]["middle_mv"],
        "assumed": dict(getattr(model, "assumed", {}), ber=target,
                        predecessor="the bit before, and the level DQ held before a burst for its first bit"),
    }


def dfe_model_codes(params, odt_ohm, model=None, segments=channel.LONG_SEGMENTS):
    """The model's own best ladder codes: VrefDQ at the plain eye's middle, VrefH and VrefL at each half's.

    The starting tap is half the distance between the halves' middles, in
    ladder steps, so that VrefH and VrefL start at VrefDQ plus and minus it.
    """
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, segments=segments)
    plain = _middle(model)
    high, low = (_middle(model, predecessor) for _, predecessor in HALVES)
    if math.isnan(high) or math.isnan(low):
        raise ValueError("a half of the conditional eye is closed at 1e-12, so it has no middle")
    step = number(params, "vddq") * number(params, "vref", "step_frac")
    tap = (high - low) / 2
    return {
        "vref_code": None if math.isnan(plain) else ladder_code(params, plain),
        "vref_high_code": ladder_code(params, high),
        "vref_low_code": ladder_code(params, low),
        "tap_mv": tap * 1e3,
        "tap_codes": int(round(tap / step)),
    }


def _middle(model, predecessor=None, target=TARGET):
    """Middle of the eye's opening at TARGET where it is tallest (V), nan when it is closed."""
    upper, lower = model.contours(target, predecessor=predecessor)
    opening = upper - lower
    if np.all(np.isnan(opening)) or np.nanmax(opening) <= 0:
        return math.nan
    best = int(np.nanargmax(opening))
    return float(upper[best] + lower[best]) / 2


def dfe_start_tap(params, odt_ohm, model=None, segments=channel.LONG_SEGMENTS):
    """Starting tap in ladder codes from the model: half the distance between the halves' middles."""
    return dfe_model_codes(params, odt_ohm, model, segments)["tap_codes"]


def dfe_margin(params, odt_ohm, vref_high_code, vref_low_code, dqs_code=None, bits=8, model=None,
               offsets_mv=None, skews_ps=None, low_offsets_mv=None, segments=channel.LONG_SEGMENTS):
    """Width left at 1e-12 for every slicer of the byte with the DFE, after timing_margin's losses.

    Each bit has a high and a low slicer on each edge. The high slicers'
    windows are taken in the half after a 1 at VREF_HIGH_CODE plus their
    offsets, the low slicers' in the half after a 0 at VREF_LOW_CODE, with
    the threshold band of timing_margin. One delay code serves all 32, so
    each keeps twice its distance from the middle of all their windows'
    overlap to its nearer edge, less one delay step, the duty error, the
    aperture and the tree skew. The margin is the smaller of the halves'.

    OFFSETS_MV are the high slicers' (bits x 2) and LOW_OFFSETS_MV the low
    slicers'. Characterisation measures one slicer per edge and bit, so the
    low slicers take the high slicers' offsets unless they are given.
    """
    aperture = number(params, "slicer", "aperture_ps")
    duty = number(params, "strobe", "duty_error_ps")
    skew = number(params, "strobe", "tree_skew_ps")
    steps = {group: delay_step(params, group, dqs_code) for group in GROUPS}
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, segments=segments)
    codes = {"high": vref_high_code, "low": vref_low_code}
    given = {"high": offsets_mv, "low": offsets_mv if low_offsets_mv is None else low_offsets_mv}
    rows, setups = [], {}
    for name, predecessor in HALVES:
        half_rows, setups[name] = _windows(params, codes[name], bits, model, given[name], skews_ps, predecessor)
        for row in half_rows:
            row["half"] = name
        rows += half_rows
    sample = _common_margins(rows, model, steps, (duty, aperture, skew))

    least = worst(rows)
    halves = {name: worst(row for row in rows if row["half"] == name) for name, _ in HALVES}
    return {
        "margin_ps": least["margin_ps"],
        "high_margin_ps": halves["high"]["margin_ps"],
        "low_margin_ps": halves["low"]["margin_ps"],
        "worst": least,
        "rows": rows,
        "sample_ps": (sample - model.centre) * 1e12,
        "vref_high_mv": setups["high"]["vref"] * 1e3,
        "vref_low_mv": setups["low"]["vref"] * 1e3,
        "assumed": dict(_assumed(model, setups["high"]),
                        low_offsets_mv=[[float(value) for value in pair] for pair in setups["low"]["offsets"]],
                        delay_step_ps=steps,
                        duty_error_ps=duty,
                        aperture_ps=aperture,
                        tree_skew_ps=skew),
    }


def dfe_deskew_margin(params, odt_ohm, vref_high_code, vref_low_code, dqs_code, deskew_codes, model=None,
                      offsets_mv=None, skews_ps=None, low_offsets_mv=None, bits=8, sample_ps=None,
                      segments=channel.LONG_SEGMENTS):
    """Width left at 1e-12 for every slicer of the byte with the DFE and the trained deskew codes.

    The windows are dfe_margin's: the high slicers' in the half after a 1 at
    VREF_HIGH_CODE, the low slicers' in the half after a 0 at VREF_LOW_CODE.
    The low slicer of an edge shares its high twin's deskew cell code, so
    both sample at the same instant, deskew_margin's instant at the mid code
    plus that code's move (SAMPLE_PS as there), and each keeps twice its
    distance to its nearer window edge, less one deskew step and the
    aperture. The margin is the smallest of the 32.
    """
    aperture = number(params, "slicer", "aperture_ps")
    steps = {group: deskew_step(params, group) for group in GROUPS}
    shifts = deskew_shifts(params, deskew_codes, bits)
    codes = deskew_code_array(deskew_codes, bits)
    if model is None:
        model = StatisticalEye.from_channel(params, odt_ohm, segments=segments)
    thresholds = {"high": vref_high_code, "low": vref_low_code}
    given = {"high": offsets_mv, "low": offsets_mv if low_offsets_mv is None else low_offsets_mv}
    rows, setups = [], {}
    for name, predecessor in HALVES:
        half_rows, setups[name] = _windows(params, thresholds[name], bits, model, given[name], skews_ps,
                                           predecessor)
        for row in half_rows:
            row["half"] = name
        rows += half_rows
    _deskewed_margins(rows, _sampling(rows, sample_ps, model, bits), shifts, codes, steps, aperture, model)

    least = worst(rows)
    halves = {name: worst(row for row in rows if row["half"] == name) for name, _ in HALVES}
    return {
        "margin_ps": least["margin_ps"],
        "high_margin_ps": halves["high"]["margin_ps"],
        "low_margin_ps": halves["low"]["margin_ps"],
        "worst": least,
        "rows": rows,
        "dqs_code": dqs_code,
        "vref_high_mv": setups["high"]["vref"] * 1e3,
        "vref_low_mv": setups["low"]["vref"] * 1e3,
        "assumed": dict(_assumed(model, setups["high"]),
                        low_offsets_mv=[[float(value) for value in pair] for pair in setups["low"]["offsets"]],
                        deskew_codes=codes.tolist(),
                        deskew_step_ps=steps,
                        aperture_ps=aperture,
                        sampling="given instants" if sample_ps is not None else "middle of the windows' overlap"),
    }


def dfe_off_margin(params, odt_ohm, vref_code, dqs_code=None, bits=8, model=None, offsets_mv=None,
                   skews_ps=None, segments=channel.LONG_SEGMENTS):
    """timing_margin on the DFE's channel with the DFE off, where a margin below zero counts as 0.

    A closed plain eye gives no margin at all rather than a negative one, so
    the DFE's gain is never credited with more than the margin it opens.
    """
    result = timing_margin(params, odt_ohm, vref_code, dqs_code, bits, model, offsets_mv, skews_ps, segments)
    return dict(result, raw_margin_ps=result["margin_ps"], margin_ps=max(result["margin_ps"], 0.0))


# Plot
def bathtub_plot(path, eye_result, title):
    """Bathtub curve at the eye's threshold, with the 1e-12 window marked. Small PNG."""
    from matplotlib.figure import Figure

    phase = np.asarray(eye_result["phase_ps"], dtype=float)
    ber = np.asarray(eye_result["ber"], dtype=float)
    if phase.shape != ber.shape or phase.size < 2:
        raise ValueError("bathtub needs equal phase and BER arrays")
    assumed = eye_result["assumed"]
    target = assumed["ber"]

    figure = Figure(figsize=(5, 3.4), dpi=80)
    axes = figure.add_subplot()
    axes.semilogy(phase, np.clip(ber, 1e-18, 1), color="tab:blue", linewidth=1.2)
    axes.axhline(target, color="gray", linewidth=0.8, linestyle="--")
    if eye_result["width_ps"] > 0:
        axes.annotate("", (eye_result["left_ps"], target), (eye_result["right_ps"], target),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red"})
        axes.text(0, target * 30, f"{eye_result['width_ps']:.1f} ps", ha="center", color="tab:red")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase from the pulse centre (ps)")
    axes.set_ylabel("error probability")
    axes.set_title(title, fontsize=9)
    axes.text(0.02, 0.03,
              f"estimate: noise {assumed['slicer_noise_mv_rms']:g} mV rms, "
              f"jitter {assumed['jitter_ps_rms']:.2f} ps rms\n"
              f"threshold {eye_result['threshold_mv']:.1f} mV, height {eye_result['height_mv']:.1f} mV",
              transform=axes.transAxes, fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path)
    return path


def dfe_eye_plot(path, plain, halves, title):
    """The plain eye's 1e-12 contours beside the two halves of the conditional eye, thresholds dashed. Small PNG."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 3.6), dpi=80)
    left, right = figure.subplots(1, 2, sharex=True, sharey=True)
    top = []
    panels = ((left, [("plain", plain, "tab:blue")], "DFE off"),
              (right, [("after a 1", halves["high"], "tab:red"), ("after a 0", halves["low"], "tab:green")],
               "DFE on, conditional on the bit before"))
    for axes, eyes, heading in panels:
        for label, result, colour in eyes:
            phase = np.asarray(result["contour_phase_ps"], dtype=float)
            upper, lower = np.asarray(result["upper_mv"]), np.asarray(result["lower_mv"])
            if phase.shape != upper.shape or phase.shape != lower.shape or phase.size < 2:
                raise ValueError("eye contours need equal phase and rail arrays")
            opened = upper > lower
            axes.plot(phase, np.where(opened, upper, np.nan), color=colour, linewidth=1.2)
            axes.plot(phase, np.where(opened, lower, np.nan), color=colour, linewidth=1.2)
            top.append(np.nanmax(np.where(opened, upper, np.nan)))
            axes.axhline(result["threshold_mv"], color=colour, linewidth=0.7, linestyle="--")
            axes.plot([], [], color=colour,
                      label=f"{label}: {result['height_mv']:.1f} mV high, {result['width_ps']:.1f} ps wide")
        axes.set_title(heading, fontsize=9)
        axes.set_xlabel("sampling phase from the pulse centre (ps)")
        axes.set_xlim(phase[0], phase[-1])
        axes.grid(True, linewidth=0.3)
    # room above the eyes for the legends
    low, high = left.get_ylim()
    left.set_ylim(low, max(top) + 0.6 * (max(top) - low))
    for axes in (left, right):
        axes.legend(fontsize=7, loc="upper center")
    left.set_ylabel("inner rails at 1e-12 (mV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


def dfe_main(params, odt_ohm, plot, run):
    """Long-channel eyes with the DFE off and on at the model's own codes, printed and drawn."""
    model = StatisticalEye.from_channel(params, odt_ohm, segments=channel.LONG_SEGMENTS)
    codes = dfe_model_codes(params, odt_ohm, model)
    if codes["vref_code"] is None:
        raise ValueError("the long channel's plain eye is closed at 1e-12, so it has no VrefDQ to draw")
    plain = statistical_eye(params, odt_ohm, vref_volts(params, codes["vref_code"]), model=model)
    halves = conditional_eye(params, odt_ohm, vref_volts(params, codes["vref_high_code"]),
                             vref_volts(params, codes["vref_low_code"]), model=model)
    print(f"# model estimate at {TARGET:g} on the long channel, corner {params.get('corner', '?')}, "
          f"ODT {odt_ohm:g} ohm, at the model's own codes")
    for name, value in codes.items():
        print(f"dfe_{name} = {value:.6g}")
    print(f"dfe_off_eye_height_mv = {plain['height_mv']:.2f}")
    print(f"dfe_off_eye_width_ps = {plain['width_ps']:.2f}")
    for name in ("high", "low"):
        print(f"dfe_{name}_eye_height_mv = {halves[name]['height_mv']:.2f}")
        print(f"dfe_{name}_eye_width_ps = {halves[name]['width_ps']:.2f}")
    print(f"dfe_separation_mv = {halves['separation_mv']:.2f}")
    if plot:
        title = (f"read eyes on the long channel (9 dB at 4 GHz) at {params.get('corner', '?')}, "
                 f"model, {run}").rstrip(", ")
        print(f"# wrote {dfe_eye_plot(plot, plain, halves, title)}")
    return 0


def main(argv=None):
    import argparse
    import json

    parser = argparse.ArgumentParser(description="Statistical read eye and timing margin from a corner's parameters.")
    parser.add_argument("params", type=Path, help="block parameters of one corner (JSON)")
    parser.add_argument("--odt", type=float, default=48.0, help="ODT at our pad (ohm)")
    parser.add_argument("--vref-code", type=int)
    parser.add_argument("--dqs-code", type=int)
    parser.add_argument("--plot", type=Path, help="write the bathtub at VrefDQ to this PNG")
    parser.add_argument("--dfe", action="store_true",
                        help="the long channel's eyes with the DFE off and on, at the model's own codes")
    parser.add_argument("--dfe-plot", type=Path, help="with --dfe, draw those eyes to this PNG")
    parser.add_argument("--run", default="", help="name of the run, for the plot's title")
    args = parser.parse_args(argv)
    if args.vref_code is None and not args.dfe:
        parser.error("--vref-code is required without --dfe")

    params = json.loads(args.params.read_text())
    if args.dfe:
        return dfe_main(params, args.odt, args.dfe_plot, args.run)
    model = StatisticalEye.from_channel(params, args.odt)
    margin = timing_margin(params, args.odt, args.vref_code, args.dqs_code, model=model)
    result = statistical_eye(params, args.odt, margin["vref_mv"] * 1e-3, model=model)

    print(f"# model estimate at {result['assumed']['ber']:g}, corner {params.get('corner', '?')}")
    for name in ("height_mv", "height_phase_ps", "width_ps", "left_ps", "right_ps", "threshold_mv"):
        print(f"eye_{name} = {result[name]:.2f}")
    for row in margin["rows"]:
        print(f"margin_bit{row['bit']}_{row['group']}_ps = {row['margin_ps']:.2f}")
    print(f"margin_ps = {margin['margin_ps']:.2f}")
    print(f"# worst: bit {margin['worst']['bit']} {margin['worst']['group']}, "
          f"offset {margin['worst']['offset_mv']:.2f} mV")
    for name, value in margin["assumed"].items():
        print(f"# assumed {name}: {value}")
    if args.plot:
        title = f"read bathtub at {params.get('corner', '?')}, model, {args.run}".rstrip(", ")
        print(f"# wrote {bathtub_plot(args.plot, result, title)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
