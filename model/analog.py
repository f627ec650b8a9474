"""Read path of the byte at bit level: gate, strobe, slicers, read dividers and demultiplexers.

The bit order follows the slice netlists. The rise slicer's demultiplexer
runs on the fall divider and the fall slicer's on the inverted rise divider,
and rx_clk is the rise divider. After the gate restarts both dividers, the
first passed rise takes rx_clk high, and each later rx_clk rise (strobe rises
2, 4, 6 and so on) holds the decisions of the two strobe periods before it:

    rx_data[0]  rise slicer, strobe rise j      rx_data[1]  fall slicer, the fall after rise j
    rx_data[2]  rise slicer, strobe rise j + 1  rx_data[3]  fall slicer, the fall after rise j + 1

so rx_data[0] is the earliest bit of a nibble. A BL16 read passes 11 strobe
rises (two preamble, eight data, one postamble), which give 6 rx_clk rises.
The first holds stale bits, and the next five hold the 20 bits from the
preamble's first rise to the last data fall.

Every slicer of the DFE has a low twin on the same clock, deciding against
VrefL. A decision is held as high | low << 4, so the nibble of a slice comes
out as the logic's eight rx_data bits of that slice: the high slicers in
[3:0], the low ones in [7:4]. With the DFE off the low slicers are not
clocked and hold 0.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
import dram  # noqa: E402
import zq  # noqa: E402
from eye import DESKEW_MID, deskew_code_array, deskew_shifts, read_waveform  # noqa: E402

UI = dram.UI
BITS = dram.BITS
TAIL_BITS = 8
LEAD_BITS = 8
SKEW_PS = 8.0
ODT_LEGS = 5
CHATTER_PS = 45.0  # grid of the receiver's output edges while the bus is released
CHATTER_JITTER_PS = 30.0


def _number(params, *keys):
    value = params
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise KeyError(f"parameter {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"parameter {'.'.join(keys)} is not a finite number: {value!r}")
    return float(value)


def _matrix(params, shape, *keys):
    value = params
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise KeyError(f"parameter {'.'.join(keys[:depth + 1])} is missing")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"parameter {'.'.join(keys)} is not a table of numbers") from error
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise ValueError(f"parameter {'.'.join(keys)} must be {' x '.join(map(str, shape))} finite numbers")
    return array


def _table(params, count, *keys):
    return _matrix(params, (count,), *keys)


class Strobe:
    """The strobe part of a params dict in ps."""

    def __init__(self, params):
        self.rise_delay = _table(params, 128, "strobe", "rise_delay_ps")
        self.fall_delay = _table(params, 128, "strobe", "fall_delay_ps")
        self.dram_to_pad = _number(params, "strobe", "dram_to_pad_ps")
        window = _table(params, 2, "strobe", "static_window_ps")
        if not window[0] < window[1]:
            raise ValueError("strobe.static_window_ps must rise")
        # The static window is the static low at the gate input, from its
        # falling edge to the first preamble rise, both against the DRAM's
        # preamble start. That gives the gate input's delay for each edge.
        self.fall_to_gate = window[0]
        self.rise_to_gate = window[1] - 4 * UI
        self.open = _table(params, 4, "strobe", "gate_open_ps")
        self.close = _table(params, 4, "strobe", "gate_close_ps")


class Slicers:
    """VrefDQ and the sixteen slicers: their offsets and sampling instants.

    The offsets (mV, bit 0 rise, bit 0 fall, bit 1 rise, ...) are the
    slicer.offsets_mv that characterisation measured on seeded mismatch copies
    of the slicer. SEED draws only the bit skews and the strobe tree's clock
    spread. The low slicers take slicer.low_offsets_mv where the params carry
    it, and otherwise the same sixteen measured offsets in reverse order, so
    that no low slicer shares its high twin's offset.
    """

    def __init__(self, params, seed, skews_ps=None):
        self.vddq = _number(params, "vddq") * 1e3
        self.low = _number(params, "vref", "low_frac")
        self.step = _number(params, "vref", "step_frac")
        settle = _number(params, "vref", "settle_ns")
        if settle <= 0:
            raise ValueError("vref.settle_ns must be positive")
        # settle_ns runs from code 0 to 63 to within half a step, a factor of 126
        self.tau = settle * 1e3 / math.log(126.0)
        self.sample = _number(params, "slicer", "sample_ps")
        self.offset = _matrix(params, (BITS, 2), "slicer", "offsets_mv")
        if "low_offsets_mv" in params["slicer"]:
            self.low_offset = _matrix(params, (BITS, 2), "slicer", "low_offsets_mv")
        else:
            self.low_offset = self.offset.reshape(-1)[::-1].reshape(BITS, 2).copy()
        tree = _number(params, "strobe", "tree_skew_ps")
        rng = np.random.default_rng(seed)
        self.skew = rng.uniform(-SKEW_PS, SKEW_PS, BITS)
        self.clock = rng.uniform(-tree / 2, tree / 2, (BITS, 2))
        if skews_ps is not None:
            skews = np.array(skews_ps, dtype=float)
            if skews.shape != (BITS,) or not np.all(np.isfinite(skews)):
                raise ValueError(f"bit skews must be {BITS} finite values in ps, not {skews_ps!r}")
            self.skew = skews

    def vref_mv(self, code):
        if not 0 <= code < 64:
            raise ValueError(f"VrefDQ code {code} is outside 0..63")
        return self.vddq * (self.low + code * self.step)


class VrefHistory:
    """VrefDQ over time: each code change settles exponentially from the level before."""

    def __init__(self, slicers, code):
        self.slicers = slicers
        self.changes = [(-math.inf, slicers.vref_mv(code))]

    def set(self, time, code):
        self.changes.append((float(time), self.slicers.vref_mv(code)))
        # Fold all but the last few changes into the starting level; a read
        # never reaches back past them.
        if len(self.changes) > 9:
            start = self.changes[-8][0]
            self.changes = [(-math.inf, self.at(start - 1e-6))] + self.changes[-8:]

    def at(self, time):
        level = self.changes[0][1]
        for index, (start, target) in enumerate(self.changes[1:], start=1):
            if start > time:
                break
            end = self.changes[index + 1][0] if index + 1 < len(self.changes) else math.inf
            elapsed = min(time, end) - start
            level = target + (level - target) * math.exp(-elapsed / self.slicers.tau)
        return level


class Rest:
    """What the slicers, dividers and demultiplexers hold between bursts."""

    def __init__(self):
        self.rise = [0] * BITS
        self.fall = [0] * BITS
        self.rise_a = [0] * BITS
        self.rise_b = [0] * BITS
        self.fall_a = [0] * BITS
        self.fall_b = [0] * BITS
        self.rx_clk = 0

    def copy(self):
        other = Rest()
        for name in vars(self):
            value = getattr(self, name)
            setattr(other, name, list(value) if isinstance(value, list) else value)
        return other


class Read:
    """One gate session: from the gate opening to its close, or to a horizon while it is open."""

    def __init__(self):
        self.passed = []  # (gate time, rising, pad time, source burst or None)
        self.rx_clk = []  # (time, level)
        self.nibbles = []  # (time of the rx_clk rise, [nibble of bit 0..7])
        self.extra = 0
        self.missing = 0
        self.shut = None
        self.rest = None


class Byte:
    """The analog side of the byte for the logic: ZQ comparator, DRAM, strobe path and slices."""

    def __init__(self, params, seed=7, offset_lsb=0.0, pin="connected", channel_ps=0.0, dq_lag_ps=0.0,
                 skews_ps=None, segments=channel.SEGMENTS):
        self.params = params
        # The strobe tables were measured over the short channel. Another
        # channel moves DQS by its extra flight, and DQ's waveform carries it.
        self.segments = tuple(segments)
        self.flight_ps = 1e12 * (channel.delay(self.segments) - channel.delay(channel.SEGMENTS))
        self.dfe = False
        self.strobe = Strobe(params)
        self.slicers = Slicers(params, seed, skews_ps)
        self.set_deskew([DESKEW_MID] * 2 * BITS)
        self.comparator = zq.Comparator(params, offset_lsb, pin)
        self.temp = float(params["temp"])
        self.channel_ps = float(channel_ps)
        self.dq_lag_ps = float(dq_lag_ps)
        self.dram = dram.Dram()
        self.dead = False
        self.chatter_seed = seed
        self.rest = Rest()
        self.waves = {}

    # temperature and ZQ

    def set_temp(self, temp):
        self.temp = float(temp)
        self.comparator.temp = self.temp

    def zq_high(self, select, swap, pu_code, pd_code):
        return self.comparator.high(select, swap, pu_code, pd_code)

    def odt_ohm(self, pu_code):
        return zq.leg_ohm(self.params, "pu", pu_code, self.temp) / ODT_LEGS

    # deskew

    def set_deskew(self, codes):
        """Deskew codes as 16 ints (2 * bit + group, rise first) or (8, 2); each slicer samples later by its shift."""
        self.deskew_shift = deskew_shifts(self.params, codes, BITS)
        self.deskew = deskew_code_array(codes, BITS)

    def sampling_ps(self, dqs_code):
        """Each slicer's sampling instant at the mid code on read_waveform's time axis (ps), (8, 2).

        This is the instant after the strobe edge of bit 0 (rise) or bit 1
        (fall, less one UI), before the bit's own skew, as _decide forms it.
        """
        if not 0 <= dqs_code < 128:
            raise ValueError(f"DQS code {dqs_code} is outside 0..127")
        delays = np.array([self.strobe.rise_delay[dqs_code], self.strobe.fall_delay[dqs_code]])
        return (self.strobe.dram_to_pad + self.flight_ps + delays[None, :] + self.slicers.sample
                + self.slicers.clock - self.channel_ps - self.dq_lag_ps)

    # DQ at the slicers

    def wave(self, bit, words, odt_ohm):
        key = (bit, words, round(odt_ohm, 2))
        if key not in self.waves:
            count = words * dram.WORD_BITS
            tail = [1] * TAIL_BITS
            bits = dram.pattern(bit, count) + tail
            left = (dram.pattern(bit - 1, count) if bit > 0 else dram.aggressor(0, count)) + tail
            right = (dram.pattern(bit + 1, count) if bit < BITS - 1 else dram.aggressor(1, count)) + tail
            t, v = read_waveform(self.params, odt_ohm, bits, left, right, lead=LEAD_BITS, segments=self.segments)
            self.waves[key] = (np.asarray(t) * 1e12, np.asarray(v) * 1e3)
        return self.waves[key]

    # strobe at the gate input

    def _chatter(self, start, stop):
        """Receiver output edges while the bus is released, between START and STOP.

        The released receiver toggles on a jittered grid of CHATTER_PS, fixed
        in absolute time, so a session sees the same chatter however often it
        is recomputed.
        """
        period = CHATTER_PS
        edges = []
        for slot in range(int(math.floor(start / period)), int(math.ceil(stop / period)) + 1):
            jitter = ((slot * 2654435761 + self.chatter_seed * 40503) % 4001) / 4000.0 - 0.5
            time = slot * period + jitter * CHATTER_JITTER_PS
            if start <= time < stop:
                edges.append((time, slot % 2 == 0, None, "chatter"))
        return edges

    def gate_input(self, start, stop):
        """(gate time, rising, burst, kind) of the receiver output from START to STOP.

        KIND is "strobe" for the DRAM's strobe from the first preamble rise on,
        "start" for the fall into the static preamble and "chatter" for the
        released bus. A dead strobe path gives no edges at all.
        """
        if self.dead:
            return []
        edges = []
        released = start
        for burst in self.dram.bursts_between(start - dram.UI * 40, stop + dram.UI * 40):
            flight = self.channel_ps + self.flight_ps
            driven = burst.preamble + self.strobe.fall_to_gate + flight
            chatter = self._chatter(released, driven) if driven > released else []
            edges += chatter
            high = bool(chatter) and chatter[-1][1]
            for time, rising in burst.strobe_edges():
                delay = self.strobe.rise_to_gate if rising else self.strobe.fall_to_gate
                if time == burst.preamble:
                    if high:
                        edges.append((driven, False, burst, "start"))
                    continue
                edges.append((time + delay + flight, rising, burst, "strobe"))
            released = max(released, burst.release + self.strobe.fall_to_gate + flight)
        edges += self._chatter(released, stop)
        edges.sort(key=lambda edge: edge[0])
        return [edge for edge in edges if start <= edge[0] < stop]

    def pad_time(self, gate_time, rising):
        delay = self.strobe.rise_to_gate if rising else self.strobe.fall_to_gate
        return gate_time - delay + self.strobe.dram_to_pad

    # one gate session

    def read(self, gate_open, arm, dqs_code, vref, pu_code, horizon=None, vref_low=None):
        """The passed edges, rx_clk and nibbles of a gate that opens at GATE_OPEN.

        ARM is when the close is armed (the gate then shuts on the next strobe
        fall), or None while gate_open is still high, and the session then
        runs to HORIZON. VREF is a VrefHistory, and VREF_LOW that of VrefL
        (VREF when None), which the low slicers read. Times are ps on the tx_clk
        axis. Edges at the gate input after GATE_OPEN pass, and a level that
        is already high when the gate opens clocks nothing, because the
        dividers are still held by their restart pulse.
        """
        if not 0 <= dqs_code < 128:
            raise ValueError(f"DQS code {dqs_code} is outside 0..127")
        if arm is None and horizon is None:
            raise ValueError("an open gate needs a horizon")
        stop = horizon if arm is None else max(arm + 20 * UI, horizon or 0.0)
        odt = self.odt_ohm(pu_code)
        rise_delay = self.strobe.rise_delay[dqs_code]
        fall_delay = self.strobe.fall_delay[dqs_code]
        result = Read()
        state = self.rest.copy()
        edges = self.gate_input(gate_open - 40 * UI, stop)

        # edges through the gate
        passed = []
        for time, rising, burst, kind in edges:
            if time <= gate_open:
                continue
            passed.append((time, rising, self.pad_time(time, rising), kind))
            if arm is not None and not rising and time >= arm:
                result.shut = time
                break
        result.passed = passed
        result.extra = sum(1 for edge in passed if edge[3] != "strobe")
        clocks = np.array([pad + (rise_delay if rising else fall_delay) for _, rising, pad, _ in passed])
        groups = np.array([0 if rising else 1 for _, rising, _, _ in passed], dtype=int)
        decisions = self._decide(clocks, groups, vref, odt, vref_low)

        # dividers restart when the gate opens, and the demultiplexers follow them
        if state.rx_clk:
            result.rx_clk.append((gate_open, 0))
        rise_div = fall_div = 0
        state.fall_b = list(state.fall)
        for index, (time, rising, pad, kind) in enumerate(passed):
            if rising:
                rise_div ^= 1
                if rise_div:
                    nibble = [state.rise_a[bit] | state.fall_a[bit] << 1 | state.rise_b[bit] << 2
                              | state.fall_b[bit] << 3 for bit in range(BITS)]
                    result.nibbles.append((clocks[index], nibble))
                else:
                    state.fall_a = list(state.fall)
                state.fall_b = list(state.fall)
                result.rx_clk.append((clocks[index], rise_div))
                state.rise = decisions[index]
                if fall_div:
                    state.rise_b = list(state.rise)
            else:
                fall_div ^= 1
                if fall_div:
                    state.rise_a = list(state.rise)
                    state.rise_b = list(state.rise)
                state.fall = decisions[index]
                if not rise_div:
                    state.fall_b = list(state.fall)
        state.rx_clk = rise_div
        result.rest = state

        # strobe edges of the bursts that this session reached and did not pass
        end = result.shut if result.shut is not None else stop
        reached = {id(burst) for time, _, burst, kind in edges
                   if kind == "strobe" and gate_open < time <= end}
        passed = {(round(edge[0], 3), edge[1]) for edge in result.passed}
        result.missing = sum(1 for time, rising, burst, kind in edges
                             if kind == "strobe" and id(burst) in reached
                             and (round(time, 3), rising) not in passed)
        return result

    def _decide(self, clocks, groups, vref, odt, vref_low=None):
        """The slicers' decisions at each clock (pad time plus delay), eight bits an edge.

        GROUPS holds 0 for the rise slicers and 1 for the fall slicers. The bus
        idles at VDDQ outside a burst. The decisions hold no noise, aperture or
        VrefDQ ripple, which the statistical eye accounts for. Each decision
        is high | low << 4, with low 0 while the DFE is off.
        """
        if clocks.size == 0:
            return []
        sample = clocks + self.slicers.sample
        # VrefDQ moves by far less than a step within the few ps of tree skew
        reference = np.array([vref.at(time) for time in sample])
        levels = np.full((clocks.size, BITS), self.slicers.vddq)
        flight = self.strobe.dram_to_pad + self.flight_ps + max(self.channel_ps, 0.0)
        bursts = [] if self.dead else self.dram.bursts_between(sample.min() - flight - 20 * UI, sample.max())
        for bit in range(BITS):
            arrival = (sample + self.slicers.clock[bit, groups] + self.deskew_shift[bit, groups]
                       - self.channel_ps - self.dq_lag_ps - self.slicers.skew[bit])
            source = arrival - self.strobe.dram_to_pad - self.flight_ps
            for burst in bursts:
                inside = (source >= burst.preamble) & (source < burst.release)
                if inside.any():
                    t, v = self.wave(bit, burst.words, odt)
                    levels[inside, bit] = np.interp(arrival[inside] - burst.data, t, v)
        high = levels > reference[:, None] + self.slicers.offset[:, groups].T
        if not self.dfe:
            return high.astype(int).tolist()
        reference = reference if vref_low is None else np.array([vref_low.at(time) for time in sample])
        low = levels > reference[:, None] + self.slicers.low_offset[:, groups].T
        return (high.astype(int) | low.astype(int) << 4).tolist()

    def finish(self, result):
        """Keep what the slices hold after a session whose gate has shut."""
        self.rest = result.rest
