#!/usr/bin/env python3
"""IBIS tables of the DQ driver and the read ODT, from the schematic transistors, per ZQ code and corner.

    python3 ibis/generate.py              every corner file and the calibrated file
    python3 ibis/generate.py --plot PNG   the V-t plot from the committed files only
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(HERE))

import ibis_file  # noqa: E402
import lane  # noqa: E402
import legs  # noqa: E402
import spicerun  # noqa: E402

CELLS = legs.CELLS + ["zq_comparator", "zq_reference"]
CORNERS = ("tt", "ss", "ff")
COLUMNS = ibis_file.CORNER_COLUMNS
OFFSETS = ibis_file.OFFSETS
offset_label = ibis_file.offset_label
COMMAND = "make ibis (python3 ibis/generate.py)"

# One voltage grid for every corner, so that the calibrated file's typ, min and
# max columns share it. It spans -VDDQ to 2 VDDQ of the highest locked VDDQ.
# Every locked VDDQ is a whole number of its steps, so the pull-up table's
# points, taken against VDDQ, fall on the same pin sweep.
TABLE_VDDQ = 0.735
TABLE_STEP = 0.035
TABLE_VOLTS = -TABLE_VDDQ + TABLE_STEP * np.arange(round(3 * TABLE_VDDQ / TABLE_STEP) + 1)

OPERATING_POINT = spicerun.SOURCE_STEPPING

FIXTURE_OHM = ibis_file.FIXTURE_OHM
HOLD_BITS = 2  # UI of each level before the opposite edge
EDGE_START = 100e-12
WAVE_STEP = 2.5e-12
WAVE_TIMES = np.arange(0.0, HOLD_BITS * legs.UI, WAVE_STEP)
MODES = {  # din, drive_en, odt_en of the predriver, as legs.driver_figures takes them
    "pulldown": ("vss", "vdd", "vss"),
    "pullup": ("vdd", "vdd", "vss"),
    "odt": ("vdd", "vss", "vdd"),
}
FIXTURES = ibis_file.FIXTURES


# decks

def driver_subckt(ctx, pu_code, pd_code):
    """The slice's driver (predriver, 7 up and 7 down legs, pad) at two codes, as a subcircuit."""
    lines = legs.driver_deck(ctx, pu_code, pd_code, "", "din", "drive_en", "odt_en", "")
    body = [line for line in lines if line.startswith("X")]
    return [".subckt ibis_driver din drive_en odt_en pad vdd vddq vss one", *body, ".ends ibis_driver"]


def check_pair(pu_code, pd_code):
    return legs.check_code(pu_code), legs.check_code(pd_code)


def pin_grid(vddq):
    """Pin voltages of the sweep, covering the table grid for the pull-down and, mirrored about VDDQ, the pull-up."""
    steps = vddq / TABLE_STEP
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"VDDQ {vddq} V is not a whole number of {TABLE_STEP} V table steps")
    low = min(TABLE_VOLTS[0], vddq - TABLE_VOLTS[-1])
    high = max(TABLE_VOLTS[-1], vddq - TABLE_VOLTS[0])
    return low + TABLE_STEP * np.arange(round((high - low) / TABLE_STEP) + 1)


def iv_deck(ctx, pu_code, pd_code, name):
    """Pin current of the driver low, the driver high and the ODT, over the pin grid."""
    pins = pin_grid(float(ctx.params["vddq"]))
    lines = [f"ibis iv pu {pu_code} pd {pd_code}", ctx.includes().rstrip(), legs.supplies().rstrip(),
             OPERATING_POINT.rstrip()]
    lines += driver_subckt(ctx, pu_code, pd_code)
    lines.append("Vpin pin 0 0")
    for mode, (din, drive_en, odt_en) in MODES.items():
        lines.append(f"Vmeter_{mode} pin pad_{mode} 0")
        lines.append(f"X{mode} {din} {drive_en} {odt_en} pad_{mode} vdd vddq vss one ibis_driver")

    # half a step past the end, so that rounding adds no point and drops none
    control = [
        ".control",
        f"dc Vpin {pins[0]:.6f} {pins[-1] + TABLE_STEP / 2:.6f} {TABLE_STEP:.6f}",
        f"wrdata {name}.txt " + " ".join(f"i(vmeter_{mode})" for mode in MODES),
        ".endc",
    ]
    return "\n".join(lines + control + [".end"]) + "\n"


def read_iv(folder, name, vddq):
    """Pin currents (into the pin) of an iv deck on the table grid: pull-down against the pin, the rest against VDDQ."""
    sweep = spicerun.read_wrdata(Path(folder) / f"{name}.txt", list(MODES))
    pins = pin_grid(vddq)
    if sweep["time"].shape != pins.shape or np.max(np.abs(sweep["time"] - pins)) > 1e-6:
        raise spicerun.SimulationError(f"{name}: the sweep did not run over the pin grid")

    def at(mode, volts):
        index = np.rint((volts - pins[0]) / TABLE_STEP).astype(int)
        return sweep[mode][index]

    return {"pulldown": at("pulldown", TABLE_VOLTS), "pullup": at("pullup", vddq - TABLE_VOLTS),
            "odt": at("odt", vddq - TABLE_VOLTS)}


def wave_deck(ctx, pu_code, pd_code, name):
    """A rising then a falling edge of the driver into 50 ohm to VDDQ and to VSS."""
    vdd = float(ctx.params["vdd"])
    bits = [1] * HOLD_BITS + [0] * HOLD_BITS
    stop = EDGE_START + 2 * HOLD_BITS * legs.UI
    lines = [f"ibis waveforms pu {pu_code} pd {pd_code}", ctx.includes().rstrip(), legs.supplies().rstrip(),
             OPERATING_POINT.rstrip()]
    lines += driver_subckt(ctx, pu_code, pd_code)
    lines.append(f"Vdin din_source 0 pwl({legs.pwl(bits, vdd, EDGE_START)})")
    for fixture in FIXTURES:
        lines += [
            f"Rdin_{fixture} din_source din_{fixture} {legs.SOURCE_OHM:g}",
            f"X{fixture} din_{fixture} vdd vss pad_{fixture} vdd vddq vss one ibis_driver",
            f"Rfixture_{fixture} pad_{fixture} {fixture} {FIXTURE_OHM:g}",
        ]
    lines += [
        f".tran 1p {stop * 1e12:.1f}p",
        ".control",
        "run",
        f"wrdata {name}.txt " + " ".join(f"v(pad_{fixture})" for fixture in FIXTURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(folder, name):
    """Rising and falling pad waveforms into each fixture, on the table's time grid."""
    wave = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / f"{name}.txt", list(FIXTURES)))
    time = wave["time"]
    starts = {"rising": EDGE_START, "falling": EDGE_START + HOLD_BITS * legs.UI}
    if time[-1] < starts["falling"] + WAVE_TIMES[-1]:
        raise spicerun.SimulationError(f"{name}: the transient stopped at {time[-1]:.3e} s")
    return {(edge, fixture): np.interp(start + WAVE_TIMES, time, wave[fixture])
            for edge, start in starts.items() for fixture in FIXTURES}


def simulate(ctx, pu_code, pd_code):
    """I-V tables and V-t waveforms of the driver at one pair of codes, on transistors."""
    pu_code, pd_code = check_pair(pu_code, pd_code)
    name = f"pu{pu_code:02d}_pd{pd_code:02d}"
    folder = Path(ctx.folder) / name
    vddq = float(ctx.params["vddq"])
    jobs = [lambda: spicerun.run_deck(folder, f"{name}_iv", iv_deck(ctx, pu_code, pd_code, f"{name}_iv")),
            lambda: spicerun.run_deck(folder, f"{name}_wave", wave_deck(ctx, pu_code, pd_code, f"{name}_wave"))]
    spicerun.run_parallel(jobs, 2)
    return {"pu_code": pu_code, "pd_code": pd_code, "iv": read_iv(folder, f"{name}_iv", vddq),
            "waves": read_waves(folder, f"{name}_wave")}


def simulate_pairs(ctx, pairs):
    """simulate() at every pair, keyed by the pair."""
    pairs = list(dict.fromkeys(pairs))
    found = spicerun.run_parallel([lambda pair=pair: simulate(ctx, *pair) for pair in pairs], 2)
    return dict(zip(pairs, found))


def calibrated_codes(ctx):
    """The driver's codes that the logic's ZQ calibration finds on the model, as the lane and write benches take them."""
    chosen, _ = lane.zq_codes(ctx, ctx.folder)
    if chosen["status"]:
        raise spicerun.SimulationError(f"ZQ calibration at {ctx.corner} set flags {chosen['status']}")
    return {"pu_code": legs.check_code(chosen["pu_code"]), "pd_code": legs.check_code(chosen["pd_code"])}


def offset_pairs(codes, offsets=OFFSETS):
    """The (pull-up, pull-down) codes at each offset from calibration; an error where one leaves the code range."""
    pairs = {}
    for offset in offsets:
        pu, pd = codes["pu_code"] + offset, codes["pd_code"] + offset
        if not (0 <= pu < legs.CODES and 0 <= pd < legs.CODES):
            raise ValueError(f"offset {offset:+d} from codes {codes['pu_code']}, {codes['pd_code']} leaves 0 to {legs.CODES - 1}")
        pairs[offset] = (pu, pd)
    return pairs


# files

def corner_conditions(ctx):
    return {"corner": ctx.corner, "vddq": float(ctx.params["vddq"]), "temp": float(ctx.params["temp"]),
            "c_comp": 200e-15 * float(ctx.params["cscale"])}


def corner_file(ctx, runs):
    """The IBIS text of one corner, a model for each raw code in the typ column."""
    conditions = {"typ": corner_conditions(ctx)}
    models = []
    for code in range(legs.CODES):
        columns = {"typ": runs[(code, code)]}
        models.append(ibis_file.DriverModel(f"dq_{ctx.corner}_c{code:02d}", f"drive, pull-up and pull-down code {code}",
                                            columns))
        models.append(ibis_file.OdtModel(f"odt_{ctx.corner}_c{code:02d}", f"read ODT, pull-up code {code}", columns))
    title = f"DQ driver and read ODT at the {ctx.corner} corner, one model for each raw ZQ code (typ column)"
    return ibis_file.write(f"nisdq_{ctx.corner}.ibs", title, f"dq_{ctx.corner}", conditions, models, COMMAND,
                           TABLE_VOLTS, WAVE_TIMES)


def calibrated_file(contexts, codes, runs):
    """The IBIS text of the calibrated file: models by offset from each corner's own calibrated codes."""
    conditions = {COLUMNS[name]: corner_conditions(ctx) for name, ctx in contexts.items()}
    pairs = {name: offset_pairs(codes[name]) for name in contexts}
    models = []
    for offset in OFFSETS:
        columns = {COLUMNS[name]: runs[name][pairs[name][offset]] for name in contexts}
        models.append(ibis_file.DriverModel(f"dq_{offset_label(offset)}", f"drive, calibration {offset:+d}", columns))
        models.append(ibis_file.OdtModel(f"odt_{offset_label(offset)}", f"read ODT, calibration {offset:+d}", columns))
    notes = ["Each column holds its own corner at its own calibrated codes plus the",
             "model's offset (pull-up, pull-down):"]
    for name in contexts:
        codes_by_offset = " ".join(f"{pu}/{pd}" for pu, pd in pairs[name].values())
        notes.append(f"{COLUMNS[name]} {name}: {codes_by_offset}")
    title = "DQ driver and read ODT by offset from ZQ calibration, tt typ, ss min, ff max"
    return ibis_file.write("nisdq_cal.ibs", title, "dq_cal", conditions, models, COMMAND, TABLE_VOLTS, WAVE_TIMES,
                           notes=notes)


def to_json(runs):
    return {f"{pu}_{pd}": {"iv": {mode: values.tolist() for mode, values in run["iv"].items()},
                           "waves": {f"{edge}_{fixture}": values.tolist()
                                     for (edge, fixture), values in run["waves"].items()}}
            for (pu, pd), run in runs.items()}


def from_json(saved):
    runs = {}
    for key, run in saved.items():
        pu, pd = (int(part) for part in key.split("_"))
        waves = {tuple(name.split("_")): np.array(values) for name, values in run["waves"].items()}
        runs[(pu, pd)] = {"pu_code": pu, "pd_code": pd, "waves": waves,
                          "iv": {mode: np.array(values) for mode, values in run["iv"].items()}}
    return runs


def simulate_corner(ctx):
    """Calibrated codes, then the driver at every raw code and at every offset from calibration."""
    spicerun.progress(f"ibis: calibrated codes at {ctx.corner}")
    codes = calibrated_codes(ctx.child("zq"))
    spicerun.progress(f"ibis: {ctx.corner} codes pu {codes['pu_code']} pd {codes['pd_code']}, driver at every code")
    pairs = [(code, code) for code in range(legs.CODES)] + list(offset_pairs(codes).values())
    return codes, simulate_pairs(ctx.child("driver"), pairs)


def generate(out, folder, tables_only=False):
    """Simulate every corner (unless TABLES_ONLY, which takes the last runs from FOLDER) and write the files."""
    contexts = {name: spicerun.Context(folder=Path(folder) / name, corner=name, cells=CELLS) for name in CORNERS}
    codes, runs = {}, {}
    for name, ctx in contexts.items():
        saved = Path(folder) / f"{name}.json"
        if not tables_only:
            codes[name], runs[name] = simulate_corner(ctx)
            saved.write_text(json.dumps({"codes": codes[name], "runs": to_json(runs[name])}) + "\n")
    for name, ctx in contexts.items():
        found = json.loads((Path(folder) / f"{name}.json").read_text())
        codes[name], runs[name] = found["codes"], from_json(found["runs"])
        (Path(out) / f"nisdq_{name}.ibs").write_text(corner_file(ctx, runs[name]))
        spicerun.progress(f"ibis: wrote nisdq_{name}.ibs")
    (Path(out) / "nisdq_cal.ibs").write_text(calibrated_file(contexts, codes, runs))
    spicerun.progress("ibis: wrote nisdq_cal.ibs")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(HERE))
    parser.add_argument("--folder", default=str(ROOT / "build" / "ibis"))
    parser.add_argument("--plot", help="write the V-t plot of the committed tables to this PNG and stop")
    parser.add_argument("--tables-only", action="store_true", help="write the files from the last simulation in --folder")
    args = parser.parse_args(argv)
    if args.plot:
        ibis_file.plot_waves(Path(args.out), Path(args.plot))
        return 0
    generate(Path(args.out), Path(args.folder), args.tables_only)
    return 0


if __name__ == "__main__":
    sys.exit(main())
