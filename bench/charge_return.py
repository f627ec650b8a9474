"""Threshold of the far rise and fall slicers in the lane, with the charge return on and off."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import byte  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from edges import crossings  # noqa: E402

CELLS = ["vref_ladder", "slicer", "demux1to2", "pad"]
CORNERS = ("tt", "ss", "ff", "ss_rc_low", "ff_rc_high")
WORKERS = 2
VREF_CODE = 34  # trained code of the lane at tt, ss and ff
START = 300e-12  # first rise-group clock edge at the source
WARMUP_CYCLES = 4
# At the sampling instant the sixteen slicers pull the far tap 2 to 9 mV low,
# so the sweep reaches further down than up.
SWEEP = np.round(np.arange(-16e-3, 6.01e-3, 1e-3), 6)
DQ_OHM = 40
CLOCK_EDGE = 20e-12
READ_AFTER = 200e-12
WAVES = ["dq", "vref", "ck_rise", "ck_fall", "out_rise", "out_fall"]


def static_level(ctx, code=VREF_CODE):
    """VrefDQ of the ladder alone at CODE, from an operating point."""
    deck = (f"VrefDQ ladder at code {code}\n{ctx.includes()}Vddq vddq 0 {{vddq}}\nVtie vtie 0 {{vdd}}\n"
            f"Xladder {byte.code_nodes(code, 6)} {byte.code_nodes(code, 6)} vref vref_low vddq 0 vref_ladder\n"
            ".control\nop\nlet level = v(vref)\nprint level\n.endc\n.end\n")
    found = spicerun.measures(ctx.run(f"ladder_{code}", deck))
    if "level" not in found:
        raise spicerun.SimulationError(f"no ladder level in {ctx.folder}")
    return found["level"]


def sweep_levels(sweep=SWEEP, warmup=WARMUP_CYCLES):
    """DQ offsets for every strobe cycle: WARMUP at the bottom, then up and back down."""
    return np.concatenate([np.full(warmup, sweep[0]), sweep, sweep[::-1]])


def staircase(level, offsets, start=START):
    """DQ source points, one level a cycle, each step half a UI ahead of the cycle's rise-group edge."""
    points = [(0.0, level + offsets[0])]
    for index in range(1, len(offsets)):
        if offsets[index] != offsets[index - 1]:
            edge = start + index * byte.TCK - byte.UI / 2
            points += [(edge - 10e-12, level + offsets[index - 1]), (edge + 10e-12, level + offsets[index])]
    return points


def clock_source(name, first):
    """A strobe-edge source behind 50 ohm, rising at FIRST and every tCK after it."""
    high = byte.UI - CLOCK_EDGE
    return (f"V{name} {name}_src 0 pulse(0 {{vdd}} {first * 1e12:.2f}p {CLOCK_EDGE * 1e12:.0f}p "
            f"{CLOCK_EDGE * 1e12:.0f}p {high * 1e12:.2f}p {byte.TCK * 1e12:.0f}p)\n"
            f"R{name} {name}_src {name} 50\n")


def leaf(clock, name):
    """Two leaf inverters of the strobe tree from CLOCK to slicer clock NAME."""
    return (f"N{name}_ip {name}_mid {clock} vdd vdd pmos_lvt l=20n nfin=2\n"
            f"N{name}_in {name}_mid {clock} 0 0 nmos_lvt l=20n nfin=2\n"
            f"N{name}_dp {name} {name}_mid vdd vdd pmos_lvt l=20n nfin=4\n"
            f"N{name}_dn {name} {name}_mid 0 0 nmos_lvt l=20n nfin=4\n"
            f"C{name}_wm {name}_mid 0 {{0.15f*wire*cscale}}\nC{name}_wc {name} 0 {{0.15f*wire*cscale}}\n")


def threshold_deck(ctx, neutral, level, wave_file, offsets=None):
    """The byte's sixteen slicers on the VrefDQ tree, the far pair's DQ on a slow staircase."""
    offsets = sweep_levels() if offsets is None else offsets
    cycles = len(offsets)
    vddq = ctx.params["vddq"]
    stop = START + (cycles + 0.5) * byte.TCK

    deck = f"charge return threshold, kn={neutral}\n{byte.OPTIONS}{ctx.includes()}{byte.TOLERANCES}"
    deck += "Vdd vdd 0 {vdd}\nVddq vddq 0 {vddq}\nVtie vtie 0 {vdd}\n"

    # strobe edges, rise group then fall group half a tCK later
    deck += clock_source("strobe_r", START)
    deck += clock_source("strobe_f", START + byte.UI)

    # VrefDQ ladder and spine, as in the lane
    deck += byte.vref_spine(VREF_CODE, "vddq", "0")

    # far slice on its staircase through the pad
    far = byte.SLICES - 1
    deck += byte.source("dq", "dq", staircase(level, offsets), DQ_OHM)
    deck += "Xpad dq 0 pad\n"
    for group in ("rise", "fall"):
        deck += leaf(f"strobe_{group[0]}", f"ck_{group}{far}")
        deck += (f"Xslicer_{group} dq vref{far} ck_{group}{far} out_{group} out_{group}_b vdd 0 "
                 f"slicer kn={neutral}\n")
        deck += f"Xdemux_{group} out_{group} 0 {group}_a {group}_b vdd 0 demux1to2\n"

    # other seven slices, PRBS at the pad level
    bits = 2 * cycles + 2
    for index in range(far):
        data = measure.prbs7(bits, byte.LOAD_SEEDS[index])
        points = byte.nrz(data, START - byte.UI / 2, byte.UI, 0.0, vddq, byte.EDGE, vddq)
        deck += byte.source(f"load{index}", f"load_dq{index}", points, 40)
        deck += f"Cload_dq{index} load_dq{index} 0 200f\n"
        for group in ("rise", "fall"):
            deck += leaf(f"strobe_{group[0]}", f"ck_{group}{index}")
            deck += (f"Xload_{group}{index} load_dq{index} vref{index} ck_{group}{index} "
                     f"load_{group}_p{index} load_{group}_n{index} vdd 0 slicer kn={neutral}\n")

    deck += f".tran 0.5p {stop * 1e12:.0f}p 0 {byte.LANE_STEP}\n.control\nrun\n"
    deck += (f"wrdata {wave_file} v(dq) v(vref{far}) v(ck_rise{far}) v(ck_fall{far}) "
             "v(out_rise) v(out_fall)\n.endc\n.end\n")
    return deck


def cycle_decisions(time, clock, out, level_wave, vdd, first, count):
    """DQ level at each rising CLOCK edge past FIRST, and the decision read READ_AFTER it.

    Returns COUNT levels and decisions. An output still between the rails when
    it is read voids the run.
    """
    edges = crossings(time, clock, vdd / 2, 1)
    edges = edges[(edges > first) & (edges + READ_AFTER < time[-1])]
    if edges.size < count:
        raise ValueError(f"{edges.size} clock edges after {first:.3g} s, expected {count}")
    edges = edges[:count]
    outputs = np.interp(edges + READ_AFTER, time, out)
    if np.any(np.abs(outputs - vdd / 2) < vdd / 4):
        raise ValueError("a slicer output is still between the rails when it is read")
    return np.interp(edges, time, level_wave), outputs > vdd / 2


def split_level(levels, decisions):
    """The level that best splits DECISIONS into zeros below it and ones above it.

    A flip that wanders over a few levels (kick from the other slicers, or a
    different flip on the way up and down) gives the middle of the levels
    that split the decisions equally well.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 4:
        raise ValueError("levels and decisions must be equal 1-D arrays of four or more")
    if decisions.dtype != bool:
        raise ValueError("decisions must be booleans")
    if not np.all(np.isfinite(levels)):
        raise ValueError("non-finite level")
    lowest = levels == levels.min()
    highest = levels == levels.max()
    if decisions[lowest].any() or not decisions[highest].all():
        raise ValueError("the levels do not bracket the flip")
    steps = np.unique(levels)
    candidates = 0.5 * (steps[1:] + steps[:-1])
    misses = np.array([np.count_nonzero(decisions & (levels < c)) + np.count_nonzero(~decisions & (levels > c))
                       for c in candidates])
    best = candidates[misses == misses.min()]
    return 0.5 * (best.min() + best.max())


def thresholds(wave, vdd, static, cycles=None):
    """Threshold of the far rise and fall slicers against STATIC, over the sweep cycles."""
    offsets = sweep_levels() if cycles is None else cycles
    first = START + WARMUP_CYCLES * byte.TCK - byte.UI / 2
    count = len(offsets) - WARMUP_CYCLES
    found = {}
    for group in ("rise", "fall"):
        levels, decided = cycle_decisions(wave["time"], wave[f"ck_{group}"], wave[f"out_{group}"],
                                          wave["dq"] - static, vdd, first, count)
        found[group] = split_level(levels, decided)
    return found


def run_one(ctx, neutral, static):
    """Thresholds at one corner and one kn, in its own folder."""
    child = ctx.child(f"kn{neutral}")
    wave_file = Path(child.folder) / "threshold.txt"
    if wave_file.exists():
        wave_file.unlink()
    started = time.monotonic()
    child.run("threshold", threshold_deck(child, neutral, static, wave_file), timeout=3600)
    wave = spicerun.distinct_times(spicerun.read_wrdata(wave_file, WAVES))
    found = thresholds(wave, ctx.params["vdd"], static)
    found["minutes"] = (time.monotonic() - started) / 60
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build" / "charge_return"))
    args = parser.parse_args(argv)
    corners = [spicerun.check_corner(name) for name in args.corners.split(",")]

    contexts = {name: spicerun.Context(folder=Path(args.folder) / name, corner=name, cells=CELLS)
                for name in corners}
    statics = {name: static_level(ctx) for name, ctx in contexts.items()}
    jobs = [(name, neutral) for name in corners for neutral in (1, 0)]
    results = spicerun.run_parallel(
        [lambda name=name, neutral=neutral: run_one(contexts[name], neutral, statics[name])
         for name, neutral in jobs], workers=WORKERS)
    found = dict(zip(jobs, results))

    print("In-lane threshold of the far slicers against the static VrefDQ (mV), schematic transistors")
    print(f"{'corner':<12}{'static V':>9}{'rise on':>9}{'rise off':>9}{'fall on':>9}{'fall off':>9}"
          f"{'rise on-off':>12}{'fall on-off':>12}{'minutes':>9}")
    for name in corners:
        on, off = found[(name, 1)], found[(name, 0)]
        print(f"{name:<12}{statics[name]:>9.4f}"
              + "".join(f"{1e3 * value:>9.2f}" for value in (on["rise"], off["rise"], on["fall"], off["fall"]))
              + f"{1e3 * (on['rise'] - off['rise']):>12.2f}{1e3 * (on['fall'] - off['fall']):>12.2f}"
              + f"{max(on['minutes'], off['minutes']):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
