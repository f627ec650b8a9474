#!/usr/bin/env python3
"""Train the logic on the model of one corner and write the codes it found.

    python3 tb/train.py --params P.json --out codes.json [--offset-lsb X] [--skews {bench,seeded}]
                        [--channel {short,long}] [--dfe] [--tap CODES] [--zq-only | --zq-block FILE] [--folder DIR]

With --zq-only the logic runs its ZQ calibration alone, on the params
file's leg tables, and the codes file holds pu_code, pd_code and the ZQ
status flags. With --zq-block the transistor ZQ block that the file names
(bench/calibration.py writes it) decides every compare of the first
calibration from reset instead, and the codes file also holds the codes on
the slice's pins and every compare; the simulation's output then goes to
this script's own, so that each compare's deck shows as it starts.

The codes file holds pu_code, pd_code, vref_code (the trained VrefDQ),
vref_high_code and vref_low_code, the DFE flag and its starting tap,
dqs_code, the gate's open and close positions (tx_clk count and phase of
each), the slip of every bit, deskew_codes (16 codes, slicer 2 * bit + group,
rise first), the status flags, the channel and bit skews the model ran with
and the cycle count from reset to trained. The params file must carry the
deskew cell's tables. On the short channel the model's bits take the bench's
skews (dram.BIT_SKEWS_PS) and on the long channel the model's seeded ones,
unless --skews says otherwise. With --dfe the logic trains with the DFE on
from the starting tap (--tap, the register's reset value when not given),
and its read latency is set one tx_clk period longer on the long channel.
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import run  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--offset-lsb", type=float, default=0.0,
                        help="ZQ comparator offset in LSB of the leg, either sign")
    parser.add_argument("--skews", choices=("bench", "seeded"),
                        help="the bench's per-bit skews or the model's seeded ones (default: by channel)")
    parser.add_argument("--channel", choices=("short", "long"), default="short",
                        help="the 4 dB channel of the specification or the 9 dB long one")
    parser.add_argument("--dfe", action="store_true", help="train with the read DFE on")
    parser.add_argument("--tap", type=int, help="the DFE's starting tap in ladder codes")
    parser.add_argument("--zq-only", action="store_true", help="ZQ calibration alone")
    parser.add_argument("--zq-block", help="ZQ calibration alone against the transistor ZQ block of this file")
    parser.add_argument("--folder", default=str(run.ROOT / "build" / "train"))
    args = parser.parse_args(argv)
    if args.tap is not None and not (args.dfe and 0 <= args.tap < 64):
        parser.error("--tap takes a code of 0 to 63 and needs --dfe")
    if args.zq_only and args.zq_block:
        parser.error("--zq-only and --zq-block are two different calibrations")
    skews = args.skews or ("bench" if args.channel == "short" else "seeded")
    params = Path(args.params).resolve()
    out = Path(args.out).resolve()
    with open(params) as handle:
        json.load(handle)
    if out.exists():
        out.unlink()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    run.spicerun.progress(f"train: building, then training on {params.name}")
    runner = run.build(folder)
    env = run.environment(folder)
    env.update(NISDQ_PARAMS=str(params), NISDQ_CODES=str(out), NISDQ_OFFSET_LSB=repr(args.offset_lsb),
               NISDQ_SKEWS=skews, NISDQ_CHANNEL=args.channel, NISDQ_DFE=str(int(args.dfe)))
    if args.tap is not None:
        env["NISDQ_TAP"] = str(args.tap)
    case = "train_params"
    if args.zq_block:
        case = "calibrate_block"
        env["NISDQ_ZQ_BLOCK"] = str(Path(args.zq_block).resolve())
    elif args.zq_only:
        case = "calibrate_params"
    outcome = run.run_cases(runner, folder, [case], env, log=not args.zq_block)
    if not outcome.get(case) or not out.exists():
        print(f"training did not finish; see {'its output' if args.zq_block else folder / 'sim.log'}", file=sys.stderr)
        return 1
    codes = json.loads(out.read_text())
    cycles = codes.get("training_cycles", "ZQ only")
    run.spicerun.progress(f"train: {cycles} core cycles, flags {codes['status']}, {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
