#!/usr/bin/env python3
"""The DFE lane: the transistor read lane on the 9 dB long channel with the read DFE on.

Under signoff the corner comes from the environment; elsewhere give
--corner NAME and, optionally, --folder DIR.
"""

import argparse
import importlib.util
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
import edges  # noqa: E402
import eye  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import standin  # noqa: E402
import strobe  # noqa: E402
from byte import TCK, UI  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", HERE / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

BEFORE = 1  # DQ rests on the ODT before a burst, so a burst's first bit follows a 1
HALVES = (("high", 1), ("low", 0))  # each half of the eye and the bit before it
FAR = dram.LANE_BIT


# the logic's resolution

def _stream(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} must be a sequence of 0s and 1s")
    return array.astype(int)


def _level(value, name):
    if isinstance(value, bool) or value not in (0, 1):
        raise ValueError(f"{name} is 0 or 1, not {value!r}")
    return int(value)


def resolve(high, low, before=BEFORE):
    """The bits that the logic resolves from the high and low decisions, d[n] = d[n-1] ? high[n] : low[n].

    BEFORE is the level DQ held ahead of the first bit.
    """
    high, low = _stream(high, "high"), _stream(low, "low")
    if high.size != low.size:
        raise ValueError(f"{high.size} high decisions but {low.size} low ones")
    previous = _level(before, "before")
    resolved = np.empty(high.size, dtype=int)
    for index in range(high.size):
        previous = high[index] if previous else low[index]
        resolved[index] = previous
    return resolved


def resolved_wrong(high_early, high_late, low_early, low_late, data, slip, before=BEFORE):
    """Flags of the data bits that the resolution gets wrong, with the burst's first bit SLIP bits into the capture.

    Each decision is sampled before (EARLY) and after (LATE) its rx_clk rise,
    as lane.slip_errors takes them, and each set is resolved on its own. A
    bit is wrong when either resolution misses it, or when no edge captured it.
    """
    data = _stream(data, "data")
    if int(slip) != slip or slip < 0:
        raise ValueError(f"slip must be a whole number of bits, not {slip!r}")
    slip = int(slip)
    lengths = {len(stream) for stream in (high_early, high_late, low_early, low_late)}
    if len(lengths) != 1:
        raise ValueError("the four captured streams differ in length")
    count = min(max(lengths.pop() - slip, 0), data.size)
    wrong = np.ones(data.size, dtype=bool)
    wrong[:count] = False
    for high, low in ((high_early, low_early), (high_late, low_late)):
        resolved = resolve(np.asarray(high)[slip:slip + count], np.asarray(low)[slip:slip + count], before)
        wrong[:count] |= resolved != data[:count]
    return wrong


def deck_decisions(high, low, data, slip):
    """One deck's high and low decisions of each of its bits, as (high early, high late, low early, low late).

    HIGH and LOW are the captured (early, late) streams, with the deck's
    first bit SLIP bits into them. A bit that no edge captured takes the
    wrong value, so that it counts as an error wherever it is read.
    """
    data = _stream(data, "data")
    if int(slip) != slip or slip < 0:
        raise ValueError(f"slip must be a whole number of bits, not {slip!r}")
    streams = [high[0], high[1], low[0], low[1]]
    if len({len(stream) for stream in streams}) != 1:
        raise ValueError("the four captured streams differ in length")
    found = []
    for stream in streams:
        values = 1 - data
        taken = _stream(stream, "captured stream")[int(slip):int(slip) + data.size]
        values[:taken.size] = taken
        found.append(values)
    return found


def burst_wrong(count, ranges, decisions, data, before=BEFORE):
    """Flags of the burst's bits that the logic's rule resolves wrong, each bit decided in the deck that owns it.

    RANGES are the decks' (first, own, own_end, end) bit ranges and
    DECISIONS each deck's deck_decisions(). The whole burst is resolved in
    one pass from BEFORE, the level DQ holds ahead of it, as the logic
    resolves one burst.
    """
    data = _stream(data, "data")
    if data.size != count or len(ranges) != len(decisions):
        raise ValueError(f"{data.size} bits and {len(decisions)} decks' decisions for {count} bits and "
                         f"{len(ranges)} decks")
    merged = [np.full(count, -1) for _ in range(4)]
    for (first, own, own_end, end), found in zip(ranges, decisions):
        if len(found) != 4 or any(np.size(stream) != end - first for stream in found):
            raise ValueError(f"the deck of bits {first}..{end - 1} gave decisions of another length")
        for whole, stream in zip(merged, found):
            whole[own:own_end] = np.asarray(stream)[own - first:own_end - first]
    if any((whole < 0).any() for whole in merged):
        raise ValueError("some bits of the burst are owned by no deck")
    return resolved_wrong(*merged, data, 0, before)


# the eye split by the bit before

def _predecessors(sent, before):
    return np.concatenate([[before], sent[:-1]])


def conditional_heights(t, v, vref_high, vref_low, samples_high, samples_low, sent, middle, ui, before=BEFORE):
    """The two halves of the eye at the slicers' own sampling instants, each against its own threshold.

    Bit k of SENT has its eye's middle at MIDDLE + k * UI, and a sample
    decides the bit whose middle is nearest. The half after a 1 takes the
    high slicers' samples of V - VREF_HIGH, the half after a 0 the low
    slicers' of V - VREF_LOW (each a number or a waveform on T). Bit 0
    follows BEFORE. Each half's height is its lowest 1 less its highest 0.
    Returns {"high": half, "low": half, "height": the smaller} with each
    half's height, upper, lower and bits (V).
    """
    t, v = measure._waveform(t, v)
    sent = _stream(sent, "sent")
    if sent.size == 0:
        raise ValueError("no bits sent")
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui!r}")
    previous = _predecessors(sent, _level(before, "before"))
    found = {}
    for (half, predecessor), samples, vref in zip(HALVES, (samples_high, samples_low), (vref_high, vref_low)):
        samples = np.atleast_1d(np.asarray(samples, dtype=float))
        if samples.size == 0 or not np.all(np.isfinite(samples)):
            raise ValueError(f"the {half} slicers' samples must be a non-empty set of finite times")
        if samples.min() < t[0] or samples.max() > t[-1]:
            raise ValueError(f"the {half} slicers' samples fall outside the waveform")
        slots = np.round((samples - middle) / ui).astype(int)
        keep = (slots >= 0) & (slots < sent.size)
        slots, samples = slots[keep], samples[keep]
        keep = previous[slots] == predecessor
        slots, samples = slots[keep], samples[keep]
        values = np.interp(samples, t, v - measure._reference(vref, t))
        ones = sent[slots] == 1
        if not ones.any() or ones.all():
            raise ValueError(f"the half after a {predecessor} needs 1s and 0s at its samples")
        upper, lower = float(values[ones].min()), float(values[~ones].max())
        found[half] = {"height": upper - lower, "upper": upper, "lower": lower, "bits": int(slots.size)}
    found["height"] = min(found[half]["height"] for half, _ in HALVES)
    return found


def conditional_fold(t, v, vref_high, vref_low, sent, middle, ui, before=BEFORE, skip=8, step=1e-12):
    """The two halves of the eye each at its own best phase, within half a UI of MIDDLE.

    Bit k of SENT has its eye's middle near MIDDLE + k * UI. Bits from SKIP
    on whose half a UI either side lies inside the waveform are folded, and
    at each phase a half's height is its lowest 1 less its highest 0 against
    its own threshold, as in conditional_heights. Returns the same dict,
    each half with the phase (s from MIDDLE) of its best height.
    """
    t, v = measure._waveform(t, v)
    sent = _stream(sent, "sent")
    if not (ui > 0 and 0 < step < ui):
        raise ValueError(f"need 0 < step < ui, got step {step!r} and ui {ui!r}")
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a whole number of bits, not {skip!r}")
    previous = _predecessors(sent, _level(before, "before"))
    phases = np.arange(-ui / 2, ui / 2 + step / 2, step)
    labels = np.arange(int(skip), sent.size)
    labels = labels[(middle + labels * ui - ui / 2 >= t[0]) & (middle + labels * ui + ui / 2 <= t[-1])]
    found = {}
    for (half, predecessor), vref in zip(HALVES, (vref_high, vref_low)):
        chosen = labels[previous[labels] == predecessor]
        ones = sent[chosen] == 1
        if not ones.any() or ones.all():
            raise ValueError(f"the half after a {predecessor} needs 1s and 0s inside the waveform")
        grid = middle + chosen[:, None] * ui + phases[None, :]
        values = np.interp(grid, t, v - measure._reference(vref, t))
        opening = values[ones].min(axis=0) - values[~ones].max(axis=0)
        best = int(np.argmax(opening))
        found[half] = {"height": float(opening[best]), "upper": float(values[ones][:, best].min()),
                       "lower": float(values[~ones][:, best].max()), "bits": int(chosen.size),
                       "phase": float(phases[best])}
    found["height"] = min(found[half]["height"] for half, _ in HALVES)
    return found


def model_error_pct(model_height, lane_height):
    """The model's height against the transistors' (%), both in the same unit."""
    if not (math.isfinite(model_height) and math.isfinite(lane_height)) or lane_height <= 0:
        raise ValueError(f"cannot compare a model height of {model_height!r} with a lane height of {lane_height!r}")
    return abs(model_height / lane_height - 1) * 100


# setup

def trained_skews(codes):
    """The bit skews (s) that the training ran with, one a bit of the byte."""
    values = codes.get("skews_ps")
    if not isinstance(values, (list, tuple)) or len(values) != dram.BITS:
        raise ValueError(f"the training gave no {dram.BITS} bit skews, but {values!r}")
    skews = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(skews)) or np.abs(skews).max() > 0.5 * UI * 1e12:
        raise ValueError(f"bit skews {values!r} are not finite values within half a UI")
    return skews * 1e-12


def check_training(codes):
    """The trained thresholds as (VrefH, VrefL), if the training ran with the DFE on and gave both."""
    if not codes.get("dfe"):
        raise ValueError("the training ran with the DFE off")
    thresholds = []
    for name in ("vref_high_code", "vref_low_code"):
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 64:
            raise ValueError(f"{name} {value!r} is not a ladder code of 0 to 63")
        thresholds.append(value)
    if thresholds[0] <= thresholds[1]:
        raise ValueError(f"VrefH at code {thresholds[0]} is not above VrefL at code {thresholds[1]}")
    return tuple(thresholds)


def dfe_setup(ctx, folder, words):
    """Blocks, the DFE training on the model of the long channel, stand-ins and the plans of both decks."""
    count = words * dram.WORD_BITS
    figures = {}

    # blocks, then the logic's training on the model of the long channel with the DFE on
    # The ZQ comparator takes the plan's 3 LSB in either sign, as in the model bench,
    # and the low slicers take their own seeded offsets.
    params = corner.characterise(ctx.child("blocks"), statistical=False, low_offsets=True)
    params_path = corner.save(params, Path(folder) / "params.json")
    clock = ctx.child("clock")
    (codes, runs), rises = spicerun.run_parallel(
        [lambda: corner.train_both_signs(params_path, folder, options=model_bench.DFE_TRAINING),
         lambda: strobe.tx_rises(clock, clock.folder, reset_at=lane.LANE_RESET, ramp=lane.RAMP)], 2)
    vref_high, vref_low = check_training(codes)
    skews = trained_skews(codes)
    rises = rises[0] + 2 * TCK * np.arange(200)
    strobe_params = params["strobe"]
    flight = channel.delay(channel.LONG_SEGMENTS) - channel.delay(channel.SEGMENTS)
    channel_delay = strobe_params["dram_to_pad_ps"] * 1e-12 + flight
    gate_delays = [value * 1e-12 for value in strobe_params["gate_open_ps"]]
    delay_code = codes["dqs_code"]
    slip = lane.byte_slip(codes["slip"])
    cells = lane.deskew_codes(codes)
    figures.update(pu_code=codes["pu_code"], pd_code=codes["pd_code"], vref_high_code=vref_high,
                   vref_low_code=vref_low, dfe_tap_codes=codes.get("dfe_tap", math.nan), dqs_code=delay_code,
                   gate_open_count=codes["gate_open_count"], gate_phase=codes["gate_phase"], slip=slip,
                   training_flags=len(codes["status"]), training_cycles=codes["training_cycles"],
                   lane_bit_skew_ps=skews[FAR] * 1e12,
                   deskew_rise_code=cells["rise"][FAR], deskew_fall_code=cells["fall"][FAR])
    for sign, trained in runs.items():
        label = "plus" if sign > 0 else "minus"
        figures.update({f"{label}_vref_high_code": trained["vref_high_code"],
                        f"{label}_vref_low_code": trained["vref_low_code"]})
    spicerun.progress(f"DFE training: VrefH {vref_high}, VrefL {vref_low}, DQS {delay_code}, slip {slip}, "
                      f"deskew {codes['deskew_codes']}, flags {codes['status'] or 'none'}")
    command, t_lane = lane.read_command(rises)

    # stand-ins of the load slices' cells; a low cell takes its edge's code, so it shares the setting
    loads = {(group, index): cells[group][index] for group in lane.GROUPS for index in range(lane.SLICES)
             if index != FAR}
    settings, standin_figures = standin.calibrate(ctx, loads.values(), folder=Path(folder) / "standin")
    figures.update(standin_figures)
    standins = {key: settings[code] for key, code in loads.items()}

    # both decks of the burst, as the lane splits it, with the bits before each on every line
    ahead = int((t_lane + 4 * TCK - lane.RAMP) / UI)
    streams = {"dq": measure.prbs7(count, lane.SEEDS["dq"]),
               "left": measure.prbs7(count, lane.SEEDS["left"]),
               "right": measure.prbs7(count, lane.SEEDS["right"])}
    streams.update({f"load{index}": measure.prbs7(count, seed) for index, seed in enumerate(lane.LOAD_SEEDS)})
    ranges = lane.split_words(words, lane.LANE_DECKS, lane.HISTORY, lane.FUTURE)
    middle = count // 2
    far_cells = {group: cells[group][FAR] for group in lane.GROUPS}
    load_skews = {index: float(skews[index]) for index in range(lane.SLICES) if index != FAR}
    plans = []
    for index, (first, own, own_end, end) in enumerate(ranges):
        burst = lane.Burst(t_lane, streams["dq"][first:end])
        gate = lane.gate_positions(codes, rises, command, (end - first) // dram.WORD_BITS, gate_delays)
        plans.append({"burst": burst, "gate": gate, "own": (own - first, own_end - first),
                      "first": index == 0, "last": index == len(ranges) - 1,
                      "middle": middle - first if own <= middle < own_end else None,
                      "before": {name: streams[name][max(first - ahead, 0):first] for name in ("dq", "left", "right")},
                      "streams": {name: bits[first:end] for name, bits in streams.items()},
                      "skew": float(skews[FAR]), "load_skews": load_skews, "cells": dict(far_cells)})

    return {"figures": figures, "params": params, "codes": codes, "streams": streams, "ranges": ranges,
            "plans": plans, "standins": standins, "count": count, "slip": slip, "channel_delay": channel_delay,
            "strobe_delay": strobe_params["rise_delay_ps"][delay_code] * 1e-12,
            "sample": params["slicer"]["sample_ps"] * 1e-12,
            "deck_codes": {"pu": codes["pu_code"], "pd": codes["pd_code"], "vref": vref_high, "vref_low": vref_low,
                           "delay": delay_code, "deskew": cells}}


# each deck's decisions and sampling instants

def captured(t, nodes, names, captures, vdd):
    """Each of NAMES sampled before and after every rx_clk rise but the first, in turn, as (early, late)."""
    early, late = [], []
    for capture in captures[1:]:
        for name in names:
            early.append(measure.sample_bits(t, nodes[name], vdd / 2, [capture - lane.CAPTURE_SETUP])[0])
            late.append(measure.sample_bits(t, nodes[name], vdd / 2, [capture + lane.CAPTURE_HOLD])[0])
    return early, late


def deck_dfe(result, plan, vdd, slip, sample, before, channel_delay):
    """One deck's DFE flags and decisions over every bit it carries, and the low slicers' instants over its own bits.

    The flags resolve the deck's bits on their own from BEFORE, the level DQ
    held ahead of the deck's first bit: the idle 1 for the burst's first
    deck, the bit before it for the others, whose lines carry the bits
    ahead of their own burst. The decisions are deck_decisions().
    """
    nodes, gate = result["nodes"], plan["gate"]
    t = nodes["time"]
    captures = edges.crossings(t, nodes["rx_clk"], vdd / 2, 1)
    captures = captures[(captures > gate["open_at"]) & (captures < t[-1] - lane.CAPTURE_HOLD)]
    high = captured(t, nodes, ("rx0", "rx1", "rx2", "rx3"), captures, vdd)
    low = captured(t, nodes, ("rx4", "rx5", "rx6", "rx7"), captures, vdd)
    wrong = resolved_wrong(high[0], high[1], low[0], low[1], plan["burst"].bits, slip, before)
    decisions = deck_decisions(high, low, plan["burst"].bits, slip)

    burst = plan["burst"]
    t_first = burst.t_data + channel_delay + plan["skew"]
    start, stop = t_first + plan["own"][0] * UI, t_first + plan["own"][1] * UI
    low_samples = []
    for group in lane.GROUPS:
        instants = edges.crossings(t, nodes[f"xslice.clk_{group}_low"], vdd / 2, 1) + sample
        low_samples.append(instants[(instants > start) & (instants < stop)])
    return wrong, decisions, np.concatenate(low_samples)


# figures

def dfe_figures(ctx, folder, setup, results, plot=True):
    """The DFE lane's figures from the results of both decks."""
    vddq = ctx.params["vddq"]
    params, codes, streams, ranges = setup["params"], setup["codes"], setup["streams"], setup["ranges"]
    count, channel_delay, slip, sample = setup["count"], setup["channel_delay"], setup["slip"], setup["sample"]
    plans = setup["plans"]
    figures = {}

    # The burst's bits resolved by the logic's rule in one pass from the
    # pre-burst 1, each bit decided in the deck that owns it. A later deck
    # opens its own burst with a preamble, and its first strobe edges come
    # some 30 ps later than mid-burst on the long channel, so its first bits
    # are not decided as the one burst decides them. Every deck's bits are
    # also resolved on their own and printed as dfe_carried_errors.
    flags, decisions, lows = [], [], []
    for (first, _, _, _), plan, result in zip(ranges, plans, results):
        before = BEFORE if first == 0 else streams["dq"][first - 1]
        wrong, found, low_samples = deck_dfe(result, plan, ctx.params["vdd"], slip, sample, before, channel_delay)
        flags.append(wrong)
        decisions.append(found)
        lows.append(low_samples + first * UI)
    wrong = burst_wrong(count, ranges, decisions, streams["dq"])
    carried = lane.merge_reads(count, ranges, flags)
    figures.update(dfe_read_errors=int(wrong.sum()), dfe_read_bits=count, dfe_carried_errors=int(carried.sum()))
    for label, flagged in (("the burst", wrong), ("the decks' own passes", carried)):
        if flagged.any():
            spicerun.progress(f"DFE lane: bits resolved wrong in {label} at {np.flatnonzero(flagged).tolist()}")

    # DQ and both thresholds at the slicer input, decks joined on their own bits
    t_first = plans[0]["burst"].t_data + channel_delay + plans[0]["skew"]
    pieces = []
    for index, ((first, own, own_end, _), result) in enumerate(zip(ranges, results)):
        start = -np.inf if index == 0 else t_first + own * UI
        stop = np.inf if index == len(ranges) - 1 else t_first + own_end * UI
        nodes = result["nodes"]
        pieces.append((nodes["time"], first * UI, start, stop, nodes["dq"], nodes[f"vref{FAR}"],
                       nodes[f"vrefl{FAR}"]))
    t, dq, vref_high, vref_low = lane.stitch(pieces)
    data = streams["dq"]

    # the plain eye, against the middle of the two thresholds
    plain = measure.eye(t, dq, (vref_high + vref_low) / 2, data, UI, t_first)
    middle = t_first + plain["shift"] * UI + plain["centre"]
    figures.update(dfe_plain_eye_height_mv=plain["height"] * 1e3, dfe_plain_eye_width_ui=plain["width"])

    # the conditional eye at the slicers' sampling instants, each half at its own threshold
    highs = np.concatenate([np.concatenate([result["samples"][group] for group in lane.GROUPS]) + first * UI
                            for (first, _, _, _), result in zip(ranges, results)])
    lows = np.concatenate(lows)
    halves = conditional_heights(t, dq, vref_high, vref_low, highs, lows, data, middle, UI)
    figures.update(dfe_eye_height_mv=halves["height"] * 1e3,
                   dfe_eye_after_one_mv=halves["high"]["height"] * 1e3,
                   dfe_eye_after_zero_mv=halves["low"]["height"] * 1e3,
                   dfe_threshold_clearance_mv=min(min(halves[half]["upper"], -halves[half]["lower"])
                                                  for half, _ in HALVES) * 1e3)
    folded = conditional_fold(t, dq, vref_high, vref_low, data, middle, UI)
    figures["dfe_eye_best_phase_mv"] = folded["height"] * 1e3
    if plot:
        for half, _ in HALVES:
            threshold = vref_high if half == "high" else vref_low
            measure.plot_eye(Path(folder) / f"dfe_eye_{half}.png", t, dq, threshold, UI, middle - UI / 2, UI / 2,
                             f"every bit against Vref{'H' if half == 'high' else 'L'} on the long channel, "
                             f"{ctx.corner}, transistors")

    # The model's eye over the same bits and neighbours, without random
    # noise, each half at its best phase against the trained code's ideal
    # level, beside the transistors' at their own best phases.
    odt = analog.Byte(params).odt_ohm(codes["pu_code"])
    model_t, model_v = eye.read_waveform(params, odt, data, streams["left"], streams["right"],
                                         segments=channel.LONG_SEGMENTS)
    levels = [eye.vref_volts(params, codes[name]) for name in ("vref_high_code", "vref_low_code")]
    model_plain = measure.eye(model_t, model_v, sum(levels) / 2, data, UI, channel_delay)
    model_middle = channel_delay + model_plain["shift"] * UI + model_plain["centre"]
    modelled = conditional_fold(model_t, model_v, levels[0], levels[1], data, model_middle, UI)
    figures.update(model_dfe_eye_height_mv=modelled["height"] * 1e3,
                   dfe_model_error_pct=model_error_pct(modelled["height"], folded["height"]))

    # read timing of the high slicers' capture, worst deck
    for name in ("rx_setup", "rx_hold", "demux_setup", "demux_hold"):
        figures[f"{name}_ps"] = min(result[name] for result in results) * 1e12

    # energy per bit, as the lane counts it; the deskew supply feeds this bit's four cells alone
    energy = {name: sum(result["energy"][name] for result in results) / count for name in results[0]["energy"]}
    for name, value in energy.items():
        figures[f"energy_{name}_pj"] = value * 1e12
    parts = lane.read_energy(energy, cells=2)
    figures["dfe_deskew_energy_pj"] = parts["deskew"] * 1e12
    figures["dfe_energy_pj"] = parts["total"] * 1e12
    figures["vref_high_ripple_mv"] = np.ptp(vref_high[t > t_first]) * 1e3
    figures["vref_low_ripple_mv"] = np.ptp(vref_low[t > t_first]) * 1e3
    figures["vddq_v"] = vddq
    return figures


def dfe_lane(ctx, folder, words=lane.READ_WORDS):
    """The DFE bench's figures: training on the model of the long channel, then both decks on transistors."""
    setup = dfe_setup(ctx, folder, words)
    figures = dict(setup["figures"])
    names = [f"dfe{index}" for index in range(len(setup["plans"]))]
    children = [ctx.child(name) for name in names]
    jobs = [lambda child=child, plan=plan: child.run(
        "lane", lane.lane_deck(child, plan, setup["deck_codes"], setup["channel_delay"], reset_at=lane.LANE_RESET,
                               standins=setup["standins"], dfe=True, segments=channel.LONG_SEGMENTS),
        timeout=3600) for child, plan in zip(children, setup["plans"])]
    logs = spicerun.run_parallel(jobs, len(jobs))
    for child, log in zip(children, logs):
        spicerun.progress(spicerun.accounting_line(f"dfe {child.folder.name}", log))
    results = [lane.lane_results(child.folder, plan, ctx.params["vdd"], ctx.params["vddq"], setup["strobe_delay"],
                                 setup["channel_delay"], setup["slip"], setup["sample"], dfe=True)
               for child, plan in zip(children, setup["plans"])]
    figures.update(dfe_figures(ctx, folder, setup, results))
    cpu = sum(log.cpu_s for log in logs)
    bits = sum(len(plan["burst"].bits) for plan in setup["plans"])
    figures.update(dfe_deck_cpu_s=cpu, dfe_simulated_bits=bits, dfe_cpu_per_bit_s=cpu / bits,
                   dfe_deck_timepoints=sum(spicerun.accounting(log)["timepoints"] for log in logs))
    spicerun.progress(f"DFE lane decks: {cpu:.0f} s of ngspice CPU over {bits} simulated bits, "
                      f"{cpu / bits:.2f} s a bit")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--words", type=int, default=lane.READ_WORDS,
                        help="BL16 reads in the burst (fewer for a short trial run)")
    args, ctx = spicerun.bench_context(parser, argv, lane.LEAVES)
    if args.words < lane.LANE_DECKS:
        parser.error(f"--words must be at least {lane.LANE_DECKS}")
    figures = dfe_lane(ctx, ctx.folder, args.words)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
