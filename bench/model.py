#!/usr/bin/env python3
"""The model bench: blocks at the corner, the logic's training on the model, margins with deskew and without, short ZQ.

Under signoff the corner comes from the environment; elsewhere give
--corner NAME and, optionally, --folder DIR.
"""

import argparse
import json
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import analog  # noqa: E402
import corner  # noqa: E402
import dram  # noqa: E402
import eye  # noqa: E402
import spicerun  # noqa: E402
import zq  # noqa: E402

CORE_NS = 2.0


def deskew_figures(params, runs, models):
    """Margins with the bench's bit skews: at every deskew code's mid code, and at the trained codes.

    MODELS holds (odt, eye) of each run. The deskew margin takes each
    slicer's sampling instant from the bit-level byte at the trained DQS
    code, as the training saw it, so that the tree skew and the duty error
    that the codes took out are in place. Every training runs the deskew
    step, so a run without deskew codes fails.
    """
    skews = list(dram.BIT_SKEWS_PS)
    out = {}
    mid = []
    deskewed = []
    for sign, codes in runs.items():
        odt, model = models[sign]
        byte = analog.Byte(params, skews_ps=skews)
        offsets = byte.slicers.offset
        plain = eye.margin_mid_code(params, odt, codes["vref_code"], codes["dqs_code"], model=model,
                                    offsets_mv=offsets, skews_ps=skews)
        mid.append(plain["margin_ps"])
        if "deskew_codes" not in codes:
            raise ValueError(f"the training of sign {sign} gave no deskew codes")
        if "skews_ps" in codes and list(codes["skews_ps"]) != skews:
            raise ValueError(f"deskew codes trained with bit skews {codes['skews_ps']}, not the bench's {skews}")
        margin = eye.deskew_margin(params, odt, codes["vref_code"], codes["dqs_code"], codes["deskew_codes"],
                                   model=model, offsets_mv=offsets, skews_ps=skews,
                                   sample_ps=byte.sampling_ps(codes["dqs_code"]))
        deskewed.append((margin["margin_ps"], sign, margin))
        spicerun.progress(f"model: offset {sign * corner.ZQ_OFFSET_LSB:+g} LSB, deskew margin "
                          f"{margin['margin_ps']:.2f} ps")
    if not all(math.isfinite(value) for value in mid):
        raise ValueError(f"mid-code margins {mid} are not all numbers")
    out["margin_mid_code_ps"] = min(mid)

    if not all(math.isfinite(entry[0]) for entry in deskewed):
        raise ValueError(f"deskew margins {[entry[0] for entry in deskewed]} are not all numbers")
    least, sign, margin = min(deskewed, key=lambda entry: entry[0])
    out.update(deskew_margin_ps=least, deskew_margin_bit=margin["worst"]["bit"])
    spicerun.progress(f"model: worst deskew margin with the comparator offset {sign * corner.ZQ_OFFSET_LSB:+g} LSB, "
                      f"bit {margin['worst']['bit']} {margin['worst']['group']} at code {margin['worst']['code']}")
    return out


def figures(params, runs, folder):
    """Model figures for the codes of every training run; each row takes its worst."""
    out = {"training_us": max(codes["training_cycles"] for codes in runs.values()) * CORE_NS / 1e3}
    margins = []
    models = {}
    for sign, codes in runs.items():
        byte = analog.Byte(params)
        odt = byte.odt_ohm(codes["pu_code"])
        model = eye.StatisticalEye.from_channel(params, odt)
        margin = eye.timing_margin(params, odt, codes["vref_code"], codes["dqs_code"], model=model,
                                   offsets_mv=byte.slicers.offset, skews_ps=byte.slicers.skew)
        margins.append((margin["margin_ps"], sign, codes, odt, model, margin))
        models[sign] = (odt, model)
    if not all(math.isfinite(entry[0]) for entry in margins):
        raise ValueError(f"timing margins {[entry[0] for entry in margins]} are not all numbers")
    worst_margin, sign, codes, odt, model, margin = min(margins, key=lambda entry: entry[0])
    result = eye.statistical_eye(params, odt, margin["vref_mv"] * 1e-3, model=model)
    assumed = result["assumed"]
    out.update(
        margin_ps=worst_margin,
        margin_bit=margin["worst"]["bit"],
        eye_height_1e12_mv=result["height_mv"],
        eye_width_1e12_ps=result["width_ps"],
        noise_mv_rms=assumed["slicer_noise_mv_rms"],
        jitter_ps_rms=assumed["jitter_ps_rms"],
        short_zq_ns=max(zq.short_zq_ns(params, offset) for offset in (corner.ZQ_OFFSET_LSB, -corner.ZQ_OFFSET_LSB)),
    )
    spicerun.progress(f"model: worst margin with the comparator offset {sign * corner.ZQ_OFFSET_LSB:+g} LSB, "
                      f"bit {margin['worst']['bit']} {margin['worst']['group']}")
    for name, value in margin["assumed"].items():
        spicerun.progress(f"model assumes {name}: {value}")
    out.update(deskew_figures(params, runs, models))
    title = f"read bathtub at {params['corner']}, model estimate at trained codes"
    eye.bathtub_plot(Path(folder) / f"bathtub_{params['corner']}.png", result, title)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    _, ctx = spicerun.bench_context(parser, argv, corner.CELLS)

    params = corner.characterise(ctx)
    path = corner.save(params, Path(ctx.folder) / "params.json")
    chosen, runs = corner.train_both_signs(path, ctx.folder)
    for sign, codes in runs.items():
        label = "plus" if sign > 0 else "minus"
        for name in ("pu_code", "pd_code", "vref_code", "dqs_code"):
            print(f"{label}_{name} = {codes[name]}")
        print(f"{label}_status_flags = {len(codes['status'])}")
        if "deskew_codes" in codes:
            spicerun.progress(f"model: {label} deskew codes {codes['deskew_codes']}")
    for name, value in figures(params, runs, ctx.folder).items():
        print(f"{name} = {value:.6g}")
    (Path(ctx.folder) / "codes.json").write_text(json.dumps(chosen, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
