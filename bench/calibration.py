#!/usr/bin/env python3
"""ZQ bench: comparator offset over fixed seeds, the logic's calibration on the model, and the transistor ZQ block."""

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import edges  # noqa: E402
import legs  # noqa: E402
import mismatch  # noqa: E402
import spicerun  # noqa: E402
import zq  # noqa: E402

CELLS = ["zq_comparator", "zq_reference", "pod_leg_up", "pod_leg_down", "predriver", "pad"]
LEVEL = ROOT / "spice" / "zq_calibration.sp"
SEEDS = range(1, 33)
WORKERS = 2
PIN_OHM = zq.PIN_OHM
NODE_OHM = PIN_OHM / 2  # the pin's 240 ohm against a replica near 240 ohm
SOURCE_OHM = 100.0
EDGE = 25e-12
CLOCK_TO_Q = 50e-12
CORE = 2e-9
WINDOW = 0.012  # bisection starts at VDDQ/2 +- 12 mV
STEPS = 7  # 24 mV / 2**7, 0.19 mV
TOLERANCE_LSB = 0.25
SETTLE_LSB = 0.1
LEAD = 1e-9
KICK = 0.5e-9  # the evaluation's kick on the inputs is over within this
NOMINAL = {"pu_ohm": 34.0, "pd_ohm": 34.0, "odt_ohm": 48.0}


# comparator offset

def bisect(decide, count, window=WINDOW, steps=STEPS):
    """Threshold of COUNT comparators, each searched inside +-WINDOW in STEPS halvings.

    DECIDE takes one input level for each comparator and returns whether
    each one decided high. High must hold above the threshold and low below.
    A comparator that never decides one way has its threshold at or beyond
    an end of the window, which fails instead of settling on the end.
    """
    low, high = np.full(count, -window), np.full(count, window)
    for _ in range(steps):
        middle = (low + high) / 2
        above = np.asarray(decide(middle), dtype=bool)
        if above.shape != (count,):
            raise ValueError(f"expected {count} decisions, got {above.shape}")
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    pinned = np.nonzero((low == -window) | (high == window))[0]
    if pinned.size:
        raise ValueError(f"comparator {pinned[0]} has no threshold inside +-{window * 1e3:g} mV")
    return (low + high) / 2


def split_swaps(thresholds, seeds):
    """Per seed: the offset (half the swap 1 threshold less the swap 0 one) and the common shift.

    THRESHOLDS holds every seed at swap 0, then every seed at swap 1. A
    positive offset lifts the node as the model's comparator does in swap 0.
    """
    thresholds = np.asarray(thresholds, dtype=float)
    seeds = list(seeds)
    if thresholds.shape != (2 * len(seeds),) or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"expected {2 * len(seeds)} finite thresholds")
    first, second = thresholds[:len(seeds)], thresholds[len(seeds):]
    return {seed: {"swap0": float(a), "swap1": float(b), "offset": float(b - a) / 2, "common": float(a + b) / 2}
            for seed, a, b in zip(seeds, first, second)}


def worst_seeds(offsets):
    """The seed of the largest positive offset and that of the largest negative one."""
    if not offsets:
        raise ValueError("no seed to choose from")
    values = {seed: float(entry["offset"]) for seed, entry in offsets.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("an offset is not finite")
    plus = max(values, key=lambda seed: values[seed])
    minus = min(values, key=lambda seed: values[seed])
    return plus, minus


def training_offsets(offsets, params):
    """What the lane and write benches train with: each sign's worst offset in LSB at the pin, and the worst size.

    OFFSETS is what comparator_offsets gives, PARAMS holds the corner's leg
    tables and VDDQ.
    """
    plus, minus = worst_seeds(offsets)
    to_lsb = 1 / (float(params["vddq"]) * zq.lsb_fraction(params))
    worst = max(abs(float(entry["offset"])) for entry in offsets.values())
    return {"offsets_lsb": (offsets[plus]["offset"] * to_lsb, offsets[minus]["offset"] * to_lsb),
            "comparator_offset_mv": 1e3 * worst, "comparator_offset_lsb": worst * to_lsb}


def decision_deck(ctx, copies, levels, swap, stop=0.3e-9, sample_at=0.05e-9):
    """One deck of seeded comparators, each with its own reference, node source and level."""
    netlist = ctx.netlist.read_text()
    lines = ["zq comparator decisions", ctx.includes().rstrip() + "\n" + spicerun.SOURCE_STEPPING.rstrip(),
             "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", "Vswap swap 0 " + ("{vdd}" if swap else "0"),
             f"Vsample sample_src 0 pwl(0 0 {sample_at:.4e} 0 {sample_at + EDGE:.4e} {{vdd}})"]
    control = [".control", "run"]
    texts = {}
    for index, (seed, level) in enumerate(zip(copies, levels)):
        if seed not in texts:
            texts[seed] = mismatch.seeded_copy(netlist, "zq_comparator", seed)
        name = texts[seed][1]
        lines += [
            f"Xref{index} ref{index} vddq 0 zq_reference",
            f"Vnode{index} node_src{index} 0 {{vddq/2 + {level:.6e}}}",
            f"Rnode{index} node_src{index} pin{index} {NODE_OHM:g}",
            f"Xpad{index} pin{index} 0 pad",
            f"Rsample{index} sample_src sample{index} {SOURCE_OHM:g}",
            f"Xcmp{index} pin{index} pin{index} ref{index} 0 swap sample{index} high{index} vdd 0 {name}",
        ]
        # the hold latch starts from a held decision, not from its balance point
        lines.append(f".ic v(xcmp{index}.dec)=0 v(xcmp{index}.decb)={{vdd}}")
        control.append(f"meas tran decision{index} find v(high{index}) at={stop - 10e-12:.4e}")
    lines = lines[:2] + [text for text, _ in texts.values()] + lines[2:]
    lines.append(f".tran 1p {stop:.4e} 0 2p")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def read_decisions(log, count, vdd):
    """Decisions of COUNT copies from a log: high above 80% of VDD, low under 20%, else an error."""
    found = spicerun.measures(log)
    out = []
    for index in range(count):
        name = f"decision{index}"
        if name not in found:
            raise spicerun.SimulationError(f"no result for {name}")
        value = found[name]
        if 0.2 * vdd < value < 0.8 * vdd:
            raise spicerun.SimulationError(f"{name} is unresolved at {value:.3f} V")
        out.append(value > vdd / 2)
    return out


def comparator_offsets(ctx, seeds=SEEDS, workers=WORKERS):
    """Offset in volts, and both swap thresholds, of the seeded comparator copies, per seed.

    Each copy sees the reference from its own zq_reference and the pin from a
    source behind the ZQ node's impedance, with select at the pin.
    """
    seeds = list(seeds)
    vdd = float(ctx.params["vdd"])
    folders = {swap: Path(ctx.folder) / "offsets" / f"swap{swap}" for swap in (0, 1)}
    steps = iter(range(STEPS))

    # entry i of a level list is seed i % len(seeds) in swap state (i // len(seeds)) % 2
    def decide(levels):
        step = next(steps)
        levels = np.asarray(levels, dtype=float)
        where = {swap: [index for index in range(len(levels)) if (index // len(seeds)) % 2 == swap]
                 for swap in (0, 1)}
        jobs = []
        for swap, indices in where.items():
            copies = [seeds[index % len(seeds)] for index in indices]
            deck = decision_deck(ctx, copies, levels[indices], swap)
            jobs.append(lambda deck=deck, swap=swap, count=len(copies): read_decisions(
                spicerun.run_deck(folders[swap], f"step{step}", deck), count, vdd))
        decided = spicerun.run_parallel(jobs, workers)
        out = [False] * len(levels)
        for swap, indices in where.items():
            for index, value in zip(indices, decided[swap]):
                out[index] = value
        return out

    return split_swaps(bisect(decide, 2 * len(seeds)), seeds)


# transistor ZQ block

def check_compares(pu_results, pd_results, pu_code, pd_code):
    """Compares one code either side of every search result, in both swap states.

    Each is (select, swap, zq_pu_code, zq_pd_code). The pull-up search holds
    zq_pd_code at the pull-down result, and the pull-down search holds
    zq_pu_code, which both pull-up replicas take, at the pull-up result, as
    the logic does.
    """
    out = []
    for select, results in ((0, pu_results), (1, pd_results)):
        if len(results) != 2:
            raise ValueError("each search has two swap results")
        near = {legs.check_code(result) + step for result in results for step in (-1, 0, 1)}
        codes = sorted(near & set(range(zq.CODES)))
        for code in codes:
            for swap in (0, 1):
                out.append((select, swap, code, pd_code) if select == 0 else (select, swap, pu_code, code))
    return out


def compare_times(index):
    """Start, zq_sample rise and end of compare INDEX, as the logic clocks them."""
    start = LEAD + index * 2 * CORE + CLOCK_TO_Q
    return start, start + CORE, start + 2 * CORE


def seeded_level(ctx, seed):
    """The seed's comparator copy and a copy of the ZQ level, zq_calibration_sSEED, that places it."""
    netlist = ctx.netlist.read_text()
    copy, name = mismatch.seeded_copy(netlist, "zq_comparator", seed)
    level = LEVEL.read_text().replace(".subckt zq_calibration ", f".subckt zq_calibration_s{seed} ")
    level = level.replace(" zq_comparator\n", f" {name}\n")
    if name not in level:
        raise ValueError("the ZQ level places no zq_comparator")
    return copy.rstrip() + "\n" + level.rstrip()


SUPPLIES = {"vdd": "vdd", "vddq": "vddq", "vss": "0"}
CODE_PORT = re.compile(r"(zq_pu|zq_pd|pu|pd)([0-4])")


def level_ports(text=None):
    """Ports of the ZQ level's .subckt line, in order."""
    text = LEVEL.read_text() if text is None else text
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].startswith("zq_calibration"):
            return words[2:]
    raise ValueError("the ZQ level has no .subckt zq_calibration line")


def block_pins(ports, codes, nets):
    """Nets of the ZQ block's PORTS, in order.

    A code port (zq_pu3, pd0, ...) takes its bit of CODES[bus], a code or a
    net prefix; zq_pu and zq_pd are the logic's ZQ pins, pu and pd the
    slice's code pins. Every other port takes its net from NETS or the
    supplies. A port with no net fails, so the deck follows the level's wiring.
    """
    out = []
    for port in ports:
        match = CODE_PORT.fullmatch(port)
        if match:
            if match[1] not in codes:
                raise ValueError(f"the ZQ block's port {port} has no code")
            value, bit = codes[match[1]], int(match[2])
            out.append(f"{value}{bit}" if isinstance(value, str) else ("vdd" if legs.check_code(value) >> bit & 1 else "0"))
        elif port in nets:
            out.append(nets[port])
        elif port in SUPPLIES:
            out.append(SUPPLIES[port])
        else:
            raise ValueError(f"no net for the ZQ block's port {port}")
    return " ".join(out)


def check_head(ctx, seed, title, sample_at=0.05e-9):
    """Lines of a check deck before its blocks: the seed's level, the supplies and one zq_sample edge."""
    return [title, ctx.includes().rstrip(), seeded_level(ctx, seed),
            "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}",
            f"Vsample sample_src 0 pwl(0 0 {sample_at:.4e} 0 {sample_at + EDGE:.4e} {{vdd}})"]


def check_lines(subckt, ports, compares, stop=0.3e-9):
    """One settled ZQ block for each of COMPARES, (select, swap, codes), clocked once together."""
    lines, control = [], [".control", "run"]
    for index, (select, swap, codes) in enumerate(compares):
        nets = {"zq_pin": f"pin{index}", "zq_select": "vdd" if select else "0", "zq_swap": "vdd" if swap else "0",
                "zq_sample": f"sample{index}", "zq_high": f"high{index}"}
        lines += [f"Rsample{index} sample_src sample{index} {SOURCE_OHM:g}",
                  f"Xzq{index} {block_pins(ports, codes, nets)} {subckt}",
                  f"Rzq{index} pin{index} 0 {PIN_OHM:g}",
                  f"Cflop{index} high{index} 0 {{1f*cscale}}",
                  f".ic v(xzq{index}.xcmp.dec)=0 v(xzq{index}.xcmp.decb)={{vdd}}"]
        control.append(f"meas tran decision{index} find v(high{index}) at={stop - 10e-12:.4e}")
    lines.append(f".tran 1p {stop:.4e} 0 2p")
    return lines + control + [".endc", ".end"]


def check_deck(ctx, seed, sequence):
    """One settled ZQ block for each compare of SEQUENCE, (select, swap, zq_pu, zq_pd), all clocked once together."""
    compares = [(select, swap, {"zq_pu": zq_pu, "zq_pd": zq_pd})
                for select, swap, zq_pu, zq_pd in sequence]
    lines = check_head(ctx, seed, f"zq checks, seed {seed}")
    lines += check_lines(f"zq_calibration_s{seed}", level_ports(), compares)
    return "\n".join(lines) + "\n"


# the logic's first calibration from reset against the transistor block

def block_file(ctx, seed):
    """Write block.json in the run folder: what the logic bench needs to run the seed's ZQ block at one compare."""
    block = {"head": "\n".join(check_head(ctx, seed, f"zq compare, seed {seed}")),
             "subckt": f"zq_calibration_s{seed}", "ports": level_ports(),
             "vdd": float(ctx.params["vdd"]), "folder": str(Path(ctx.folder) / "compares")}
    path = Path(ctx.folder) / "block.json"
    path.write_text(json.dumps(block, indent=1) + "\n")
    return path


def block_answer(block, index, pins):
    """zq_high of the transistor ZQ block for compare INDEX at the logic's PINS, in a deck of its own.

    BLOCK is what block_file wrote. PINS holds zq_select, zq_swap,
    zq_pu_code, zq_pd_code and the slice's pu_code and pd_code.
    """
    codes = {"zq_pu": pins["zq_pu_code"], "zq_pd": pins["zq_pd_code"], "pu": pins["pu_code"], "pd": pins["pd_code"]}
    lines = [block["head"]] + check_lines(block["subckt"], block["ports"], [(pins["zq_select"], pins["zq_swap"], codes)])
    log = spicerun.run_deck(block["folder"], f"compare{index:02d}", "\n".join(lines) + "\n")
    return read_decisions(log, 1, block["vdd"])[0]


def first_calibration(ctx, seed, params_path):
    """The logic from reset through its first full calibration, every compare decided by the seed's block.

    Returns the codes file of that run and the driver and ODT at the codes
    that then reach the slice's pins.
    """
    codes = corner.train(params_path, Path(ctx.folder) / "train", block=block_file(ctx, seed))
    pins = {"pu_code": codes["pin_pu_code"], "pd_code": codes["pin_pd_code"]}
    return {"codes": codes, "driver": legs.driver_figures(ctx.child("driver"), codes=pins)}


def block_deck(ctx, seed, sequence):
    """The ZQ block with the seed's comparator, run through SEQUENCE of compares."""
    vdd = float(ctx.params["vdd"])
    lines = [f"zq block, seed {seed}", ctx.includes().rstrip(), seeded_level(ctx, seed),
             "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}"]

    # logic outputs, each changing one clock-to-output after its edge
    waves = {f"zq_pu{bit}": [] for bit in range(5)} | {f"zq_pd{bit}": [] for bit in range(5)}
    waves |= {"zq_select": [], "zq_swap": []}
    for select, swap, zq_pu, zq_pd in sequence:
        values = {f"zq_pu{bit}": zq_pu >> bit & 1 for bit in range(5)}
        values |= {f"zq_pd{bit}": zq_pd >> bit & 1 for bit in range(5)}
        values |= {"zq_select": select, "zq_swap": swap}
        for signal, value in values.items():
            waves[signal].append(value)
    for signal, values in waves.items():
        points = [(0.0, values[0] * vdd)]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                start = compare_times(index)[0]
                points += [(start - EDGE / 2, values[index - 1] * vdd), (start + EDGE / 2, values[index] * vdd)]
        lines.append(source(signal, points))
    sample = [(0.0, 0.0)]
    for index in range(len(sequence)):
        start, rise, _ = compare_times(index)
        sample += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (rise + CORE - EDGE / 2, vdd),
                   (rise + CORE + EDGE / 2, 0.0)]
    lines.append(source("zq_sample", sample))

    nets = {port: port for port in ("zq_pin", "zq_select", "zq_swap", "zq_sample", "zq_high")}
    pins = block_pins(level_ports(), {"zq_pu": "zq_pu", "zq_pd": "zq_pd"}, nets)
    lines.append(f"Xzq {pins} zq_calibration_s{seed}")
    lines.append(f"Rzq zq_pin 0 {PIN_OHM:g}")
    lines.append("Cflop zq_high 0 {1f*cscale}")
    lines.append(".ic v(xzq.xcmp.dec)=0 v(xzq.xcmp.decb)={vdd}")

    stop = compare_times(len(sequence))[0] + 0.1e-9
    lines.append(f".tran 1p {stop:.4e} 0 2p")
    probes = ["zq_high", "zq_sample", "xzq.xcmp.inp", "xzq.xcmp.inn"]
    control = [".control", "run", f"wrdata zq_block.txt {' '.join(f'v({probe})' for probe in probes)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", probes


def source(name, points):
    """A logic output behind its driver's resistance."""
    text = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"V{name} {name}_src 0 pwl({text})\nR{name} {name}_src {name} {SOURCE_OHM:g}"


def block_decisions(waves, count, vdd, settle_volts):
    """zq_high at the end of each of COUNT compares, and the timing of each compare.

    Returns (decisions, {node_settle_ns, decision_ns, compare_ns}). The node
    settles once the input difference stays within SETTLE_VOLTS of its value
    at the end of the compare, and the decision time runs from the zq_sample
    rise to the last crossing of zq_high at VDD/2 before the compare ends.
    """
    waves = spicerun.distinct_times(waves)
    time, high = waves["time"], waves["zq_high"]
    difference = waves["xzq.xcmp.inp"] - waves["xzq.xcmp.inn"]
    if time[-1] < compare_times(count - 1)[2]:
        raise spicerun.SimulationError("the run stops before the last compare ends")
    decisions, settle, decide, worst = [], 0.0, 0.0, 0.0
    toggled = 0
    for index in range(count):
        start, rise, end = compare_times(index)
        value = float(np.interp(end - 20e-12, time, high))
        if 0.2 * vdd < value < 0.8 * vdd:
            raise spicerun.SimulationError(f"compare {index}: zq_high unresolved at {value:.3f} V")
        decisions.append(value > vdd / 2)

        # the pair's kick at evaluation is left out, and the node must hold until the compare ends
        window = (time >= start) & (time <= end - EDGE) & ((time < rise - EDGE) | (time > rise + KICK))
        final = float(np.interp(end - EDGE, time, difference))
        away = time[window][np.abs(difference[window] - final) > settle_volts]
        node = (away[-1] - start) if away.size else 0.0
        if abs(float(np.interp(rise - EDGE, time, difference)) - final) > settle_volts:
            # still moving at the sample edge, so it counts as settled no earlier than the kick's end
            node = max(node, rise + KICK - start)

        edges_in = edges.crossings(time, high, vdd / 2)
        edges_in = edges_in[(edges_in > rise - EDGE) & (edges_in < end)]
        taken = (edges_in[-1] - rise) if edges_in.size else 0.0
        toggled += bool(edges_in.size)
        settle, decide = max(settle, node), max(decide, taken)
        worst = max(worst, max(node, CORE) + taken)
    if not toggled:
        raise spicerun.SimulationError("zq_high never changed inside a compare, so no decision time was seen")
    return decisions, {"node_settle_ns": settle * 1e9, "decision_ns": decide * 1e9, "compare_ns": worst * 1e9}


def judge(params, offset_lsb, common_volts, sequence, decisions, tolerance_lsb=TOLERANCE_LSB):
    """Checks and misses of the block's decisions against the model's comparator at the seed's offset.

    A decision may differ from the model's only where the model puts the
    node within TOLERANCE_LSB of the pin's LSB, plus the seed's common shift,
    of the threshold.
    """
    if len(sequence) != len(decisions):
        raise ValueError(f"{len(sequence)} compares but {len(decisions)} decisions")
    comparator = zq.Comparator(params, offset_lsb)
    lsb = zq.lsb_fraction(params)
    tolerance = tolerance_lsb * lsb + abs(common_volts) / float(params["vddq"])
    checks = misses = near = 0
    for (select, swap, zq_pu, zq_pd), decided in zip(sequence, decisions):
        node = zq.node_fraction(params, select, zq_pu, zq_pd)
        margin = node + (comparator.offset if swap == 0 else -comparator.offset) - 0.5
        checks += 1
        if abs(margin) <= tolerance:
            near += 1
        elif bool(decided) != (margin > 0):
            misses += 1
    return {"checks": checks, "misses": misses, "near": near}


def farther(values, nominal):
    """The value of VALUES (a dict) farther from NOMINAL."""
    if not values:
        raise ValueError("no value to choose from")
    numbers = {key: float(value) for key, value in values.items()}
    if not all(np.isfinite(value) for value in numbers.values()):
        raise ValueError("a value is not finite")
    return max(numbers.values(), key=lambda value: abs(value - nominal))


# the bench

def calibration(params, path, folder, offset_lsb):
    """The logic's ZQ codes on the model at OFFSET_LSB, with the model's own four swap results beside them."""
    codes = corner.train(path, folder, offset_lsb, zq_only=True)
    found = zq.calibrate(zq.Comparator(params, offset_lsb))
    found["logic"] = codes
    found["agrees"] = codes["pu_code"] == found["pu_code"] and codes["pd_code"] == found["pd_code"]
    return found


def timing_sequence(found):
    """Four compares that change a code, the swap and the select, as the logic's searches do."""
    pu, pd = found["logic"]["pu_code"], found["logic"]["pd_code"]
    first, second = found["pu_results"][0], found["pd_results"][0]
    return [(0, 0, first, pd), (0, 1, min(first + 1, zq.CODES - 1), pd),
            (1, 0, pu, second), (1, 1, pu, min(second + 1, zq.CODES - 1))]


def block_run(ctx, seed, params, found, offset, vdd):
    """Checks of the seed's block against the model, then the timing of a short run of compares."""
    sequence = check_compares(found["pu_results"], found["pd_results"], found["logic"]["pu_code"],
                              found["logic"]["pd_code"])
    log = ctx.run("zq_checks", check_deck(ctx, seed, sequence))
    decisions = read_decisions(log, len(sequence), vdd)
    offset_lsb = offset["offset"] / float(params["vddq"]) / zq.lsb_fraction(params)
    verdict = judge(params, offset_lsb, offset["common"], sequence, decisions)

    timing = timing_sequence(found)
    deck, probes = block_deck(ctx, seed, timing)
    ctx.run("zq_block", deck)
    waves = spicerun.read_wrdata(Path(ctx.folder) / "zq_block.txt", probes)
    settle = SETTLE_LSB * zq.lsb_fraction(params) * float(params["vddq"])
    _, times = block_decisions(waves, len(timing), vdd, settle)
    return verdict | times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    args, ctx = spicerun.bench_context(parser, argv, CELLS)
    started = time.monotonic()
    vdd, vddq = float(ctx.params["vdd"]), float(ctx.params["vddq"])
    figures = {}

    # comparator offset over the seeds
    spicerun.progress(f"comparator offset over seeds {SEEDS[0]} to {SEEDS[-1]} at {ctx.corner}")
    offsets, leg_tables = spicerun.run_parallel([lambda: comparator_offsets(ctx),
                                                 lambda: legs.characterise(ctx.child("legs"))], 2)
    plus, minus = worst_seeds(offsets)
    values = np.array([entry["offset"] for entry in offsets.values()])
    commons = np.array([entry["common"] for entry in offsets.values()])

    # leg tables and the LSB at the pin
    params = corner.conditions(ctx) | {"legs": leg_tables}
    path = Path(ctx.folder) / "legs.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    lsb = zq.lsb_fraction(params)
    to_lsb = 1 / (vddq * lsb)
    figures.update(
        seed_count=len(offsets),
        comparator_offset_mv=1e3 * np.max(np.abs(values)),
        comparator_offset_lsb=np.max(np.abs(values)) * to_lsb,
        comparator_sigma_mv=1e3 * np.std(values, ddof=1),
        comparator_common_mv=1e3 * commons[np.argmax(np.abs(commons))],
        lsb_mv=1e3 * lsb * vddq,
        worst_plus_seed=plus,
        worst_minus_seed=minus,
        pin_ohm=PIN_OHM,
    )

    # the logic's calibration on the model with each worst seed's offset
    seeds = {"plus": plus, "minus": minus}
    with ThreadPoolExecutor(2) as pool:
        futures = {sign: pool.submit(calibration, params, path, Path(ctx.folder) / f"train_{sign}",
                                     offsets[seed]["offset"] * to_lsb) for sign, seed in seeds.items()}
        found = {sign: future.result() for sign, future in futures.items()}

    # the transistor block at those codes, and the driver and ODT
    blocks = spicerun.run_parallel(
        [lambda sign=sign: block_run(ctx.child(f"block_{sign}"), seeds[sign], params, found[sign],
                                     offsets[seeds[sign]], vdd) for sign in seeds], WORKERS)
    drivers = spicerun.run_parallel(
        [lambda sign=sign: legs.driver_figures(ctx.child(f"driver_{sign}"), codes=found[sign]["logic"])
         for sign in seeds], WORKERS)
    firsts = spicerun.run_parallel(
        [lambda sign=sign: first_calibration(ctx.child(f"first_{sign}"), seeds[sign], path) for sign in seeds], WORKERS)
    blocks, drivers, firsts = dict(zip(seeds, blocks)), dict(zip(seeds, drivers)), dict(zip(seeds, firsts))

    spread = 0
    errors = []
    for sign, seed in seeds.items():
        codes, run = found[sign]["logic"], found[sign]
        pu_error = zq.error_lsb(params, "pu", codes["pu_code"], PIN_OHM)
        pd_error = zq.error_lsb(params, "pd", codes["pd_code"], PIN_OHM)
        errors += [pu_error, pd_error]
        spread = max(spread, abs(run["pu_results"][0] - run["pu_results"][1]),
                     abs(run["pd_results"][0] - run["pd_results"][1]))
        figures.update({
            f"{sign}_offset_mv": 1e3 * offsets[seed]["offset"],
            f"{sign}_offset_lsb": offsets[seed]["offset"] * to_lsb,
            f"{sign}_pu_code": codes["pu_code"],
            f"{sign}_pd_code": codes["pd_code"],
            f"{sign}_pu_swap0": run["pu_results"][0],
            f"{sign}_pu_swap1": run["pu_results"][1],
            f"{sign}_pd_swap0": run["pd_results"][0],
            f"{sign}_pd_swap1": run["pd_results"][1],
            f"{sign}_flags": len(codes["status"]),
            f"{sign}_pu_error_lsb": pu_error,
            f"{sign}_pd_error_lsb": pd_error,
            f"{sign}_checks": blocks[sign]["checks"],
            f"{sign}_misses": blocks[sign]["misses"],
            f"{sign}_near": blocks[sign]["near"],
            f"{sign}_compare_ns": blocks[sign]["compare_ns"],
            f"{sign}_node_settle_ns": blocks[sign]["node_settle_ns"],
            f"{sign}_decision_ns": blocks[sign]["decision_ns"],
        })
        for name in NOMINAL:
            figures[f"{sign}_{name}"] = drivers[sign][name]
        first = firsts[sign]["codes"]
        figures.update({
            f"first_{sign}_pu_code": first["pin_pu_code"],
            f"first_{sign}_pd_code": first["pin_pd_code"],
            f"first_{sign}_compares": len(first["compares"]),
            f"first_{sign}_flags": len(first["status"]),
        })
        for name in NOMINAL:
            figures[f"first_{sign}_{name}"] = firsts[sign]["driver"][name]
    for name, nominal in NOMINAL.items():
        figures[name] = farther({sign: drivers[sign][name] for sign in seeds}, nominal)
        figures[f"first_{name}"] = farther({sign: firsts[sign]["driver"][name] for sign in seeds}, nominal)
    figures.update(
        zq_error_lsb=max(abs(value) for value in errors),
        swap_spread_codes=spread,
        flags=sum(len(found[sign]["logic"]["status"]) for sign in seeds),
        logic_model_disagreements=sum(not found[sign]["agrees"] for sign in seeds),
        checks=sum(blocks[sign]["checks"] for sign in seeds),
        misses=sum(blocks[sign]["misses"] for sign in seeds),
        compare_ns=max(blocks[sign]["compare_ns"] for sign in seeds),
        bench_minutes=(time.monotonic() - started) / 60,
    )
    spicerun.progress(f"figures from schematic transistors at {ctx.corner}, codes from the logic on the model "
                      "of these leg tables, and first_ codes from the logic against the transistor ZQ block")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
