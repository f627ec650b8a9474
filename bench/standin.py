"""Stand-in of a load slice's deskew cell in the lane decks, and its calibration at the trained codes.

In a lane deck the fourteen deskew cells of the load slices only clock the
load slicers, which are there for their kicks on the strobe leaves and the
shared VrefDQ. Each such cell is stood by

  - its input stage as transistors: the enable gate and the inverter that
    it drives, as the cell has them, so that the leaf carries the cell's
    own nonlinear input charge. A capacitor of the measured charge over
    VDD put the load leaves' edges about 0.6 ps late at tt;
  - an ideal delay: a lumped LC line fed by a B-source that copies the
    leaf, matched at both ends. ngspice's own lines (T and O elements) and
    XSPICE's digital bridges set a breakpoint at every delayed corner; a
    ladder of plain L and C sets none. A resistor across each L damps the
    ringing at the ladder's cut-off;
  - a transistor driver of the cell's output size: an inverter of the
    cell's chain (3p/2n fins) and its 4-fin output inverter, which drives
    the load slicer's clock pin as the cell's output does.

That is 10 transistors against the cell's 62. The B-source adds an offset
to the leaf copy, which moves the driver's rising and falling crossings
opposite ways. The line's delay and the offset are set so that the
stand-in's rising and falling output edges come when the cell's come at
its trained code, both measured here with the strobe toggling every UI, as
in a burst, between a tree leaf stand-in and a slicer load. The input
charge of every cell and stand-in is measured beside them.

    python3 bench/standin.py --codes 20,32,45 [--corner tt] [--folder DIR]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import deskew  # noqa: E402
import spicerun  # noqa: E402
from edges import crossings  # noqa: E402

CELLS = ["deskew", "slicer"]
UI = 125e-12
PERIOD = 2 * UI  # the strobe's period: the leaf toggles every UI in a burst
PULSES = 10
WARM = 4  # pulses before the ones that are measured
START = 200e-12
EDGE = 20e-12  # the leaf stand-in's source edge, as the deskew sweep's
TAU = 10e-12  # delay of one ladder section, at most
Z0 = 50.0  # the ladder's impedance and both terminations
DAMPING = 4.0  # the resistor across each L, in Z0
D0 = 150e-12  # the ladder's delay while the offset is swept
OFFSETS = (-0.12, -0.06, 0.0, 0.06, 0.12)  # V added to the leaf copy while the offset is swept
INPUT_MATCH = 0.02  # a stand-in's input charge may differ from its cell's by this fraction
ROUNDS = 3  # decks of stand-ins at the solved settings, at most
GOOD = 0.1e-12  # the rounds stop once every edge of every stand-in is this close to its cell's
WORST = 0.3e-12  # a stand-in further than this from its cell after the last round fails the lane
SPREAD = 0.2e-12  # a cell's or stand-in's delay may vary this much over the measured pulses
CODES = deskew.CODES


# circuit

def sections(delay, tau=TAU):
    """The number of ladder sections for DELAY (s), each of at most TAU, and each one's delay."""
    if not np.isfinite(delay) or delay <= 0:
        raise ValueError(f"a stand-in's line delay must be positive, not {delay!r}")
    count = int(np.ceil(delay / tau - 1e-9))
    return count, delay / count


def lines(name, leaf, clock, supply, ground, setting):
    """Deck lines of one stand-in from LEAF to the slicer clock CLOCK.

    SETTING holds delay_s (the ladder's delay) and offset_v (added to the
    leaf copy).
    """
    delay, offset = setting["delay_s"], setting["offset_v"]
    if not np.isfinite(offset) or abs(offset) > 0.3:
        raise ValueError(f"a stand-in's offset of {offset!r} V is not within 0.3 V")
    count, tau = sections(delay)
    text = [f"* {name}: a deskew cell stood by its input stage, a {delay * 1e12:.3f} ps line and its driver",
            f"N{name}_pg1 {name}_x {leaf} {supply} {supply} pmos_lvt l=20n nfin=3   $ the cell's enable gate",
            f"N{name}_pg2 {name}_x {supply} {supply} {supply} pmos_lvt l=20n nfin=1",
            f"N{name}_ng1 {name}_x {leaf} {name}_ng {ground} nmos_lvt l=20n nfin=4",
            f"N{name}_ng2 {name}_ng {supply} {ground} {ground} nmos_lvt l=20n nfin=4",
            f"N{name}_pa {name}_a {name}_x {supply} {supply} pmos_lvt l=20n nfin=3   $ and the inverter it drives",
            f"N{name}_na {name}_a {name}_x {ground} {ground} nmos_lvt l=20n nfin=2",
            f"C{name}_wx {name}_x {ground} {{0.15f*wire*cscale}}",
            f"C{name}_wng {name}_ng {ground} {{0.15f*wire*cscale}}",
            f"C{name}_wa {name}_a {ground} {{0.15f*wire*cscale}}",
            f"B{name}_copy {name}_e {ground} V = 2*(v({leaf}) - v({ground}) + {offset:.6f})",
            f"R{name}_s {name}_e {name}_l0 {Z0:g}"]
    for index in range(count):
        a, b = f"{name}_l{index}", f"{name}_l{index + 1}"
        text += [f"L{name}_{index} {a} {b} {Z0 * tau:.6e}",
                 f"R{name}_d{index} {a} {b} {DAMPING * Z0:g}",
                 f"C{name}_{index} {b} {ground} {tau / Z0:.6e}"]
    end = f"{name}_l{count}"
    text += [f"R{name}_t {end} {ground} {Z0:g}",
             f"N{name}_pj {name}_j {end} {supply} {supply} pmos_lvt l=20n nfin=3   $ as the cell's chain",
             f"N{name}_nj {name}_j {end} {ground} {ground} nmos_lvt l=20n nfin=2",
             f"N{name}_po {clock} {name}_j {supply} {supply} pmos_lvt l=20n nfin=4   $ the cell's output driver",
             f"N{name}_no {clock} {name}_j {ground} {ground} nmos_lvt l=20n nfin=4",
             f"C{name}_wj {name}_j {ground} {{0.15f*wire*cscale}}",
             f"C{name}_wo {clock} {ground} {{0.15f*wire*cscale}}"]
    return "\n".join(text) + "\n"


# calibration decks

def leaf_source(pulses=PULSES):
    """PWL points of the source that every leaf stand-in inverts into a clock of one UI high a period."""
    high = "{vdd}"
    points = [(0.0, high)]
    for index in range(pulses):
        rise = START + index * PERIOD
        points += [(rise - EDGE / 2, high), (rise + EDGE / 2, 0), (rise + UI - EDGE / 2, 0), (rise + UI + EDGE / 2, high)]
    return points


def deck(ctx, name, codes, settings):
    """Transistor cells at CODES and stand-ins at SETTINGS, each on a leaf of its own with a slicer on its clock.

    Unit k's input takes its charge through the sense source Vq{k}.
    Returns the deck's text and the names of the waveform's columns.
    """
    text = [f"{name}: deskew cells and their stand-ins between tree leaf stand-ins and slicers",
            ctx.includes().rstrip(), "Vdd vdd 0 {vdd}",
            f"Vsrc src 0 {deskew._pwl(leaf_source())}",
            "Vdq_idle dq_idle_src 0 {vddq}", "Rdq_idle dq_idle_src dq_idle 40", "Vvref_idle vref_idle 0 {0.7*vddq}"]
    columns = []
    units = [("cell", code) for code in codes] + [("standin", setting) for setting in settings]
    for index, (kind, what) in enumerate(units):
        label = f"k{index}"
        text.append(f"Rsrc_{label} src g_{label} 100")
        text += deskew._leaf(label, f"g_{label}")
        text.append(f"Vq{index} in_{label} x_{label} 0")
        if kind == "cell":
            pins = " ".join("vdd" if (int(what) >> bit) & 1 else "0" for bit in range(deskew.BITS))
            text.append(f"Xcell_{label} x_{label} {pins} vdd out_{label} vdd 0 deskew")
        else:
            text.append(lines(f"s{index}", f"x_{label}", f"out_{label}", "vdd", "0", what).rstrip())
        columns += [f"in_{label}", f"out_{label}", f"i(vq{index})"]
        text.append(f"Xslicer_{label} dq_idle vref_idle out_{label} p_{label} n_{label} vdd 0 slicer")
    stop = START + PULSES * PERIOD + UI
    text += [f".tran 0.5p {stop:.4e} 0 1p", ".control", "run",
             f"wrdata {name}.txt " + " ".join(c if c.startswith("i(") else f"v({c})" for c in columns),
             ".endc", ".end", ""]
    return "\n".join(text), columns


def edge_delays(t, leaf, out, vdd, label, warm=WARM, spread=SPREAD):
    """Mean delay (s) from the leaf's rising and falling crossings to the output's, as (rise, fall).

    The output edge of each leaf edge is the first of its direction after
    it. The first WARM pulses are left out, and the delays of the rest may
    spread by at most SPREAD.
    """
    found = []
    for direction in (1, -1):
        into = crossings(t, leaf, vdd / 2, direction)
        out_edges = crossings(t, out, vdd / 2, direction)
        if into.size <= warm:
            raise spicerun.SimulationError(f"{label}: {into.size} leaf edges, expected more than {warm}")
        delays = []
        for edge in into[warm:]:
            later = out_edges[out_edges > edge]
            if later.size == 0:
                raise spicerun.SimulationError(f"{label}: no output edge after the leaf's at {edge:.4g} s")
            delays.append(later[0] - edge)
        delays = np.array(delays)
        if np.ptp(delays) > spread:
            raise spicerun.SimulationError(f"{label}: delays spread by {np.ptp(delays) * 1e12:.3f} ps over the pulses")
        found.append(float(delays.mean()))
    return tuple(found)


def input_charge(t, leaf, current, vdd, label, warm=WARM):
    """The cell's input capacitance (F): the charge its input takes over a leaf edge, rising less falling, over 2 VDD.

    Each edge's window runs from 20 ps before it to 20 ps before the next
    edge, and the first WARM pulses are left out.
    """
    charges = {}
    for direction in (1, -1):
        into = crossings(t, leaf, vdd / 2, direction)[warm:]
        values = []
        for edge in into:
            start, stop = edge - 20e-12, edge + UI - 20e-12
            inside = (t >= start) & (t <= stop)
            if np.count_nonzero(inside) < 10:
                raise spicerun.SimulationError(f"{label}: too few samples for the input charge")
            values.append(np.trapezoid(current[inside], t[inside]))
        if not values:
            raise spicerun.SimulationError(f"{label}: no leaf edges for the input charge")
        charges[direction] = float(np.mean(values))
    capacitance = (charges[1] - charges[-1]) / (2 * vdd)
    if not capacitance > 0:
        raise spicerun.SimulationError(f"{label}: the input took {charges[1]:.3g} C on a rise and "
                                       f"{charges[-1]:.3g} C on a fall")
    return capacitance


def run_deck(ctx, folder, name, codes, settings):
    """Run deck() and return each cell's and each stand-in's (rise, fall, input capacitance)."""
    text, columns = deck(ctx, name, codes, settings)
    spicerun.run_deck(folder, name, text)
    wave = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / f"{name}.txt", columns))
    t, vdd = wave["time"], ctx.params["vdd"]
    cells, standins = [], []
    for index in range(len(codes) + len(settings)):
        label = f"k{index}"
        delays = edge_delays(t, wave[f"in_{label}"], wave[f"out_{label}"], vdd, f"{name}, {label}")
        found = delays + (input_charge(t, wave[f"in_{label}"], wave[f"i(vq{index})"], vdd, label),)
        (cells if index < len(codes) else standins).append(found)
    return cells, standins


# settings

def fit_offset(offsets, rises, falls, delay=D0):
    """Quadratic fits of the stand-in's rising and falling delay beyond its line's, against the offset (V)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 3 or len(rises) != offsets.size or len(falls) != offsets.size:
        raise ValueError("the offset sweep needs three points or more, each with a rise and a fall")
    rise = np.polyfit(offsets, np.asarray(rises, dtype=float) - delay, 2)
    fall = np.polyfit(offsets, np.asarray(falls, dtype=float) - delay, 2)
    return rise, fall, (float(offsets.min()), float(offsets.max()))


def solve(rise_s, fall_s, fit):
    """The line delay (s) and offset (V) that give a stand-in the rising and falling delays RISE_S and FALL_S.

    FIT is fit_offset()'s. The offset comes from the difference of the two
    edges, which the line's delay does not move, and the delay from the
    rising edge. An offset outside the swept range raises ValueError.
    """
    rise, fall, (low, high) = fit
    gap = np.polysub(fall, rise)
    grid = np.linspace(low, high, 2001)
    apart = np.polyval(gap, grid) - (fall_s - rise_s)
    sign = np.nonzero(np.diff(np.sign(apart)))[0]
    if sign.size != 1:
        raise ValueError(f"no offset within {low} to {high} V gives a stand-in's falling edge "
                         f"{(fall_s - rise_s) * 1e12:.3f} ps after its rising one")
    a, b = grid[sign[0]], grid[sign[0] + 1]
    offset = float(a - apart[sign[0]] * (b - a) / (apart[sign[0] + 1] - apart[sign[0]]))
    delay = float(rise_s - np.polyval(rise, offset))
    sections(delay)
    return delay, offset


def correct(setting, rise_error, fall_error, fit):
    """SETTING moved to take out a stand-in's errors (s, stand-in less cell) on both edges."""
    gap = np.polyder(np.polysub(fit[1], fit[0]))
    slope = np.polyval(gap, setting["offset_v"])
    if slope == 0:
        raise ValueError("the offset does not move one edge against the other")
    offset = setting["offset_v"] - (fall_error - rise_error) / slope
    rise_move = np.polyval(fit[0], offset) - np.polyval(fit[0], setting["offset_v"])
    return dict(setting, offset_v=float(offset), delay_s=float(setting["delay_s"] - rise_error - rise_move))


def calibrate(ctx, codes, folder=None, rounds=ROUNDS):
    """Stand-in settings for each deskew code in CODES, and the calibration's figures.

    The first deck runs a transistor cell at every code and stand-ins at D0
    over OFFSETS. Each later deck runs a stand-in of every code at its
    settings, which are moved by its errors against its cell, until every
    edge is within GOOD or ROUNDS decks have run. Returns
    ({code: setting}, {"standin_rounds": n, "standin_error_ps": worst}).
    """
    codes = sorted({int(code) for code in codes})
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise ValueError(f"stand-in codes run from 0 to {CODES - 1}, not {codes}")
    folder = Path(folder or Path(ctx.folder) / "standin")
    sweep = [{"delay_s": D0, "offset_v": offset} for offset in OFFSETS]
    cells, swept = run_deck(ctx, folder, "standin_sweep", codes, sweep)
    fit = fit_offset(OFFSETS, [rise for rise, _, _ in swept], [fall for _, fall, _ in swept])
    targets = {code: cell for code, cell in zip(codes, cells)}
    settings = {}
    for code, (rise, fall, _) in targets.items():
        delay, offset = solve(rise, fall, fit)
        settings[code] = {"delay_s": delay, "offset_v": offset}
    worst = np.inf
    for index in range(rounds):
        _, measured = run_deck(ctx, folder, f"standin_round{index + 1}", [], [settings[code] for code in codes])
        errors = {code: (rise - targets[code][0], fall - targets[code][1])
                  for code, (rise, fall, _) in zip(codes, measured)}
        charge = max(abs(found[2] / targets[code][2] - 1) for code, found in zip(codes, measured))
        worst = max(abs(value) for pair in errors.values() for value in pair)
        spicerun.progress(f"stand-ins, round {index + 1}: worst edge {worst * 1e12:.3f} ps from its cell's")
        if worst <= GOOD:
            break
        if index < rounds - 1:
            settings = {code: correct(settings[code], *errors[code], fit) for code in codes}
    if worst > WORST:
        raise spicerun.SimulationError(f"the deskew stand-ins end {worst * 1e12:.3f} ps from their cells, "
                                       f"beyond {WORST * 1e12:.1f} ps")
    if charge > INPUT_MATCH:
        raise spicerun.SimulationError(f"a deskew stand-in's input charge is {charge * 100:.1f} % from its cell's")
    return settings, {"standin_rounds": index + 1, "standin_error_ps": worst * 1e12,
                      "standin_input_error_pct": charge * 100,
                      "cell_input_ff": float(np.mean([cell[2] for cell in cells])) * 1e15}


# held cells and slicers

def held_lines(name, leaf, supply, ground):
    """Deck lines of a held deskew cell's input stage on LEAF: its enable gate with en low, and the inverter behind it.

    With en low the cell's x node stays at SUPPLY whatever the leaf does, so
    every node behind the first inverter is static and only these six
    devices load the leaf.
    """
    return "\n".join([
        f"* {name}: a held deskew cell by its input stage",
        f"N{name}_pg1 {name}_x {leaf} {supply} {supply} pmos_lvt l=20n nfin=3",
        f"N{name}_pg2 {name}_x {ground} {supply} {supply} pmos_lvt l=20n nfin=1",
        f"N{name}_ng1 {name}_x {leaf} {name}_ng {ground} nmos_lvt l=20n nfin=4",
        f"N{name}_ng2 {name}_ng {ground} {ground} {ground} nmos_lvt l=20n nfin=4",
        f"N{name}_pa {name}_a {name}_x {supply} {supply} pmos_lvt l=20n nfin=3",
        f"N{name}_na {name}_a {name}_x {ground} {ground} nmos_lvt l=20n nfin=2",
        f"C{name}_wx {name}_x {ground} {{0.15f*wire*cscale}}",
        f"C{name}_wng {name}_ng {ground} {{0.15f*wire*cscale}}",
        f"C{name}_wa {name}_a {ground} {{0.15f*wire*cscale}}",
    ]) + "\n"


HELD_HOLD = 2 * UI  # each DQ and VrefL level holds this long, so every window settles
HELD_CYCLES = 5  # up and down steps of each phase, the first of them left out
HELD_STEP = 0.02  # V either side of the VrefL level


def held_schedule(vddq, level, start=START, hold=HELD_HOLD, cycles=HELD_CYCLES, step=HELD_STEP):
    """Edges of the held-slicer deck as {phase: [(time, rising)]}, with the PWL points of DQ and VrefL and the stop.

    DQ toggles from 0 to VDDQ while VrefL sits STEP below LEVEL, then VrefL
    steps between STEP below and STEP above LEVEL with DQ low, and again
    with DQ high.
    """
    edges = {"dq": [], "ref_low": [], "ref_high": []}
    time = start
    for index in range(2 * cycles):
        edges["dq"].append((time, index % 2 == 0))
        time += hold
    for phase in ("ref_low", "ref_high"):
        if phase == "ref_high":
            edges["dq"].append((time, True))
            time += hold
        for index in range(2 * cycles):
            edges[phase].append((time, index % 2 == 0))
            time += hold

    def points(moves, low, high):
        wave = [(0.0, low)]
        for at, rising in moves:
            wave += [(at - EDGE / 2, low if rising else high), (at + EDGE / 2, high if rising else low)]
        return wave

    dq = points(edges["dq"], 0.0, vddq)
    ref = points(edges["ref_low"] + edges["ref_high"], level - step, level + step)
    return edges, dq, ref, time + hold


def held_deck(ctx, name, level, load=None):
    """A slicer clocked by a held deskew cell on a toggling leaf, with its DQ and VrefL charge sensed.

    LOAD, lines with the nodes dq and ref, replaces the slicer (a known
    load for the measurement's own check).
    """
    vddq = ctx.params["vddq"]
    _, dq, ref, stop = held_schedule(vddq, level)
    pulses = int(np.ceil((stop - START) / PERIOD)) + 1
    pins = " ".join("vdd" if (deskew.MID_CODE >> bit) & 1 else "0" for bit in range(deskew.BITS))
    text = [f"{name}: a slicer behind a held deskew cell, its input charge on DQ and VrefL",
            ctx.includes().rstrip(), "Vdd vdd 0 {vdd}", "Vdd_slicer vdd_slicer 0 {vdd}",
            f"Vsrc src 0 {deskew._pwl(leaf_source(pulses))}", "Rsrc src g_held 100"]
    text += deskew._leaf("held", "g_held")
    text.append(f"Xcell in_held {pins} 0 clk vdd 0 deskew")
    text += [f"Vdq dq_src 0 {deskew._pwl(dq)}", "Vq_dq dq_src dq 0",
             f"Vref ref_src 0 {deskew._pwl(ref)}", "Vq_ref ref_src ref 0"]
    text += load if load is not None else ["Xslicer dq ref clk outp outn vdd_slicer 0 slicer"]
    columns = ["in_held", "clk", "dq", "ref", "i(vq_dq)", "i(vq_ref)", "i(vdd_slicer)"]
    text += [f".tran 0.5p {stop:.4e} 0 1p", ".control", "run",
             f"wrdata {name}.txt " + " ".join(c if c.startswith("i(") else f"v({c})" for c in columns),
             ".endc", ".end", ""]
    return "\n".join(text), columns


def step_capacitance(t, current, edges, swing, label, hold=HELD_HOLD, warm=1):
    """Capacitance (F) from the charge over each edge's window, rising less falling, over twice SWING.

    EDGES holds (time, rising) pairs; each window runs from 20 ps before its
    edge to 20 ps before the next, and the first WARM edges of each
    direction are left out.
    """
    charges = {True: [], False: []}
    for at, rising in edges:
        inside = (t >= at - 20e-12) & (t <= at + hold - 20e-12)
        if np.count_nonzero(inside) < 10:
            raise spicerun.SimulationError(f"{label}: too few samples around the edge at {at:.4g} s")
        charges[rising].append(np.trapezoid(current[inside], t[inside]))
    if any(len(values) <= warm for values in charges.values()):
        raise spicerun.SimulationError(f"{label}: too few edges of each direction")
    rise = float(np.mean(charges[True][warm:]))
    fall = float(np.mean(charges[False][warm:]))
    capacitance = (rise - fall) / (2 * swing)
    if not capacitance > 0:
        raise spicerun.SimulationError(f"{label}: the input took {rise:.3g} C on a rise and {fall:.3g} C on a fall")
    return capacitance


def held_figures(wave, vdd, vddq, level):
    """The held slicer's capacitance on DQ and on VrefL (F), its supply energy a UI (J) and its clock's top (V)."""
    t = wave["time"]
    edges, _, _, stop = held_schedule(vddq, level)
    if t[-1] < stop - 1e-12:
        raise spicerun.SimulationError(f"the held-slicer run stopped at {t[-1]:.4g} s, short of {stop:.4g} s")
    if crossings(t, wave["in_held"], vdd / 2).size < 10:
        raise spicerun.SimulationError("the held cell's leaf does not toggle")
    clock = float(np.max(wave["clk"][t > START]))
    if clock > 0.1 * vdd:
        raise spicerun.SimulationError(f"the held cell let the slicer clock reach {clock:.3f} V")
    dq = step_capacitance(t, wave["i(vq_dq)"], edges["dq"][:2 * HELD_CYCLES], vddq, "held slicer DQ")
    ref = np.mean([step_capacitance(t, wave["i(vq_ref)"], edges[phase], 2 * HELD_STEP, f"held slicer VrefL, {phase}")
                   for phase in ("ref_low", "ref_high")])
    first, last = edges["dq"][0][0], edges["dq"][2 * HELD_CYCLES - 1][0] + HELD_HOLD
    inside = (t >= first) & (t <= last)
    energy = -vdd * np.trapezoid(wave["i(vdd_slicer)"][inside], t[inside]) * UI / (last - first)
    return {"dq_f": dq, "vref_f": float(ref), "energy_j": float(energy), "clock_v": clock}


def held_slicer(ctx, level, folder=None, load=None):
    """Run held_deck() in FOLDER and return held_figures() of it."""
    folder = Path(folder or Path(ctx.folder) / "held")
    name = "held_slicer"
    text, columns = held_deck(ctx, name, level, load)
    spicerun.run_deck(folder, name, text)
    wave = spicerun.distinct_times(spicerun.read_wrdata(folder / f"{name}.txt", columns))
    return held_figures(wave, ctx.params["vdd"], ctx.params["vddq"], level)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", required=True, help="deskew codes, comma-separated")
    args, ctx = spicerun.bench_context(parser, argv, CELLS)
    codes = [int(value) for value in args.codes.split(",")]
    settings, figures = calibrate(ctx, codes)
    for code, setting in settings.items():
        print(f"code {code}: line {setting['delay_s'] * 1e12:.3f} ps, offset {setting['offset_v'] * 1e3:.2f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
