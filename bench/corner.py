#!/usr/bin/env python3
"""One corner for the model: block parameters from transistor runs, and the logic's training on them.

    python3 bench/corner.py --corner tt --out model/corners/tt.json
"""

import argparse
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import deskew  # noqa: E402
import legs  # noqa: E402
import offset  # noqa: E402
import slicer  # noqa: E402
import spicerun  # noqa: E402
import strobe  # noqa: E402

CELLS = sorted(set(legs.CELLS) | set(slicer.CELLS) | set(strobe.CELLS) | set(deskew.CELLS))
PARTS = ("legs", "slicer", "vref", "strobe", "deskew")


def characterise(ctx, statistical=True, leg_part=None, low_offsets=False):
    """Every part of the model's parameters at the context's corner.

    Without STATISTICAL the slicer noise and the VrefDQ error at the
    decisions are left out (see slicer.characterise), as training needs
    neither. LEG_PART, the legs part that this bench already measured at
    the same corner, is taken in place of new leg tables. LOW_OFFSETS also
    measures the DFE's low slicers' own offsets (slicer.low_offsets_mv).

    The legs run first, because the strobe's pads are terminated at the leg
    code nearest 240 ohm. The trained code can differ by a few LSB, which
    moves the strobe's pad levels by a few mV and its delay by well under a ps.
    """
    if leg_part is None:
        spicerun.progress(f"blocks: legs at {ctx.corner}")
        leg_part = legs.characterise(ctx)
    odt_code = legs.choose_code(np.array(leg_part["pu_ohm"]))

    spicerun.progress(f"blocks: slicer, VrefDQ, strobe and deskew at {ctx.corner}, ODT at code {odt_code}")
    with ThreadPoolExecutor(2) as pool:
        receive = pool.submit(slicer.characterise, ctx, offset.slicer_offsets, statistical=statistical,
                              low_offsets=low_offsets)
        strobe_part = pool.submit(strobe.characterise, ctx, odt_code)
        deskew_part = pool.submit(deskew.characterise, ctx)
        receive, strobe_part, deskew_part = receive.result(), strobe_part.result(), deskew_part.result()

    params = conditions(ctx) | {
        "source": f"schematic transistors: bench/corner.py at {ctx.corner}, strobe pads at ZQ code {odt_code}",
        "legs": leg_part,
        "slicer": receive["slicer"],
        "vref": receive["vref"],
        "strobe": strobe_part,
        "deskew": deskew_part,
    }
    return check(params)


def conditions(ctx):
    """The corner's name, supplies, temperature and R and C scales, as the parameters open."""
    return {"corner": ctx.corner} | {key: ctx.params[key] for key in ("vdd", "vddq", "temp", "rscale", "cscale")}


def check(params):
    """PARAMS if every part is there and every number in it is finite, else ValueError."""
    missing = [part for part in PARTS if part not in params]
    if missing:
        raise ValueError(f"parameters lack {', '.join(missing)}")

    def walk(value, where):
        if isinstance(value, dict):
            for key, item in value.items():
                walk(item, f"{where}.{key}" if where else key)
        elif isinstance(value, (list, tuple)):
            for index, item in enumerate(value):
                walk(item, f"{where}[{index}]")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            if not isinstance(value, str):
                raise ValueError(f"{where} is {value!r}, not a number")
        elif not math.isfinite(value):
            raise ValueError(f"{where} is not finite")

    walk({part: params[part] for part in PARTS}, "")
    for edge in ("rise", "fall"):
        if f"{edge}_ps" not in params["deskew"]:
            raise ValueError(f"deskew lacks {edge}_ps")
        deskew.check_table(params["deskew"][f"{edge}_ps"], f"deskew.{edge}_ps")
    return params


def save(params, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(check(params), indent=1) + "\n")
    return path


# training

ROOT = HERE.parent
TRAIN = ROOT / "tb" / "train.py"
ZQ_OFFSET_LSB = 3.0  # the plan's target for the ZQ comparator, for benches that do not measure it
DRIVER_LEGS = 7

# training on the model of the long channel with the DFE on from its starting tap
DFE_TRAINING = ("--channel", "long", "--dfe")


def train(params_path, folder, offset_lsb=0.0, zq_only=False, options=(), block=None):
    """Codes that the logic finds on the model of PARAMS_PATH, with the ZQ comparator offset given.

    With ZQ_ONLY the logic runs its ZQ calibration alone, which needs only
    the leg tables. With BLOCK, a file that calibration.block_file writes,
    the transistor ZQ block decides every compare of that calibration in
    place of the model, and the progress lines of its decks pass through.
    OPTIONS go to tb/train.py as they are (for example the long channel and
    the DFE).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "codes.json"
    command = [sys.executable, str(TRAIN), "--params", str(params_path), "--out", str(out),
               "--offset-lsb", repr(float(offset_lsb)), "--folder", str(folder / "sim")]
    if block is not None:
        command += ["--zq-block", str(block)]
        what = "ZQ calibration from reset"
        spicerun.progress(f"{what} against the transistor ZQ block of {block}")
    else:
        command += ["--zq-only"] if zq_only else []
        what = "ZQ calibration" if zq_only else " ".join(["training"] + list(options))
        spicerun.progress(f"{what} on the model, comparator offset {offset_lsb:+g} LSB")
    command += list(options)
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=None if block else subprocess.PIPE,
                          text=True, timeout=900)
    (folder / "train.log").write_text(done.stdout + (done.stderr or ""))
    if done.returncode != 0 or not out.exists():
        raise spicerun.SimulationError(f"training failed (exit {done.returncode}); see {folder / 'train.log'}")
    codes = json.loads(out.read_text())
    cycles = "" if zq_only or block else f"{codes.get('training_cycles')} cycles, "
    spicerun.progress(f"{what} done: {cycles}status {codes['status'] or 'clean'}")
    return codes


def driver_error(params, codes):
    """Larger relative error of the pull-up and pull-down against 34 ohm at the trained codes."""
    error = 0.0
    for side in ("pu", "pd"):
        table, code = params["legs"][f"{side}_ohm"], codes[f"{side}_code"]
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(table):
            raise ValueError(f"{side}_code {code!r} is not a code of the {len(table)}-entry leg table")
        ohm = table[code] / DRIVER_LEGS
        error = max(error, abs(ohm / 34.0 - 1))
    return error


def train_both_signs(params_path, folder, offsets_lsb=(ZQ_OFFSET_LSB, -ZQ_OFFSET_LSB), zq_only=False, options=()):
    """Training with the comparator's positive and negative offset, and the one that leaves the driver worse.

    OFFSETS_LSB holds the offset to train with for the sign +1 and for -1,
    either the target in both signs or the worst measured seed of each sign.
    Returns (chosen codes, {sign: codes}). The transistor benches run on the
    chosen codes, so they see the worse of the two calibrations. ZQ_ONLY runs
    the ZQ calibration alone, as train() does, and OPTIONS go to every
    training.
    """
    offsets = dict(zip((+1, -1), (float(value) for value in offsets_lsb)))
    if len(offsets_lsb) != 2 or not all(math.isfinite(value) for value in offsets.values()):
        raise ValueError(f"expected a finite offset for each sign, not {offsets_lsb!r}")
    params = json.loads(Path(params_path).read_text())
    runs = {}
    with ThreadPoolExecutor(2) as pool:
        for sign in (+1, -1):
            runs[sign] = pool.submit(train, params_path, Path(folder) / f"train_{'plus' if sign > 0 else 'minus'}",
                                     offsets[sign], zq_only=zq_only, options=options)
        runs = {sign: future.result() for sign, future in runs.items()}
    chosen = max(runs.values(), key=lambda codes: driver_error(params, codes))
    return chosen, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    args, ctx = spicerun.bench_context(parser, argv, CELLS, corner_required=True)
    params = characterise(ctx)
    params["generator"] = "written by make corners (bench/corner.py); do not edit"
    print(f"wrote {save(params, args.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
