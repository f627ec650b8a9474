#!/usr/bin/env python3
"""The wires bench: strobe path, delay line and slicers with doubled wire loads, and how the model's eye moves.

    python3 bench/wires.py [--corner tt] [--folder DIR]
"""

import argparse
import math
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
                          f"vref_code {codes['vref_code']}, dqs_code {codes['dqs_code']}")
    return model.figures(params, runs, folder)


def blocks(ctx):
    """The model's block parameters at ctx's wire factor, and the strobe path's raw measurements."""
    spicerun.progress(f"wires: blocks at {ctx.corner} with wire={ctx.wire:g}")
    params = corner.characterise(ctx)
    odt_code = legs.choose_code(np.array(params["legs"]["pu_ohm"]))
    return params, strobe.measured(ctx, odt_code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    _, ctx = spicerun.bench_context(parser, argv, CELLS)
    plain = ctx.child("wire1")
    wired = ctx.child(f"wire{WIRE}").wired(WIRE)

    # doubled wires: blocks, then the full sweep beside the training
    params, raw = blocks(wired)
    with ThreadPoolExecutor(1) as pool:
        sweep = pool.submit(strobe.full_sweep, wired, raw["calibration"], wired.folder / "sweep")
        wired_eye = trained(params, wired.folder, WIRE)
        line = sweep.result()
    _, delay = strobe.sweep_figures(raw["path"], line)

    # the same at wire=1
    params, _ = blocks(plain)
    plain_eye = trained(params, plain.folder, 1)

    figures = {name: delay[name] for name in ("step_ps", "range_ui", "rise_step_ps", "fall_step_ps",
                                              "rise_range_ui", "fall_range_ui", "duty_error_ps",
                                              "table_error_ps")}
    figures |= moves(plain_eye, wired_eye)
    for figure, _ in EYE_FIGURES.values():
        figures[f"wire1_{figure}"] = plain_eye[figure]
        figures[f"wire{WIRE}_{figure}"] = wired_eye[figure]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
