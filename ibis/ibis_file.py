"""Writing, reading back and checking the project's IBIS files."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from edges import crossings  # noqa: E402

COLUMNS = ("typ", "min", "max")
CORNER_COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
OFFSETS = range(-4, 5)  # the calibrated file's models, by offset from the calibrated codes
EDGES = ("rising", "falling")
FIXTURES = ("vddq", "vss")
FIXTURE_OHM = 50.0
DRAM_OHM = 34.0
ODT_OHM = 48.0
EYE_HEIGHT = 0.120  # the slicers' eye height limit, which Vinl and Vinh straddle
KEYWORD = re.compile(r"^\[([^\]]+)\]\s*(.*)$")
CODES_NOTE = re.compile(r"^(typ|min|max) (\w+): ((?:\d+/\d+ ?)+)$")
NUMBER = re.compile(r"^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$")


@dataclass
class DriverModel:
    name: str
    description: str
    columns: dict


@dataclass
class OdtModel:
    name: str
    description: str
    columns: dict


def offset_label(offset):
    return f"cal{offset:+d}".replace("+", "p").replace("-", "m")


# writing

def number(value):
    return "NA" if value is None else f"{value:.4e}"


def row(first, values):
    return f"{first:<12} " + " ".join(f"{number(value):>11}" for value in values)


def across(columns, pick):
    """PICK of each of typ, min and max, None where the model has no such column."""
    return [pick(column) if column in columns else None for column in COLUMNS]


def pod_centre():
    """Centre of the read swing as a fraction of VDDQ: high at VDDQ, low where the 34 ohm DRAM pulls against 48 ohm ODT."""
    return (1 + DRAM_OHM / (DRAM_OHM + ODT_OHM)) / 2


def ramp(times, wave):
    """dV and dt of the 20 to 80% part of an edge that runs from the first sample to the last."""
    times, wave = np.asarray(times, dtype=float), np.asarray(wave, dtype=float)
    swing = wave[-1] - wave[0]
    if abs(swing) < 1e-3:
        raise ValueError("the waveform does not switch")
    found = []
    for fraction in (0.2, 0.8):
        passed = crossings(times, wave, wave[0] + fraction * swing, 1 if swing > 0 else -1)
        if passed.size == 0:
            raise ValueError(f"the waveform does not cross {fraction:.0%} of its swing")
        found.append(passed[0])
    return abs(0.6 * swing), found[1] - found[0]


def iv_lines(keyword, volts, columns, currents):
    lines = [f"[{keyword}]", f"| {'voltage':<10} {'I(typ)':>11} {'I(min)':>11} {'I(max)':>11}"]
    for index, volt in enumerate(volts):
        lines.append(row(f"{volt:.4f}", across(columns, lambda column: currents(columns[column])[index])))
    return lines


def model_lines(model, conditions, volts, times):
    columns = model.columns
    driver = isinstance(model, DriverModel)
    lines = ["", f"[Model] {model.name}", f"Model_type {'3-state' if driver else 'Input'}"]
    if not driver:
        typical = conditions["typ"]["vddq"] * pod_centre()
        lines += [f"Vinl = {typical - EYE_HEIGHT / 2:.4f}", f"Vinh = {typical + EYE_HEIGHT / 2:.4f}"]
    lines.append(row("C_comp", across(columns, lambda column: conditions[column]["c_comp"])))
    lines.append(row("[Voltage Range]", across(columns, lambda column: conditions[column]["vddq"])))
    lines.append(row("[Temperature Range]", across(columns, lambda column: conditions[column]["temp"])))

    if not driver:
        lines += iv_lines("GND Clamp", volts, columns, lambda run: np.zeros(len(volts)))
        lines += iv_lines("POWER Clamp", volts, columns, lambda run: run["iv"]["odt"])
        return lines
    lines += iv_lines("Pulldown", volts, columns, lambda run: run["iv"]["pulldown"])
    lines += iv_lines("Pullup", volts, columns, lambda run: run["iv"]["pullup"])

    # ramp into 50 ohm to VSS for the rise and to VDDQ for the fall
    lines.append("[Ramp]")
    for edge, fixture, label in (("rising", "vss", "dV/dt_r"), ("falling", "vddq", "dV/dt_f")):
        ratios = across(columns, lambda column: ramp(times, columns[column]["waves"][(edge, fixture)]))
        lines.append(f"{label:<12} " + " ".join(
            f"{'NA':>20}" if value is None else f"{value[0]:.4f}/{value[1] * 1e12:.2f}p".rjust(20) for value in ratios))
    lines.append(f"R_load = {FIXTURE_OHM:g}")

    for edge in EDGES:
        for fixture in FIXTURES:
            lines += ["", f"[{edge.capitalize()} Waveform]", f"R_fixture = {FIXTURE_OHM:g}"]
            for column in COLUMNS:
                if column in columns:
                    volts_fixture = conditions[column]["vddq"] if fixture == "vddq" else 0.0
                    suffix = "" if column == "typ" else f"_{column}"
                    lines.append(f"V_fixture{suffix} = {volts_fixture:.4f}")
            lines.append(f"| {'time':<10} {'V(typ)':>11} {'V(min)':>11} {'V(max)':>11}")
            for index, time in enumerate(times):
                lines.append(row(f"{time * 1e12:.2f}p", across(
                    columns, lambda column: columns[column]["waves"][(edge, fixture)][index])))
    return lines


def write(file_name, title, selector, conditions, models, command, volts, times, notes=()):
    """The text of an IBIS file of MODELS, with one DQ pin on a model selector over them all."""
    lines = [
        "[IBIS Ver] 5.0",
        f"[File Name] {file_name}",
        "[File Rev] 1.0",
        "[Source]",
        f"Generated by {command} from the schematic transistors of the",
        "nisdq DQ slice on the ASAP7 PDK. Do not edit; regenerate instead.",
        "[Notes]",
        title + ".",
        "The driver is the slice's predriver, seven pull-up and seven pull-down",
        "legs and the pad. The read ODT is legs 0 to 4 pulling up statically.",
        "C_comp is the pad capacitor. No clamp diodes are claimed because the",
        "PDK has none, so the driver models carry no clamp tables and the ODT",
        "model's GND Clamp table is zero. The package is part of the project's",
        "channel model, so the package here is zero.",
        *notes,
        "[Component] nisdq_dq",
        "[Manufacturer] nisdq",
        "[Package]",
        f"| {'variable':<10} {'typ':>11} {'min':>11} {'max':>11}",
        row("R_pkg", [0.0, None, None]),
        row("L_pkg", [0.0, None, None]),
        row("C_pkg", [0.0, None, None]),
        "[Pin] signal_name model_name",
        f"DQ     DQ     {selector}",
        "VDDQ   VDDQ   POWER",
        "VSS    VSS    GND",
        "",
        f"[Model Selector] {selector}",
    ]
    lines += [f"{model.name:<16} {model.description}" for model in models]
    for model in models:
        lines += model_lines(model, conditions, volts, times)
    lines += ["", "[End]"]
    too_long = [line for line in lines if len(line) > 120]
    if too_long:
        raise ValueError(f"line longer than 120 characters: {too_long[0]!r}")
    return "\n".join(lines) + "\n"


# reading back

def value(token):
    if token.upper() == "NA":
        return None
    if token.endswith("p") and NUMBER.match(token[:-1]):
        return float(token[:-1]) * 1e-12
    if not NUMBER.match(token):
        raise ValueError(f"{token!r} is not a number")
    return float(token)


def read(text):
    """The models of one of our IBIS files: for each, its type and tables.

    Every table is a dict of column to (x, y) arrays. Waveform tables are
    keyed (edge, fixture), the fixture being vddq or vss by its V_fixture.
    Any line of a table that is not a row of numbers is an error.
    """
    models = {}
    model = table = None
    for number_of_line, line in enumerate(text.splitlines(), 1):
        body = line.split("|", 1)[0].strip()
        if not body:
            continue
        match = KEYWORD.match(body)
        try:
            if match:
                keyword, rest = match.group(1).lower(), match.group(2).strip()
                table = None
                if keyword == "model":
                    model = models.setdefault(rest, {"type": None, "tables": {}, "c_comp": {}, "vddq": {}})
                elif keyword == "end":
                    model = None
                elif model is not None and keyword == "voltage range":
                    model["vddq"] = columns_of_row(rest.split())
                elif model is not None and keyword in ("pulldown", "pullup", "gnd clamp", "power clamp"):
                    table = {"key": keyword, "rows": []}
                    model["tables"][keyword] = table
                elif model is not None and keyword in ("rising waveform", "falling waveform"):
                    table = {"key": keyword.split()[0], "rows": [], "fixture": {}}
                    model["tables"].setdefault("pending", []).append(table)
                continue
            if model is None:
                continue
            if body.startswith("Model_type"):
                model["type"] = body.split()[1]
            elif body.startswith("C_comp"):
                model["c_comp"] = columns_of_row(body.split()[1:])
            elif table is not None and "=" in body:
                name, _, setting = body.partition("=")
                if "fixture" in table:
                    table["fixture"][name.strip().lower()] = value(setting.strip())
            elif table is not None:
                tokens = body.split()
                if len(tokens) != 4:
                    raise ValueError(f"expected 4 columns, found {len(tokens)}")
                table["rows"].append([value(token) for token in tokens])
        except ValueError as error:
            raise ValueError(f"line {number_of_line}: {error}") from None

    for name, model in models.items():
        if model["type"] is None:
            raise ValueError(f"model {name} has no Model_type")
        for table in list(model["tables"].pop("pending", [])):
            fixture = table["fixture"].get("v_fixture")
            if fixture is None:
                raise ValueError(f"model {name}: a {table['key']} waveform has no V_fixture")
            model["tables"][(table["key"], "vddq" if fixture > 0 else "vss")] = table
        for key, table in model["tables"].items():
            model["tables"][key] = columns_of(name, key, table["rows"])
    return models


def columns_of_row(tokens):
    """A row of typ, min and max values as a dict of the columns that are not NA."""
    if len(tokens) != len(COLUMNS):
        raise ValueError(f"expected {len(COLUMNS)} columns, found {len(tokens)}")
    found = {column: value(token) for column, token in zip(COLUMNS, tokens)}
    return {column: item for column, item in found.items() if item is not None}


def calibrated_codes(text):
    """The pull-up and pull-down codes of each column of the calibrated file, in the order of its offsets.

    They are read from its notes, which hold one line a column such as
    'typ tt: 8/8 9/9 ...'.
    """
    found = {}
    for line in text.splitlines():
        match = CODES_NOTE.match(line.strip())
        if match:
            found[match.group(1)] = [tuple(int(code) for code in pair.split("/")) for pair in match.group(3).split()]
    if not found:
        raise ValueError("no calibrated codes in the notes")
    return found


def calibrated_model(text, column, pu_code, pd_code):
    """The name of the calibrated file's drive model whose COLUMN holds PU_CODE and PD_CODE."""
    codes = calibrated_codes(text)
    if column not in codes:
        raise ValueError(f"the calibrated file has no {column} column")
    if len(codes[column]) != len(OFFSETS):
        raise ValueError(f"the {column} column lists {len(codes[column])} pairs of codes, not {len(OFFSETS)}")
    for offset, pair in zip(OFFSETS, codes[column]):
        if pair == (pu_code, pd_code):
            return f"dq_{offset_label(offset)}"
    raise ValueError(f"no model of the calibrated file holds pull-up {pu_code} and pull-down {pd_code} "
                     f"in its {column} column; the tables are older than the design (make ibis)")


def columns_of(name, key, rows):
    if not rows:
        raise ValueError(f"model {name}: table {key} is empty")
    x = np.array([entry[0] for entry in rows], dtype=float)
    found = {}
    for index, column in enumerate(COLUMNS, 1):
        values = [entry[index] for entry in rows]
        if all(item is None for item in values):
            continue
        if any(item is None for item in values):
            raise ValueError(f"model {name}: table {key} has gaps in its {column} column")
        found[column] = (x, np.array(values, dtype=float))
    if "typ" not in found:
        raise ValueError(f"model {name}: table {key} has no typ column")
    return found


def read_file(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    return read(path.read_text())


# holding tables to transistors

def iv_error_pct(volts, table, simulated, vddq):
    """Worst current error in % of the simulated current there, or of the current at VDDQ/2 where that is larger."""
    volts, table, simulated = (np.asarray(item, dtype=float) for item in (volts, table, simulated))
    if not (volts.shape == table.shape == simulated.shape) or volts.size < 2:
        raise ValueError("table and simulation differ in length")
    floor = abs(np.interp(vddq / 2, volts, simulated))
    if floor <= 0:
        raise ValueError("no current at VDDQ/2")
    return float(100 * np.max(np.abs(table - simulated) / np.maximum(np.abs(simulated), floor)))


def wave_error_pct(table, simulated):
    """Worst voltage error in % of the simulated waveform's swing."""
    table, simulated = np.asarray(table, dtype=float), np.asarray(simulated, dtype=float)
    if table.shape != simulated.shape or table.size < 2:
        raise ValueError("table and simulation differ in length")
    swing = abs(simulated[-1] - simulated[0])
    if swing < 1e-3:
        raise ValueError("the simulated waveform does not switch")
    return float(100 * np.max(np.abs(table - simulated)) / swing)


def model_error(model, column, run, volts, times, vddq):
    """Worst error of one column of a read-back model against a simulation, and the table that gave it."""
    tables = model["tables"]
    if model["type"].lower() == "input":
        checks = {"gnd clamp": np.zeros(len(volts)), "power clamp": run["iv"]["odt"]}
        waves = {}
    else:
        checks = {"pulldown": run["iv"]["pulldown"], "pullup": run["iv"]["pullup"]}
        waves = run["waves"]
    errors = {}
    for key, simulated in checks.items():
        x, table = pick(tables, key, column)
        if x.shape != np.shape(volts) or np.max(np.abs(x - volts)) > 1e-4:
            raise ValueError(f"the {key} table is not on the grid of the simulation")
        if key == "gnd clamp":
            # no clamp is claimed, so the table must be zero, and we hold it to the ODT's current scale
            errors[key] = float(100 * np.max(np.abs(table)) / abs(np.interp(vddq / 2, volts, run["iv"]["odt"])))
        else:
            errors[key] = iv_error_pct(volts, table, simulated, vddq)
    for key, simulated in waves.items():
        x, table = pick(tables, key, column)
        if x.shape != np.shape(times) or np.max(np.abs(x - times)) > 1e-14:
            raise ValueError(f"the {key} waveform is not on the time grid of the simulation")
        errors[key] = wave_error_pct(table, simulated)
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def pick(tables, key, column):
    if key not in tables:
        raise ValueError(f"no {key} table")
    if column not in tables[key]:
        raise ValueError(f"the {key} table has no {column} column")
    return tables[key][column]


def worst(errors):
    """The largest of ERRORS, a dict of label to (error, detail), as (label, error, detail)."""
    if not errors:
        raise ValueError("nothing was compared")
    label = max(errors, key=lambda key: errors[key][0])
    return label, errors[label][0], errors[label][1]


# plot

def plot_waves(folder, png, offsets=(-4, 0, 4)):
    """V-t tables of the calibrated file's typ column at three offsets, into both fixtures."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    models = read_file(Path(folder) / "nisdq_cal.ibs")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for offset in offsets:
        tables = models[f"dq_{offset_label(offset)}"]["tables"]
        for axis, edge in zip(axes, EDGES):
            for fixture, style in zip(FIXTURES, ("-", "--")):
                x, y = tables[(edge, fixture)]["typ"]
                axis.plot(x * 1e12, y, style, color=f"C{offsets.index(offset)}",
                          label=f"cal {offset:+d}, 50 ohm to {fixture.upper()}")
    for axis, edge in zip(axes, EDGES):
        axis.set_title(f"{edge} waveform, tt")
        axis.set_xlabel("time from the input edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("pad (V)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)
