"""Driver leg benches: ohms per ZQ code and temperature, chosen codes, driver and ODT ohms, write eye."""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from edges import crossings as crossing_times, transitions  # noqa: E402
from measure import prbs7  # noqa: E402

CELLS = ["predriver", "pod_leg_up", "pod_leg_down", "pad"]
CODES = 32
LEGS = 7
UI = 125e-12
EDGE = 20e-12
TERMINATION = 48.0
SOURCE_OHM = 100.0
GATES = ["gate_main", "gate0", "gate1", "gate2", "gate3", "gate4"]
TEMP_STEP = 50.0
TEMP_RANGE = (0.0, 100.0)


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def code_nets(code):
    return " ".join("one" if bit else "vss" for bit in code_bits(code))


def supplies():
    # Start the operating point with gmin stepping: the plain Newton start reports a
    # singular matrix on the wide trim gates, which the run checker takes as fatal.
    return ".option noopiter\nVvdd vdd 0 {vdd}\nVvddq vddq 0 {vddq}\nVone one 0 {vddq}\nVvss vss 0 0\n"


def results(log, names):
    """The printed values NAMES of a log, every one of them or an error."""
    found = spicerun.measures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise spicerun.SimulationError(f"no result for {missing[0]}")
    return {name: found[name] for name in names}


def leg_table_deck(ctx, temp=None, codes=range(CODES)):
    """Deck of one up leg and one down leg per code, pad at VDDQ/2, at TEMP if given."""
    lines = ["leg table", ctx.includes().rstrip()]
    if temp is not None:
        # after the header, whose own .temp this one overrides
        lines.append(f".temp {temp:g}")
    lines += [supplies().rstrip(), "Vhalf half 0 {vddq/2}"]
    control = [".control", "op"]

    # one up and one down leg per code, each with its own ammeter
    for code in codes:
        nets = code_nets(code)
        lines.append(f"Xup{code} vdd {nets} pad_up{code} vddq vss pod_leg_up")
        lines.append(f"Vup{code} half pad_up{code} 0")
        lines.append(f"Xdn{code} vdd {nets} pad_dn{code} vddq vss pod_leg_down")
        lines.append(f"Vdn{code} pad_dn{code} half 0")
        control.append(f"let up_ohm{code} = (v(vddq) - v(half)) / abs(i(vup{code}))")
        control.append(f"let down_ohm{code} = v(half) / abs(i(vdn{code}))")
        control.append(f"print up_ohm{code} down_ohm{code}")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def leg_table_results(log, codes=range(CODES)):
    table = {}
    for side in ("up", "down"):
        values = results(log, [f"{side}_ohm{code}" for code in codes])
        table[side] = np.array(list(values.values()))
    return table


def leg_table(ctx):
    """Ohms of one up leg and one down leg at every code, pad at VDDQ/2."""
    return leg_table_results(ctx.run("leg_table", leg_table_deck(ctx)))


def analysis_temperature(log):
    """The one temperature at which every analysis of a log ran."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)}
    if len(found) != 1:
        raise spicerun.SimulationError(f"expected one analysis temperature in the log, found {sorted(found)}")
    return found.pop()


def check_table(ohms):
    """OHMS as an array of CODES finite positive values that fall with the code."""
    ohms = np.asarray(ohms, dtype=float)
    if ohms.shape != (CODES,):
        raise ValueError(f"expected {CODES} values, got shape {ohms.shape}")
    if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise ValueError("table holds a non-finite or non-positive value")
    if np.any(np.diff(ohms) >= 0):
        raise ValueError("table does not fall monotonically with the code")
    return ohms


def step_temperature(temp, step=TEMP_STEP, span=TEMP_RANGE):
    """The temperature STEP away from TEMP that stays inside SPAN: up where it can, else down.

    At the slow corner (100 C) the step is taken from 50 C, so the second
    table is the colder one there.
    """
    if not span[0] <= temp <= span[1]:
        raise ValueError(f"{temp} C lies outside {span[0]} to {span[1]} C")
    if temp + step <= span[1]:
        return temp + step
    if temp - step >= span[0]:
        return temp - step
    raise ValueError(f"no {step} C step from {temp} C stays inside {span[0]} to {span[1]} C")


def temperature_tables(cold, hot, least=1e-3):
    """Both tables checked, and the second one apart from the first at every code.

    A hot table that matches the cold one within LEAST (relative) means the
    temperature never reached the devices.
    """
    cold = check_table(cold)
    hot = check_table(hot)
    moved = np.abs(hot / cold - 1)
    if np.any(moved < least):
        code = int(np.argmin(moved))
        raise ValueError(f"hot and cold tables agree within {moved[code]:.2e} at code {code}")
    return cold, hot


def characterise(ctx, workers=2):
    """The legs part of the model's parameters: leg ohms per code at two temperatures."""
    temp = float(ctx.params["temp"])
    step_temp = step_temperature(temp)
    runs = {}
    with ThreadPoolExecutor(workers) as pool:
        for name, value in (("leg_table", temp), ("leg_table_step", step_temp)):
            folder = Path(ctx.folder) / name
            deck = leg_table_deck(ctx, None if name == "leg_table" else value)
            runs[name] = (value, pool.submit(spicerun.run_deck, folder, name, deck))
        tables = {}
        for name, (value, future) in runs.items():
            log = future.result()
            ran = analysis_temperature(log)
            if abs(ran - value) > 1e-6:
                raise spicerun.SimulationError(f"{name} ran at {ran} C, expected {value} C")
            tables[name] = leg_table_results(log)
    pu, pu_step = temperature_tables(tables["leg_table"]["up"], tables["leg_table_step"]["up"])
    pd, pd_step = temperature_tables(tables["leg_table"]["down"], tables["leg_table_step"]["down"])
    return {
        "pu_ohm": pu.tolist(),
        "pd_ohm": pd.tolist(),
        "step_temp": step_temp,
        "pu_ohm_step": pu_step.tolist(),
        "pd_ohm_step": pd_step.tolist(),
    }


def check_code(code):
    """CODE if it is an integer code of the legs, else ValueError."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"{code!r} is not a leg code from 0 to {CODES - 1}")
    return int(code)


def choose_code(table, target=240.0):
    """Code whose ohms are nearest the target. The table must fall with the code."""
    ohms = check_table(table)
    return int(np.argmin(np.abs(ohms - target)))


def leg_linearity(ctx, pu_code, pd_code):
    """Leg ohms at the POD low level, at VDDQ/2 and near VDDQ, as static V/I."""
    vddq = float(ctx.params["vddq"])
    points = {"low": 0.3, "mid": vddq / 2, "high": vddq - 0.07}
    lines = ["leg linearity", ctx.includes().rstrip(), supplies().rstrip()]
    control = [".control", "op"]
    for label, volts in points.items():
        lines.append(f"Vpoint_{label} point_{label} 0 {volts}")
        lines.append(f"Xup_{label} vdd {code_nets(pu_code)} pad_up_{label} vddq vss pod_leg_up")
        lines.append(f"Vup_{label} point_{label} pad_up_{label} 0")
        lines.append(f"Xdn_{label} vdd {code_nets(pd_code)} pad_dn_{label} vddq vss pod_leg_down")
        lines.append(f"Vdn_{label} pad_dn_{label} point_{label} 0")
        control.append(f"let pu_leg_{label}_ohm = (v(vddq) - v(point_{label})) / abs(i(vup_{label}))")
        control.append(f"let pd_leg_{label}_ohm = v(point_{label}) / abs(i(vdn_{label}))")
        control.append(f"print pu_leg_{label}_ohm pd_leg_{label}_ohm")
    log = ctx.run("leg_linearity", "\n".join(lines + control + [".endc", ".end"]) + "\n")
    return results(log, [f"{side}_leg_{label}_ohm" for side in ("pu", "pd") for label in points])


def driver_deck(ctx, pu_code, pd_code, name, din, drive_en, odt_en, load):
    """Predriver, 7 up and 7 down legs and the pad, with a stimulus and a load."""
    up = [f"up{leg}" for leg in range(LEGS)]
    down = [f"dn{leg}" for leg in range(LEGS)]
    lines = [name, ctx.includes().rstrip(), supplies().rstrip()]
    lines.append(
        f"Xpre {din} {drive_en} {odt_en} {' '.join(up)} {' '.join(down)} vdd vss predriver"
    )
    for leg in range(LEGS):
        lines.append(f"Xup{leg} up{leg} {code_nets(pu_code)} pad vddq vss pod_leg_up")
        lines.append(f"Xdn{leg} dn{leg} {code_nets(pd_code)} pad vddq vss pod_leg_down")
    lines.append("Xpad pad vss pad")
    lines.append(load)
    return lines


def driver_figures(ctx, table=None, codes=None):
    """The ohms of the driver and of the ODT at CODES, or at the codes nearest 240 ohm.

    CODES is a dict with pu_code and pd_code; without it the leg table picks
    them.
    """
    if codes is None:
        table = table or leg_table(ctx)
        pu_code = choose_code(table["up"])
        pd_code = choose_code(table["down"])
    else:
        pu_code, pd_code = check_code(codes.get("pu_code")), check_code(codes.get("pd_code"))
    figures = {"pu_code": pu_code, "pd_code": pd_code}

    # pad held at VDDQ/2 in each mode, current read through an ammeter
    modes = {
        "pu_ohm": ("vdd", "vdd", "vss", "v(half) / abs(i(vpad))"),
        "pd_ohm": ("vss", "vdd", "vss", "v(half) / abs(i(vpad))"),
        "odt_ohm": ("vdd", "vss", "vdd", "v(half) / abs(i(vpad))"),
        "off_leakage_ua": ("vdd", "vss", "vss", "1e6 * abs(i(vpad))"),
    }
    for name, (din, drive_en, odt_en, expression) in modes.items():
        load = "Vhalf half 0 {vddq/2}\nVpad pad half 0"
        lines = driver_deck(ctx, pu_code, pd_code, name, din, drive_en, odt_en, load)
        lines += [".control", "op", f"let {name} = {expression}", f"print {name}"]
        log = ctx.run(name, "\n".join(lines + [".endc", ".end"]) + "\n")
        figures.update(results(log, [name]))
    return figures


def pwl(bits, high, start):
    """Breakpoints of an NRZ waveform with linear edges of EDGE."""
    points = [(0.0, 0.0)]
    level = 0
    for index, bit in enumerate(bits):
        edge = start + index * UI
        if bit != level:
            points += [(edge, high * level), (edge + EDGE, high * bit)]
            level = bit
    return " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)


def crossings(time, wave, level, rising):
    """Times at which WAVE crosses LEVEL in one direction, by linear interpolation."""
    return crossing_times(time, wave, level, 1 if rising else -1)


def edge_times(time, wave, low, high):
    """Worst 10-90% rise and fall times of a waveform that swings from LOW to HIGH."""
    found = transitions(time, wave, low, high, 0.1)
    return {name: float(found[direction].max()) if found[direction].size else math.nan
            for name, direction in (("rise", 1), ("fall", -1))}


def eye(time, pad, bits, din_edges, delay, skip):
    """Eye height at the centre and eye width at the reference, on a 1 ps grid."""
    phases = np.arange(0.0, UI, 1e-12)
    samples = np.array(
        [np.interp(din_edges[index] + delay + phases, time, pad) for index in range(skip, len(bits))]
    )
    values = np.array(bits[skip:])
    if values.min() == values.max():
        raise ValueError("pattern has one level only")
    ones, zeros = samples[values == 1], samples[values == 0]
    upper, lower = ones.min(axis=0), zeros.max(axis=0)
    high, low = np.median(ones[:, len(phases) // 2]), np.median(zeros[:, len(phases) // 2])
    reference = (high + low) / 2
    centre = np.argmax(upper - lower)
    open_phases = (upper > reference) & (lower < reference)
    return {
        "pad_high_v": high,
        "pad_low_v": low,
        "eye_height_mv": 1e3 * (upper[centre] - lower[centre]),
        "eye_width_ui": open_phases.sum() * 1e-12 / UI,
    }


def write_transient(ctx, pu_code, pd_code, bits, name="write_eye"):
    """Drive BITS at 8 Gb/s into the 48 ohm far end and return the figures."""
    if len(set(bits[2:])) != 2:
        raise ValueError("pattern needs both levels after the lead-in")
    start = 200e-12
    vdd = float(ctx.params["vdd"])
    stop = start + (len(bits) + 2) * UI
    load = (
        f"Vdin din_source 0 pwl({pwl(bits, vdd, start)})\n"
        f"Rdin din_source din {SOURCE_OHM}\n"
        f"Rterm pad vddq {TERMINATION}"
    )
    lines = driver_deck(ctx, pu_code, pd_code, name, "din", "vdd", "vss", load)
    probes = ["din", "pad"]
    probes += [f"xup0.{gate}" for gate in GATES] + [f"xdn0.{gate}" for gate in GATES]
    lines += [
        f".tran 0.5p {stop * 1e12:.1f}p 0 0.5p",
        ".control",
        "run",
        f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
        ".end",
    ]
    ctx.run(name, "\n".join(lines) + "\n")
    waves = spicerun.read_wrdata(ctx.folder / f"{name}.txt", probes)
    return transient_figures(waves, bits, start, vdd, float(ctx.params["vddq"]))


def transient_figures(waves, bits, start, vdd, vddq):
    """Delays, gate edges, crowbar and pad eye from the waveforms of a write."""
    time = waves["time"]

    # din to pad delay, from matching edges
    driver = 240.0 / LEGS
    reference = vddq * (1 + driver / (driver + TERMINATION)) / 2
    delays = {}
    for rising in (True, False):
        din_cross = crossings(time, waves["din"], vdd / 2, rising)
        pad_cross = crossings(time, waves["pad"], reference, rising)
        pairs = [pad_cross[pad_cross > edge][0] - edge for edge in din_cross if np.any(pad_cross > edge)]
        if not pairs:
            raise ValueError("pad never follows din")
        delays["rise" if rising else "fall"] = float(np.median(pairs))
    figures = {
        "delay_rise_ps": 1e12 * delays["rise"],
        "delay_fall_ps": 1e12 * delays["fall"],
    }

    # gate edges, worst of the gates that toggle
    gates = [name for name in waves if name.startswith(("xup0.", "xdn0."))]
    toggling = [name for name in gates if np.ptp(waves[name]) > vddq / 2]
    if not toggling:
        raise ValueError("no leg gate toggles")
    edges = [edge_times(time, waves[name], 0.0, vddq) for name in toggling]
    for side in ("rise", "fall"):
        worst = [edge[side] for edge in edges]
        if not np.all(np.isfinite(worst)):
            raise ValueError(f"a gate {side} edge could not be measured")
        figures[f"gate_{side}_ps"] = 1e12 * max(worst)

    # crowbar, how far the turning-off main gate lags the turning-on one at VDDQ/2
    up_gate, down_gate = waves["xup0.gate_main"], waves["xdn0.gate_main"]
    lags = []
    for rising in (True, False):
        up_cross = crossings(time, up_gate, vddq / 2, rising)
        down_cross = crossings(time, down_gate, vddq / 2, rising)
        for up_time in up_cross:
            near = down_cross[np.abs(down_cross - up_time) < UI / 2]
            if near.size:
                # rising gates turn the PMOS off and the NMOS on, falling gates the reverse
                lags.append(up_time - near[0] if rising else near[0] - up_time)
    if not lags:
        raise ValueError("no pair of main gate edges found")
    figures["crowbar_ps"] = 1e12 * max(lags)

    din_edges = start + np.arange(len(bits)) * UI + EDGE / 2
    mean_delay = (delays["rise"] + delays["fall"]) / 2
    figures.update(eye(time, waves["pad"], bits, din_edges, mean_delay, skip=2))
    return figures


def main(argv):
    if "--params" in argv:
        args = [arg for arg in argv[1:] if arg != "--params"]
        ctx = spicerun.Context(folder=args[1] if len(args) > 1 else None,
                               corner=args[0] if args else None, cells=CELLS)
        print(json.dumps({"legs": characterise(ctx)}, indent=1))
        spicerun.progress(f"leg tables from schematic transistors at {ctx.corner}, decks in {ctx.folder}")
        return
    corner = argv[1] if len(argv) > 1 else None
    folder = argv[2] if len(argv) > 2 else None
    ctx = spicerun.Context(folder=folder, corner=corner, cells=CELLS)
    figures = driver_figures(ctx)
    figures.update(leg_linearity(ctx, figures["pu_code"], figures["pd_code"]))
    figures.update(write_transient(ctx, figures["pu_code"], figures["pd_code"], prbs7(127)))

    # every trim gate toggles at code 31
    full = write_transient(ctx, CODES - 1, CODES - 1, prbs7(16), name="gate_edges")
    figures["full_code_gate_rise_ps"] = full["gate_rise_ps"]
    figures["full_code_gate_fall_ps"] = full["gate_fall_ps"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
