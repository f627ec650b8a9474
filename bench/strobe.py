"""Strobe path bench: receiver, gate, delay line and tree from POD strobe sources."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from edges import crossings as crossing_times  # noqa: E402

CELLS = ["dqs_receiver", "dqs_gate", "delay_line", "strobe_tree"]
TCK = 250e-12
UI = 125e-12
EDGE = 35e-12
RUNT = 40e-12
RELEASE = 60e-12
LEAVES = [f"ck_r{i}" for i in range(8)] + [f"ck_f{i}" for i in range(8)]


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


def step_and_range(delays, ui=UI):
    """Largest step between adjacent codes (ps) and the range delay[-1] - delay[0] (UI).

    DELAYS is in seconds, one per code 0..127.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size != 128:
        raise ValueError(f"expected 128 delays, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise ValueError("non-finite delay in the table")
    if not ui > 0:
        raise ValueError("ui must be positive")
    steps = np.diff(delays)
    return float(np.max(np.abs(steps)) * 1e12), float((delays[-1] - delays[0]) / ui)


def _pwl(points):
    return "PWL(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points) + ")"


def strobe_source(events, stop):
    """PWL points of DQS_t from (time, state) events.

    State is "lo", "hi" or "rel" (released, both pads pulled to VDDQ). Each
    event is the 50 % point of a 35 ps edge. Returns the DQS_t and DQS_c
    point lists.
    """
    low, high = "{0.34*vddq}", "{vddq}"
    level_t = {"lo": low, "hi": high, "rel": high}
    level_c = {"lo": high, "hi": low, "rel": high}
    true, comp = [], []
    state = events[0][1]
    true.append((0.0, level_t[state]))
    comp.append((0.0, level_c[state]))
    for time, new in events[1:]:
        for points, table in ((true, level_t), (comp, level_c)):
            points.append((time - EDGE / 2, table[state]))
            points.append((time + EDGE / 2, table[new]))
        state = new
    true.append((stop, level_t[state]))
    comp.append((stop, level_c[state]))
    return true, comp


def _deck(ctx, name, dqs_events, gate_open, stop, code=0, phase=2, probes=()):
    true, comp = strobe_source(dqs_events, stop)
    fine = [(code >> bit) & 1 for bit in range(3)]
    coarse = [(code >> bit) & 1 for bit in range(3, 7)]
    lines = [
        f"{name}: strobe path from POD pads to the leaves",
        ".param wire=1",
        ctx.includes().rstrip(),
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vddq vddq 0 {vddq}",
        "",
        "* POD strobe behind the 34 ohm DRAM driver, 48 ohm ODT at each pad",
        "* The source low level puts the pad low near 0.43 V at tt.",
        f"Vdqst src_t 0 {_pwl(true)}",
        f"Vdqsc src_c 0 {_pwl(comp)}",
        "Rdrv_t src_t dqs_t 34",
        "Rdrv_c src_c dqs_c 34",
        "Rodt_t vddq dqs_t 48",
        "Rodt_c vddq dqs_c 48",
        "",
        "* clk4 rises at every multiple of 250 ps, tx_clk at every 500 ps",
        "Vclk ck_src 0 PULSE({vdd} 0 112.5p 25p 25p 100p 250p)",
        "Rclk ck_src clk4 50",
        "Vrst rst_src 0 PWL(0 {vdd} 60p {vdd} 80p 0)",
        "Rrst rst_src rst 100",
        f"Vopen open_src 0 {_pwl(gate_open)}",
        "Ropen open_src gate_open 100",
        f"Vgp0 gp0 0 {{{phase & 1}*vdd}}",
        f"Vgp1 gp1 0 {{{(phase >> 1) & 1}*vdd}}",
    ]
    for bit, value in enumerate(coarse):
        lines.append(f"Vdc{bit} dc{bit} 0 {{{value}*vdd}}")
    for bit, value in enumerate(fine):
        lines.append(f"Vdf{bit} df{bit} 0 {{{value}*vdd}}")
    lines += [
        "",
        "* strobe path",
        "Xrx dqs_t dqs_c rx vdd 0 dqs_receiver",
        "Xgate rx gate_open gp0 gp1 clk4 rst gated div_rst vdd 0 dqs_gate",
        "Xdelay gated dc0 dc1 dc2 dc3 df0 df1 df2 stb stbb vdd 0 delay_line",
        "Xtree stb stbb " + " ".join(LEAVES) + " ck_dr ck_df vdd 0 strobe_tree",
        "",
        "* slicer clock stand-ins, divider clock inputs and divider reset",
    ]
    for leaf in LEAVES:
        lines += [
            f"Cs_{leaf} {leaf} 0 1.5f",
            f"Nps_{leaf} sl_{leaf} {leaf} vdd vdd pmos_lvt l=20n nfin=2",
            f"Nns_{leaf} sl_{leaf} {leaf} 0 0 nmos_lvt l=20n nfin=2",
        ]
    lines += ["Cdr ck_dr 0 1f", "Cdf ck_df 0 1f", "Cdiv div_rst 0 2f", ""]
    # Start the DC solve with the gate shut. Left alone, Newton can park the
    # latches half-way, the whole inverter chain behind them sits at mid-rail
    # and the first solve fails on a singular matrix.
    lines += [
        ".nodeset v(rx)=0 v(xgate.open_r)=0 v(xgate.q)=0 v(xgate.en)=0 v(gated)=0"
        f" v(stb)=0 v(stbb)={ctx.params['vdd']}",
        "",
    ]
    names = ["dqs_t", "dqs_c", "rx", "gated", "div_rst", "ck_dr", "ck_df"] + LEAVES + list(probes)
    vectors = " ".join(f"v({name})" for name in names)
    lines += [
        f".tran 1p {stop * 1e12:.0f}p 0 1p",
        ".control",
        "run",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), names


def _simulate(ctx, name, deck, names):
    ctx.run(name, deck)
    return spicerun.read_wrdata(Path(ctx.folder) / f"{name}.txt", names)


def burst_edges(time, value, level, last, runt=RUNT):
    """Edges of one leaf over a burst.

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


def burst_events(start):
    """Strobe states of one read burst with the static preamble at START.

    Returns the events and the times of the postamble fall and the release.
    """
    # The DC solve starts from a driven strobe. Both pads at VDDQ leave the
    # receiver balanced, and the operating point then needs gmin stepping.
    events = [(0.0, "lo"), (RELEASE, "rel"), (start, "lo")]
    time = start + 2 * TCK
    for index in range(4 + 16 + 2):
        events.append((time, "hi" if index % 2 == 0 else "lo"))
        time += UI
    events.append((time, "rel"))
    return events, time - UI, time


def gate_check(ctx, phase=2, static=370e-12):
    """Run one read burst through the gate and count the edges at leaf ck_r0.

    gate_open rises 30 ps after the tx_clk rise at 0 and falls six tx_clk
    cycles later. With gate_phase 2, open_r rises about 70 ps into the
    static preamble at tt and falls in the last tCK of the burst, 3 ns later.
    Times in the result are in ps from the start of the static preamble.
    """
    events, post_fall, release = burst_events(static)
    high = "{vdd}"
    gate_open = [(0.0, 0), (20e-12, 0), (40e-12, high), (3.02e-9, high), (3.04e-9, 0)]
    stop = release + 350e-12
    deck, names = _deck(ctx, "gate", events, gate_open, stop, phase=phase,
                        probes=["xgate.open_r"])
    wave = _simulate(ctx, "gate", deck, names)
    time = wave["time"]
    level = ctx.params["vdd"] / 2

    pad_rises = crossings(time, wave["dqs_t"] - wave["dqs_c"], 0.0, True)
    pad_rises = pad_rises[(pad_rises > static + TCK) & (pad_rises < release)]
    leaf_rises = crossings(time, wave["ck_r0"], level, True)
    if pad_rises.size == 0 or leaf_rises.size == 0:
        raise spicerun.SimulationError("gate: no strobe edge reached leaf ck_r0")
    latency = leaf_rises[0] - pad_rises[0]
    result = burst_edges(time, wave["ck_r0"], level, post_fall + latency + UI / 2)
    for leaf in ("ck_f0", "ck_dr"):
        other = burst_edges(time, wave[leaf], level, post_fall + latency + UI / 2)
        result["runt"] |= other["runt"]
        result["late"] |= other["late"]

    opened = crossings(time, wave["xgate.open_r"], level, True)
    reset_rise = crossings(time, wave["div_rst"], level, True)
    reset_fall = crossings(time, wave["div_rst"], level, False)
    reset_rise = reset_rise[reset_rise > static]
    reset_fall = reset_fall[reset_fall > static]
    if opened.size != 1 or reset_rise.size != 1 or reset_fall.size != 1:
        raise spicerun.SimulationError("gate: expected one open_r rise and one div_rst pulse")
    divider_clock = crossings(time, wave["ck_dr"], level, True)
    result.update({
        "latency_ps": latency * 1e12,
        "open_ps": (opened[0] - static) * 1e12,
        "div_rst_start_ps": (reset_rise[0] - static) * 1e12,
        "div_rst_width_ps": (reset_fall[0] - reset_rise[0]) * 1e12,
        "div_rst_lead_ps": (divider_clock[0] - reset_fall[0]) * 1e12,
        "shortest_ps": result.pop("shortest") * 1e12,
    })
    return result


def _line_deck(ctx, name, source, bits, stop, probes=()):
    """Delay line alone between stand-ins of the gate output and the tree root.

    BITS maps each code net (dc0..dc3, df0..df2) to its PWL points.
    """
    lines = [
        f"{name}: delay line between gate and tree stand-ins",
        ".param wire=1",
        ctx.includes().rstrip(),
        "",
        "Vdd vdd 0 {vdd}",
        f"Vin src 0 {_pwl(source)}",
        "Rin src drv 100",
        "",
        "* gate output stage stand-in",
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
        "* tree root stand-ins",
        "Npt1 rt stb vdd vdd pmos_lvt l=20n nfin=6",
        "Nnt1 rt stb 0 0 nmos_lvt l=20n nfin=6",
        "Npt2 ft stbb vdd vdd pmos_lvt l=20n nfin=6",
        "Nnt2 ft stbb 0 0 nmos_lvt l=20n nfin=6",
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


def _matched(first, second):
    """Pair the n-th edges of two lists, which must be equally long."""
    if first.size != second.size:
        raise spicerun.SimulationError(
            f"{first.size} input edges against {second.size} output edges")
    return second - first


def _path_run(ctx, start=375e-12, pulses=8, latency=450e-12):
    """Full strobe path at code 0 with the gate already open.

    Returns the delay from the pad crossing to leaf ck_r0, the skew over the
    16 leaves, the offset of the centre leaves and the high time at ck_r0,
    all taken on the third rising pad edge.
    """
    events = [(0.0, "lo")]
    for index in range(pulses):
        events += [(start + index * TCK, "hi"), (start + index * TCK + UI, "lo")]
    high = "{vdd}"
    gate_open = [(0.0, 0), (20e-12, 0), (40e-12, high)]
    stop = start + 2 * TCK + latency + UI + 30e-12
    deck, names = _deck(ctx, "path", events, gate_open, stop, code=0, phase=0)
    wave = _simulate(ctx, "path", deck, names)
    time = wave["time"]
    level = ctx.params["vdd"] / 2

    pad = crossings(time, wave["dqs_t"] - wave["dqs_c"], 0.0, True)
    leaf = crossings(time, wave["ck_r0"], level, True)
    if pad.size < 3 or leaf.size < 3:
        raise spicerun.SimulationError("path: fewer than three strobe edges at ck_r0")
    delay = leaf[2] - pad[2]
    if abs((leaf[1] - pad[1]) - delay) > 5e-12:
        raise spicerun.SimulationError("path: delay not settled by the third edge")

    # every leaf on the same strobe edge: rise leaves rising, fall leaves falling
    event = leaf[2]
    arrivals = {}
    for name in LEAVES + ["ck_dr", "ck_df"]:
        rising = name.startswith("ck_r") or name == "ck_dr"
        times = crossings(time, wave[name], level, rising)
        near = times[np.abs(times - event) < UI / 2]
        if near.size != 1:
            raise spicerun.SimulationError(f"path: no single edge at {name} near {event:.4g} s")
        arrivals[name] = near[0]
    tree = np.array([arrivals[name] for name in LEAVES])
    centre = np.array([arrivals["ck_dr"], arrivals["ck_df"]])
    falls = crossings(time, wave["ck_r0"], level, False)
    after = falls[falls > event]
    if after.size == 0:
        raise spicerun.SimulationError("path: no falling edge after the measured rise")
    return {
        "delay": delay,
        "skew": float(tree.max() - tree.min()),
        "centre": float(np.max(np.abs(centre - tree.mean()))),
        "high": float(after[0] - event),
    }


def _calibrate(ctx, start=50e-12):
    """Tap 0 arrival, coarse step and post-tap delay of the line alone (code 64)."""
    stop = start + 900e-12
    bits = _code_bits([(0.0, 64)])
    high = "{vdd}"
    source = [(0.0, 0), (start - 10e-12, 0), (start + 10e-12, high),
              (start + UI - 10e-12, high), (start + UI + 10e-12, 0)]
    deck, names = _line_deck(ctx, "calibrate", source, bits, stop, probes=["xdl.d0", "xdl.d8"])
    wave = _simulate(ctx, "calibrate", deck, names)
    time = wave["time"]
    level = ctx.params["vdd"] / 2
    first = []
    for name in ("xdl.d0", "xdl.d8", "stb"):
        rises = crossings(time, wave[name], level, True)
        if rises.size == 0:
            raise spicerun.SimulationError(f"calibrate: no edge at {name}")
        first.append(rises[0] - start)
    tap0, tap8, out = first
    return {"tap0": tap0, "coarse": (tap8 - tap0) / 8, "post": out - tap8}


def _sweep_plan(timing, start=100e-12, warm=2, margin=60e-12):
    """Input edges and code changes for a sweep that cannot glitch the tap mux.

    A coarse step from k to k+1 changes the low select bits together, so
    every tap of the aligned block that holds k and k+1 may reach the
    output while they settle. The change is made where all of them are
    low, and input pulses are skipped until that window is at least
    MARGIN wide. Fine bits change after the old edge has left the fine
    stage. Returns the input rise times, the code schedule and the index
    of the first measured edge.
    """
    tap0, coarse = timing["tap0"], timing["coarse"]
    rises = [start + index * TCK for index in range(warm + 1)]
    schedule = [(0.0, 0)]
    for code in range(1, 128):
        old, new = (code - 1) >> 3, code >> 3
        edge = rises[-1]
        old_tap = edge + tap0 + old * coarse
        if new == old:
            schedule.append((old_tap + UI + 85e-12, code))
            rises.append(edge + TCK)
            continue
        size = 2
        while (old & (size - 1)) == size - 1 and size < 16:
            size *= 2
        base = old & ~(size - 1)
        opens = edge + tap0 + (base + size - 1) * coarse + UI + 10e-12
        skip = 0
        while edge + (skip + 1) * TCK + tap0 + base * coarse - opens < margin:
            skip += 1
        closes = edge + (skip + 1) * TCK + tap0 + base * coarse
        schedule.append(((opens + closes) / 2, code))
        rises.append(edge + (skip + 1) * TCK)
    return rises, schedule, warm


def _sweep(ctx, timing):
    """Every code once, one rising edge each, on the delay line alone."""
    rises, schedule, warm = _sweep_plan(timing)
    stop = rises[-1] + timing["tap0"] + 16 * timing["coarse"] + timing["post"] + UI + 40e-12
    high = "{vdd}"
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise - 10e-12, 0), (rise + 10e-12, high),
                   (rise + UI - 10e-12, high), (rise + UI + 10e-12, 0)]
    bits = _code_bits(schedule)
    deck, names = _line_deck(ctx, "sweep", points, bits, stop)
    wave = _simulate(ctx, "sweep", deck, names)
    time = wave["time"]
    level = ctx.params["vdd"] / 2

    into = crossings(time, wave["gated"], level, True)
    out = crossings(time, wave["stb"], level, True)
    out_falls = crossings(time, wave["stb"], level, False)
    delays = _matched(into, out)[warm:]
    highs = []
    for rise in out[warm:]:
        later = out_falls[out_falls > rise]
        highs.append(later[0] - rise if later.size else np.nan)
    highs = np.array(highs)
    if delays.size != 128 or not np.all(np.isfinite(highs)):
        raise spicerun.SimulationError("sweep: incomplete table")
    return delays, highs


def delay_table(ctx):
    """Delay from the DQS crossing at the pads to leaf ck_r0 for all 128 codes.

    The receiver, gate and tree do not see the code, so the full path runs
    once at code 0 and the line alone is swept over every code in one
    transient, with stand-ins of its real neighbours. The table is the
    path delay plus the line's change from code 0. Delays are in ps.
    """
    path = _path_run(ctx)
    timing = _calibrate(ctx)
    line, highs = _sweep(ctx, timing)
    delays = path["delay"] + (line - line[0])
    steps = np.diff(delays)
    return {
        "delays_ps": (delays * 1e12).tolist(),
        "monotonic": bool(np.all(steps > 0)),
        "skew_ps": path["skew"] * 1e12,
        "centre_offset_ps": path["centre"] * 1e12,
        "duty_error_ps": (path["high"] - TCK / 2) * 1e12,
        "line_duty_error_ps": float(np.max(np.abs(highs - TCK / 2)) * 1e12),
        "coarse_step_ps": timing["coarse"] * 1e12,
    }


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else None
    ctx = spicerun.Context(corner=corner, cells=CELLS)
    table = delay_table(ctx)
    delays = np.array(table.pop("delays_ps"))
    step, span = step_and_range(delays * 1e-12)
    print(f"step_ps = {step:.3f}")
    print(f"range_ui = {span:.4f}")
    print(f"delay0_ps = {delays[0]:.2f}")
    print(f"delay127_ps = {delays[-1]:.2f}")
    for name, value in table.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {int(value)}")
    gate = gate_check(ctx)
    for name, value in gate.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {int(value)}")


if __name__ == "__main__":
    main()
