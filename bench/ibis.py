#!/usr/bin/env python3
"""IBIS bench: the committed tables of one corner held to the transistors near the calibrated codes."""

import argparse
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "ibis"))
sys.path.insert(0, str(HERE))

import generate  # noqa: E402
import ibis_file  # noqa: E402
import legs  # noqa: E402
import spicerun  # noqa: E402

SPAN = 2  # codes either side of calibration


def raw_pairs(codes, span=SPAN):
    """Equal pull-up and pull-down codes within SPAN of either calibrated code, inside the code range."""
    found = set()
    for side in ("pu_code", "pd_code"):
        for offset in range(-span, span + 1):
            code = codes[side] + offset
            if 0 <= code < legs.CODES:
                found.add((code, code))
    return sorted(found)


def compare(corner, codes, runs, folder, span=SPAN):
    """Errors of the corner file's raw-code models and the calibrated file's column of this corner."""
    vddq = float(spicerun.corners()[corner]["params"]["vddq"])
    grids = (generate.TABLE_VOLTS, generate.WAVE_TIMES, vddq)
    errors = {}

    raw = ibis_file.read_file(Path(folder) / f"nisdq_{corner}.ibs")
    for code, _ in raw_pairs(codes, span):
        for kind in ("dq", "odt"):
            name = f"{kind}_{corner}_c{code:02d}"
            if name not in raw:
                raise ValueError(f"nisdq_{corner}.ibs has no model {name}")
            errors[name] = ibis_file.model_error(raw[name], "typ", runs[(code, code)], *grids)

    calibrated = ibis_file.read_file(Path(folder) / "nisdq_cal.ibs")
    column = generate.COLUMNS[corner]
    for offset, pair in generate.offset_pairs(codes, range(-span, span + 1)).items():
        for kind in ("dq", "odt"):
            name = f"{kind}_{generate.offset_label(offset)}"
            if name not in calibrated:
                raise ValueError(f"nisdq_cal.ibs has no model {name}")
            errors[f"cal {column} {name}"] = ibis_file.model_error(calibrated[name], column, runs[pair], *grids)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default=str(ROOT / "ibis"), help="folder of the IBIS files")
    args, ctx = spicerun.bench_context(parser, argv, generate.CELLS)
    started = time.monotonic()

    codes = generate.calibrated_codes(ctx.child("zq"))
    spicerun.progress(f"ibis: codes pu {codes['pu_code']} pd {codes['pd_code']} at {ctx.corner}")
    pairs = raw_pairs(codes) + list(generate.offset_pairs(codes, range(-SPAN, SPAN + 1)).values())
    runs = generate.simulate_pairs(ctx.child("driver"), pairs)

    errors = compare(ctx.corner, codes, runs, args.tables)
    label, error, table = ibis_file.worst(errors)
    spicerun.progress(f"ibis: worst {error:.4f}% in {label} ({table}); tables against schematic transistors "
                      f"at {ctx.corner}, codes from the logic on the model")
    raw = [value for name, (value, _) in errors.items() if not name.startswith("cal ")]
    calibrated = [value for name, (value, _) in errors.items() if name.startswith("cal ")]
    figures = {
        "pu_code": codes["pu_code"],
        "pd_code": codes["pd_code"],
        "compared_models": len(errors),
        "corner_file_error_pct": max(raw),
        "calibrated_file_error_pct": max(calibrated),
        "table_error_pct": error,
        "bench_minutes": (time.monotonic() - started) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
