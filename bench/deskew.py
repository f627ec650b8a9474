"""Deskew cell sweep: every code on a rise and a fall slicer clock, with slicer loads.

    python3 bench/deskew.py [--corner tt] [--folder DIR] [--wire 1] [--glitch]
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spicerun  # noqa: E402
from edges import crossings  # noqa: E402

CELLS = ["deskew", "slicer"]
UI = 125e-12
TCK = 250e-12
BITS = 6
CODES = 2 ** BITS
MID_CODE = 32
CELLS_SWEPT = ("rise", "fall")
EDGES = ("rise", "fall")

# One pulse a code, three clock periods apart. The code moves CHANGE after a
# pulse's rise, when both cells have settled, and the next pulse comes a
# whole period after that.
PERIOD = 3 * TCK
CHANGE = 2 * TCK
START = 200e-12
WARM = 2
CODE_EDGE = 20e-12
SETTLED = 40e-12  # the latest output edge comes at least this long before a code change
HELD_LIMIT = 0.25  # of vdd, well below the slicer tail's threshold
WAVE = ("in_rise", "out_rise", "in_fall", "out_fall", "out_held", "i(vrise)", "i(vheld)")


# tables and figures

def check_table(delays, label="table"):
    """DELAYS as a float array, one finite delay a code rising with the code, or ValueError."""
    try:
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{label}: not a table of numbers") from exc
    if delays.shape != (CODES,):
        raise ValueError(f"{label}: expected {CODES} delays, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise ValueError(f"{label}: non-finite delay")
    steps = np.diff(delays)
    if np.any(steps <= 0):
        code = int(np.argmax(steps <= 0))
        raise ValueError(f"{label}: delay falls from code {code} to {code + 1}")
    return delays


def figures(sweep, ui=UI):
    """Step, range and rise-to-fall-cell figures of a sweep.

    SWEEP maps "rise" and "fall" (the cells) to {"rise_ps": ..., "fall_ps":
    ...} (their output edges), each 64 delays in ps. The step is the largest
    over both cells and edges, the range the smallest, in UI, and the cell
    difference the largest over codes, for each output edge.
    """
    tables = {}
    for cell in CELLS_SWEPT:
        if cell not in sweep:
            raise ValueError(f"no {cell} cell in the sweep")
        for edge in EDGES:
            key = f"{edge}_ps"
            if key not in sweep[cell]:
                raise ValueError(f"{cell} cell: no {key}")
            tables[cell, edge] = check_table(sweep[cell][key], f"{cell} cell, {edge} edge")
    if not ui > 0:
        raise ValueError("ui must be positive")
    out = {
        "deskew_step_ps": max(float(np.max(np.diff(table))) for table in tables.values()),
        "deskew_range_ui": min(float(table[-1] - table[0]) for table in tables.values()) / (ui * 1e12),
    }
    for edge in EDGES:
        apart = np.abs(tables["rise", edge] - tables["fall", edge])
        out[f"deskew_rise_fall_{edge}_ps"] = float(np.max(apart))
    out["deskew_rise_fall_ps"] = max(out[f"deskew_rise_fall_{edge}_ps"] for edge in EDGES)
    out["deskew_mid_rise_ps"] = float(tables["rise", "rise"][MID_CODE])
    return out


def pair_delays(into, out, label):
    """Delays from each input crossing INTO to the output crossing OUT that follows it."""
    into = np.asarray(into, dtype=float)
    out = np.asarray(out, dtype=float)
    if into.size != out.size or into.size == 0:
        raise spicerun.SimulationError(f"{label}: {into.size} input against {out.size} output edges")
    delays = out - into
    if np.any(delays <= 0) or np.any(delays >= PERIOD - UI):
        raise spicerun.SimulationError(f"{label}: an output edge does not follow its own input edge")
    return delays


def output_edges(time, value, vdd):
    """Rising and falling crossings of VALUE through half of VDD."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    return {edge: crossings(time, value, vdd / 2, 1 if edge == "rise" else -1) for edge in EDGES}


def edge_errors(case, old, new):
    """Extra edges of CASE, and the displacement (ps, late positive) of its worst edge from the nearer held deck.

    Each argument maps "rise" and "fall" to edge times, as output_edges()
    gives them. OLD and NEW are the decks held at the old and the new code,
    which must have the same count of edges. Each edge of CASE is measured
    from the nearest edge of its own direction in OLD and in NEW, whichever
    lies closer, so an extra edge counts by its distance from the nearest
    real one.
    """
    extra = 0
    worst = None
    for edge in EDGES:
        found = []
        for label, edges in (("case", case), ("old", old), ("new", new)):
            if edge not in edges:
                raise ValueError(f"{label}: no {edge} edges")
            times = np.asarray(edges[edge], dtype=float)
            if times.ndim != 1 or not np.all(np.isfinite(times)):
                raise ValueError(f"{label}: {edge} edges are not a list of times")
            found.append(times)
        times, before, after = found
        if before.size == 0 or before.size != after.size:
            raise ValueError(f"{edge} edges: {before.size} at the old code against {after.size} at the new")
        extra += times.size - before.size
        for when in times:
            moves = [when - held[np.argmin(np.abs(held - when))] for held in (before, after)]
            move = min(moves, key=abs)
            if worst is None or abs(move) > abs(worst):
                worst = move
    if worst is None:
        raise ValueError("case: no output edge")
    return {"extra_edges": extra, "worst_ps": float(worst) * 1e12}


# stimulus

def _pwl(points):
    text = []
    last = -1.0
    for time, value in points:
        time = max(time, last + 1e-15)
        text.append(f"{time * 1e12:.4f}p {value}")
        last = time
    return "PWL(" + " ".join(text) + ")"


def plan(codes, warm=WARM, start=START):
    """Leaf rises, one a pulse, and the (time, code) changes for CODES in order after WARM pulses."""
    codes = [int(code) for code in codes]
    if not codes or any(not 0 <= code < CODES for code in codes):
        raise ValueError(f"codes run from 0 to {CODES - 1}")
    rises = start + PERIOD * np.arange(warm + len(codes))
    schedule = [(0.0, codes[0])]
    for index, code in enumerate(codes[1:], start=warm + 1):
        schedule.append((rises[index - 1] + CHANGE, code))
    return rises, schedule


def code_bits(schedule, edge=CODE_EDGE):
    """PWL points of each code net for the (time, code) changes of SCHEDULE, each an EDGE long ramp."""
    high = "{vdd}"
    bits = {}
    for bit in range(BITS):
        value = (schedule[0][1] >> bit) & 1
        points = [(0.0, high if value else 0)]
        for time, code in schedule[1:]:
            new = (code >> bit) & 1
            if new != value:
                points += [(time - edge / 2, high if value else 0), (time + edge / 2, high if new else 0)]
                value = new
        bits[f"k{bit}"] = points
    return bits


def _leaf(label, source):
    """A stand-in of one tree leaf, from its quarter-point buffer through the 20 um branch.

    The three inversions turn SOURCE over, so the leaf output is its
    complement.
    """
    return [
        f"* {label} leaf",
        f"Npq_{label} q_{label} {source} vdd vdd pmos_lvt l=20n nfin=12",
        f"Nnq_{label} q_{label} {source} 0 0 nmos_lvt l=20n nfin=12",
        f"Rw_{label} q_{label} l_{label} {{20*rscale}}",
        f"Cwq_{label} q_{label} 0 {{2f*wire*cscale+0.15f*wire*cscale}}",
        f"Cwl_{label} l_{label} 0 {{2f*wire*cscale}}",
        f"Npl_{label} o_{label} l_{label} vdd vdd pmos_lvt l=20n nfin=3",
        f"Nnl_{label} o_{label} l_{label} 0 0 nmos_lvt l=20n nfin=3",
        f"Npd_{label} in_{label} o_{label} vdd vdd pmos_lvt l=20n nfin=4",
        f"Nnd_{label} in_{label} o_{label} 0 0 nmos_lvt l=20n nfin=4",
        f"Cwo_{label} o_{label} 0 {{0.15f*wire*cscale}}",
        f"Cwi_{label} in_{label} 0 {{0.15f*wire*cscale}}",
    ]


def deck(ctx, name, rises, schedule, stop, probes=(), code_edge=CODE_EDGE):
    """The rise and fall cells on their leaves and slicers, and a held cell beside them.

    The rise leaf carries a pulse of one UI from each of RISES, and the fall
    leaf its complement. Each cell has a supply of its own, so that its
    current can be read.
    """
    high = "{vdd}"
    pulse = [(0.0, 0)]
    for rise in rises:
        pulse += [(rise - 10e-12, 0), (rise + 10e-12, high), (rise + UI - 10e-12, high), (rise + UI + 10e-12, 0)]
    inverse = [(time, 0 if value == high else high) for time, value in pulse]
    code = " ".join(f"k{bit}" for bit in range(BITS))
    lines = [f"{name}: deskew cells between tree leaf stand-ins and slicers", ctx.includes().rstrip(), "",
             "Vdd vdd 0 {vdd}", "Vrise vdd_rise 0 {vdd}", "Vfall vdd_fall 0 {vdd}", "Vheld vdd_held 0 {vdd}",
             f"Vsrc_rise src_rise 0 {_pwl(inverse)}", "Rsrc_rise src_rise g_rise 100",
             f"Vsrc_fall src_fall 0 {_pwl(pulse)}", "Rsrc_fall src_fall g_fall 100",
             "Rsrc_held src_rise g_held 100", ""]
    for net, points in code_bits(schedule, code_edge).items():
        lines += [f"V{net} {net}_src 0 {_pwl(points)}", f"R{net} {net}_src {net} 100"]
    lines.append("")
    lines += _leaf("rise", "g_rise") + _leaf("fall", "g_fall") + _leaf("held", "g_held") + [""]
    lines += [
        "* cells",
        f"Xrise in_rise {code} vdd out_rise vdd_rise 0 deskew",
        f"Xfall in_fall {code} vdd out_fall vdd_fall 0 deskew",
        f"Xheld in_held {code} 0 out_held vdd_held 0 deskew",
        "",
        "* slicer loads, DQ idle above VrefDQ so that they decide at once",
        "Vdq_idle dq_idle_src 0 {vddq}", "Rdq_idle dq_idle_src dq_idle 40", "Vvref_idle vref_idle 0 {0.7*vddq}",
    ]
    for cell in ("rise", "fall", "held"):
        lines.append(f"Xslicer_{cell} dq_idle vref_idle out_{cell} p_{cell} n_{cell} vdd 0 slicer")
    names = list(WAVE) + list(probes)
    lines += [
        "",
        f".tran 1p {stop * 1e12:.0f}p 0 1p",
        ".control",
        "run",
        f"wrdata {name}.txt " + " ".join(node if node.startswith("i(") else f"v({node})" for node in names),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), names


# runs

def load(path, probes=()):
    """The waveform that deck() writes, without repeated time points."""
    return spicerun.distinct_times(spicerun.read_wrdata(path, list(WAVE) + list(probes)))


def delays(wave, rises, schedule, vdd, name="deskew"):
    """Delays (ps) of both cells and both output edges, one a pulse after the warm ones.

    Every input edge must have exactly one output edge of its own
    direction, none of them near a code change, and the held cell's output
    must stay low.
    """
    time = wave["time"]
    level = vdd / 2
    changes = np.array([when for when, _ in schedule[1:]])
    result = {}
    for cell in CELLS_SWEPT:
        result[cell] = {}
        for edge in EDGES:
            direction = 1 if edge == "rise" else -1
            into = crossings(time, wave[f"in_{cell}"], level, direction)
            out = crossings(time, wave[f"out_{cell}"], level, direction)
            found = pair_delays(into, out, f"{name}, {cell} cell, {edge} edge")
            if found.size != len(rises):
                raise spicerun.SimulationError(f"{name}, {cell} cell: {found.size} {edge} edges for {len(rises)} pulses")
            if changes.size and np.any((out[:, None] > changes[None, :] - SETTLED)
                                       & (out[:, None] < changes[None, :] + CODE_EDGE)):
                raise spicerun.SimulationError(f"{name}, {cell} cell: an output edge comes as the code moves")
            result[cell][f"{edge}_ps"] = found[WARM:] * 1e12
    # A code change shares a unit's charge with its node, which can lift a
    # held output a little.
    if np.max(wave["out_held"]) > HELD_LIMIT * vdd:
        raise spicerun.SimulationError(f"{name}: the held cell's output rose to {np.max(wave['out_held']):.3f} V")
    return result


def run_codes(ctx, folder, codes, name="deskew", probes=()):
    """Delays (ps) of both cells and both output edges for CODES in order, the waveform and the pulses."""
    codes = list(codes)
    rises, schedule = plan(codes)
    text, _ = deck(ctx, name, rises, schedule, rises[-1] + PERIOD, probes)
    spicerun.run_deck(folder, name, text)
    wave = load(Path(folder) / f"{name}.txt", probes)
    return delays(wave, rises, schedule, ctx.params["vdd"], name), wave, rises


def energy(wave, rises, vdd, index):
    """Energy (fJ) from the rise cell's and the held cell's supplies over the pulse INDEX.

    The window runs from just before the pulse to just before the next code
    change, so it holds one rising and one falling edge at one code.
    """
    time = wave["time"]
    start, stop = rises[index] - 20e-12, rises[index] + CHANGE - 20e-12
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise spicerun.SimulationError("too few samples for the energy")
    # a supply that delivers current reads negative in ngspice
    return {cell: float(-vdd * np.trapezoid(wave[f"i(v{cell})"][inside], time[inside]) * 1e15)
            for cell in ("rise", "held")}


def sweep(ctx, folder=None):
    """Both cells at every code 0..63 in order, one deck. Delays in ps, with the energy at the mid code."""
    folder = Path(folder or Path(ctx.folder) / "deskew")
    result, wave, rises = run_codes(ctx, folder, range(CODES), name="deskew")
    spent = energy(wave, rises, ctx.params["vdd"], WARM + MID_CODE)
    result["energy_fj"], result["held_fj"] = spent["rise"], spent["held"]
    return result


def characterise(ctx, folder=None):
    """The deskew tables of the model, each cell's evaluate (rising) edge at every code, and the sweep's figures.

    The step and range are those of figures(), over both cells and both
    output edges.
    """
    measured = sweep(ctx, folder)
    found = figures(measured)
    return {
        "rise_ps": [float(value) for value in measured["rise"]["rise_ps"]],
        "fall_ps": [float(value) for value in measured["fall"]["rise_ps"]],
        "step_ps": found["deskew_step_ps"],
        "range_ui": found["deskew_range_ui"],
    }


def bench_figures(ctx, folder=None):
    """figures() of a sweep, with the energy of an enabled and a held cell."""
    measured = sweep(ctx, folder)
    return figures(measured) | {"deskew_energy_fj": measured["energy_fj"], "deskew_held_fj": measured["held_fj"]}


def write_tables(path, folder, corners=("tt", "ss", "ff")):
    """The logic bench's deskew tables: characterise() at each corner, one deck each, side by side."""
    def one(corner):
        return characterise(spicerun.Context(folder=Path(folder) / corner, corner=corner, cells=CELLS))

    found = dict(zip(corners, spicerun.run_parallel([lambda corner=corner: one(corner) for corner in corners],
                                                     workers=len(corners))))
    about = ("Generated by python3 bench/deskew.py --tables: the deskew cell's evaluate-edge delays (ps, codes "
             "0 to 63) from schematic sweeps of spice/deskew.sp at each corner, for the logic bench's corner "
             "files, which carry no deskew section.")
    tables = {"about": about}
    for corner, table in found.items():
        tables[corner] = {"rise_ps": [round(value, 3) for value in table["rise_ps"]],
                          "fall_ps": [round(value, 3) for value in table["fall_ps"]]}
    Path(path).write_text(json.dumps(tables, indent=1) + "\n")
    return found


# code moved under a leaf pulse

GLITCH_EDGE = 10e-12  # a flop's output on the code pins
BURST = 6
GLITCH_PULSE = 3  # the fourth leaf pulse of the burst
IDLE_AFTER = 2 * TCK  # from the burst's last leaf rise to a change while the leaf idles
BURST_GAP = 4 * TCK  # from one burst's last leaf rise to the next burst's first
GLITCHES = (
    ("31_32_at_190ps", 31, 32, 190e-12),
    ("32_31_at_150ps", 32, 31, 150e-12),
    ("31_32_at_110ps", 31, 32, 110e-12),
)
LEAF_SPREAD = 0.1e-12  # how far a leaf rise may differ between held decks


def train(bursts=1, start=START):
    """Leaf rises of BURSTS bursts of BURST pulses at 4 GHz."""
    pulses = TCK * np.arange(BURST)
    repeat = pulses[-1] + BURST_GAP
    return np.concatenate([start + repeat * index + pulses for index in range(bursts)])


def run_wave(ctx, folder, name, rises, schedule):
    """The waveform of deck() over RISES with the code pins moved as SCHEDULE by a flop."""
    text, _ = deck(ctx, name, rises, schedule, rises[-1] + PERIOD, code_edge=GLITCH_EDGE)
    spicerun.run_deck(folder, name, text)
    return load(Path(folder) / f"{name}.txt")


def glitch(ctx, folder=None, workers=spicerun.WORKERS):
    """edge_errors() of both cells with the code moved under a leaf pulse, and moved while the leaf idles.

    A change under a pulse comes at its time after the rise of the
    GLITCH_PULSE leaf pulse, at the leaf's output, and one while the leaf
    idles comes IDLE_AFTER the burst's last leaf rise, between two bursts.
    Each case is held to decks at its old and its new code over the same
    leaf pulses, which run first because they give the leaf rises.
    """
    folder = Path(folder or Path(ctx.folder) / "deskew_glitch")
    vdd = ctx.params["vdd"]
    codes = sorted({code for _, old, new, _ in GLITCHES for code in (old, new)})
    changes = list(dict.fromkeys((old, new) for _, old, new, _ in GLITCHES))
    trains = {"burst": train(1), "bursts": train(2)}

    # held decks
    keys = [(code, kind) for kind in trains for code in codes]
    jobs = [lambda code=code, kind=kind: run_wave(ctx, folder, f"held_{code}_{kind}", trains[kind], [(0.0, code)])
            for code, kind in keys]
    held = dict(zip(keys, spicerun.run_parallel(jobs, workers)))
    for (code, kind), wave in held.items():
        for cell in CELLS_SWEPT:
            for edge in EDGES:
                direction = 1 if edge == "rise" else -1
                pair_delays(crossings(wave["time"], wave[f"in_{cell}"], vdd / 2, direction),
                            crossings(wave["time"], wave[f"out_{cell}"], vdd / 2, direction),
                            f"held at {code}, {kind}, {cell} cell, {edge} edge")

    # leaf rises
    leaves = [crossings(wave["time"], wave["in_rise"], vdd / 2, 1) for wave in held.values()]
    leaf = max(leaves, key=len)
    if leaf.size != 2 * BURST or any(np.max(np.abs(other - leaf[:other.size])) > LEAF_SPREAD for other in leaves):
        raise spicerun.SimulationError("the leaf rises differ between the held decks")

    # moved decks
    cases = {f"mid_{label}": (old, new, "burst", leaf[GLITCH_PULSE] + after) for label, old, new, after in GLITCHES}
    cases |= {f"idle_{old}_{new}": (old, new, "bursts", leaf[BURST - 1] + IDLE_AFTER) for old, new in changes}
    jobs = [lambda label=label, old=old, new=new, kind=kind, when=when:
            run_wave(ctx, folder, label, trains[kind], [(0.0, old), (when, new)])
            for label, (old, new, kind, when) in cases.items()]
    moved = dict(zip(cases, spicerun.run_parallel(jobs, workers)))

    # figures
    found = {}
    for code in codes:
        wave = held[code, "burst"]
        for edge in EDGES:
            direction = 1 if edge == "rise" else -1
            into = crossings(wave["time"], wave["in_rise"], vdd / 2, direction)
            out = crossings(wave["time"], wave["out_rise"], vdd / 2, direction)
            found[f"held_{code}_rise_cell_{edge}_ps"] = float(np.mean(out - into)) * 1e12
    for label, (old, new, kind, _) in cases.items():
        for cell in CELLS_SWEPT:
            waves = (moved[label], held[old, kind], held[new, kind])
            errors = edge_errors(*(output_edges(wave["time"], wave[f"out_{cell}"], vdd) for wave in waves))
            found[f"{label}_{cell}_cell_extra_edges"] = errors["extra_edges"]
            found[f"{label}_{cell}_cell_worst_ps"] = errors["worst_ps"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--tables", help="write the logic bench's tables at tt, ss and ff to this file")
    parser.add_argument("--glitch", action="store_true", help="move the code under a leaf pulse and while it idles")
    args, ctx = spicerun.bench_context(parser, argv, CELLS)
    if args.glitch:
        for name, value in glitch(ctx.wired(args.wire), ctx.folder).items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
        return 0
    if args.tables:
        for corner, table in write_tables(args.tables, ctx.folder).items():
            print(f"{corner}: step {table['step_ps']:.3f} ps, range {table['range_ui']:.3f} UI")
        return 0
    found = bench_figures(ctx.wired(args.wire))
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
