"""Cases of the logic bench: the training logic with the model answering for the analog side."""

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.append(str(ROOT / "model"))
sys.path.append(str(HERE))

import analog  # noqa: E402
import channel  # noqa: E402
import dram  # noqa: E402
import eye  # noqa: E402
import zq  # noqa: E402
from analog_side import ZQ_DECISION_PS, AnalogSide, deskew_codes  # noqa: E402
import idle_check  # noqa: E402

CORE_NS = 2.0
TRAIN_LIMIT = 10000  # 20 us of core cycles
CONTROL, STATUS, ZQ, VREF, DQS, GATE, SLIP, LATENCY, INTERVAL, CYCLES, ZQ_RESULTS, BURST, SHORT = range(13)
RATIO, DFE, THRESHOLDS, DESKEW = 13, 14, 15, 16
STATUS_BITS = {
    0: "zq_range", 1: "zq_spread", 2: "gate_fail", 3: "gate_timeout", 4: "coarse_fail",
    5: "coarse_timeout", 6: "vref_fail", 7: "vref_timeout", 8: "center_fail", 9: "center_timeout",
    10: "slip_fail", 11: "slip_timeout", 12: "short_zq_flag", 13: "short_zq_timeout", 14: "zq_timeout",
    15: "deskew_range", 24: "deskew_fail", 25: "deskew_timeout", 26: "threshold_fail",
    27: "threshold_timeout",
}
DESKEW_STEP = 7
THRESHOLD_STEP = 8
MID_CODE = 32


# parameters and figures

def load_params(corner):
    """A corner's block parameters, from PARAMS (a file) or the model's corner folder.

    Either must carry the deskew cell's tables. A corner file without them
    comes from before the cell, and its strobe tables lack the cells' delay.
    """
    path = os.environ.get("NISDQ_PARAMS")
    if path is not None:
        with open(path) as handle:
            return json.load(handle)
    folder = Path(os.environ.get("NISDQ_CORNERS", ROOT / "model" / "corners"))
    with open(folder / f"{corner}.json") as handle:
        params = json.load(handle)
    if "deskew" not in params:
        raise Failure(f"{folder / f'{corner}.json'} has no deskew tables; write it again with make corners")
    return params


def record(name, **figures):
    """Append a case's figures to the file the runner reads."""
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": name, **figures}) + "\n")


class Failure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise Failure(message)


# bus and reset

async def reg_write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def reg_read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.reg_read_data.value)


def status_flags(value):
    return {name for index, name in STATUS_BITS.items() if value >> index & 1}


async def status(dut):
    return status_flags(await reg_read(dut, STATUS))


async def start(dut, byte, phase=0):
    """Reset with tx_clk stopped, then start it PHASE tx_clk periods after a core rise."""
    dut.rst_n.value = 1
    dut.tx_run.value = 0
    dut.tx_phase.value = phase
    dut.rx_clk.value = 0
    dut.rx_data.value = 0
    dut.zq_high.value = 0
    dut.read_request.value = 0
    dut.write_valid.value = 0
    dut.reg_write.value = 0
    await ClockCycles(dut.clk, 1)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    side = AnalogSide(dut, byte)
    side.start()
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.tx_run.value = 1
    return side


async def wait_trained(dut, side, limit=TRAIN_LIMIT + 2000):
    for _ in range(limit):
        await RisingEdge(dut.clk)
        if int(dut.trained.value):
            break
    check(int(dut.trained.value) == 1, f"not trained after {limit} core cycles")
    check(not side.errors, f"DRAM: {side.errors}")
    return await reg_read(dut, CYCLES)


async def codes(dut, dfe_registers=False):
    """The trained codes from the registers, with the DFE's when asked.

    The DFE's registers are read only on request, so that the cases from
    before the DFE keep their bus timing.
    """
    zq_value = await reg_read(dut, ZQ)
    gate = await reg_read(dut, GATE)
    slip = await reg_read(dut, SLIP)
    found = {
        "pu_code": zq_value & 31, "pd_code": zq_value >> 8 & 31,
        "vref_code": await reg_read(dut, VREF), "dqs_code": await reg_read(dut, DQS),
        "gate_open": gate & 127, "gate_close": gate >> 8 & 127,
        "gate_open_count": (gate & 127) >> 2, "gate_phase": gate & 3,
        "gate_close_count": (gate >> 8 & 127) >> 2, "gate_close_phase": gate >> 8 & 3,
        "slip": [slip >> (3 * bit) & 7 for bit in range(8)],
        "deskew_codes": await read_deskew(dut),
    }
    if dfe_registers:
        thresholds = await reg_read(dut, THRESHOLDS)
        dfe = await reg_read(dut, DFE)
        found.update(vref_high_code=thresholds & 63, vref_low_code=thresholds >> 8 & 63, dfe=dfe & 1,
                     dfe_tap=dfe >> 8 & 63)
    return found


async def read_deskew(dut):
    """The sixteen deskew codes from their four registers, slicer 2 * bit + group."""
    found = []
    for word in range(4):
        value = await reg_read(dut, DESKEW + word)
        found += [value >> (8 * lane) & 63 for lane in range(4)]
    return found


async def write_deskew(dut, codes):
    for word in range(4):
        lanes = codes[4 * word:4 * word + 4]
        await reg_write(dut, DESKEW + word, sum(code << (8 * lane) for lane, code in enumerate(lanes)))


# reads

def expected_words(words):
    streams = [dram.pattern(bit, 16 * words) for bit in range(8)]
    result = []
    for word in range(words):
        value = 0
        for bit in range(8):
            for k in range(16):
                value |= streams[bit][16 * word + k] << (16 * bit + k)
        result.append(value)
    return result


async def user_read(dut, words, bursts=1, limit=100):
    """BURSTS bursts of WORDS seamless reads from the user port, each issued as soon as the
    port is ready; returns the words that came back."""
    received = []

    async def collect():
        while True:
            await RisingEdge(dut.clk)
            if int(dut.read_data_valid.value):
                received.append(int(dut.read_data.value))

    collector = cocotb.start_soon(collect())
    for _ in range(bursts):
        for _ in range(limit):
            await FallingEdge(dut.clk)
            if int(dut.read_ready.value):
                break
        check(int(dut.read_ready.value) == 1, "read port never ready")
        dut.read_words.value = words - 1
        dut.read_request.value = 1
        await FallingEdge(dut.clk)
        dut.read_request.value = 0
    await ClockCycles(dut.clk, 40 + words)
    collector.cancel()
    return received


def bit_errors(received, expected):
    """Wrong bits over the expected words; a missing word counts all its 128 bits."""
    errors = 0
    for index, word in enumerate(expected):
        if index >= len(received):
            errors += 128
        else:
            errors += bin(received[index] ^ word).count("1")
    return errors + 128 * max(0, len(received) - len(expected))


async def read_checks(dut, isolated=4, seamless=8):
    """Isolated BL16 reads and one seamless burst, compared bit for bit with the pattern."""
    errors = 0
    for _ in range(isolated):
        errors += bit_errors(await user_read(dut, 1), expected_words(1))
    errors += bit_errors(await user_read(dut, seamless), expected_words(seamless))
    return errors, 128 * (isolated + seamless)


def end(side):
    """Stop the analog side; a command the DRAM could not serve fails the case."""
    side.stop()
    check(not side.errors, f"DRAM: {side.errors}")


def byte_for(corner, **options):
    return analog.Byte(load_params(corner), **options)


# cases

STEPS = {1: "zq", 2: "gate", 3: "coarse", 4: "vref", 5: "center", 6: "slip", 7: "deskew", 8: "threshold"}


async def watch_steps(dut, spans):
    """Core cycles spent in each training step, from the sequencer's step number."""
    step, since = 0, get_sim_time("ps")
    while True:
        await dut.dut.step.value_change
        now = get_sim_time("ps")
        if step in STEPS:
            spans[STEPS[step]] = spans.get(STEPS[step], 0) + round((now - since) / 2000)
        step, since = int(dut.dut.step.value), now


def deskew_moves(byte, trained):
    """Each slicer's trained sampling move (ps) beside the move to the model's own window centre.

    The model's centre is that of the slicer's window at 1e-12, from the byte's
    trained strobe code. The logic finds each window edge to one delay code
    on the training pattern, and in the next eye the UI to one code, and
    rounds the code to one deskew step, so a slicer may sit up to one and a
    half delay steps and one deskew step from the model's centre.
    """
    params = byte.params
    odt = byte.odt_ohm(trained["pu_code"])
    ideal = eye.ideal_deskew_codes(params, odt, trained["vref_code"], skews_ps=byte.slicers.skew,
                                   offsets_mv=byte.slicers.offset,
                                   sample_ps=byte.sampling_ps(trained["dqs_code"]))
    shift = eye.deskew_shifts(params, trained["deskew_codes"]).reshape(-1)
    wanted = eye.deskew_shifts(params, ideal).reshape(-1)
    strobe = np.concatenate([np.diff(byte.strobe.rise_delay), np.diff(byte.strobe.fall_delay)])
    bound = 1.5 * float(strobe.max()) + max(eye.deskew_step(params, group) for group in ("rise", "fall"))
    return {"ideal_codes": ideal, "moves_ps": [round(value, 1) for value in shift],
            "ideal_moves_ps": [round(value, 1) for value in wanted],
            "worst_off_ps": round(float(np.abs(shift - wanted).max()), 2), "bound_ps": round(bound, 2)}


async def train_corner(dut, corner):
    params = load_params(corner)
    byte = analog.Byte(params, skews_ps=dram.BIT_SKEWS_PS)
    spans = {}
    side = await start(dut, byte)
    watcher = cocotb.start_soon(watch_steps(dut, spans))
    cycles = await wait_trained(dut, side)
    watcher.cancel()
    flags = await status(dut)
    trained = await codes(dut)
    expected = zq.calibrate(byte.comparator)
    errors, bits = await read_checks(dut)
    moves = deskew_moves(byte, trained)
    record(f"train_{corner}", training_cycles=cycles, training_us=cycles * CORE_NS / 1000,
           step_cycles=spans, read_errors=errors, read_bits=bits, status=sorted(flags),
           skews_ps=list(dram.BIT_SKEWS_PS), deskew_tables=params["deskew"].get("source", "params"),
           **trained, **moves)
    check(cycles <= TRAIN_LIMIT, f"training took {cycles} cycles")
    check(not flags, f"status flags {sorted(flags)}")
    check((trained["pu_code"], trained["pd_code"]) == (expected["pu_code"], expected["pd_code"]),
          f"ZQ codes {trained['pu_code']}/{trained['pd_code']}, model {expected['pu_code']}/{expected['pd_code']}")
    check(errors == 0, f"{errors} of {bits} bits wrong after training")
    check(moves["worst_off_ps"] <= moves["bound_ps"],
          f"a slicer sits {moves['worst_off_ps']} ps from its window centre, more than {moves['bound_ps']} ps")
    end(side)


@cocotb.test()
async def train_tt(dut):
    await train_corner(dut, "tt")


@cocotb.test()
async def train_ss(dut):
    await train_corner(dut, "ss")


@cocotb.test()
async def train_ff(dut):
    await train_corner(dut, "ff")


# flight times

FLIGHT_STEPS_PER_UI = 8
FLIGHT_MARGIN_PS = 56.0


def flight_offsets():
    """Common DQ-to-DQS offsets from -1 to +1 UI in eighths (ps, positive is DQ later)."""
    return [step * dram.UI / FLIGHT_STEPS_PER_UI for step in range(-FLIGHT_STEPS_PER_UI, FLIGHT_STEPS_PER_UI + 1)]


def flight_failure(point):
    """Why a flight point fails, or None: a flag, no training, or a deskew margin under the row's."""
    if point.get("status") is None:
        return "not trained"
    if point["status"]:
        return "flags " + ",".join(point["status"])
    if not point["margin_ps"] >= FLIGHT_MARGIN_PS:
        return f"deskew margin {point['margin_ps']:.1f} ps"
    return None


async def train_at_flight(dut, params, lag_ps, models):
    """One training with DQ LAG_PS later against the strobe, and its deskew margin on the model."""
    byte = analog.Byte(params, skews_ps=dram.BIT_SKEWS_PS, dq_lag_ps=lag_ps)
    side = await start(dut, byte)
    point = {"lag_ps": lag_ps}
    try:
        cycles = await wait_trained(dut, side)
    except Failure as error:
        side.stop()
        point.update(status=None, reason=str(error))
        return point
    trained = await codes(dut)
    point.update(status=sorted(await status(dut)), training_cycles=cycles, dqs_code=trained["dqs_code"],
                 slip=trained["slip"], vref_code=trained["vref_code"], deskew_codes=trained["deskew_codes"])
    end(side)
    odt = byte.odt_ohm(trained["pu_code"])
    if odt not in models:
        models[odt] = eye.StatisticalEye.from_channel(params, odt)
    margin = eye.deskew_margin(params, odt, trained["vref_code"], trained["dqs_code"], trained["deskew_codes"],
                               model=models[odt], offsets_mv=byte.slicers.offset, skews_ps=dram.BIT_SKEWS_PS,
                               sample_ps=byte.sampling_ps(trained["dqs_code"]))
    point["margin_ps"] = round(margin["margin_ps"], 2)
    return point


async def flight_sweep(dut, name, params, offsets):
    models = {}
    points = []
    for lag in offsets:
        point = await train_at_flight(dut, params, lag, models)
        point["failure"] = flight_failure(point)
        dut._log.info(f"{name}: DQ {lag:+.1f} ps, {point}")
        points.append(point)
    failed = [point["lag_ps"] for point in points if point["failure"]]
    record(name, flight_points=len(points), flight_failures=len(failed), failed_lags_ps=failed, points=points)


@cocotb.test()
async def flight_tt(dut):
    """Training over -1 to +1 UI of DQ against the strobe at tt."""
    await flight_sweep(dut, "flight_tt", load_params("tt"), flight_offsets())


@cocotb.test()
async def flight_ss(dut):
    """Training over -1 to +1 UI of DQ against the strobe at ss."""
    await flight_sweep(dut, "flight_ss", load_params("ss"), flight_offsets())


@cocotb.test()
async def flight_ff(dut):
    """Training over -1 to +1 UI of DQ against the strobe at ff."""
    await flight_sweep(dut, "flight_ff", load_params("ff"), flight_offsets())


@cocotb.test()
async def flight_ss_strobe_late(dut):
    """The ss corner with 40 ps added to both strobe tables, the wire=2 strobe path's size."""
    params = load_params("ss")
    for table in ("rise_delay_ps", "fall_delay_ps"):
        params["strobe"][table] = [value + 40.0 for value in params["strobe"][table]]
    await flight_sweep(dut, "flight_ss_strobe_late", params, [0.0])


async def deskew_training(dut, corner, skews, preset=None, late_clocks=()):
    """Training with the given bit skews; PRESET deskew codes are written while it runs.

    LATE_CLOCKS holds (bit, group, ps) of slicer clocks that the strobe tree
    delivers late, so that the rise and fall slicers of a bit differ.
    """
    byte = analog.Byte(load_params(corner), skews_ps=skews)
    for bit, group, late in late_clocks:
        byte.slicers.clock[bit, group] += late
    side = await start(dut, byte)
    if preset is not None:
        await ClockCycles(dut.clk, 8)
        await write_deskew(dut, preset)
    cycles = await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    errors, bits = await read_checks(dut, isolated=2, seamless=4)
    return byte, side, {"training_cycles": cycles, "status": sorted(flags), "read_errors": errors,
                        "read_bits": bits, "skews_ps": list(skews), "dqs_code": trained["dqs_code"],
                        "deskew_codes": trained["deskew_codes"]}, trained


@cocotb.test()
async def deskew_small_skew(dut):
    """One bit 12 ps late at tt, inside the reach of the deskew codes alone: still centred on its window.

    The fall slicer of bit 5 is clocked 10 ps late, so a slicer's errors
    charged to the other slicer of its bit would leave it off its centre.
    """
    skews = [0.0] * 8
    skews[3] = 12.0
    byte, side, figures, trained = await deskew_training(dut, "tt", skews, late_clocks=[(5, 1, 10.0)])
    moves = deskew_moves(byte, trained)
    record("deskew_small_skew", **figures, **moves)
    check(not figures["status"], f"status flags {figures['status']}")
    check(figures["read_errors"] == 0, f"{figures['read_errors']} bits wrong after training")
    check(moves["worst_off_ps"] <= moves["bound_ps"],
          f"a slicer sits {moves['worst_off_ps']} ps from its window centre, more than {moves['bound_ps']} ps")
    end(side)


@cocotb.test()
async def deskew_range_ends(dut):
    """At ff, where a deskew step is shortest, one bit 26 ps early and one 26 ps late, near a quarter UI."""
    skews = [0.0] * 8
    skews[1], skews[6] = -26.0, 26.0
    byte, side, figures, trained = await deskew_training(dut, "ff", skews)
    moves = deskew_moves(byte, trained)
    record("deskew_range_ends", **figures, **moves)
    codes_found = trained["deskew_codes"]
    check(not figures["status"], f"status flags {figures['status']}")
    check(figures["read_errors"] == 0, f"{figures['read_errors']} bits wrong after training")
    check(moves["worst_off_ps"] <= moves["bound_ps"],
          f"a slicer sits {moves['worst_off_ps']} ps from its window centre, more than {moves['bound_ps']} ps")
    others = codes_found[:2] + codes_found[4:12] + codes_found[14:]
    check(max(codes_found[2:4]) < min(others) and min(codes_found[12:14]) > max(others),
          f"the early and late bits do not hold the lowest and highest codes: {codes_found}")
    end(side)


@cocotb.test()
async def deskew_previous_eye(dut):
    """At ff with the model's seeded skews and DQ half a UI early the byte trains high in the line, and the UI is found below it.

    The strobe path with its mid-code deskew cells puts the ff byte near
    code 39 at the bench's own flight time, so DQ is moved to reach the
    upper half of the line.
    """
    byte = byte_for("ff", dq_lag_ps=-62.5)
    side = await start(dut, byte)
    await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    errors, bits = await read_checks(dut, isolated=2, seamless=4)
    moves = deskew_moves(byte, trained)
    record("deskew_previous_eye", status=sorted(flags), read_errors=errors, read_bits=bits,
           dqs_code=trained["dqs_code"], deskew_codes=trained["deskew_codes"], **moves)
    check(trained["dqs_code"] >= 64, f"trained at code {trained['dqs_code']}, low in the line")
    check(not flags, f"status flags {sorted(flags)}")
    check(errors == 0, f"{errors} of {bits} bits wrong after training")
    check(moves["worst_off_ps"] <= moves["bound_ps"],
          f"a slicer sits {moves['worst_off_ps']} ps from its window centre, more than {moves['bound_ps']} ps")
    end(side)


SPLIT_PARAMS = ROOT / "tests" / "cases" / "ff_model_bench_params.json"


@cocotb.test()
async def deskew_split_eyes(dut):
    """At ff on the model bench's own characterisation no eye holds every window: each slicer is measured where it lies whole.

    The byte trains low in the line, so the earliest windows reach below
    code 0 and the latest ones of the next eye past code 127.
    """
    with open(SPLIT_PARAMS) as handle:
        params = json.load(handle)
    byte = analog.Byte(params, skews_ps=dram.BIT_SKEWS_PS)
    spans = {}
    side = await start(dut, byte)
    watcher = cocotb.start_soon(watch_steps(dut, spans))
    cycles = await wait_trained(dut, side)
    watcher.cancel()
    flags = await status(dut)
    trained = await codes(dut)
    shifted = int(dut.dut.training.shifted.value)
    errors, bits = await read_checks(dut, isolated=2, seamless=4)
    moves = deskew_moves(byte, trained)
    record("deskew_split_eyes", training_cycles=cycles, step_cycles=spans, status=sorted(flags),
           read_errors=errors, read_bits=bits, dqs_code=trained["dqs_code"],
           deskew_codes=trained["deskew_codes"], shifted=f"{shifted:04x}", **moves)
    check(0 < shifted < 0xFFFF, f"slicers measured in the next eye {shifted:04x}, not some of them")
    check(cycles <= TRAIN_LIMIT, f"training took {cycles} cycles")
    check(not flags, f"status flags {sorted(flags)}")
    check(errors == 0, f"{errors} of {bits} bits wrong after training")
    check(moves["worst_off_ps"] <= moves["bound_ps"],
          f"a slicer sits {moves['worst_off_ps']} ps from its window centre, more than {moves['bound_ps']} ps")
    end(side)


@cocotb.test()
async def deskew_beyond_range(dut):
    """One bit 42 ps late and one 30 ps early at tt: the byte's centre leaves each more than a quarter UI away.

    The deskew step centres the byte between its earliest and latest
    slicers, so a single late bit would need only half its skew. The range
    flag is set, and the codes written before stay.
    """
    skews = [0.0] * 8
    skews[1], skews[4] = -30.0, 42.0
    preset = [MID_CODE - 2 + 4 * (slicer % 2) for slicer in range(16)]
    byte, side, figures, trained = await deskew_training(dut, "tt", skews, preset)
    record("deskew_beyond_range", preset=preset, **figures)
    flags = set(figures["status"])
    check(flags == {"deskew_range"}, f"status flags {sorted(flags)}, not the range flag alone")
    check(figures["deskew_codes"] == preset, f"codes {figures['deskew_codes']}, written {preset}")
    check(figures["read_errors"] == 0, f"{figures['read_errors']} bits wrong with the written codes")
    end(side)


@cocotb.test()
async def deskew_timeout(dut):
    """The strobe dies during the deskew step: its time-out bit, and every code at mid code."""
    byte = byte_for("tt")
    side = await start(dut, byte)
    preset = [MID_CODE + 3] * 16
    await ClockCycles(dut.clk, 8)
    await write_deskew(dut, preset)
    check(await read_deskew(dut) == preset, "the written deskew codes do not read back")
    step = 0
    for _ in range(TRAIN_LIMIT):
        step = (await reg_read(dut, STATUS)) >> 20 & 15
        if step == DESKEW_STEP:
            break
    check(step == DESKEW_STEP, "the deskew step never started")
    byte.dead = True
    for _ in range(TRAIN_LIMIT):
        step = (await reg_read(dut, STATUS)) >> 20 & 15
        if step != DESKEW_STEP:
            break
    byte.dead = False
    await wait_trained(dut, side)
    flags = await status(dut)
    found = await read_deskew(dut)
    record("deskew_timeout", status=sorted(flags), preset=preset, deskew_codes=found)
    check("deskew_timeout" in flags, f"no deskew time-out: {sorted(flags)}")
    check(found == [MID_CODE] * 16, f"codes {found} after a failed step, not mid code")
    end(side)


@cocotb.test()
async def zq_pin_open(dut):
    byte = byte_for("tt", pin="open")
    side = await start(dut, byte)
    await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    record("zq_pin_open", status=sorted(flags), pu_code=trained["pu_code"], pd_code=trained["pd_code"])
    check("zq_range" in flags, f"open ZQ pin not flagged: {sorted(flags)}")
    check((trained["pu_code"], trained["pd_code"]) == (16, 16), "reset ZQ codes not kept")
    end(side)


@cocotb.test()
async def zq_pin_short(dut):
    byte = byte_for("tt", pin="short")
    side = await start(dut, byte)
    await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    record("zq_pin_short", status=sorted(flags), pu_code=trained["pu_code"], pd_code=trained["pd_code"])
    check("zq_range" in flags, f"shorted ZQ pin not flagged: {sorted(flags)}")
    check((trained["pu_code"], trained["pd_code"]) == (16, 16), "reset ZQ codes not kept")
    end(side)


async def zq_offset(dut, offset, name):
    byte = byte_for("tt", offset_lsb=offset)
    side = await start(dut, byte)
    await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    results = await reg_read(dut, ZQ_RESULTS)
    swap = [results >> (5 * index) & 31 for index in range(4)]
    expected = zq.calibrate(byte.comparator)
    params = byte.params
    pu_error = zq.error_lsb(params, "pu", trained["pu_code"], zq.PIN_OHM)
    pd_error = zq.error_lsb(params, "pd", trained["pd_code"], zq.PIN_OHM)
    record(name, status=sorted(flags), swap_results=swap, pu_code=trained["pu_code"],
           pd_code=trained["pd_code"], pu_error_lsb=round(pu_error, 3), pd_error_lsb=round(pd_error, 3))
    check(not ({"zq_range", "zq_spread"} & flags), f"ZQ flagged at {offset} LSB: {sorted(flags)}")
    check(swap == expected["pu_results"] + expected["pd_results"],
          f"swap results {swap}, model {expected['pu_results'] + expected['pd_results']}")
    check((trained["pu_code"], trained["pd_code"]) == (expected["pu_code"], expected["pd_code"]),
          "averaged codes differ from the model")
    check(abs(pu_error) <= 1.5 and abs(pd_error) <= 1.5,
          f"pull-up {pu_error:.2f} LSB, pull-down {pd_error:.2f} LSB from 240 ohm")
    end(side)


@cocotb.test()
async def zq_offset_plus(dut):
    await zq_offset(dut, 2.5, "zq_offset_plus")


@cocotb.test()
async def zq_offset_minus(dut):
    await zq_offset(dut, -2.5, "zq_offset_minus")


@cocotb.test()
async def tx_start_phases(dut):
    """PRBS7 written from every bit, for the four start phases of tx_clk against the core clock."""
    worst = 0
    offsets = []
    for phase in range(4):
        byte = byte_for("tt")
        side = await start(dut, byte, phase)
        await RisingEdge(dut.tx_clk)
        offsets.append(round(get_sim_time("ps") - 1000) % 2000 // 500)
        check(offsets[-1] == phase, f"tx_clk started {offsets[-1]} periods after a core rise, not {phase}")
        await ClockCycles(dut.clk, 8)
        await reg_write(dut, CONTROL, 0b1100)
        streams = [[] for _ in range(8)]
        started = False
        for _ in range(4 * 40):
            await FallingEdge(dut.tx_clk)
            if not started and int(dut.drive_enable.value) == 0xFF:
                started = True
            if started:
                data = int(dut.tx_data.value)
                for bit in range(8):
                    streams[bit] += [data >> (4 * bit + k) & 1 for k in range(4)]
        await reg_write(dut, CONTROL, 0b1000)
        errors = sum(sum(a != b for a, b in zip(stream, dram.pattern(bit, len(stream))))
                     for bit, stream in enumerate(streams))
        worst = max(worst, errors)
        check(started and len(streams[0]) >= 400, f"phase {phase}: no write burst")
        check(errors == 0, f"phase {phase}: {errors} bits differ from the pattern")
        end(side)
    record("tx_start_phases", errors=worst, bits=8 * 4 * 4 * 40, start_offsets=offsets)


@cocotb.test()
async def separate_reads(dut):
    """Isolated BL16 reads and seamless bursts of 2 and 8 words after training at tt."""
    byte = byte_for("tt")
    side = await start(dut, byte)
    await wait_trained(dut, side)
    errors = bits = 0
    for words in (1, 1, 1, 1, 1, 1, 1, 1, 2, 8):
        errors += bit_errors(await user_read(dut, words), expected_words(words))
        bits += 128 * words
        burst = side.sessions[-1] if side.sessions else None
        check(burst is None or (burst["extra"], burst["missing"]) == (0, 0),
              f"burst of {words} passed {burst}")
    # bursts one after the other as fast as the port takes them
    for words, bursts in ((1, 6), (8, 3)):
        errors += bit_errors(await user_read(dut, words, bursts), expected_words(words) * bursts)
        bits += 128 * words * bursts
    overflow = (await reg_read(dut, STATUS)) >> 19 & 1
    record("separate_reads", read_errors=errors, read_bits=bits, fifo_overflow=overflow)
    check(errors == 0, f"{errors} of {bits} bits wrong")
    check(overflow == 0, "read FIFO overflowed")
    end(side)


@cocotb.test()
async def bit_rotations(dut):
    """DQ 0 to 3 UI behind its strobe: the bit-slip step finds each rotation again."""
    byte = byte_for("tt")
    side = await start(dut, byte)
    await wait_trained(dut, side)
    trained = await codes(dut)

    # The five-nibble window holds the word for a strobe 0 to 4 UI late, so
    # the strobe is moved to the 4 UI eye and the DQ then lags it by 0 to 3 UI.
    delays = byte.strobe.rise_delay + byte.slicers.sample
    sampled = int(delays[trained["dqs_code"]] // dram.UI)
    target = delays[trained["dqs_code"]] + (4 - sampled) * dram.UI
    check(target <= delays[-1], f"the delay line ends before the 4 UI eye ({target:.0f} ps)")
    code = int(abs(delays - target).argmin())
    await reg_write(dut, DQS, code)
    results = []
    for rotation in range(4):
        byte.dq_lag_ps = rotation * dram.UI
        await reg_write(dut, CONTROL, 0b1010)
        for _ in range(400):
            await RisingEdge(dut.clk)
        flags = await status(dut)
        slip = (await codes(dut))["slip"]
        errors, bits = await read_checks(dut, isolated=2, seamless=4)
        results.append({"rotation_ui": rotation, "slip": slip, "read_errors": errors, "flags": sorted(flags)})
    record("bit_rotations", dqs_code=code, results=results)
    for result in results:
        rotation = result["rotation_ui"]
        check(not set(result["flags"]) & {"slip_fail", "slip_timeout"}, f"rotation {rotation}: {result['flags']}")
        check(result["slip"] == [rotation] * 8, f"rotation {rotation}: slip {result['slip']}")
        check(result["read_errors"] == 0, f"rotation {rotation}: {result['read_errors']} bits wrong")
    end(side)


async def gate_case(dut, name, channel_ps, force):
    byte = byte_for("tt", channel_ps=channel_ps)
    side = await start(dut, byte)
    await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    errors, bits = await read_checks(dut, isolated=2, seamless=2)
    good = side.sessions[-1]
    check(not flags, f"training with the channel moved {channel_ps} ps: {sorted(flags)}")
    check(errors == 0, f"{errors} of {bits} bits wrong after training")

    # force the gate FORCE positions (125 ps each) away from the trained one
    gate = await reg_read(dut, GATE)
    await reg_write(dut, GATE, ((gate & 127) + force) | (gate & 0x7F00))
    received = await user_read(dut, 1)
    burst = await reg_read(dut, BURST)
    bad = side.sessions[-1] if len(side.sessions) else None
    await ClockCycles(dut.clk, 20)
    if side.result is not None:
        side.finish()
        bad = side.sessions[-1]
    forced_errors = bit_errors(received, expected_words(1))
    record(name, gate_open=trained["gate_open"], gate_close=trained["gate_close"],
           good_burst=good, forced=force, forced_burst=bad, forced_errors=forced_errors)
    check(bad is not None and (bad["extra"] or bad["missing"] or forced_errors),
          f"gate forced {force} positions passed clean: {bad}")
    end(side)


@cocotb.test()
async def gate_early(dut):
    """Channel 250 ps shorter than usual: training finds the window, a gate opened early chatters."""
    await gate_case(dut, "gate_early", -250.0, -4)


@cocotb.test()
async def gate_late(dut):
    """Channel 250 ps longer: training finds the window, a gate opened late loses the first nibble."""
    await gate_case(dut, "gate_late", 250.0, 4)


@cocotb.test()
async def step_timeout(dut):
    """The strobe dies during the VrefDQ sweep: its time-out bit is set and the old code stays."""
    byte = byte_for("tt")
    side = await start(dut, byte)
    before = await reg_read(dut, VREF)
    step = 0
    for _ in range(TRAIN_LIMIT):
        step = (await reg_read(dut, STATUS)) >> 20 & 15
        if step == 4:
            break
    check(step == 4, "VrefDQ step never started")
    byte.dead = True
    for _ in range(TRAIN_LIMIT):
        step = (await reg_read(dut, STATUS)) >> 20 & 15
        if step != 4:
            break
    byte.dead = False
    await wait_trained(dut, side)
    flags = await status(dut)
    after = await reg_read(dut, VREF)
    record("step_timeout", status=sorted(flags), vref_before=before, vref_after=after)
    check("vref_timeout" in flags, f"no VrefDQ time-out: {sorted(flags)}")
    check(after == before, f"VrefDQ code changed from {before} to {after}")
    check(not flags & {"center_fail", "slip_fail", "gate_fail"}, f"later steps failed: {sorted(flags)}")
    end(side)


@cocotb.test()
async def short_zq_step(dut):
    """Short ZQ after a 50 C step tracks to the model's codes in the model's time."""
    params = load_params("tt")
    byte = analog.Byte(params)
    side = await start(dut, byte)
    await wait_trained(dut, side)
    calibration = zq.calibrate(byte.comparator)
    byte.set_temp(byte.temp + 50.0)
    runs = (await reg_read(dut, SHORT)) >> 8 & 255
    await reg_write(dut, INTERVAL, 200)
    for _ in range(1000):
        if ((await reg_read(dut, SHORT)) >> 8 & 255) > runs:
            break
    await ClockCycles(dut.clk, 20)
    short = await reg_read(dut, SHORT)
    cycles = short & 255
    trained = await codes(dut)
    expected = zq.short_zq(byte.comparator, calibration)
    model_ns = zq.short_zq_ns(params)
    record("short_zq_step", cycles=cycles, short_zq_ns=cycles * CORE_NS, model_short_zq_ns=model_ns,
           pu_code=trained["pu_code"], pd_code=trained["pd_code"],
           model_pu=expected["pu_code"], model_pd=expected["pd_code"])
    check((short >> 8 & 255) > runs, "no short ZQ ran")
    check((trained["pu_code"], trained["pd_code"]) == (expected["pu_code"], expected["pd_code"]),
          f"codes {trained['pu_code']}/{trained['pd_code']}, model {expected['pu_code']}/{expected['pd_code']}")
    check(cycles * CORE_NS == model_ns, f"short ZQ took {cycles} cycles, model {model_ns} ns")
    check(cycles * CORE_NS <= 200.0, f"short ZQ took {cycles * CORE_NS} ns")
    end(side)


# code pins against the strobe side

CODE_PINS = ("deskew_code", "dqs_coarse", "dqs_fine", "vref_high_code", "vref_low_code", "dfe_enable",
             "gate_phase", "gate_close_phase", "pu_code", "pd_code")


def watch_strobe_side(dut, trace):
    """Append every code pin change and the strobe side's activity to TRACE, as idle_check reads it.

    The tx_clk rises are taken only after a close, as many as the idle needs.
    Returns the watchers, to be cancelled.
    """
    remaining = [0]

    def stamp(kind, name, value):
        trace.append((get_sim_time("ps"), kind, name, value))

    async def pin(name):
        signal = getattr(dut, name)
        while True:
            await signal.value_change
            stamp("code", name, int(signal.value))

    async def rises_after_close():
        while remaining[0]:
            await RisingEdge(dut.tx_clk)
            stamp("tx_rise", "tx_clk", 1)
            remaining[0] -= 1

    async def gate():
        while True:
            await dut.gate_open.value_change
            level = int(dut.gate_open.value)
            stamp("gate", "gate_open", level)
            if not level:
                counting = remaining[0] != 0
                remaining[0] = idle_check.TX_RISES_AFTER_CLOSE
                if not counting:
                    cocotb.start_soon(rises_after_close())

    async def strobe():
        while True:
            await dut.rx_clk.value_change
            stamp("rx_clk", "rx_clk", int(dut.rx_clk.value))

    return [cocotb.start_soon(pin(name)) for name in CODE_PINS] + [cocotb.start_soon(gate()),
                                                                  cocotb.start_soon(strobe())]


# The longest gate open that reads clean on the model: a channel 4875 ps
# longer than the bench's, with the read latency at 12 tx_clk periods, trains
# the open at position 47 (11 tx_clk rises and 3 phases). At 5000 ps the open
# trains at 48, and single-word reads return the idle bus, because the model
# looks for a read's burst only 20 UI before the first sampling clock and
# does not count the channel there.
LONG_CHANNEL_PS = 4875.0
LONG_LATENCY = 12
LONG_OPEN_COUNT = 11


async def long_gate_training(dut, trace):
    """Training at tt with the longest gate open, the strobe side watched into TRACE from reset."""
    byte = analog.Byte(load_params("tt"), skews_ps=dram.BIT_SKEWS_PS, channel_ps=LONG_CHANNEL_PS)
    side = await start(dut, byte)
    watchers = watch_strobe_side(dut, trace)
    await ClockCycles(dut.clk, 8)
    await reg_write(dut, LATENCY, LONG_LATENCY)
    cycles = await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut)
    check(not flags, f"status flags {sorted(flags)} after training with the long gate")
    check(trained["gate_open_count"] == LONG_OPEN_COUNT,
          f"the gate opens {trained['gate_open_count']} tx_clk rises after the command, not {LONG_OPEN_COUNT}")
    return side, watchers, cycles, trained


def judge_idle(trace, watchers):
    """Stop the watchers and judge every code pin change; returns idle_check's figures."""
    for watcher in watchers:
        watcher.cancel()
    result = idle_check.idle_check(trace)
    worst = result["worst"]
    return {"code_changes": result["changes"], "busy_windows": result["windows"],
            "violations": result["violations"][:5], "violation_count": len(result["violations"]),
            "closest_change": {"pin": worst["pin"], "time_ps": worst["time_ps"], "margin_ps": worst["margin_ps"]}}


@cocotb.test()
async def idle_deskew_write(dut):
    """DESKEW written while a user read of 8 words passes the gate, at its longest clean open.

    The gate opens 11 tx_clk rises and 3 phases after the read command
    (position 47), the longest that still reads clean on the model. The
    registers must read back the new codes at once, the deskew pins must keep
    the old ones until the strobe side is idle, and no code pin may change
    while the gate is open, within three tx_clk rises after it shuts, or while
    rx_clk still toggles, from reset on.
    """
    trace = []
    side, watchers, cycles, trained = await long_gate_training(dut, trace)
    before = trained["deskew_codes"]
    moved = [code + 1 if code < 63 else code - 1 for code in before]
    reading = cocotb.start_soon(user_read(dut, 8))
    await RisingEdge(dut.gate_open)
    await write_deskew(dut, moved)
    pins_after_write = deskew_codes(int(dut.deskew_code.value))
    read_back = await read_deskew(dut)
    received = await reading
    errors = bit_errors(received, expected_words(8))
    pins_after_read = deskew_codes(int(dut.deskew_code.value))
    later_errors, later_bits = await read_checks(dut, isolated=2, seamless=4)
    figures = judge_idle(trace, watchers)
    record("idle_deskew_write", training_cycles=cycles, gate_open=trained["gate_open"],
           gate_close=trained["gate_close"], deskew_before=before, deskew_written=moved,
           read_back=read_back, pins_after_write=pins_after_write, pins_after_read=pins_after_read,
           read_errors=errors, later_read_errors=later_errors, later_read_bits=later_bits, **figures)
    check(read_back == moved, f"DESKEW reads back {read_back}, not the written {moved}")
    check(pins_after_write == before, "the deskew pins moved while the read was in flight")
    check(pins_after_read == moved, f"the deskew pins hold {pins_after_read} after the read, not {moved}")
    check(errors == 0 and later_errors == 0, f"{errors} and {later_errors} bits wrong")
    check(figures["violation_count"] == 0,
          f"{figures['violation_count']} code pin changes with the strobe side busy: {figures['violations']}")
    end(side)


@cocotb.test()
async def idle_retrain(dut):
    """A retrain started while a user read of 8 words passes the gate, at its longest clean open.

    The gate opens 11 tx_clk rises and 3 phases after the read command
    (position 47), the longest that still reads clean on the model. The
    retrain sets every deskew code to 32 and sweeps every trial code, and no
    code pin may change while the gate is open, within three tx_clk rises
    after it shuts, or while rx_clk still toggles, from reset to the end of
    the retrain.
    """
    trace = []
    side, watchers, cycles, trained = await long_gate_training(dut, trace)
    reading = cocotb.start_soon(user_read(dut, 8))
    await RisingEdge(dut.gate_open)
    await reg_write(dut, CONTROL, 0b1001)
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    check(int(dut.trained.value) == 0, "the retrain did not start")
    await reading
    retrain_cycles = await wait_trained(dut, side)
    flags = await status(dut)
    retrained = await codes(dut)
    errors, bits = await read_checks(dut, isolated=2, seamless=4)
    figures = judge_idle(trace, watchers)
    record("idle_retrain", training_cycles=cycles, retraining_cycles=retrain_cycles,
           retraining_us=retrain_cycles * CORE_NS / 1000, status=sorted(flags),
           gate_open=retrained["gate_open"], gate_close=retrained["gate_close"],
           read_errors=errors, read_bits=bits, **figures)
    check(not flags, f"status flags {sorted(flags)} after the retrain")
    check(retrained["gate_open_count"] == LONG_OPEN_COUNT, f"the retrain moved the gate to {retrained['gate_open']}")
    check(errors == 0, f"{errors} of {bits} bits wrong after the retrain")
    check(figures["violation_count"] == 0,
          f"{figures['violation_count']} code pin changes with the strobe side busy: {figures['violations']}")
    end(side)


# read DFE

# The long channel adds some 513 ps of flight to DQ and DQS, about four gate
# positions, so its read latency is set one tx_clk period longer to keep the
# gate's open sweep around the static preamble.
LONG_LATENCY_DFE = 4
DFE_TAP = 6  # the registers' reset tap
SETTLE_PS = 20000.0
SHORT_CODES = ROOT / "tests" / "cases" / "logic_short_channel_codes.json"
COMPARED_KEYS = ("pu_code", "pd_code", "vref_code", "dqs_code", "gate_open", "gate_close", "slip",
                 "deskew_codes")


async def enable_dfe(dut, tap=DFE_TAP, enable=1):
    await reg_write(dut, DFE, enable | tap << 8)


def long_byte(corner, **options):
    """The byte on the long channel, with the model's seeded bit skews."""
    return analog.Byte(load_params(corner), segments=channel.LONG_SEGMENTS, **options)


async def dfe_training(dut, byte, tap=DFE_TAP, words=4):
    """Training on BYTE with the DFE enabled during ZQ; returns the side and the case's figures."""
    spans = {}
    side = await start(dut, byte)
    watcher = cocotb.start_soon(watch_steps(dut, spans))
    await ClockCycles(dut.clk, 8)
    await reg_write(dut, LATENCY, LONG_LATENCY_DFE)
    await enable_dfe(dut, tap)
    cycles = await wait_trained(dut, side)
    watcher.cancel()
    flags = await status(dut)
    trained = await codes(dut, dfe_registers=True)
    errors, bits = await read_checks(dut, isolated=words, seamless=8)
    figures = {"training_cycles": cycles, "training_us": cycles * CORE_NS / 1000, "step_cycles": spans,
               "status": sorted(flags), "read_errors": errors, "read_bits": bits,
               "skews_ps": [round(float(value), 2) for value in byte.slicers.skew], **trained}
    return side, figures


def check_dfe_training(figures, tap=DFE_TAP):
    check(figures["training_cycles"] <= TRAIN_LIMIT, f"training took {figures['training_cycles']} cycles")
    check(not figures["status"], f"status flags {figures['status']}")
    check(figures["dfe"] == 1 and figures["dfe_tap"] == tap, f"DFE register reads {figures['dfe']}, tap {figures['dfe_tap']}")
    check(figures["vref_high_code"] > figures["vref_low_code"],
          f"VrefH {figures['vref_high_code']} not above VrefL {figures['vref_low_code']}")
    check(figures["read_errors"] == 0, f"{figures['read_errors']} of {figures['read_bits']} bits wrong")


async def dfe_corner(dut, corner):
    byte = long_byte(corner)
    side, figures = await dfe_training(dut, byte)
    record(f"dfe_long_{corner}", **figures)
    check_dfe_training(figures)
    end(side)


@cocotb.test()
async def dfe_long_tt(dut):
    """Training on the long channel with the DFE on at tt."""
    await dfe_corner(dut, "tt")


@cocotb.test()
async def dfe_long_ss(dut):
    """Training on the long channel with the DFE on at ss."""
    await dfe_corner(dut, "ss")


@cocotb.test()
async def dfe_long_ff(dut):
    """Training on the long channel with the DFE on at ff."""
    await dfe_corner(dut, "ff")


@cocotb.test()
async def dfe_zero_tap(dut):
    """A starting tap of 0 on the long channel at ss: the sweeps see the plain eye, and the threshold step still splits the codes."""
    byte = long_byte("ss")
    side, figures = await dfe_training(dut, byte, tap=0)
    record("dfe_zero_tap", **figures)
    check_dfe_training(figures, tap=0)
    end(side)


@cocotb.test()
async def dfe_off_short(dut):
    """The DFE off with a tap of 7 written, on the short channel: codes and errors as before the DFE.

    The codes were trained at tt, ss and ff on the corner files before the
    DFE went into the logic, and are kept in the test's case file.
    """
    with open(SHORT_CODES) as handle:
        before = json.load(handle)
    results = {}
    for corner in ("tt", "ss", "ff"):
        byte = analog.Byte(load_params(corner), skews_ps=dram.BIT_SKEWS_PS)
        side = await start(dut, byte)
        await ClockCycles(dut.clk, 8)
        await enable_dfe(dut, tap=7, enable=0)
        cycles = await wait_trained(dut, side)
        flags = await status(dut)
        trained = await codes(dut, dfe_registers=True)
        errors, bits = await read_checks(dut)
        pins = {name: int(getattr(dut, name).value) for name in ("vref_high_code", "vref_low_code", "dfe_enable")}
        end(side)
        results[corner] = {"training_cycles": cycles, "status": sorted(flags), "read_errors": errors,
                           "read_bits": bits, **{key: trained[key] for key in COMPARED_KEYS}, "pins": pins,
                           "vref_high_code": trained["vref_high_code"], "vref_low_code": trained["vref_low_code"]}
    record("dfe_off_short", corners=results)
    for corner in ("tt", "ss", "ff"):
        found, wanted = results[corner], before[corner]
        differ = {key: (found[key], wanted[key]) for key in COMPARED_KEYS + ("training_cycles", "read_errors")
                  if found[key] != wanted[key]}
        check(not differ, f"{corner}: found and before differ in {differ}")
        check(found["status"] == wanted["status"], f"{corner}: flags {found['status']}, before {wanted['status']}")
        check(found["pins"] == {"vref_high_code": found["vref_code"], "vref_low_code": found["vref_code"],
                                "dfe_enable": 0}, f"{corner}: ladder and enable pins {found['pins']} with the DFE off")
        check(found["vref_high_code"] == found["vref_low_code"] == found["vref_code"],
              f"{corner}: VrefH and VrefL read {found['vref_high_code']} and {found['vref_low_code']} with the DFE off")


@cocotb.test()
async def dfe_separate_reads(dut):
    """Separate reads on the long channel at ss after training with the DFE.

    Bits 0 and 1 start every read with a 0, and the last bit of the read
    before is a 0 too, but the bus rests high between bursts. The first bit
    must be resolved from the pre-burst level on VrefH, not from the known
    sequence on VrefL.
    """
    byte = long_byte("ss")
    side, figures = await dfe_training(dut, byte)
    check_dfe_training(figures)
    errors = bits = 0
    for words, bursts in ((1, 1), (1, 1), (1, 6), (2, 3)):
        errors += bit_errors(await user_read(dut, words, bursts), expected_words(words) * bursts)
        bits += 128 * words * bursts
    first_bits = [dram.pattern(bit, 16) for bit in range(8)]
    known_zero = [bit for bit in range(8) if first_bits[bit][0] == 0 and first_bits[bit][15] == 0]
    levels = first_bit_levels(byte, figures, known_zero)
    record("dfe_separate_reads", training=figures, read_errors=errors, read_bits=bits, known_zero_bits=known_zero,
           first_bit=levels)
    check(known_zero, "no bit starts with a 0 after a known 0")
    check(errors == 0, f"{errors} of {bits} bits wrong in separate reads")
    end(side)


def first_bit_levels(byte, figures, bits):
    """DQ at each bit's first-bit sampling instant and both thresholds, in mV, on the model."""
    odt = byte.odt_ohm(figures["pu_code"])
    sample = byte.sampling_ps(figures["dqs_code"])
    shift = eye.deskew_shifts(byte.params, figures["deskew_codes"])
    arrival = 1e12 * channel.delay(byte.segments)
    found = {}
    for bit in bits:
        t, v = byte.wave(bit, 1, odt)
        # Both groups' instants are taken to strobe edge 0. The trained edge
        # lags the first bit's arrival by whole UI, and an odd count puts the
        # first bit on the fall slicer.
        lag = int((sample[bit, 0] - byte.slicers.skew[bit] - arrival) // dram.UI)
        group = lag % 2
        instant = sample[bit, group] + shift[bit, group] - byte.slicers.skew[bit] - lag * dram.UI
        found[bit] = {"group": group, "dq_mv": round(float(np.interp(instant, t, v)), 1),
                      "vref_high_mv": round(byte.slicers.vref_mv(figures["vref_high_code"])
                                            + byte.slicers.offset[bit, group], 1),
                      "vref_low_mv": round(byte.slicers.vref_mv(figures["vref_low_code"])
                                           + byte.slicers.low_offset[bit, group], 1)}
    return found


@cocotb.test()
async def dfe_threshold_timeout(dut):
    """The strobe dies during the threshold step: its time-out bit, and VrefH and VrefL stay at VrefDQ plus and minus the tap."""
    byte = long_byte("tt")
    side = await start(dut, byte)
    await ClockCycles(dut.clk, 8)
    await reg_write(dut, LATENCY, LONG_LATENCY_DFE)
    await enable_dfe(dut)
    step = 0
    for _ in range(TRAIN_LIMIT):
        step = (await reg_read(dut, STATUS)) >> 20 & 15
        if step == THRESHOLD_STEP:
            break
    check(step == THRESHOLD_STEP, "the threshold step never started")
    byte.dead = True
    for _ in range(TRAIN_LIMIT):
        step = (await reg_read(dut, STATUS)) >> 20 & 15
        if step != THRESHOLD_STEP:
            break
    byte.dead = False
    await wait_trained(dut, side)
    flags = await status(dut)
    trained = await codes(dut, dfe_registers=True)
    record("dfe_threshold_timeout", status=sorted(flags), vref_code=trained["vref_code"],
           vref_high_code=trained["vref_high_code"], vref_low_code=trained["vref_low_code"])
    check("threshold_timeout" in flags, f"no threshold time-out: {sorted(flags)}")
    check((trained["vref_high_code"], trained["vref_low_code"]) == (trained["vref_code"] + DFE_TAP,
                                                                    trained["vref_code"] - DFE_TAP),
          f"thresholds {trained['vref_high_code']}/{trained['vref_low_code']} after a failed step, "
          f"VrefDQ {trained['vref_code']}")
    end(side)


@cocotb.test()
async def dfe_idle_changes(dut):
    """The DFE enabled with new thresholds, then disabled, each while a user read of 8 words passes the gate.

    The byte trains at tt with the longest clean gate open, as the idle
    cases do. The registers must read back at once, the ladder and enable
    pins must keep their values until the strobe side is idle, no code pin
    may change while it is busy, and no gate may open within 20 ns of a
    ladder or enable change.
    """
    trace = []
    side, watchers, cycles, trained = await long_gate_training(dut, trace)
    vref = trained["vref_code"]
    written = {"vref_high_code": min(vref + DFE_TAP, 63), "vref_low_code": max(vref - DFE_TAP, 0)}
    steps = []
    for enable in (1, 0):
        pins_before = {name: int(getattr(dut, name).value) for name in ("vref_high_code", "vref_low_code", "dfe_enable")}
        reading = cocotb.start_soon(user_read(dut, 8))
        await RisingEdge(dut.gate_open)
        await reg_write(dut, THRESHOLDS, written["vref_high_code"] | written["vref_low_code"] << 8)
        await enable_dfe(dut, enable=enable)
        pins_after_write = {name: int(getattr(dut, name).value) for name in pins_before}
        dfe = await reg_read(dut, DFE)
        received = await reading
        errors = bit_errors(received, expected_words(8))
        pins_after_read = {name: int(getattr(dut, name).value) for name in pins_before}
        later_errors, later_bits = await read_checks(dut, isolated=2, seamless=4)
        steps.append({"enable": enable, "pins_before": pins_before, "pins_after_write": pins_after_write,
                      "pins_after_read": pins_after_read, "dfe_register": dfe, "read_errors": errors,
                      "later_read_errors": later_errors, "later_read_bits": later_bits})
    figures = judge_idle(trace, watchers)
    settle = idle_check.settle_check(trace, ("vref_high_code", "vref_low_code", "dfe_enable"), SETTLE_PS)
    record("dfe_idle_changes", training_cycles=cycles, written=written, steps=steps, settle=settle, **figures)
    for result in steps:
        enable = result["enable"]
        wanted = {"dfe_enable": enable, **written} if enable else {"dfe_enable": 0, "vref_high_code": vref,
                                                                   "vref_low_code": vref}
        check(result["dfe_register"] & 1 == enable, f"DFE reads back {result['dfe_register']}, not {enable}")
        check(result["pins_after_write"] == result["pins_before"],
              f"the pins moved while the read was in flight: {result['pins_after_write']}")
        check(result["pins_after_read"] == wanted, f"the pins hold {result['pins_after_read']}, not {wanted}")
        check(result["read_errors"] == 0 and result["later_read_errors"] == 0,
              f"enable {enable}: {result['read_errors']} and {result['later_read_errors']} bits wrong")
    check(figures["violation_count"] == 0,
          f"{figures['violation_count']} code pin changes with the strobe side busy: {figures['violations']}")
    check(settle["violations"] == [], f"a gate opened within {SETTLE_PS / 1000:g} ns of a ladder change: {settle}")
    end(side)


@cocotb.test()
async def train_params(dut):
    """Training on one params file, for tb/train.py."""
    path = os.environ.get("NISDQ_PARAMS")
    check(path is not None, "NISDQ_PARAMS not set")
    params = load_params(None)
    offset_lsb = float(os.environ.get("NISDQ_OFFSET_LSB", "0"))
    skews = os.environ.get("NISDQ_SKEWS", "bench")
    check(skews in ("bench", "seeded"), f"NISDQ_SKEWS is {skews!r}, not bench or seeded")
    skews_ps = dram.BIT_SKEWS_PS if skews == "bench" else None
    line = os.environ.get("NISDQ_CHANNEL", "short")
    check(line in ("short", "long"), f"NISDQ_CHANNEL is {line!r}, not short or long")
    dfe = os.environ.get("NISDQ_DFE", "0") == "1"
    segments = channel.LONG_SEGMENTS if line == "long" else channel.SEGMENTS
    byte = analog.Byte(params, offset_lsb=offset_lsb, skews_ps=skews_ps, segments=segments)
    side = await start(dut, byte)
    if dfe:
        await ClockCycles(dut.clk, 8)
        if line == "long":
            await reg_write(dut, LATENCY, LONG_LATENCY_DFE)
        await enable_dfe(dut, int(os.environ.get("NISDQ_TAP", DFE_TAP)))
    cycles = await wait_trained(dut, side)
    flags = await status(dut)
    result = await codes(dut, dfe_registers=True)
    result.update(status=sorted(flags), training_cycles=cycles, training_us=cycles * CORE_NS / 1000,
                  corner=params.get("corner"), comparator_offset_lsb=offset_lsb, channel=line,
                  skews_ps=[float(value) for value in byte.slicers.skew])
    with open(os.environ["NISDQ_CODES"], "w") as handle:
        json.dump(result, handle, indent=1)
    end(side)


def zq_pins(dut):
    """The logic's ZQ pins and the slice's code pins, as the ZQ block sees them."""
    return {name: int(getattr(dut, name).value)
            for name in ("zq_select", "zq_swap", "zq_pu_code", "zq_pd_code", "pu_code", "pd_code")}


async def zq_from_reset(dut, decide):
    """Reset, then the sequencer's ZQ step with DECIDE answering each compare from zq_pins.

    Returns the ZQ register and the ZQ status flags once the sequencer has
    left its ZQ step.
    """
    async def answer():
        while True:
            await RisingEdge(dut.zq_sample)
            high = decide(zq_pins(dut))
            await Timer(ZQ_DECISION_PS, "ps")
            dut.zq_high.value = int(high)

    dut.rst_n.value = 1
    dut.tx_run.value = 0
    dut.tx_phase.value = 0
    dut.rx_clk.value = 0
    dut.rx_data.value = 0
    dut.zq_high.value = 0
    dut.read_request.value = 0
    dut.write_valid.value = 0
    dut.reg_write.value = 0
    await ClockCycles(dut.clk, 1)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 4)
    answering = cocotb.start_soon(answer())
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.tx_run.value = 1
    for _ in range(ZQ_LIMIT // 20):
        value = await reg_read(dut, STATUS)
        if value >> 20 & 15 > 1:
            break
        await ClockCycles(dut.clk, 17)
    step = value >> 20 & 15
    check(step > 1, f"the sequencer is still in step {step} after {ZQ_LIMIT} core cycles")
    flags = status_flags(value) & {"zq_range", "zq_spread", "zq_timeout"}
    zq_value = await reg_read(dut, ZQ)
    answering.cancel()
    return zq_value, sorted(flags)


@cocotb.test()
async def calibrate_params(dut):
    """ZQ calibration alone on one params file's leg tables, for tb/train.py --zq-only.

    Only the comparator answers, so the case ends once the sequencer has left
    its ZQ step.
    """
    params = load_params(None)
    offset_lsb = float(os.environ.get("NISDQ_OFFSET_LSB", "0"))
    comparator = zq.Comparator(params, offset_lsb)
    zq_value, flags = await zq_from_reset(dut, lambda pins: comparator.high(
        pins["zq_select"], pins["zq_swap"], pins["zq_pu_code"], pins["zq_pd_code"]))
    result = {"pu_code": zq_value & 31, "pd_code": zq_value >> 8 & 31, "status": flags,
              "corner": params.get("corner"), "comparator_offset_lsb": offset_lsb}
    with open(os.environ["NISDQ_CODES"], "w") as handle:
        json.dump(result, handle, indent=1)


@cocotb.test()
async def calibrate_block(dut):
    """The first ZQ calibration from reset against the transistor ZQ block, for tb/train.py --zq-block.

    Every compare runs the block as its level wires it, at the pins of that
    moment, in a deck of its own. Once the sequencer has left its ZQ step we
    wait for the shadows to put the result on the slice's pins, and keep
    those codes with every compare.
    """
    sys.path.append(str(ROOT / "bench"))
    import calibration

    with open(os.environ["NISDQ_ZQ_BLOCK"]) as handle:
        block = json.load(handle)
    compares = []

    def decide(pins):
        high = calibration.block_answer(block, len(compares), pins)
        compares.append(pins | {"zq_high": int(high)})
        return high

    zq_value, flags = await zq_from_reset(dut, decide)
    result = (zq_value & 31, zq_value >> 8 & 31)
    for _ in range(PIN_LOAD_LIMIT):
        if (int(dut.pu_code.value), int(dut.pd_code.value)) == result:
            break
        await RisingEdge(dut.clk)
    pins = (int(dut.pu_code.value), int(dut.pd_code.value))
    check(pins == result, f"the slice's pins hold {pins} {PIN_LOAD_LIMIT} core cycles after ZQ, not {result}")
    with open(os.environ["NISDQ_CODES"], "w") as handle:
        json.dump({"pu_code": result[0], "pd_code": result[1], "pin_pu_code": pins[0], "pin_pd_code": pins[1],
                   "status": flags, "compares": compares}, handle, indent=1)


ZQ_LIMIT = 2000
PIN_LOAD_LIMIT = 200
