#!/usr/bin/env python3
"""The wires bench: strobe path, delay line and slicers with doubled wire loads, and how the model's eye moves.

    python3 bench/wires.py [--corner tt] [--folder DIR]
    python3 bench/wires.py --curve doc/delay_line_wires.png [--folder DIR]
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE))

import corner  # noqa: E402
import legs  # noqa: E402
import model  # noqa: E402
import spicerun  # noqa: E402
import strobe  # noqa: E402

CELLS = corner.CELLS
WIRE = 2
EYE_FIGURES = {"margin": ("margin_ps", "margin_move_ps"), "height": ("eye_height_1e12_mv", "height_move_mv")}
TRAINING_FIGURES = ("status_flags", "deskew_margin_ps")


def moves(plain, wired):
    """Change of the model's margin and height from PLAIN (wire=1) to WIRED (wire=2).

    Each argument holds margin_ps and eye_height_1e12_mv as model.figures
    gives them. A move is the wired figure less the plain one, so a margin
    lost to the wires is negative.
    """
    out = {}
    for figure, move in EYE_FIGURES.values():
        values = []
        for label, figures in (("wire=1", plain), ("wire=2", wired)):
            if figure not in figures:
                raise ValueError(f"{label}: the model gave no {figure}")
            value = figures[figure]
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
                raise ValueError(f"{label}: {figure} is {value!r}, not a number")
            values.append(float(value))
        out[move] = values[1] - values[0]
    return out


def trained(params, folder, wire):
    """Model figures with the codes that the logic trains on the model of PARAMS."""
    path = corner.save(params, folder / "params.json")
    _, runs = corner.train_both_signs(path, folder)
    for sign, codes in runs.items():
        spicerun.progress(f"wire={wire:g}: trained with offset {sign * corner.ZQ_OFFSET_LSB:+g} LSB, "
                          f"vref_code {codes['vref_code']}, dqs_code {codes['dqs_code']}, "
                          f"flags {', '.join(codes['status']) or 'none'}")
    flags = max(len(codes["status"]) for codes in runs.values())
    return model.figures(params, runs, folder) | {"status_flags": flags}


def blocks(ctx, leg_part):
    """The model's block parameters at ctx's wire factor, and the strobe path's raw measurements.

    LEG_PART holds the leg tables, which are DC resistances that no wire
    load moves, so they are measured once at wire=1 for both runs.
    """
    spicerun.progress(f"wires: blocks at {ctx.corner} with wire={ctx.wire:g}")
    params = corner.characterise(ctx, leg_part=leg_part)
    params["source"] += f", wire={ctx.wire:g}"
    odt_code = legs.choose_code(np.array(params["legs"]["pu_ohm"]))
    return params, strobe.measured(ctx, odt_code)


# code-to-delay curve of the line alone

CURVE_CORNERS = ("ss", "ff")
UNIT = re.compile(r"^Cu(\d+) (u\d+) vss \{0\.15f\*cscale\}.*$", re.MULTILINE)
UNITS = 14


def unit_wires(netlist):
    """NETLIST with each fine unit's capacitor replaced by a wire load of 0.15f*wire*cscale.

    At wire=1 the line is unchanged, because the unit capacitor stands for
    exactly that wire load.
    """
    text, count = UNIT.subn(r"Cwu\1 \2 vss {0.15f*wire*cscale}", netlist)
    if count != UNITS:
        raise ValueError(f"found {count} fine unit capacitors of 0.15f*cscale, expected {UNITS}")
    return text


def wrap_error(delays):
    """Largest difference (ps) between a wrap from fine code 7 to the next tap and the mean step."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (strobe.CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {strobe.CODES} finite delays, got shape {delays.shape}")
    steps = np.diff(delays)
    mean = (delays[-1] - delays[0]) / (strobe.CODES - 1)
    return float(np.max(np.abs(steps[strobe.STEPS - 1::strobe.STEPS] - mean)) * 1e12)


def curve_figures(sweep):
    """Step, range and wrap error of each edge of a full sweep of the line."""
    figures = {}
    for edge in ("rise", "fall"):
        step, span = strobe.step_and_range(sweep[edge])
        figures |= {f"{edge}_step_ps": step, f"{edge}_range_ui": span, f"{edge}_wrap_error_ps": wrap_error(sweep[edge])}
    return figures


def line_sweep(ctx, netlist):
    """Full sweep of the line alone, both edges, against its own code 0, and its table error.

    The table error is the delay bench's, between the sweep and the tables
    of 16 taps and 8 fine steps.
    """
    Path(ctx.netlist).write_text(netlist)
    timing = strobe.calibrate(ctx, ctx.folder / "calibrate")
    line = strobe.full_sweep(ctx, timing, ctx.folder / "sweep")
    taps = strobe.line_codes(ctx, timing, strobe.TAP_CODES, ctx.folder / "taps", "taps")
    fine = strobe.line_codes(ctx, timing, strobe.FINE_CODES, ctx.folder / "fine", "fine")
    sweep = {edge: np.asarray(line[edge]) - line[edge][0] for edge in ("rise", "fall")}
    tables = strobe.compose_line(taps, fine, {"rise": 0.0, "fall": 0.0})
    return sweep, strobe.table_error(tables, sweep)


CASES = (("present", 1), ("present", WIRE), ("unit wires", WIRE))


def curves(folder):
    """Sweeps of the present line at wire=1 and 2, and of the line with unit wires at wire=2, at each corner."""
    plain = spicerun.cell_netlist(["delay_line"])
    variants = {"present": plain, "unit wires": unit_wires(plain)}
    jobs, keys = [], []
    for name in CURVE_CORNERS:
        for form, wire in CASES:
            label = f"{name}_{form.replace(' ', '_')}_wire{wire}"
            ctx = spicerun.Context(folder=Path(folder) / label, corner=name, cells=["delay_line"]).wired(wire)
            jobs.append(lambda ctx=ctx, text=variants[form]: line_sweep(ctx, text))
            keys.append((name, form, wire))
    spicerun.progress(f"wires: {len(jobs)} full sweeps of the line alone")
    return dict(zip(keys, spicerun.run_parallel(jobs, workers=2)))


def curve_plot(path, sweeps, zoom=32, limit_ps=8.0):
    """Delay of the first ZOOM codes and the step between adjacent codes, one column a corner. Small PNG."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 5.6), dpi=80)
    styles = {("present", 1): ("tab:blue", "wire=1"), ("present", WIRE): ("tab:green", f"wire={WIRE}"),
              ("unit wires", WIRE): ("tab:red", f"wire={WIRE}, unit wires")}
    columns = len(CURVE_CORNERS)
    for index, name in enumerate(CURVE_CORNERS):
        delay = figure.add_subplot(2, columns, index + 1)
        step = figure.add_subplot(2, columns, columns + index + 1)
        for (form, wire), (color, label) in styles.items():
            for edge, line in (("rise", "-"), ("fall", "--")):
                values = np.asarray(sweeps[(name, form, wire)][edge]) * 1e12
                delay.plot(np.arange(zoom), values[:zoom], color=color, linestyle=line, linewidth=0.9,
                           marker=".", markersize=2, label=f"{label}, {edge}")
                step.plot(np.arange(1, values.size), np.diff(values), color=color, linestyle=line, linewidth=0.8)
        for bound in (-limit_ps, limit_ps):
            step.axhline(bound, color="gray", linewidth=0.8, linestyle=":")
        delay.set_title(f"delay line alone at {name}, transistors", fontsize=9)
        delay.set_xlabel("code")
        delay.set_ylabel("delay from code 0 (ps)")
        step.set_xlabel("code")
        step.set_ylabel("step from the code below (ps)")
        for axes in (delay, step):
            axes.grid(True, linewidth=0.3)
        if index == 0:
            delay.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    return path


def curve_main(path, folder):
    sweeps = curves(folder)
    for (name, form, wire), (sweep, error) in sweeps.items():
        label = f"{name}_{form.replace(' ', '_')}_wire{wire}"
        for figure, value in (curve_figures(sweep) | {"table_error_ps": error}).items():
            print(f"{label}_{figure} = {value:.6g}")
    print(f"wrote {curve_plot(path, {key: sweep for key, (sweep, _) in sweeps.items()})}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--curve", help="write the code-to-delay curves of the line alone to this PNG")
    args, ctx = spicerun.bench_context(parser, argv, CELLS)
    if args.curve:
        return curve_main(args.curve, ctx.folder / "curve")
    plain = ctx.child("wire1")
    wired = ctx.child(f"wire{WIRE}").wired(WIRE)

    # Step and range come from the 16 taps and 8 fine steps that the model
    # takes. A full sweep of the 128 codes would add about 6 minutes at ss,
    # so only the delay bench holds the tables to one, at wire=1.
    spicerun.progress(f"wires: legs at {ctx.corner}, wire=1, for both runs")
    leg_part = legs.characterise(plain.child("legs"))
    params, raw = blocks(wired, leg_part)
    delay = strobe.table_figures(raw["path"]["tables"])
    cells = params["deskew"]

    # wire=1 blocks beside the training at wire=2, which runs no ngspice
    with ThreadPoolExecutor(1) as pool:
        wired_eye = pool.submit(trained, params, wired.folder, WIRE)
        params, _ = blocks(plain, leg_part)
        wired_eye = wired_eye.result()
    plain_eye = trained(params, plain.folder, 1)

    figures = {name: delay[name] for name in ("step_ps", "range_ui", "rise_step_ps", "fall_step_ps",
                                              "rise_range_ui", "fall_range_ui", "duty_error_ps")}
    figures |= {"deskew_step_ps": cells["step_ps"], "deskew_range_ui": cells["range_ui"]}
    figures |= moves(plain_eye, wired_eye)
    for figure in [figure for figure, _ in EYE_FIGURES.values()] + list(TRAINING_FIGURES):
        figures[f"wire1_{figure}"] = plain_eye[figure]
        figures[f"wire{WIRE}_{figure}"] = wired_eye[figure]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
