#!/usr/bin/env python3
"""The model bench: blocks, training on the model, margins with and without deskew and the DFE, short ZQ.

Under signoff the corner comes from the environment; elsewhere give
--corner NAME and, optionally, --folder DIR.
"""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import analog  # noqa: E402
import channel  # noqa: E402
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


def dfe_codes(params, odt, model):
    """VrefDQ, VrefH, VrefL and the tap of the model's own best on the long channel.

    The DQS code is None, so the byte samples at the middle of its windows'
    overlap. The DFE-off margin and the starting tap take these.
    """
    codes = eye.dfe_model_codes(params, odt, model)
    return {"vref_code": codes["vref_code"], "vref_high_code": codes["vref_high_code"],
            "vref_low_code": codes["vref_low_code"], "dqs_code": None, "tap_codes": codes["tap_codes"]}


def dfe_figures(params, dfe_runs):
    """Long-channel figures for every training run with the DFE on; each row takes its worst.

    DFE_RUNS holds the codes that the logic trained on the long channel's
    model with the DFE on, for each sign of the ZQ comparator's offset. The
    DFE's margin takes the trained VrefH, VrefL, DQS and deskew codes, each
    slicer sampling at its instant on the bit-level byte, with the model's
    own bit skews (up to 8 ps either way) that the training ran with. The
    margin with the DFE off takes the model's own VrefDQ at the middle of
    the windows' overlap, and counts 0 where the plain eye is closed.
    """
    rows = []
    models = {}
    for sign, trained in dfe_runs.items():
        for name in ("vref_high_code", "vref_low_code", "dqs_code", "deskew_codes"):
            if name not in trained:
                raise ValueError(f"the DFE training of sign {sign} gave no {name}")
        if not trained.get("dfe"):
            raise ValueError(f"the DFE training of sign {sign} ran with the DFE off")
        byte = analog.Byte(params, segments=channel.LONG_SEGMENTS)
        if "skews_ps" in trained and not np.allclose(trained["skews_ps"], byte.slicers.skew):
            raise ValueError(f"the DFE training ran with bit skews {trained['skews_ps']}, "
                             f"not the model's {byte.slicers.skew.tolist()}")
        odt = byte.odt_ohm(trained["pu_code"])
        if odt not in models:
            models[odt] = eye.StatisticalEye.from_channel(params, odt, segments=channel.LONG_SEGMENTS)
        model = models[odt]
        own = dfe_codes(params, odt, model)
        byte_kw = {"model": model, "offsets_mv": byte.slicers.offset, "skews_ps": byte.slicers.skew}
        on = eye.dfe_deskew_margin(params, odt, trained["vref_high_code"], trained["vref_low_code"],
                                   trained["dqs_code"], trained["deskew_codes"],
                                   low_offsets_mv=byte.slicers.low_offset,
                                   sample_ps=byte.sampling_ps(trained["dqs_code"]), **byte_kw)
        # a plain eye closed at 1e-12 has no middle to set VrefDQ at, no margin and no height
        if own["vref_code"] is None:
            off, plain_height = {"margin_ps": 0.0}, 0.0
        else:
            off = eye.dfe_off_margin(params, odt, own["vref_code"], own["dqs_code"], **byte_kw)
            plain_height = max(eye.statistical_eye(params, odt, eye.vref_volts(params, own["vref_code"]),
                                                   model=model)["height_mv"], 0.0)
        halves = eye.conditional_eye(params, odt, eye.vref_volts(params, trained["vref_high_code"]),
                                     eye.vref_volts(params, trained["vref_low_code"]), model=model)
        rows.append({"dfe_margin_ps": on["margin_ps"], "dfe_off_margin_ps": off["margin_ps"],
                     "dfe_gain_ps": on["margin_ps"] - off["margin_ps"], "dfe_start_tap_codes": own["tap_codes"],
                     "dfe_off_eye_height_mv": plain_height, "dfe_eye_height_mv": halves["height_mv"],
                     "dfe_training_us": trained["training_cycles"] * CORE_NS / 1e3,
                     "dfe_status_flags": len(trained["status"])})
        worst = on["worst"]
        spicerun.progress(f"model: long channel, offset {sign * corner.ZQ_OFFSET_LSB:+g} LSB, trained with the DFE "
                          f"on: VrefH {trained['vref_high_code']}, VrefL {trained['vref_low_code']}, "
                          f"DQS {trained['dqs_code']}, deskew {trained['deskew_codes']}, "
                          f"flags {sorted(trained['status'])}; DFE margin {on['margin_ps']:.2f} ps "
                          f"(bit {worst['bit']} {worst['group']} {worst['half']} at code {worst['code']}); "
                          f"off {off['margin_ps']:.2f} ps at the model's VrefDQ {own['vref_code']}")
    if not all(math.isfinite(row["dfe_margin_ps"]) and math.isfinite(row["dfe_off_margin_ps"]) for row in rows):
        raise ValueError(f"DFE margins {[(row['dfe_margin_ps'], row['dfe_off_margin_ps']) for row in rows]} "
                         "are not all numbers")
    out = {name: min(row[name] for row in rows) for name in rows[0]}
    out["dfe_training_us"] = max(row["dfe_training_us"] for row in rows)
    out["dfe_status_flags"] = max(row["dfe_status_flags"] for row in rows)
    # the tap is a reset value, so it comes from the run with the smaller DFE margin
    out["dfe_start_tap_codes"] = eye.worst(rows, "dfe_margin_ps")["dfe_start_tap_codes"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    _, ctx = spicerun.bench_context(parser, argv, corner.CELLS)

    params = corner.characterise(ctx, low_offsets=True)
    path = corner.save(params, Path(ctx.folder) / "params.json")
    chosen, runs = corner.train_both_signs(path, ctx.folder)
    _, dfe_runs = corner.train_both_signs(path, Path(ctx.folder) / "dfe", options=corner.DFE_TRAINING)
    for sign, codes in runs.items():
        label = "plus" if sign > 0 else "minus"
        for name in ("pu_code", "pd_code", "vref_code", "dqs_code"):
            print(f"{label}_{name} = {codes[name]}")
        print(f"{label}_status_flags = {len(codes['status'])}")
        if "deskew_codes" in codes:
            spicerun.progress(f"model: {label} deskew codes {codes['deskew_codes']}")
    for name, value in figures(params, runs, ctx.folder).items():
        print(f"{name} = {value:.6g}")
    for name, value in dfe_figures(params, dfe_runs).items():
        print(f"{name} = {value:.6g}")
    (Path(ctx.folder) / "codes.json").write_text(json.dumps(chosen, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
