"""Strobe path benches: the DRAM strobe through the channel into our pads, gate, delay line and tree.

    python3 bench/strobe.py [--corner tt] [--folder DIR]
"""

import argparse
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
import spicerun  # noqa: E402
from byte import LOGIC_LAUNCH  # noqa: E402
from edges import crossings as crossing_times  # noqa: E402

CELLS = ["clock_buffer", "divider", "pad", "pod_leg_up", "pod_leg_down", "dqs_receiver",
         "dqs_gate", "delay_line", "strobe_tree", "slicer", "deskew"]
STROBE_PATH = ROOT / "spice" / "strobe_path.sp"
DRAM_MODEL = ROOT / "bench" / "dram.sp"

UI = 125e-12
TCK = 250e-12
DRAM_EDGE = 43.75e-12  # 0-100 %, so 10-90 % is 35 ps
RUNT = 40e-12
TAPS = 16
STEPS = 8
CODES = TAPS * STEPS
LEAVES = [f"ck_r{i}" for i in range(8)] + [f"ck_f{i}" for i in range(8)]
FAR_RISE, FAR_FALL = "ck_r7", "ck_f7"

# The lane's clock and reset, so that tx_clk rises at the same instants in both
CLOCK_START = 100e-12
LANE_RESET = 1.0e-9
LAUNCH = LOGIC_LAUNCH
RAMP = 100e-12

# Short decks release reset just before the first clk4 rise, so that the
# gate can open about 0.8 ns into the run.
SHORT_RAMP = 50e-12
SHORT_RESET = 70e-12
PATH_PREAMBLE = 50e-12

# The path deck holds gate_open high, so once the gate is open its clocks
# can stop, and the only activity left is the strobe.
PATH_CLOCK_STOP = 1.15e-9
# Pad crossing to gate output, to size the path deck: the receiver and gate
# take about 2.5 times the line's first tap.
RECEIVER_AND_GATE = 2.5

_results = {}


# edges and pulses

def crossings(time, value, level, rising):
    """Interpolated times at which VALUE crosses LEVEL, rising or falling."""
    return crossing_times(time, value, level, 1 if rising else -1)


def edges(time, value, level):
    """Rising and falling crossings, each a sorted array."""
    return crossings(time, value, level, True), crossings(time, value, level, False)


def pulses(rises, falls):
    """Widths of every high and low pulse between successive edges."""
    marks = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    for (_, a), (_, b) in zip(marks, marks[1:]):
        if a == b:
            raise ValueError("two edges of the same direction in a row")
    times = np.array([t for t, _ in marks])
    return np.diff(times)


def nearest(times, target, within):
    """The one time of TIMES within WITHIN of TARGET."""
    times = np.asarray(times, dtype=float)
    near = times[np.abs(times - target) <= within]
    if near.size != 1:
        raise spicerun.SimulationError(
            f"{near.size} edges within {within * 1e12:.0f} ps of {target * 1e12:.1f} ps")
    return float(near[0])


# delay tables

def step_and_range(delays, ui=UI):
    """Largest step between adjacent codes (ps) and the range delay[-1] - delay[0] (UI).

    DELAYS is in seconds, one per code 0..127.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != CODES:
        raise ValueError(f"expected {CODES} delays, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("non-finite delay in the table")
    if not ui > 0:
        raise ValueError("ui must be positive")
    steps = np.diff(delays)
    return float(np.max(np.abs(steps)) * 1e12), float((delays[-1] - delays[0]) / ui)


def edge_figures(rise, fall, ui=UI):
    """Step and range of the worse edge, and the worst duty error.

    RISE and FALL are the delays (s) of the rising and falling strobe edges
    for codes 0..127. The duty error of a code is fall - rise, the change in
    the time from a rise-slicer clock to the next fall-slicer clock.
    """
    rise_step, rise_range = step_and_range(rise, ui)
    fall_step, fall_range = step_and_range(fall, ui)
    duty = np.asarray(fall, dtype=float) - np.asarray(rise, dtype=float)
    worst = int(np.argmax(np.abs(duty)))
    return {
        "step_ps": max(rise_step, fall_step),
        "range_ui": min(rise_range, fall_range),
        "duty_error_ps": float(abs(duty[worst]) * 1e12),
        "duty_worst_code": worst,
    }


def compose(taps, steps):
    """Delay of every code as tap[code >> 3] + step[code & 7].

    TAPS holds the delay at fine code 0 of each of the 16 coarse taps, and
    STEPS the added delay of fine codes 0..7, which starts at zero.
    """
    taps = np.asarray(taps, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if taps.shape != (TAPS,) or steps.shape != (STEPS,):
        raise ValueError(f"expected {TAPS} taps and {STEPS} steps, got {taps.shape} and {steps.shape}")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(steps))):
        raise ValueError("non-finite tap or step")
    if steps[0] != 0:
        raise ValueError("fine step 0 must add nothing")
    codes = np.arange(CODES)
    return taps[codes >> 3] + steps[codes & 7]


def table_error(tables, sweeps):
    """Worst difference (ps) between two sets of delay tables, over both edges.

    Each argument maps "rise" and "fall" to 128 delays in seconds.
    """
    worst = 0.0
    for edge in ("rise", "fall"):
        first = np.asarray(tables[edge], dtype=float)
        second = np.asarray(sweeps[edge], dtype=float)
        if first.shape != (CODES,) or second.shape != (CODES,):
            raise ValueError(f"{edge}: expected two tables of {CODES} delays")
        if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
            raise ValueError(f"{edge}: non-finite delay")
        worst = max(worst, float(np.max(np.abs(first - second))))
    return worst * 1e12


def static_window(time, rx, level, start, first_rise):
    """First and last instant the gate may open, from the gate input.

    The window runs from the moment the receiver output settles low after
    the DRAM drives the static preamble (START) to its first rise. A
    released strobe can leave the receiver anywhere, so the window starts at
    the last crossing of LEVEL before FIRST_RISE, or at START if the output
    was already low.
    """
    time = np.asarray(time, dtype=float)
    rx = np.asarray(rx, dtype=float)
    if not start < first_rise:
        raise ValueError("the first rise comes before the preamble starts")
    falls = crossings(time, rx, level, False)
    falls = falls[(falls > start) & (falls < first_rise)]
    if falls.size:
        return float(falls[-1]), float(first_rise)
    settled = (time > start) & (time < first_rise)
    if not np.any(settled) or np.any(rx[settled] > level):
        raise ValueError("the receiver is not low through the static preamble")
    return float(start), float(first_rise)


def burst_edges(time, value, level, last, runt=RUNT):
    """Edges of one node over a burst.

    LAST is the latest time an expected edge may arrive. Returns the rising
    and falling edge counts, the shortest pulse, whether any pulse is shorter
    than RUNT and whether any edge comes after LAST.
    """
    rises, falls = edges(time, value, level)
    widths = pulses(rises, falls)
    shortest = float(widths.min()) if widths.size else float("inf")
    every = np.concatenate([rises, falls])
    return {
        "rises": int(rises.size),
        "falls": int(falls.size),
        "shortest": shortest,
        "runt": bool(shortest < runt),
        "late": bool(np.any(every > last)),
    }


# stimulus

def _pwl(points):
    """ngspice PWL text, with times forced to increase."""
    text = []
    last = -1.0
    for time, value in points:
        time = max(time, last + 1e-15)
        text.append(f"{time * 1e12:.4f}p {value}")
        last = time
    return "PWL(" + " ".join(text) + ")"


def dram_strobe(events, high="{vddq}"):
    """DRAM source levels of DQS_t and DQS_c, and its driver enable.

    EVENTS are (time, state) pairs, state "lo", "hi" or "rel" (released to
    our termination), each time the 50 % point of an edge of the DRAM
    source. The pins are released before the first event, which must drive
    the static low.
    """
    if not events or events[0][1] != "lo":
        raise ValueError("a read strobe starts with its static low")
    times = np.array([time for time, _ in events])
    if np.any(np.diff(times) < DRAM_EDGE):
        raise ValueError("strobe events closer than one edge")
    if any(state == "rel" for _, state in events[:-1]):
        raise ValueError("the release must be the last event")
    true_level = {"lo": 0, "hi": high}
    comp_level = {"lo": high, "hi": 0}
    true, comp = [(0.0, high)], [(0.0, high)]
    first = events[0][0]
    enable = [(0.0, 0), (first - DRAM_EDGE - 5e-12, 0), (first - DRAM_EDGE, high)]
    old_true, old_comp = high, high
    for time, state in events:
        if state == "rel":
            enable += [(time, high), (time + 5e-12, 0)]
            break
        if state not in true_level:
            raise ValueError(f"unknown strobe state {state!r}")
        new_true, new_comp = true_level[state], comp_level[state]
        true += [(time - DRAM_EDGE / 2, old_true), (time + DRAM_EDGE / 2, new_true)]
        comp += [(time - DRAM_EDGE / 2, old_comp), (time + DRAM_EDGE / 2, new_comp)]
        old_true, old_comp = new_true, new_comp
    return true, comp, enable


def burst_events(start, bits=16):
    """A read burst with its static preamble starting at START.

    Returns the events, the DRAM times of the first strobe rise, the last
    data fall, the postamble fall and the release.
    """
    events = [(start, "lo")]
    time = start + 2 * TCK
    first = time
    for index in range(4 + bits):
        events.append((time, "hi" if index % 2 == 0 else "lo"))
        time += UI
    last_fall = time - UI
    events += [(time, "hi"), (time + UI, "lo"), (time + 3 * UI, "rel")]
    return events, {"first_rise": first, "last_fall": last_fall,
                    "post_fall": time + UI, "release": time + 3 * UI}


def _code_bits(schedule):
    """PWL points of each code net for a list of (time, code) changes.

    The first entry holds from time 0. Edges are 20 ps.
    """
    high = "{vdd}"
    bits = {}
    nets = [(f"df{bit}", bit) for bit in range(3)] + [(f"dc{bit}", bit + 3) for bit in range(4)]
    for net, bit in nets:
        value = (schedule[0][1] >> bit) & 1
        points = [(0.0, high if value else 0)]
        for time, code in schedule[1:]:
            new = (code >> bit) & 1
            if new != value:
                points.append((time - 10e-12, high if value else 0))
                points.append((time + 10e-12, high if new else 0))
                value = new
        bits[net] = points
    return bits


def _tie(value, width):
    """Static code pins, LSB first, on the core supply or ground."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join("vdd" if (value >> bit) & 1 else "0" for bit in range(width))


def _clock_text(reset_at, ramp=RAMP, clock_stop=None):
    """Ramped supplies, the lane's bench clock and reset, clock buffer and tx divider.

    With CLOCK_STOP the bench clock stays low from its first period that
    would start after that time.
    """
    if clock_stop is None:
        clock = f"PULSE(0 {{vdd}} {CLOCK_START * 1e12:.0f}p 20p 20p 105p 250p)"
    else:
        high = "{vdd}"
        points = [(0.0, 0)]
        start = CLOCK_START
        while start < clock_stop:
            points += [(start, 0), (start + 20e-12, high), (start + 125e-12, high), (start + 145e-12, 0)]
            start += TCK
        clock = _pwl(points)
    return "\n".join([
        "* supplies, ramped like the lane's",
        f"Vvdd vdd 0 PWL(0 0 {ramp * 1e12:.0f}p {{vdd}})",
        f"Vvddq vddq 0 PWL(0 0 {ramp * 1e12:.0f}p {{vddq}})",
        "",
        "* bench clock and reset, tx divider",
        f"Vclock clock_src 0 {clock}",
        "Rclock clock_src clock_in 50",
        f"Vreset reset_src 0 PWL(0 {{vdd}} {reset_at * 1e12:.1f}p {{vdd}} {(reset_at + 20e-12) * 1e12:.1f}p 0)",
        "Rreset reset_src reset 100",
        "Xclock clock_in clk4 clk4b vdd 0 clock_buffer",
        "Xtx_div clk4 reset tx_clk tx_clkb vdd 0 divider",
        "",
        "* serialiser clock inputs of one slice",
        "Cload_clk4 clk4 0 {4f*cscale}",
        "Cload_clk4b clk4b 0 {4f*cscale}",
        "Cload_tx tx_clk 0 {3f*cscale}",
        "Cload_txb tx_clkb 0 {3f*cscale}",
        "",
    ])


def _tran(name, stop, names):
    return "\n".join([
        f".tran 0.5p {stop * 1e12:.0f}p 0 1p uic",
        ".control",
        "run",
        f"wrdata {name}.txt " + " ".join(f"v({node})" for node in names),
        ".endc",
        ".end",
        "",
    ])


def _run(folder, name, deck, names):
    spicerun.run_deck(folder, name, deck)
    return spicerun.read_wrdata(Path(folder) / f"{name}.txt", names)


def tx_rises(ctx, folder, reset_at=LANE_RESET, ramp=RAMP):
    """tx_clk rising edges after reset, from the clock buffer and divider alone."""
    stop = reset_at + 1.3e-9
    deck = "\n".join([
        "tx clock", ".option klu", ctx.includes().rstrip(), "",
        _clock_text(reset_at, ramp), _tran("tx_clock", stop, ["tx_clk"])])
    wave = _run(folder, "tx_clock", deck, ["tx_clk"])
    rises = crossings(wave["time"], wave["tx_clk"], ctx.params["vdd"] / 2, True)
    rises = rises[rises > reset_at]
    if rises.size < 2 or abs(rises[1] - rises[0] - 2 * TCK) > 2e-12:
        raise spicerun.SimulationError("tx_clk does not run at 2 GHz after reset")
    return rises



# gate on its own

def _gate_deck(ctx, name, gates, strobe, stop, probes):
    """Short-reset clocks and dqs_gate instances.

    GATES maps a label to (gate_open points, open phase, close phase).
    STROBE, if given, holds the PWL points of a strobe that every gate sees
    through a CMOS stage, as the receiver drives it. Without it the gates'
    inputs stay low.
    """
    lines = [f"{name}: dqs_gate with its clocks", ".option klu",
             ctx.includes().rstrip(), "", _clock_text(SHORT_RESET, SHORT_RAMP)]
    if strobe:
        lines += ["* strobe",
                  f"Vstrobe strobe_src 0 {_pwl(strobe)}", "Rstrobe strobe_src strobe_in 100",
                  "Nps1 strobe_b strobe_in vdd vdd pmos_lvt l=20n nfin=1",
                  "Nns1 strobe_b strobe_in 0 0 nmos_lvt l=20n nfin=1",
                  "Nps2 strobe strobe_b vdd vdd pmos_lvt l=20n nfin=2",
                  "Nns2 strobe strobe_b 0 0 nmos_lvt l=20n nfin=2", ""]
    for label, (points, phase, close) in gates.items():
        lines += [
            f"* gate {label}",
            f"Vopen_{label} open_{label}_src 0 {_pwl(points)}",
            f"Ropen_{label} open_{label}_src open_{label} 100",
            f"Xgate_{label} {'strobe' if strobe else '0'} open_{label} tx_clk {_tie(phase, 2)} "
            f"{_tie(close, 2)} clk4 reset out_{label} rst_{label} vdd 0 dqs_gate",
            f"Npl_{label} line_{label} out_{label} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nnl_{label} line_{label} out_{label} 0 0 nmos_lvt l=20n nfin=2",
            f"Crst_{label} rst_{label} 0 {{1.5f*cscale}}",
            "",
        ]
    return "\n".join(lines + [_tran(name, stop, probes)])


def _gate_open(rise, fall):
    """gate_open from the logic, a 20 ps edge at each of RISE and FALL."""
    high = "{vdd}"
    points = [(0.0, 0), (rise - 10e-12, 0), (rise + 10e-12, high)]
    if fall is not None:
        points += [(fall - 10e-12, high), (fall + 10e-12, 0)]
    return points


def gate_timing(ctx, folder=None):
    """When each open and close phase takes effect.

    gate_open rises LAUNCH after a tx_clk rise and falls LAUNCH after the
    tx_clk rise two periods later, with the strobe held low. Returns, in seconds, the gate's
    opening (en rising) after the tx_clk rise on which gate_open rose and
    its close arming (open_r falling) after the tx_clk rise on which it
    fell, for phases 0 to 3, and each restart pulse's start and width
    against the opening.
    """
    folder = Path(folder or Path(ctx.folder) / "gate")
    rises = tx_rises(ctx, folder, SHORT_RESET, SHORT_RAMP)
    first, second = rises[0], rises[2]
    points = _gate_open(first + LAUNCH, second + LAUNCH)
    gates = {f"p{phase}": (points, phase, phase) for phase in range(4)}
    probes = ["tx_clk"]
    for label in gates:
        probes += [f"xgate_{label}.en", f"xgate_{label}.open_r", f"rst_{label}", f"out_{label}"]
    # the close is taken on the fall 750 ps after that rise and stepped by up to three phases
    stop = second + 1.75e-9
    wave = _run(folder, "gate_timing", _gate_deck(ctx, "gate_timing", gates, None, stop, probes), probes)
    time = wave["time"]
    level = ctx.params["vdd"] / 2
    # The gates load the clocks a little, so time everything from this deck's own tx_clk.
    measured = crossings(time, wave["tx_clk"], level, True)
    first, second = nearest(measured, first, 10e-12), nearest(measured, second, 10e-12)

    result = {"tx_rises": rises, "open": [], "close": [], "restart_start": [], "restart_width": []}
    for label in gates:
        opened = crossings(time, wave[f"xgate_{label}.en"], level, True)
        armed = crossings(time, wave[f"xgate_{label}.open_r"], level, False)
        opened, armed = opened[opened > first], armed[armed > second]
        starts, ends = edges(time, wave[f"rst_{label}"], level)
        starts, ends = starts[starts > first], ends[ends > first]
        if opened.size != 1 or armed.size != 1:
            raise spicerun.SimulationError(f"gate timing {label}: expected one open and one close")
        if starts.size != 1 or ends.size != 1 or not starts[0] < ends[0] < opened[0] + 30e-12:
            raise spicerun.SimulationError(f"gate timing {label}: expected one restart pulse, ending as the gate opens")
        if np.any(crossings(time, wave[f"out_{label}"], level, True) > first):
            raise spicerun.SimulationError(f"gate timing {label}: an edge passed with the strobe held low")
        result["open"].append(opened[0] - first)
        result["close"].append(armed[0] - second)
        result["restart_start"].append(starts[0] - opened[0])
        result["restart_width"].append(ends[0] - starts[0])
    return result


def choose_positions(gate, rises, window, close_window, margin=20e-12):
    """tx_clk rises and phases for gate_open's rise and fall, as training picks them.

    GATE holds the open and close delays after a tx_clk rise for phases 0
    to 3, RISES the tx_clk rises on which the logic may move gate_open,
    WINDOW the static preamble at the gate input and CLOSE_WINDOW the span
    from the last data fall to the postamble fall there, all in seconds on
    one time axis. Training keeps the open positions at least MARGIN inside
    the window and takes the middle one; the close goes nearest the middle
    of its own window, at least MARGIN inside.
    """
    rises = np.asarray(rises, dtype=float)
    if not (window[0] < window[1] and close_window[0] < close_window[1]):
        raise ValueError("a window closes before it opens")
    if len(gate["open"]) != 4 or len(gate["close"]) != 4:
        raise ValueError("expected four open and four close phases")

    def inside(delays, span):
        found = [(rise + delay, rise, phase) for rise in rises for phase, delay in enumerate(delays)
                 if span[0] + margin <= rise + delay <= span[1] - margin]
        return sorted(found)

    opens = inside(gate["open"], window)
    if not opens:
        raise ValueError("no open position inside the static preamble")
    open_at, open_rise, phase = opens[(len(opens) - 1) // 2]
    closes = [item for item in inside(gate["close"], close_window) if item[1] > open_rise]
    if not closes:
        raise ValueError("no close position between the last data fall and the postamble fall")
    middle = (close_window[0] + close_window[1]) / 2
    close_at, close_rise, close_phase = min(closes, key=lambda item: abs(item[0] - middle))
    return {"phase": phase, "close_phase": close_phase, "open_rise": open_rise,
            "close_rise": close_rise, "open_at": open_at, "close_at": close_at,
            "open_positions": len(opens), "close_positions": len(closes)}


# line alone

def _line_deck(ctx, name, source, bits, stop, probes=()):
    """Delay line alone between stand-ins of the gate output and its loads.

    BITS maps each code net (dc0..dc3, df0..df2) to its PWL points.
    """
    lines = [
        f"{name}: delay line between gate and tree stand-ins",
        ctx.includes().rstrip(),
        "",
        "Vdd vdd 0 {vdd}",
        f"Vin src 0 {_pwl(source)}",
        "Rin src drv 100",
        "",
        "* gate output stage",
        "Npg1 drvb drv vdd vdd pmos_lvt l=20n nfin=2",
        "Nng1 drvb drv 0 0 nmos_lvt l=20n nfin=2",
        "Npg2 gated drvb vdd vdd pmos_lvt l=20n nfin=4",
        "Nng2 gated drvb 0 0 nmos_lvt l=20n nfin=4",
        "",
    ]
    for net, points in bits.items():
        lines.append(f"V{net} {net}_src 0 {_pwl(points)}")
        lines.append(f"R{net} {net}_src {net} 100")
    lines += [
        "",
        "Xdl gated dc0 dc1 dc2 dc3 df0 df1 df2 stb stbb vdd 0 delay_line",
        "",
        "* tree roots and read divider clocks",
        "Npt1 rt stb vdd vdd pmos_lvt l=20n nfin=6",
        "Nnt1 rt stb 0 0 nmos_lvt l=20n nfin=6",
        "Npt2 ft stbb vdd vdd pmos_lvt l=20n nfin=6",
        "Nnt2 ft stbb 0 0 nmos_lvt l=20n nfin=6",
        "Npd1 dr stb vdd vdd pmos_lvt l=20n nfin=3",
        "Nnd1 dr stb 0 0 nmos_lvt l=20n nfin=3",
        "Npd2 df stbb vdd vdd pmos_lvt l=20n nfin=3",
        "Nnd2 df stbb 0 0 nmos_lvt l=20n nfin=3",
        "Crt rt 0 0.15f",
        "Cft ft 0 0.15f",
    ]
    names = ["gated", "stb", "stbb"] + list(probes)
    lines += [
        f".tran 1p {stop * 1e12:.0f}p 0 1p",
        ".control",
        "run",
        f"wrdata {name}.txt " + " ".join(f"v({n})" for n in names),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), names


def calibrate(ctx, folder=None, start=50e-12):
    """Tap and fine-stage timing of the line alone, from one pulse at code 64.

    Returns in seconds from the line input's edge, for tap 0: the tap
    crossing, the coarse step, tap to output, and the earliest crossing of
    m4 and the latest of fb on either edge. The fine loads on fa and fb set
    an edge's delay only between those two. Add a coarse step a tap.
    """
    folder = Path(folder or ctx.folder)
    stop = start + 900e-12
    bits = _code_bits([(0.0, 64)])
    high = "{vdd}"
    source = [(0.0, 0), (start - 10e-12, 0), (start + 10e-12, high),
              (start + UI - 10e-12, high), (start + UI + 10e-12, 0)]
    probes = ["xdl.d0", "xdl.d8", "xdl.m4", "xdl.fb"]
    deck, names = _line_deck(ctx, "calibrate", source, bits, stop, probes=probes)
    wave = _run(folder, "calibrate", deck, names)
    time = wave["time"]
    vdd = ctx.params["vdd"]
    found = {}
    for rising in (True, False):
        into = crossings(time, wave["gated"], vdd / 2, rising)
        if into.size != 1:
            raise spicerun.SimulationError("calibrate: expected one input edge each way")
        for name in ("xdl.d0", "xdl.d8", "stb", "xdl.m4", "xdl.fb"):
            times = crossings(time, wave[name], vdd / 2, rising)
            if times.size == 0:
                raise spicerun.SimulationError(f"calibrate: no edge at {name}")
            found.setdefault(name, []).append(times[0] - into[0])
    coarse = (found["xdl.d8"][0] - found["xdl.d0"][0]) / 8
    return {
        "tap0": found["xdl.d0"][0],
        "coarse": coarse,
        "post": found["stb"][0] - found["xdl.d8"][0],
        "fine_start": min(found["xdl.m4"]) - 8 * coarse,
        "fine_done": max(found["xdl.fb"]) - 8 * coarse,
    }


# strobe path from the DRAM

def slicer_clock(leaf):
    """The clock pin of the slicer on LEAF, behind its deskew cell."""
    if leaf not in LEAVES:
        raise ValueError(f"no leaf {leaf!r}")
    return f"{leaf}_slicer"


def _slicer_loads():
    # Idle DQ well above VrefDQ, so the slicers decide at once and draw their
    # usual clock charge.
    # The held cell of the DFE's low slicer sits on every leaf as in the
    # slice, its output held low on a slicer clock pin's 2 fF.
    lines = ["* a deskew cell at its mid code and a slicer on every leaf, as in the lane",
             "Vdq_idle dq_idle_src 0 {vddq}", "Rdq_idle dq_idle_src dq_idle 40",
             "Vvref_idle vref_idle 0 {0.7*vddq}"]
    for leaf in LEAVES:
        clock = slicer_clock(leaf)
        lines += [f"Xdeskew_{leaf} {leaf} 0 0 0 0 0 vdd vdd {clock} vdd 0 deskew",
                  f"Xload_{leaf} dq_idle vref_idle {clock} lp_{leaf} ln_{leaf} vdd 0 slicer",
                  f"Xheld_{leaf} {leaf} 0 0 0 0 0 vdd 0 {leaf}_held vdd 0 deskew",
                  f"Cheld_{leaf} {leaf}_held 0 {{2f*cscale}}"]
    return lines


def _path_deck(ctx, folder, name, pu_code, events, schedule, gate_open, phases,
               stop, probes, extra_delay=0.0, loads=True, clock_stop=None):
    """DRAM strobe, channel, and the byte's strobe path with its own clocks.

    GATE_OPEN is a list of PWL points, PHASES the open and close phase, and
    SCHEDULE the (time, code) changes of the delay line. EXTRA_DELAY puts an
    ideal 40 ohm line between the DRAM pins and the channel. LOADS puts a
    deskew cell at its mid code and a slicer on every leaf. CLOCK_STOP stops
    the bench clock once the gate has no more use for it.
    """
    channel_file = Path(folder) / "channel.sp"
    Path(folder).mkdir(parents=True, exist_ok=True)
    channel.write_spice(channel_file)
    true, comp, enable = dram_strobe(events)
    lines = [f"{name}: DRAM strobe through the channel into the strobe path",
             ".option klu", ctx.includes().rstrip(), f".include {STROBE_PATH}",
             f".include {DRAM_MODEL}", f".include {channel_file}", "",
             _clock_text(SHORT_RESET, SHORT_RAMP, clock_stop)]
    lines += [
        "* DRAM strobe",
        f"Vdram_t dram_t_src 0 {_pwl(true)}",
        "Rdram_t dram_t_src dram_t 0.001",
        f"Vdram_c dram_c_src 0 {_pwl(comp)}",
        "Rdram_c dram_c_src dram_c 0.001",
        f"Venable enable 0 {_pwl(enable)}",
        "Xdram_t pin_t dram_t enable 0 dram_driver",
        "Xdram_c pin_c dram_c enable 0 dram_driver",
    ]
    if extra_delay > 0:
        # rel=10 keeps the lines' breakpoints from quadrupling the time points
        lines += [f"Textra_t pin_t 0 line_t 0 Z0=40 TD={extra_delay * 1e12:.1f}p rel=10",
                  f"Textra_c pin_c 0 line_c 0 Z0=40 TD={extra_delay * 1e12:.1f}p rel=10",
                  "Xline_t line_t dqs_t 0 channel1", "Xline_c line_c dqs_c 0 channel1", ""]
    else:
        lines += ["Xline_t pin_t dqs_t 0 channel1", "Xline_c pin_c dqs_c 0 channel1", ""]

    lines += ["* logic side", f"Vopen open_src 0 {_pwl(gate_open)}", "Ropen open_src gate_open 100"]
    for net, points in _code_bits(schedule).items():
        lines += [f"V{net} {net}_src 0 {_pwl(points)}", f"R{net} {net}_src {net} 100"]
    lines += [
        "",
        f"Xstrobe dqs_t dqs_c gate_open tx_clk {_tie(phases[0], 2)} {_tie(phases[1], 2)} clk4 reset "
        "dc0 dc1 dc2 dc3 df0 df1 df2 " + _tie(pu_code, 5) + " " + " ".join(LEAVES)
        + " rx_clk ph_rise ph_fall vdd vddq 0 strobe_path",
        "",
    ]
    if loads:
        lines += _slicer_loads() + [""]
    return "\n".join(lines + [_tran(name, stop, probes)])


def _pulse_plan(start, count):
    """DRAM strobe of a static preamble at START and COUNT pulses, one a tCK."""
    events = [(start, "lo")]
    rises = start + 2 * TCK + TCK * np.arange(count)
    for rise in rises:
        events += [(rise, "hi"), (rise + UI, "lo")]
    return events, rises


def path_timing(ctx, pu_code, timing, folder=None, pulses=3):
    """The strobe path at code 0 from the DRAM model, through the channel and pads.

    Returns, in seconds: the delay from the pad crossing to the far slicers'
    clock pins on each edge (the mean over every pulse but the first), the
    spread over the 16 slicer clocks, the DRAM pin to pad delay, the
    receiver's delay and the static preamble at the gate input. Each slicer
    clock comes through its deskew cell at the mid code, so the delays hold
    the cell's mid-code delay.
    """
    folder = Path(folder or Path(ctx.folder) / "path")
    vdd = ctx.params["vdd"]
    level = vdd / 2
    events, rises = _pulse_plan(PATH_PREAMBLE, pulses)
    to_line = channel.delay() + RECEIVER_AND_GATE * timing["tap0"]
    clocks = [slicer_clock(leaf) for leaf in LEAVES]
    far = {"rise": slicer_clock(FAR_RISE), "fall": slicer_clock(FAR_FALL)}
    probes = ["dqs_t", "dqs_c", "xstrobe.dqs_rx", "xstrobe.xgate.en"] + clocks
    # the last fall through the line and the tree, which takes about 1.3
    # times the line's last stages, and through a deskew cell at its mid
    # code, about four coarse steps
    stop = rises[-1] + UI + to_line + timing["tap0"] + 2.3 * timing["post"] + 8 * timing["coarse"] + 40e-12
    deck = _path_deck(ctx, folder, "path", pu_code, events, [(0.0, 0)], [(0.0, "{vdd}")], (0, 0),
                      stop, probes, clock_stop=PATH_CLOCK_STOP)
    wave = _run(folder, "path", deck, probes)
    time = wave["time"]

    # pads and receiver
    settled = PATH_PREAMBLE + channel.delay() + TCK
    pad_rises, pad_falls = edges(time, wave["dqs_t"] - wave["dqs_c"], 0.0)
    pad_rises, pad_falls = pad_rises[pad_rises > settled], pad_falls[pad_falls > settled]
    if pad_rises.size != pulses or pad_falls.size != pulses:
        raise spicerun.SimulationError("path: pad edges do not match the DRAM strobe")
    dram_to_pad = float(np.mean(np.concatenate([pad_rises - rises, pad_falls - rises - UI])))
    rx = wave["xstrobe.dqs_rx"]
    rx_rises, rx_falls = edges(time, rx, level)
    rx_rises, rx_falls = rx_rises[rx_rises > settled], rx_falls[rx_falls > settled]
    if rx_rises.size != pulses or rx_falls.size != pulses:
        raise spicerun.SimulationError("path: the receiver does not follow the pads")
    to_gate = {"rise": float(np.mean(rx_rises - pad_rises)), "fall": float(np.mean(rx_falls - pad_falls))}
    window = static_window(time, rx, level, PATH_PREAMBLE + dram_to_pad + to_gate["fall"], rx_rises[0])
    window = (window[0] - PATH_PREAMBLE, window[1] - PATH_PREAMBLE)

    # The gate must open inside the static preamble, so that every leaf edge
    # after the opening belongs to a pulse.
    opened = crossings(time, wave["xstrobe.xgate.en"], level, True)
    opened = opened[opened > SHORT_RESET + 50e-12]
    if opened.size != 1 or not PATH_PREAMBLE + window[0] < opened[0] < PATH_PREAMBLE + window[1]:
        raise spicerun.SimulationError("path: the gate did not open inside the static preamble")
    if opened[0] > PATH_CLOCK_STOP - 100e-12:
        raise spicerun.SimulationError("path: the gate opened too close to the clock stop")
    far_rise = crossings(time, wave[far["rise"]], level, True)
    far_fall = crossings(time, wave[far["fall"]], level, True)
    far_rise, far_fall = far_rise[far_rise > opened[0]], far_fall[far_fall > rx_falls[0]]
    if far_rise.size != pulses or far_fall.size != pulses:
        raise spicerun.SimulationError("path: the far slicer clocks do not carry one edge per pad edge")
    base = {"rise": float(np.mean((far_rise - pad_rises)[1:])),
            "fall": float(np.mean((far_fall - pad_falls)[1:]))}

    # every slicer clock on one edge: rise clocks rising and fall clocks
    # falling on a strobe rise, the other way round on a strobe fall
    spread = 0.0
    for edge, event in (("rise", far_rise[1]), ("fall", far_fall[1])):
        arrivals = [nearest(crossings(time, wave[slicer_clock(leaf)], level,
                                      leaf.startswith("ck_r") == (edge == "rise")),
                            event, UI / 2) for leaf in LEAVES]
        spread = max(spread, max(arrivals) - min(arrivals))
    return {"base": base, "skew": spread, "dram_to_pad": dram_to_pad, "to_gate": to_gate,
            "static_window": window}


GRAY = [0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8]
TAP_CODES = [STEPS * tap for tap in GRAY]
FINE_CODES = list(range(STEPS))


def line_codes(ctx, timing, codes, folder=None, name="steps"):
    """Delay of CODES, in order, on the line alone, one pulse a code.

    Returns the rise delays (input rise to out rising) and the fall delays
    (input fall to outb rising, the edge the fall tree takes), in seconds,
    in the order of CODES.
    """
    folder = Path(folder or ctx.folder)
    rises, schedule, warm = _sweep_plan(timing, codes)
    stop = rises[-1] + timing["tap0"] + TAPS * timing["coarse"] + timing["post"] + UI + 40e-12
    high = "{vdd}"
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise - 10e-12, 0), (rise + 10e-12, high),
                   (rise + UI - 10e-12, high), (rise + UI + 10e-12, 0)]
    deck, names = _line_deck(ctx, name, points, _code_bits(schedule), stop)
    wave = _run(folder, name, deck, names)
    time = wave["time"]
    level = ctx.params["vdd"] / 2
    delays = {}
    for edge, rising, out in (("rise", True, "stb"), ("fall", False, "stbb")):
        into = crossings(time, wave["gated"], level, rising)
        arrive = crossings(time, wave[out], level, True)
        if into.size != arrive.size or into.size != len(rises):
            raise spicerun.SimulationError(
                f"{name}: {into.size} input against {arrive.size} output edges for {len(rises)} pulses")
        delays[edge] = (arrive - into)[warm:]
    return delays


def compose_line(taps, fine, base):
    """Tables of both edges from BASE (s, the path at code 0) and the line's taps and steps.

    TAPS and FINE hold the line-alone delays of TAP_CODES and FINE_CODES, as
    line_codes gives them, each against its own code 0.
    """
    tables = {}
    for edge in ("rise", "fall"):
        by_tap = np.asarray(taps[edge], dtype=float)
        by_step = np.asarray(fine[edge], dtype=float)
        if by_tap.shape != (TAPS,) or by_step.shape != (STEPS,):
            raise ValueError("expected one delay for each tap and each fine step")
        order = np.argsort(np.array(TAP_CODES))
        tables[edge] = compose(base[edge] + by_tap[order] - by_tap[0], by_step - by_step[0])
    return tables


def characterise(ctx, pu_code):
    """The strobe parameters of the model at ctx's corner, with the pads' ODT at PU_CODE.

    The delay tables and the tree skew run to the slicers' clock pins, each
    behind a deskew cell at its mid code. The gate timing runs on a second
    ngspice process beside the path.
    """
    raw = measured(ctx, pu_code)
    gate, path = raw["gate"], raw["path"]
    rise, fall = path["tables"]["rise"], path["tables"]["fall"]
    return {
        "rise_delay_ps": [float(value * 1e12) for value in rise],
        "fall_delay_ps": [float(value * 1e12) for value in fall],
        "duty_error_ps": edge_figures(rise, fall)["duty_error_ps"],
        "tree_skew_ps": float(path["skew"] * 1e12),
        "dram_to_pad_ps": float(path["dram_to_pad"] * 1e12),
        "static_window_ps": [float(value * 1e12) for value in path["static_window"]],
        "gate_open_ps": [float(value * 1e12) for value in gate["open"]],
        "gate_close_ps": [float(value * 1e12) for value in gate["close"]],
    }


def measured(ctx, pu_code):
    """Everything the characterisation measured, run once per context and code.

    The path and the fine steps run on this process, the gate timing and
    the taps on a second one.
    """
    key = (str(ctx.folder), ctx.corner, ctx.wire, pu_code)
    if key not in _results:
        folder = Path(ctx.folder) / "path"
        timing = calibrate(ctx, folder)

        def second():
            return gate_timing(ctx), line_codes(ctx, timing, TAP_CODES, Path(ctx.folder) / "taps", "taps")

        with ThreadPoolExecutor(max_workers=1) as pool:
            other = pool.submit(second)
            path = path_timing(ctx, pu_code, timing, folder)
            fine = line_codes(ctx, timing, FINE_CODES, Path(ctx.folder) / "fine", "fine")
            gate, taps = other.result()
        path["tables"] = compose_line(taps, fine, path["base"])
        _results[key] = {"gate": gate, "path": path, "taps": taps, "fine": fine, "calibration": timing}
    return _results[key]


# full sweep of the line alone

def _sweep_plan(timing, codes=range(CODES), start=100e-12, warm=2, margin=15e-12):
    """Input rises and code changes for CODES in order, every pulse at one code.

    A code change must find the fine stage idle and every tap that the tap
    mux may pass while its select bits settle at the same level. Those taps
    are all the ones that differ from the old tap in the changing bits. Input
    pulses are skipped until both conditions leave a gap of 2 MARGIN.
    Returns the input rises, the code schedule and the index of the first
    measured pulse.
    """
    tap0, coarse = timing["tap0"], timing["coarse"]
    fine_start, fine_done = timing["fine_start"], timing["fine_done"]
    codes = list(codes)
    rises = [start + index * TCK for index in range(warm + 1)]
    schedule = [(0.0, codes[0])]
    for old, new in zip(codes, codes[1:]):
        changed = (old >> 3) ^ (new >> 3)
        low, high = (old >> 3) & ~changed, (old >> 3) | changed
        fall = rises[-1] + UI
        fine_old = (old & (STEPS - 1)) * coarse / STEPS
        opens = fall + fine_done + (old >> 3) * coarse + fine_old + margin
        if changed:
            opens = max(opens, fall + tap0 + high * coarse + margin)
        skip = 1
        while True:
            rise = rises[-1] + skip * TCK
            closes = rise + fine_start + (new >> 3) * coarse - margin
            if changed:
                closes = min(closes, rise + tap0 + low * coarse - margin)
            if closes - opens >= 2 * margin:
                break
            skip += 1
        schedule.append(((opens + closes) / 2, new))
        rises.append(rise)
    return rises, schedule, warm


def full_sweep(ctx, timing, folder=None):
    """Delay of every code on both edges, one pulse a code, on the line alone."""
    return line_codes(ctx, timing, range(CODES), folder, "sweep")


def table_figures(tables):
    """edge_figures of delay tables on both edges, with each edge's own step and range."""
    figures = edge_figures(tables["rise"], tables["fall"])
    for edge in ("rise", "fall"):
        figures[f"{edge}_step_ps"], figures[f"{edge}_range_ui"] = step_and_range(tables[edge])
    return figures


def sweep_figures(path, line):
    """The full sweep on both edges, anchored on the path's own delay at code 0, and its figures.

    PATH is what path_timing gave, with the tables of taps and fine steps
    added, and LINE the sweep of the line alone. Returns the anchored sweep
    and its table_figures, with the tables' largest difference from it.
    """
    full = {edge: path["base"][edge] + np.asarray(line[edge], dtype=float) - line[edge][0]
            for edge in ("rise", "fall")}
    figures = table_figures(full)
    figures["table_error_ps"] = table_error(path["tables"], full)
    return full, figures


# one read burst through the trained gate

BURST_PREAMBLE = 600e-12  # the static preamble reaches the gate after its earliest open position


def expected_edges(bits):
    """Strobe rises that pass an open gate in a burst of BITS, and the rx_clk rises they make."""
    if bits <= 0 or bits % 4:
        raise ValueError("a burst carries whole nibbles")
    rises = 2 + bits // 2 + 1
    return rises, (rises + 1) // 2


def read_burst(ctx, pu_code, raw, extra_delay=0.0, bits=16, code=0, folder=None, name="burst"):
    """One read burst with the gate where training puts it.

    RAW is what characterise() measured at the corner. EXTRA_DELAY lengthens
    the channel, CODE sets the delay line (code 0 leaves the dividers the
    least time after their restart). The leaves carry no slicers. Returns
    the chosen positions, the edge counts at the gate output and at rx_clk,
    the restart pulse and whether the burst went wrong.
    """
    folder = Path(folder or Path(ctx.folder) / name)
    gate, path = raw["gate"], raw["path"]
    events, times = burst_events(BURST_PREAMBLE, bits)
    rises = gate["tx_rises"][0] + 2 * TCK * np.arange(40)
    shift = BURST_PREAMBLE + extra_delay
    fall_delay = extra_delay + path["dram_to_pad"] + path["to_gate"]["fall"]
    window = (shift + path["static_window"][0], shift + path["static_window"][1])
    close_window = (times["last_fall"] + fall_delay, times["post_fall"] + fall_delay)
    chosen = choose_positions(gate, rises, window, close_window)
    gate_open = _gate_open(chosen["open_rise"] + LAUNCH, chosen["close_rise"] + LAUNCH)

    post_fall = times["post_fall"] + fall_delay
    latest = post_fall + path["tables"]["fall"][code] + 100e-12
    stop = latest + 300e-12
    probes = ["xstrobe.dqs_gated", "xstrobe.div_rst", "xstrobe.stb", "rx_clk", FAR_RISE, FAR_FALL]
    deck = _path_deck(ctx, folder, name, pu_code, events, [(0.0, code)], gate_open,
                      (chosen["phase"], chosen["close_phase"]), stop, probes, extra_delay, loads=False)
    wave = _run(folder, name, deck, probes)
    time = wave["time"]
    level = ctx.params["vdd"] / 2

    want_rises, want_nibbles = expected_edges(bits)
    after = time > SHORT_RESET + 50e-12
    gated = burst_edges(time[after], wave["xstrobe.dqs_gated"][after], level, post_fall + 40e-12)
    leaves = [burst_edges(time[after], wave[leaf][after], level, latest) for leaf in (FAR_RISE, FAR_FALL)]
    nibbles = crossings(time[after], wave["rx_clk"][after], level, True).size
    starts, ends = edges(time[after], wave["xstrobe.div_rst"][after], level)
    clocks = crossings(time, wave["xstrobe.stb"], level, True)
    restart = {"pulses": int(starts.size), "width_ps": float("nan"), "lead_ps": float("nan")}
    if starts.size == 1:
        end = ends[ends > starts[0]]
        clocks = clocks[clocks > starts[0]]
        if end.size and clocks.size:
            restart.update(width_ps=(end[0] - starts[0]) * 1e12, lead_ps=(clocks[0] - end[0]) * 1e12)
    extra = (gated["rises"] - want_rises) + (gated["falls"] - want_rises)
    wrong = (gated["rises"] != want_rises or gated["falls"] != want_rises or gated["runt"]
             or gated["late"] or any(leaf["runt"] or leaf["late"] for leaf in leaves)
             or nibbles != want_nibbles or restart["pulses"] != 1 or not restart["lead_ps"] > 0)
    return {
        "positions": chosen,
        "rises": gated["rises"],
        "falls": gated["falls"],
        "extra_edges": int(extra),
        "runt": bool(gated["runt"] or any(leaf["runt"] for leaf in leaves)),
        "late": bool(gated["late"] or any(leaf["late"] for leaf in leaves)),
        "nibbles": int(nibbles),
        "expected_nibbles": want_nibbles,
        "restart": restart,
        "bad": bool(wrong),
    }


# the delay bench

def _print(figures):
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            print(f"{name} = {int(value)}")
        elif isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.3f}")


def main(argv=None):
    import deskew
    import legs

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    _, ctx = spicerun.bench_context(parser, argv, CELLS)
    pu_code = legs.choose_code(legs.leg_table(ctx)["up"])

    # The path, the fine steps and the full sweep run on this process, the
    # gate timing, the taps and the gated burst on a second one.
    key = (str(ctx.folder), ctx.corner, ctx.wire, pu_code)
    timing = calibrate(ctx, Path(ctx.folder) / "path")
    ready = Future()

    def second():
        gate = gate_timing(ctx)
        taps = line_codes(ctx, timing, TAP_CODES, Path(ctx.folder) / "taps", "taps")
        path, fine = ready.result()
        path["tables"] = compose_line(taps, fine, path["base"])
        _results[key] = {"gate": gate, "path": path, "taps": taps, "fine": fine, "calibration": timing}
        return read_burst(ctx, pu_code, _results[key], bits=8)

    # the deskew sweep on a third process
    with ThreadPoolExecutor(max_workers=2) as pool:
        burst = pool.submit(second)
        cells = pool.submit(deskew.bench_figures, ctx, Path(ctx.folder) / "deskew")
        try:
            path = path_timing(ctx, pu_code, timing)
            ready.set_result((path, line_codes(ctx, timing, FINE_CODES, Path(ctx.folder) / "fine", "fine")))
        except Exception as exc:
            ready.set_exception(exc)
            raise
        line = full_sweep(ctx, timing, Path(ctx.folder) / "sweep")
        burst, cells = burst.result(), cells.result()
    params = characterise(ctx, pu_code)
    path = _results[key]["path"]

    full, figures = sweep_figures(path, line)
    gate = _results[key]["gate"]
    _print({
        "step_ps": figures["step_ps"],
        "range_ui": figures["range_ui"],
        "duty_error_ps": figures["duty_error_ps"],
        "table_error_ps": figures["table_error_ps"],
        "rise_step_ps": figures["rise_step_ps"],
        "fall_step_ps": figures["fall_step_ps"],
        "rise_range_ui": figures["rise_range_ui"],
        "fall_range_ui": figures["fall_range_ui"],
        "duty_worst_code": figures["duty_worst_code"],
        "table_duty_error_ps": params["duty_error_ps"],
        "delay0_rise_ps": full["rise"][0] * 1e12,
        "delay127_rise_ps": full["rise"][-1] * 1e12,
        "coarse_step_ps": timing["coarse"] * 1e12,
        "receiver_rise_ps": path["to_gate"]["rise"] * 1e12,
        "receiver_fall_ps": path["to_gate"]["fall"] * 1e12,
        "tree_skew_ps": params["tree_skew_ps"],
        "dram_to_pad_ps": params["dram_to_pad_ps"],
        "static_window_start_ps": params["static_window_ps"][0],
        "static_window_end_ps": params["static_window_ps"][1],
        "pu_code": pu_code,
    })
    _print({f"gate_open{phase}_ps": value for phase, value in enumerate(params["gate_open_ps"])})
    _print({f"gate_close{phase}_ps": value for phase, value in enumerate(params["gate_close_ps"])})
    widths = np.array(gate["restart_width"]) * 1e12
    _print({"restart_width_min_ps": float(widths.min()), "restart_width_max_ps": float(widths.max())})
    _print({
        "burst_bad": burst["bad"],
        "burst_extra_edges": burst["extra_edges"],
        "burst_nibbles": burst["nibbles"],
        "burst_open_phase": burst["positions"]["phase"],
        "burst_close_phase": burst["positions"]["close_phase"],
        "burst_restart_lead_ps": burst["restart"]["lead_ps"],
        "burst_restart_width_ps": burst["restart"]["width_ps"],
    })
    _print({name: cells[name] for name in ("deskew_step_ps", "deskew_range_ui", "deskew_rise_fall_ps",
                                           "deskew_mid_rise_ps", "deskew_energy_fj", "deskew_held_fj")})


if __name__ == "__main__":
    main()
