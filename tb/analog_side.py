"""The model answering for the analog side of the byte in a cocotb simulation."""

import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "model"))

import analog  # noqa: E402

ZQ_DECISION_PS = 400
HORIZON_PS = 6000.0
# An open gate's edges are planned to a horizon, and planned again this long
# before it, so that a burst that runs on past the last read_cmd by more than
# the horizon (a long channel) loses no edge.
REPLAN_LEAD_PS = 100.0
SETUP_PS = 50.0
# read_cmd and gate_open leave the logic on the tx_clk fall after the rise that
# decided them. The DRAM model and the gate's tables count from that rise.
DECIDED_PS = 250.0
SLICERS = 16


def deskew_codes(value):
    """The sixteen 6-bit codes of the logic's deskew_code, slicer 2 * bit + group."""
    return [value >> (6 * slicer) & 63 for slicer in range(SLICERS)]


def now():
    return get_sim_time("ps")


class AnalogSide:
    """ZQ comparator, DRAM, strobe path and slices, driven from the model's Byte."""

    def __init__(self, dut, byte):
        self.dut = dut
        self.byte = byte
        self.vref_high = analog.VrefHistory(byte.slicers, 32)
        self.vref_low = analog.VrefHistory(byte.slicers, 32)
        self.session = None
        self.result = None
        self.events = []
        self.planned = 0.0
        self.wake = Event()
        self.sessions = []
        self.errors = []
        self.tasks = []

    def start(self):
        dut = self.dut
        self.vref_high = analog.VrefHistory(self.byte.slicers, int(dut.vref_high_code.value))
        self.vref_low = analog.VrefHistory(self.byte.slicers, int(dut.vref_low_code.value))
        self.byte.dfe = bool(int(dut.dfe_enable.value))
        self.byte.set_deskew(deskew_codes(int(dut.deskew_code.value)))
        for watcher in (self.comparator, self.commands, self.gate, self.vref_high_watch, self.vref_low_watch,
                        self.dfe_watch, self.deskew_watch, self.drive):
            self.tasks.append(cocotb.start_soon(watcher()))

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # ZQ

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_sample)
            high = self.byte.zq_high(int(dut.zq_select.value), int(dut.zq_swap.value),
                                     int(dut.zq_pu_code.value), int(dut.zq_pd_code.value))
            await Timer(ZQ_DECISION_PS, "ps")
            dut.zq_high.value = int(high)

    # DRAM commands and the gate

    async def commands(self):
        while True:
            await RisingEdge(self.dut.read_cmd)
            try:
                self.byte.dram.read(now() - DECIDED_PS)
            except analog.dram.DramError as error:
                self.errors.append(str(error))
            self.replan()

    async def gate(self):
        dut = self.dut
        strobe = self.byte.strobe
        while True:
            await RisingEdge(dut.gate_open)
            if self.result is not None:
                self.finish()
            self.session = {
                "open": now() - DECIDED_PS + strobe.open[int(dut.gate_phase.value)],
                "arm": None,
                "dqs": int(dut.dqs_coarse.value) * 8 + int(dut.dqs_fine.value),
                "pu": int(dut.pu_code.value),
            }
            self.replan()
            await FallingEdge(dut.gate_open)
            self.session["arm"] = now() - DECIDED_PS + strobe.close[int(dut.gate_close_phase.value)]
            self.replan()

    async def vref_high_watch(self):
        while True:
            await self.dut.vref_high_code.value_change
            self.vref_high.set(now(), int(self.dut.vref_high_code.value))

    async def vref_low_watch(self):
        while True:
            await self.dut.vref_low_code.value_change
            self.vref_low.set(now(), int(self.dut.vref_low_code.value))

    # The low slicers' deskew cells start and stop with the enable.
    async def dfe_watch(self):
        while True:
            await self.dut.dfe_enable.value_change
            self.byte.dfe = bool(int(self.dut.dfe_enable.value))

    async def deskew_watch(self):
        while True:
            await self.dut.deskew_code.value_change
            self.byte.set_deskew(deskew_codes(int(self.dut.deskew_code.value)))

    def finish(self):
        """Keep the last session's end state and its figures."""
        self.byte.finish(self.result)
        self.sessions.append({
            "rises": sum(1 for edge in self.result.passed if edge[1]),
            "nibbles": len(self.result.nibbles),
            "extra": self.result.extra,
            "missing": self.result.missing,
        })
        self.result = None

    def replan(self, horizon=None):
        """Recompute the open session and keep the rx events still ahead."""
        if self.session is None:
            return
        session = self.session
        if horizon is None:
            horizon = now() + HORIZON_PS
        self.planned = horizon
        self.result = self.byte.read(session["open"], session["arm"], session["dqs"], self.vref_high,
                                     session["pu"], horizon=horizon, vref_low=self.vref_low)
        events = []
        previous = session["open"]
        for time, level in self.result.rx_clk:
            if level:
                nibble = next(value for stamp, value in self.result.nibbles if stamp == time)
                data = sum(value << (8 * bit) for bit, value in enumerate(nibble))
                events.append((max(time - SETUP_PS, (previous + time) / 2), "data", data))
            events.append((time, "clock", level))
            previous = time
        start = now()
        self.events = sorted((round(time), kind, value) for time, kind, value in events
                             if round(time) > start)
        self.wake.set()

    # rx_clk and rx_data

    async def drive(self):
        dut = self.dut
        while True:
            if not self.events:
                if self.session is not None and self.session["arm"] is None and self.result is not None:
                    ahead = max(1, round(self.planned - REPLAN_LEAD_PS - now()))
                    await First(Timer(ahead, "ps"), self.wake.wait())
                    if not self.wake.is_set():
                        self.replan(now() + HORIZON_PS)
                else:
                    await self.wake.wait()
                self.wake.clear()
                continue
            time, kind, value = self.events[0]
            delay = time - round(now())
            if delay > 0:
                await First(Timer(delay, "ps"), self.wake.wait())
                if self.wake.is_set():
                    self.wake.clear()
                    continue
            self.events.pop(0)
            if kind == "data":
                dut.rx_data.value = value
            else:
                dut.rx_clk.value = value
