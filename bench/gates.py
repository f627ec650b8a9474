"""Gate benches: the logic's launch of gate_open and tx_data, and the gate over channel delay.

    python3 bench/gates.py launch    early and late launches of gate_open and tx_data (the `launch` bench)
    python3 bench/gates.py sweep     a trained read burst at each of 11 channel delays, 0 to 500 ps

Under signoff the corner comes from the environment; elsewhere give
--corner NAME and, optionally, --folder DIR.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import legs  # noqa: E402
import mux  # noqa: E402
import spicerun  # noqa: E402
import strobe  # noqa: E402

EARLY = 40e-12
LATE = 150e-12
SWEEP_STEP = 50e-12
SWEEP_STEPS = 11
LAUNCH_CELLS = ["clock_buffer", "divider", "dqs_gate", "mux4to2", "mux2to1"]


def edge_index(events, times):
    """For each time, how many of EVENTS came before it."""
    events = np.sort(np.asarray(events, dtype=float))
    return np.searchsorted(events, np.asarray(times, dtype=float))


def edge_moves(strobe_edges, first, second):
    """Strobe edges between matching events of two runs, worst over the events.

    FIRST and SECOND hold the times of the same events (the gate's first
    and last output edge, say) in two runs. Returns how many strobe edges
    the worse event moved by, 0 when every event stayed between the same
    two strobe edges.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ValueError("the two runs must give the same, non-zero number of events")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("non-finite event time")
    moved = np.abs(edge_index(strobe_edges, second) - edge_index(strobe_edges, first))
    return int(moved.max())


def gate_launch(ctx, folder=None):
    """The first and last strobe edge through two gates, gate_open launched early and late.

    The strobe toggles every UI from before the open to after the close,
    both gates see it, and gate_open rises and falls EARLY or LATE after
    the same tx_clk rises.
    """
    folder = Path(folder or Path(ctx.folder) / "gate_launch")
    first = strobe.tx_rises(ctx, folder, strobe.SHORT_RESET, strobe.SHORT_RAMP)[0]
    open_rise, close_rise = first + 2 * strobe.TCK, first + 8 * strobe.TCK
    high = "{vdd}"
    points = [(0.0, 0)]
    time = first + 60e-12
    while time < close_rise + 1.6e-9:
        points += [(time - 10e-12, 0), (time + 10e-12, high),
                   (time + strobe.UI - 10e-12, high), (time + strobe.UI + 10e-12, 0)]
        time += strobe.TCK
    gates = {name: (strobe._gate_open(open_rise + delay, close_rise + delay), 1, 2)
             for name, delay in (("early", EARLY), ("late", LATE))}
    probes = ["strobe", "out_early", "out_late"]
    stop = close_rise + 1.5e-9
    deck = strobe._gate_deck(ctx, "gate_launch", gates, points, stop, probes)
    wave = strobe._run(folder, "gate_launch", deck, probes)
    time = wave["time"]
    level = ctx.params["vdd"] / 2
    strobe_edges = np.concatenate(strobe.edges(time, wave["strobe"], level))
    events = {}
    for name in gates:
        rising, falling = strobe.edges(time, wave[f"out_{name}"], level)
        rising, falling = rising[rising > first], falling[falling > first]
        if rising.size == 0 or falling.size == 0:
            raise spicerun.SimulationError(f"gate launch {name}: no strobe edge passed")
        events[name] = [rising[0], falling[-1]]
    return {
        "launch_edge_moves": edge_moves(strobe_edges, events["early"], events["late"]),
        "launch_open_shift_ps": (events["late"][0] - events["early"][0]) * 1e12,
        "launch_close_shift_ps": (events["late"][1] - events["early"][1]) * 1e12,
    }


def launch(ctx):
    """Gate and serialiser launched early and late, on two ngspice processes."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        late = pool.submit(mux.measure, ctx, mux.LAUNCH_WORDS, LATE, Path(ctx.folder) / "tx_late")
        figures = gate_launch(ctx)
        early = mux.measure(ctx, mux.LAUNCH_WORDS, EARLY, Path(ctx.folder) / "tx_early")
        figures.update(mux.launch_figures(early, late.result()))
    return figures


def sweep(ctx, steps=SWEEP_STEPS, step=SWEEP_STEP):
    """One trained read burst for each channel delay, two at a time."""
    pu_code = legs.choose_code(legs.leg_table(ctx)["up"])
    raw = strobe.measured(ctx, pu_code)
    delays = step * np.arange(steps)

    def burst(delay):
        name = f"burst{delay * 1e12:.0f}"
        return strobe.read_burst(ctx, pu_code, raw, extra_delay=delay, bits=16, name=name)

    with ThreadPoolExecutor(max_workers=2) as pool:
        bursts = list(pool.map(burst, delays))
    return delays, bursts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["launch", "sweep"])
    args, ctx = spicerun.bench_context(
        parser, argv, lambda args: LAUNCH_CELLS if args.bench == "launch" else strobe.CELLS)

    if args.bench == "launch":
        strobe._print(launch(ctx))
        return

    delays, bursts = sweep(ctx)
    for delay, burst in zip(delays, bursts):
        label = f"delay{delay * 1e12:.0f}"
        strobe._print({
            f"{label}_open_phase": burst["positions"]["phase"],
            f"{label}_close_phase": burst["positions"]["close_phase"],
            f"{label}_open_positions": burst["positions"]["open_positions"],
            f"{label}_nibbles": burst["nibbles"],
            f"{label}_extra_edges": burst["extra_edges"],
            f"{label}_restart_lead_ps": burst["restart"]["lead_ps"],
            f"{label}_bad": burst["bad"],
        })
    strobe._print({
        "bad_bursts": sum(burst["bad"] for burst in bursts),
        "bursts": len(bursts),
        "extra_edges": sum(abs(burst["extra_edges"]) for burst in bursts),
        "min_restart_lead_ps": min(burst["restart"]["lead_ps"] for burst in bursts),
    })


if __name__ == "__main__":
    main()
