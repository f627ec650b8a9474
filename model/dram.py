"""Bench DRAM for reads: command timing, strobe edges and the PRBS7 training pattern."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from byte import SLICES  # noqa: E402
from measure import prbs7  # noqa: E402

UI = 125.0  # ps
TCK = 2 * UI
TX_PERIOD = 500.0
WORD_BITS = 16
BITS = 8

# A read starts its static preamble this long after the tx_clk rise that
# launched read_cmd, at the DRAM's source.
READ_LATENCY = 1500.0

PREAMBLE_UI = 8  # 2 tCK static low, then 2 tCK toggling
POSTAMBLE_UI = 3  # rise, fall, one UI low
SEAMLESS_TX = 4  # read_cmd launches one core cycle apart continue the burst
MIN_GAP_TX = 7  # a new burst must start after the last one released the bus

# One seed per bit of the byte, and the bench aggressors beside bits 0 and 7.
# The pattern restarts from its seed at every burst and runs on through
# seamless reads.
SEEDS = (0x7F, 0x15, 0x5A, 0x0B, 0x21, 0x33, 0x47, 0x52)
AGGRESSOR_SEEDS = (0x66, 0x71)

# The transistor lane simulates the slice at the far end of the strobe tree.
LANE_BIT = SLICES - 1

# DQ-to-DQS skew of each bit at the bench DRAM (ps, positive is DQ later),
# spread over 0.2 UI either side. These are bench figures of ours, chosen
# unequal, with a few small ones and some near each end.
BIT_SKEWS_PS = (
    -25.0,  # bit 0
    3.0,    # bit 1
    -12.0,  # bit 2
    -2.0,   # bit 3
    18.0,   # bit 4
    -21.0,  # bit 5
    9.0,    # bit 6
    25.0,   # bit 7, the lane's own
)


class DramError(RuntimeError):
    """A command sequence the DRAM cannot serve."""


def pattern(bit, count):
    """The training pattern of one bit of the byte, COUNT bits from its seed."""
    if not 0 <= bit < BITS:
        raise ValueError(f"bit {bit} is outside the byte")
    return prbs7(count, SEEDS[bit])


def aggressor(side, count):
    """The pattern of the bench aggressor to the left (0) or right (1) of the byte."""
    return prbs7(count, AGGRESSOR_SEEDS[side])


class Burst:
    """One burst at the DRAM's source: a preamble, WORDS seamless BL16 words, a postamble.

    Times are ps from the tx_clk rise of the first read_cmd. DQS is edge
    aligned with the data: bit k of the burst starts at data + k UI with a
    rising strobe edge on even k.
    """

    def __init__(self, launch, words):
        if words < 1:
            raise ValueError("a burst holds at least one word")
        self.launch = float(launch)
        self.words = int(words)
        self.preamble = self.launch + READ_LATENCY
        self.data = self.preamble + PREAMBLE_UI * UI
        self.bits = self.words * WORD_BITS
        self.postamble = self.data + self.bits * UI
        self.release = self.postamble + POSTAMBLE_UI * UI

    def strobe_edges(self):
        """(time, rising) of DQS_t at the source, from the start of the static low to the postamble."""
        edges = [(self.preamble, False)]
        for index in range(4, PREAMBLE_UI):
            edges.append((self.preamble + index * UI, index % 2 == 0))
        for index in range(self.bits + 2):
            edges.append((self.data + index * UI, index % 2 == 0))
        return edges


class Dram:
    """Collects read_cmd launches into bursts and checks their spacing."""

    def __init__(self):
        self.bursts = []
        self.last_launch = None

    def read(self, launch):
        """A read_cmd launched on the tx_clk rise at LAUNCH ps."""
        launch = float(launch)
        if self.last_launch is not None:
            gap = (launch - self.last_launch) / TX_PERIOD
            if abs(gap - SEAMLESS_TX) < 1e-6:
                burst = self.bursts[-1]
                self.bursts[-1] = Burst(burst.launch, burst.words + 1)
                self.last_launch = launch
                return self.bursts[-1]
            if gap < MIN_GAP_TX - 1e-6:
                raise DramError(f"read_cmd {gap:g} tx_clk periods after the last one")
        self.bursts.append(Burst(launch, 1))
        self.last_launch = launch
        return self.bursts[-1]

    def burst_at(self, time):
        """The burst whose bus activity covers TIME, or None."""
        for burst in reversed(self.bursts):
            if burst.preamble <= time < burst.release:
                return burst
            if burst.release <= time:
                return None
        return None

    def bursts_between(self, start, stop):
        """The bursts whose bus activity overlaps START to STOP, oldest first."""
        found = []
        for burst in reversed(self.bursts):
            if burst.release < start:
                break
            if burst.preamble < stop:
                found.append(burst)
        return found[::-1]
