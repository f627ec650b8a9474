"""Read lane and write path of nisdq at one corner, on transistors.

    python3 bench/lane.py lane     the whole read lane (the `lane` bench)
    python3 bench/lane.py write    serialiser and driver into the DRAM (the `write` bench)
    python3 bench/lane.py dfe      the read lane on the long channel with the DFE on (the `dfe` bench)

Under signoff the corner comes from the environment; elsewhere give
--corner NAME and, optionally, --folder DIR.
"""

import argparse
import json
import math
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "ibis"))

import analog  # noqa: E402
import calibration  # noqa: E402
import channel  # noqa: E402
import corner  # noqa: E402
import deskew  # noqa: E402
import dfe  # noqa: E402
import dram  # noqa: E402
import edges  # noqa: E402
import eye  # noqa: E402
import ibis_file  # noqa: E402
import legs  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import standin  # noqa: E402
import strobe  # noqa: E402
import write_eye  # noqa: E402
from byte import (DRAM_MODEL, EDGE, LANE_STEP, LOAD_SEEDS, LOGIC_LAUNCH, OPTIONS, SLICES,  # noqa: E402
                  TCK, TOLERANCES, UI, bpwl, code_nodes, nrz, pwl, source, vref_spine)

LEAVES = [
    "clock_buffer", "divider", "mux4to2", "mux2to1", "predriver",
    "pod_leg_up", "pod_leg_down", "pad", "vref_ladder", "slicer",
    "demux1to2", "dqs_receiver", "dqs_gate", "delay_line", "strobe_tree",
    "zq_comparator", "zq_reference", "deskew",
]

BITS = 136  # 34 nibbles: 127 PRBS7 bits and room for the word alignment
SEEDS = {"dq": 0x7F, "left": 0x15, "right": 0x5A}
IBIS_TABLES = ROOT / "ibis" / "nisdq_cal.ibs"
T_RESET = 1.0e-9
SERIAL_LATENCY = 995e-12  # the rise that decides a word to its first bit at the mux2to1 output
CAPTURE_SETUP = 15e-12
CAPTURE_HOLD = 15e-12
READ_WORDS = 8  # 128 bits: the PRBS7 period and one more, as eight seamless BL16 reads
LANE_DECKS = 2
MOVE_UI = 0.25  # the deskew move either way from the mid code that the demultiplexer and rx_clk must take
MOVED_WORDS = 2  # two seamless BL16 reads in each deck with the far slice's sampling moved
HISTORY = 24  # bits of the burst a lane deck carries ahead of its own
FUTURE = 4  # bits a lane deck carries after its own
LAG = 2  # UI from a bit at the slicer input to the demultiplexer and rx_clk edges that take it
T_LANE = 2.0e-9  # earliest static preamble of a lane deck, once DQ has settled from the start
LANE_RESET = 0.5e-9
RAMP = 100e-12
SUPPLIES = {
    "vdd_slice": "vdd", "vddq_dq": "vddq", "vdd_strobe": "vdd", "vddq_dqs": "vddq",
    "vddq_vref": "vddq", "vdd_clock": "vdd", "vdd_load": "vdd", "vddq_bench": "vddq",
    "vdd_deskew": "vdd", "vtie": "vdd",
}
PROBES = ["dq", "vref7", "dqs_t", "dqs_c", "rx_clk", "rx0", "rx1", "rx2", "rx3",
          "xslice.bit_rise", "xslice.bit_fall", "ph_rise", "ph_fall",
          "xslice.clk_rise_low", "xslice.clk_fall_low"]
PROBES += [f"ck_r{index}" for index in range(SLICES)] + [f"ck_f{index}" for index in range(SLICES)]
METERED = ["vdd_slice", "vddq_dq", "vdd_strobe", "vddq_dqs", "vddq_vref", "vdd_clock", "vdd_deskew"]
DESKEW_BITS, DESKEW_CODES, DESKEW_MID = deskew.BITS, deskew.CODES, deskew.MID_CODE
GROUPS = ("rise", "fall")


def slicer_clock(group, index):
    """The clock pin of slice INDEX's GROUP slicer, behind its deskew cell.

    The simulated slice holds its cells, the load slices' cells sit in the deck.
    """
    if group not in GROUPS or not 0 <= index < SLICES:
        raise ValueError(f"no {group!r} slicer in slice {index!r}")
    if index == dram.LANE_BIT:
        return f"xslice.clk_{group}"
    return f"clk_{group[0]}{index}"


PROBES += [slicer_clock(group, index) for group in GROUPS for index in range(SLICES)]

LEVELS = [ROOT / "spice" / "dq_slice.sp", ROOT / "spice" / "strobe_path.sp"]
RX_BITS = [f"rx{bit}" for bit in range(8)]  # rx0..rx3 from the high slicers, rx4..rx7 from the low ones
DFE_PROBES = [f"vrefl{dram.LANE_BIT}", "rx4", "rx5", "rx6", "rx7"]


# stimulus

class Burst:
    """One read burst at the DRAM pins.

    DQS_t is driven low for 2 tCK (static preamble), toggles for 2 tCK, strobes
    the data edge aligned, and ends with a 1.5 tCK postamble (rise, fall, half
    a tCK low) before the DRAM releases its pins to our termination.
    """

    def __init__(self, t_preamble, bits):
        self.t_preamble = t_preamble
        self.t_data = t_preamble + 4 * TCK
        self.bits = list(bits)
        self.t_postamble = self.t_data + len(self.bits) * UI
        self.t_release = self.t_postamble + 3 * UI

    def strobe_pattern(self):
        pattern = [0, 0, 0, 0, 1, 0, 1, 0]
        pattern += [1 - index % 2 for index in range(len(self.bits))]
        return pattern + [1, 0, 0]

    def dqs(self, vddq, invert):
        pattern = self.strobe_pattern()
        if invert:
            pattern = [1 - bit for bit in pattern]
        return nrz(pattern, self.t_preamble, UI, 0.0, vddq, EDGE, vddq)

    def dq(self, vddq, bits=None, before=(), skew=0.0, delay=0.0):
        """A DQ-like line: BITS from t_data, with the bits BEFORE just ahead of them.

        SKEW (s) is the bit's DQ-to-DQS skew, later if positive, and DELAY
        moves the line to a point further along the channel.
        """
        bits = list(self.bits if bits is None else bits)
        start = self.t_data + skew + delay - len(before) * UI
        return nrz(list(before) + bits, start, UI, 0.0, vddq, EDGE, vddq)

    def enable(self, vddq, from_start=False):
        if from_start:
            return [(0.0, vddq), (self.t_release, vddq), (self.t_release + 5e-12, 0.0)]
        start = self.t_preamble - EDGE
        return [(0.0, 0.0), (start - 5e-12, 0.0), (start, vddq),
                (self.t_release, vddq), (self.t_release + 5e-12, 0.0)]


CLOCK = (100e-12, 20e-12, 105e-12, 250e-12)  # the 4 GHz clock's delay, edge, high time and period


def clock_points(vdd, stop, delay=CLOCK[0], edge=CLOCK[1], high=CLOCK[2], period=CLOCK[3]):
    """PWL points of the 4 GHz clock that PULSE(0 vdd delay edge edge high period) gives, up to STOP."""
    points = [(0.0, 0.0)]
    start = delay
    while start < stop:
        points += [(start, 0.0), (start + edge, vdd), (start + edge + high, vdd), (start + 2 * edge + high, 0.0)]
        start += period
    return points


def common_text(ctx, title, folder, reset_at=T_RESET, stop=None, segments=channel.SEGMENTS):
    """The deck's title, options, includes, channel, 4 GHz clock and reset.

    With STOP (s) the clock is a B-source's pwl up to it, which sets no
    breakpoints, in place of a PULSE source. SEGMENTS is the channel's
    (channel.LONG_SEGMENTS for the 9 dB one).
    """
    channel_file = Path(folder) / "channel.sp"
    channel.write_spice(channel_file, segments)
    text = [f"{title}", OPTIONS, ctx.includes()]
    text += [f".include {level}" for level in LEVELS]
    text += [f".include {DRAM_MODEL}", f".include {channel_file}"]
    if stop is None:
        text.append("Vclock clock_src 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)")
    else:
        text.append(f"Bclock clock_src 0 {bpwl(clock_points(ctx.params['vdd'], stop))}")
    text += [
        "Rclock clock_src clock_in 50",
        f"Vreset reset_src 0 PWL(0 {{vdd}} {reset_at:.4e} {{vdd}} {reset_at + 20e-12:.4e} 0)",
        "Rreset reset_src reset 100",
    ]
    return "\n".join(text) + "\n"


# training codes in the lane

def bit_skew(bit):
    """The bench DRAM's DQ-to-DQS skew of one bit of the byte (s, positive is DQ later)."""
    if isinstance(bit, bool) or int(bit) != bit or not 0 <= bit < SLICES:
        raise ValueError(f"no bit {bit!r} in the byte")
    return dram.BIT_SKEWS_PS[int(bit)] * 1e-12


def deskew_codes(codes):
    """The trained deskew codes as {group: one code a bit}, from the logic's deskew_codes (2 * bit + group)."""
    if "deskew_codes" not in codes:
        raise ValueError("the training gave no deskew_codes")
    values = codes["deskew_codes"]
    if not isinstance(values, (list, tuple)) or len(values) != 2 * SLICES:
        raise ValueError(f"expected {2 * SLICES} deskew codes, got {values!r}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < DESKEW_CODES:
            raise ValueError(f"deskew code {value!r} is not a whole number in 0..{DESKEW_CODES - 1}")
    return {group: [int(value) for value in values[index::2]] for index, group in enumerate(GROUPS)}


def moved_code(table, direction, move=MOVE_UI * UI):
    """The deskew code nearest the mid code that moves its cell's delay by at least MOVE (s) from the mid code's.

    TABLE holds the cell's delay (ps) at every code, DIRECTION is +1 for a
    later sampling and -1 for an earlier one.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (DESKEW_CODES,) or not np.all(np.isfinite(table)):
        raise ValueError(f"a deskew table holds {DESKEW_CODES} finite delays")
    if direction not in (1, -1) or isinstance(direction, bool):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")
    moves = (table - table[DESKEW_MID]) * direction
    reach = np.nonzero(moves >= move * 1e12)[0]
    if reach.size == 0:
        raise ValueError(f"the deskew table moves at most {moves.max():.2f} ps "
                         f"{'later' if direction > 0 else 'earlier'} than its mid code, "
                         f"short of {move * 1e12:.2f} ps")
    return int(reach[np.argmin(np.abs(reach - DESKEW_MID))])


def moved_cells(tables, trained, direction, move=MOVE_UI * UI):
    """The far slice's two cells moved by MOVE from the mid code, and the DQ skew (s) that keeps each slicer's eye.

    TABLES holds the rise and fall cells' delay tables (ps) as
    eye.deskew_tables() reads them, TRAINED the far slice's trained code of
    each. DQ moves by the mean of the two cells' moves from their trained
    codes, so each slicer samples its bit where it did at the trained codes,
    give or take half the difference of the two cells. Returns
    ({group: code}, {group: move from the mid code in s}, DQ skew in s).
    """
    cells, moves, follow = {}, {}, []
    for group in GROUPS:
        table = np.asarray(tables[group], dtype=float)
        code = moved_code(table, direction, move)
        cells[group] = code
        moves[group] = (table[code] - table[DESKEW_MID]) * 1e-12
        follow.append((table[code] - table[trained[group]]) * 1e-12)
    return cells, moves, bit_skew(dram.LANE_BIT) + float(np.mean(follow))


def read_command(rises, earliest=T_LANE, latency=dram.READ_LATENCY * 1e-12):
    """Index of the tx_clk rise that launches read_cmd, the first whose burst preamble
    at the DRAM source comes no earlier than EARLIEST, and that preamble's time."""
    rises = np.asarray(rises, dtype=float)
    later = np.nonzero(rises + latency >= earliest)[0]
    if later.size == 0:
        raise ValueError(f"no tx_clk rise lets a read start after {earliest:.3g} s")
    index = int(later[0])
    return index, float(rises[index] + latency)


def gate_positions(codes, rises, command, words, gate):
    """tx_clk rises of gate_open and the gate's open time, as the logic drives them.

    gate_open rises GATE_OPEN_COUNT rises after the read command and falls
    GATE_CLOSE_COUNT rises after the last read command of the burst, whose
    seamless reads are four rises apart. GATE holds the open delay after a
    tx_clk rise for each phase (s).
    """
    if int(words) != words or words < 1:
        raise ValueError(f"a burst holds whole words, not {words!r}")
    open_index = command + codes["gate_open_count"]
    close_index = command + 4 * (words - 1) + codes["gate_close_count"]
    if close_index <= open_index or close_index >= len(rises):
        raise ValueError(f"gate_open would rise on tx_clk rise {open_index} and fall on {close_index}")
    open_rise, close_rise = float(rises[open_index]), float(rises[close_index])
    return {"phase": codes["gate_phase"], "close_phase": codes["gate_close_phase"],
            "open_rise": open_rise, "close_rise": close_rise,
            "open_at": open_rise + gate[codes["gate_phase"]]}


def byte_slip(slips):
    """The slip that most bits of the byte trained to, the smaller on a tie."""
    slips = [int(value) for value in slips]
    if len(slips) != SLICES or not all(0 <= value < 8 for value in slips):
        raise ValueError(f"expected {SLICES} slips of 0 to 7, got {slips}")
    return max(sorted(set(slips)), key=slips.count)


# read lane

def split_words(words, decks=LANE_DECKS, history=HISTORY, future=FUTURE, word=dram.WORD_BITS):
    """Bit ranges (first, own, own_end, end) of the decks that carry one burst of WORDS words side by side.

    Each deck is a burst of whole words of its own, so that the gate closes
    as the logic closes it. A deck owns bits own..own_end-1 and carries at
    least HISTORY bits before them and FUTURE bits after them, so that the
    channel and the receiver see the bits around its own. Own boundaries are
    whole nibbles, chosen so that the longest deck is as short as it can be.
    """
    if int(words) != words or words < 1:
        raise ValueError(f"a burst holds whole words, not {words!r}")
    if int(decks) != decks or decks < 1:
        raise ValueError(f"cannot split a burst into {decks!r} decks")
    if history < 0 or future < 0:
        raise ValueError("history and future must not be negative")
    count = int(words) * word
    best = None
    for bounds in combinations(range(4, count, 4), int(decks) - 1):
        owns = [0, *bounds, count]
        ranges = []
        for own, own_end in zip(owns, owns[1:]):
            first = max(own - history, 0) // word * word
            end = min(-(-(own_end + future) // word) * word, count)
            ranges.append((first, own, own_end, end))
        if any(own_end + future > end and end < count for _, _, own_end, end in ranges):
            continue
        lengths = [end - first for first, _, _, end in ranges]
        rank = (max(lengths), sum(lengths))
        if best is None or rank < best[0]:
            best = (rank, ranges)
    if best is None:
        raise ValueError(f"{words} words do not split into {decks} decks")
    return best[1]


def merge_reads(count, ranges, wrongs):
    """Flags of the whole burst from each deck's flags: a bit is wrong if any deck misread it."""
    if len(ranges) != len(wrongs):
        raise ValueError(f"{len(ranges)} decks but {len(wrongs)} sets of flags")
    wrong = np.zeros(count, dtype=bool)
    read = np.zeros(count, dtype=bool)
    for (first, _, _, end), flags in zip(ranges, wrongs):
        flags = np.asarray(flags, dtype=bool)
        if flags.shape != (end - first,):
            raise ValueError(f"deck of bits {first}..{end - 1} gave {flags.size} flags")
        wrong[first:end] |= flags
        read[first:end] = True
    if not read.all():
        raise ValueError("some bits of the burst were in no deck")
    return wrong


def stitch(pieces):
    """One waveform from pieces (time, shift, start, stop, *values).

    Each piece keeps its samples with start <= time + shift < stop, moved by
    SHIFT. The windows must follow one another without a gap or an overlap.
    """
    times, columns = [], []
    for index, (time, shift, start, stop, *values) in enumerate(pieces):
        if index and not np.isclose(start, pieces[index - 1][3], rtol=0, atol=1e-15):
            raise ValueError(f"piece {index} starts at {start:.4g} s, not where the last one stopped")
        moved = np.asarray(time, dtype=float) + shift
        keep = (moved >= start) & (moved < stop)
        if np.count_nonzero(keep) < 2:
            raise ValueError(f"piece {index} has no samples in {start:.4g}..{stop:.4g} s")
        times.append(moved[keep])
        columns.append([np.asarray(value, dtype=float)[keep] for value in values])
    if not times:
        raise ValueError("nothing to stitch")
    return [np.concatenate(times)] + [np.concatenate(group) for group in zip(*columns)]


def read_lane(ctx, folder, words=READ_WORDS, compare=False):
    """The lane bench's figures: training on the model, then the burst on transistors.

    The lane's decks stand the load slices' deskew cells by standin.py and
    drive their stimulus without breakpoints. With COMPARE the full decks,
    every cell transistors and every source a PWL, run beside them on the
    same plans, and the figures of both and compare_decks() of them are
    returned as well.
    """
    setup = lane_setup(ctx, folder, words)
    figures = dict(setup["figures"])
    sets = {"lane": (setup["standins"], setup["held"])}
    if compare:
        sets["full"] = (None, None)
    every_plan = setup["plans"] + list(setup["moved"].values())
    names = [f"lane{index}" for index in range(len(setup["plans"]))] + [f"moved_{label}" for label in setup["moved"]]
    jobs, children = [], []
    for label, (standins, held) in sets.items():
        for name, plan in zip(names, every_plan):
            child = ctx.child(name if label == "lane" else f"full_{name}")
            children.append((label, child, plan))
            jobs.append(lambda child=child, plan=plan, standins=standins, held=held: child.run(
                "lane", lane_deck(child, plan, setup["deck_codes"], setup["channel_delay"], reset_at=LANE_RESET,
                                  standins=standins, held=held), timeout=3600))
    logs = spicerun.run_parallel(jobs)
    outcomes = {}
    for label in sets:
        picked = [(child, plan, log) for (tag, child, plan), log in zip(children, logs) if tag == label]
        for child, _, log in picked:
            spicerun.progress(spicerun.accounting_line(f"{label} {child.folder.name}", log))
        results = [lane_results(child.folder, plan, ctx.params["vdd"], ctx.params["vddq"], setup["strobe_delay"],
                                setup["channel_delay"], setup["slip"], setup["sample"]) for child, plan, _ in picked]
        found = lane_figures(ctx, folder, setup, results, plot=label == "lane",
                             cells=2 if label == "lane" else 2 * SLICES)
        cpu = sum(log.cpu_s for _, _, log in picked)
        bits = sum(len(plan["burst"].bits) for _, plan, _ in picked)
        found.update({"deck_cpu_s": cpu, "simulated_bits": bits, "cpu_per_bit_s": cpu / bits,
                      "deck_timepoints": sum(spicerun.accounting(log)["timepoints"] for _, _, log in picked)})
        outcomes[label] = (found, results)
    lane_found, _ = outcomes["lane"]
    figures.update({name: value for name, value in lane_found.items()
                    if name not in ("deck_cpu_s", "simulated_bits", "cpu_per_bit_s", "deck_timepoints")})
    figures.update(lane_deck_cpu_s=lane_found["deck_cpu_s"], lane_simulated_bits=lane_found["simulated_bits"],
                   lane_cpu_per_bit_s=lane_found["cpu_per_bit_s"], lane_deck_timepoints=lane_found["deck_timepoints"])
    spicerun.progress(f"lane decks: {lane_found['deck_cpu_s']:.0f} s of ngspice CPU over "
                      f"{lane_found['simulated_bits']} simulated bits, {lane_found['cpu_per_bit_s']:.2f} s a bit")
    if not compare:
        return figures
    rows = compare_decks(outcomes["lane"], outcomes["full"])
    return figures, outcomes, rows


def lane_setup(ctx, folder, words):
    """Blocks, training, stand-ins and the plans of every lane deck, as a dict."""
    count = words * dram.WORD_BITS
    figures = {}

    # blocks and the ZQ comparator's seeds at the corner, then the logic's training on the model of them
    params, offsets = spicerun.run_parallel(
        [lambda: corner.characterise(ctx.child("blocks"), statistical=False),
         lambda: calibration.comparator_offsets(ctx.child("comparator"))], 2)
    params_path = corner.save(params, Path(folder) / "params.json")
    comparator = calibration.training_offsets(offsets, params)
    figures.update(comparator_offset_mv=comparator["comparator_offset_mv"],
                   comparator_offset_lsb=comparator["comparator_offset_lsb"])
    clock = ctx.child("clock")
    (codes, runs), rises = spicerun.run_parallel(
        [lambda: corner.train_both_signs(params_path, folder, comparator["offsets_lsb"]),
         lambda: strobe.tx_rises(clock, clock.folder, reset_at=LANE_RESET, ramp=RAMP)])
    # tx_clk runs on after that short deck, one period each 2 tCK
    rises = rises[0] + 2 * TCK * np.arange(200)
    strobe_params = params["strobe"]
    channel_delay = strobe_params["dram_to_pad_ps"] * 1e-12
    gate_delays = [value * 1e-12 for value in strobe_params["gate_open_ps"]]
    delay_code = codes["dqs_code"]
    slip = byte_slip(codes["slip"])
    cells = deskew_codes(codes)
    for sign, trained in runs.items():
        label = "plus" if sign > 0 else "minus"
        figures.update({f"{label}_pu_code": trained["pu_code"], f"{label}_pd_code": trained["pd_code"]})
    figures.update(pu_code=codes["pu_code"], pd_code=codes["pd_code"], vref_code=codes["vref_code"],
                   dqs_code=delay_code, gate_open_count=codes["gate_open_count"],
                   gate_phase=codes["gate_phase"], gate_close_count=codes["gate_close_count"],
                   gate_close_phase=codes["gate_close_phase"], slip=slip,
                   training_flags=len(codes["status"]), training_cycles=codes["training_cycles"],
                   deskew_rise_code=cells["rise"][dram.LANE_BIT], deskew_fall_code=cells["fall"][dram.LANE_BIT])
    if codes["status"]:
        spicerun.progress(f"training status flags: {', '.join(codes['status'])}")
    command, t_lane = read_command(rises)

    # the load slices' deskew cells stood in at their trained codes, and their
    # held low slicers by the input capacitance of one held slicer at VrefDQ
    loads = {(group, index): cells[group][index] for group in GROUPS for index in range(SLICES)
             if index != dram.LANE_BIT}
    vref_level = ladder_level(ctx.params["vddq"], codes["vref_code"])
    (settings, standin_figures), held = spicerun.run_parallel(
        [lambda: standin.calibrate(ctx, loads.values(), folder=Path(folder) / "standin"),
         lambda: standin.held_slicer(ctx, vref_level, folder=Path(folder) / "held")], 2)
    figures.update(standin_figures)
    figures.update(held_slicer_dq_ff=held["dq_f"] * 1e15, held_slicer_vref_ff=held["vref_f"] * 1e15,
                   held_slicer_energy_fj=held["energy_j"] * 1e15, held_slicer_clock_mv=held["clock_v"] * 1e3)
    spicerun.progress(f"held slicer: {held['dq_f'] * 1e15:.3f} fF on DQ, {held['vref_f'] * 1e15:.3f} fF on VrefL, "
                      f"{held['energy_j'] * 1e15:.4f} fJ a UI from its supply")
    standins = {key: settings[code] for key, code in loads.items()}

    # The burst runs as two decks side by side, each a burst of whole words
    # with its own preamble and the bits around its own, and their waveforms
    # are joined on bit edges. One deck of the whole burst would cost 30 %
    # less CPU but keep the ss lane busy for about 36 minutes on one core.
    # The channel's slowest dielectric branch (1.6 ns) remembers about 40
    # bits, and eight bits of history left a deck's first bits up to 12 mV
    # off, so DQ and both neighbours also carry the bits before each deck's
    # burst from the start of its run. VrefDQ drifts as the slicers run,
    # which the 24 bits of each deck's burst ahead of its own bits follow
    # only in part.
    ahead = int((t_lane + 4 * TCK - RAMP) / UI)
    streams = {"dq": measure.prbs7(count, SEEDS["dq"]),
               "left": measure.prbs7(count, SEEDS["left"]),
               "right": measure.prbs7(count, SEEDS["right"])}
    streams.update({f"load{index}": measure.prbs7(count, seed) for index, seed in enumerate(LOAD_SEEDS)})
    ranges = split_words(words, LANE_DECKS, HISTORY, FUTURE)
    middle = count // 2
    far_cells = {group: cells[group][dram.LANE_BIT] for group in GROUPS}

    def plan_of(bounds, first_deck, last_deck, skew, far):
        first, own, own_end, end = bounds
        burst = Burst(t_lane, streams["dq"][first:end])
        gate = gate_positions(codes, rises, command, (end - first) // dram.WORD_BITS, gate_delays)
        return {"burst": burst, "gate": gate, "own": (own - first, own_end - first),
                "first": first_deck, "last": last_deck,
                "middle": middle - first if own <= middle < own_end else None,
                "before": {name: streams[name][max(first - ahead, 0):first] for name in ("dq", "left", "right")},
                "streams": {name: bits[first:end] for name, bits in streams.items()},
                "skew": skew, "cells": dict(far)}

    plans = [plan_of(bounds, index == 0, index == len(ranges) - 1, bit_skew(dram.LANE_BIT), far_cells)
             for index, bounds in enumerate(ranges)]

    # Two more decks of the burst's first two reads take the far slice's two
    # cells 0.25 UI either way from the mid code, as far as the deskew step
    # may move them, with DQ and its neighbours moved along so that each
    # slicer stays in its eye. They judge the demultiplexer and rx_clk with
    # the slicer decisions moved, and start beside the whole burst's decks.
    (moved_bounds,) = split_words(MOVED_WORDS, 1, HISTORY, FUTURE)
    moved, tables = {}, eye.deskew_tables(params)
    for label, direction in (("early", -1), ("late", 1)):
        far, shifts, skew = moved_cells(tables, far_cells, direction)
        moved[label] = plan_of(moved_bounds, True, True, skew, far)
        figures.update({f"moved_{label}_{group}_code": far[group] for group in GROUPS})
        figures[f"moved_{label}_ps"] = min(abs(value) for value in shifts.values()) * 1e12 * direction

    return {"figures": figures, "params": params, "codes": codes, "streams": streams, "ranges": ranges,
            "plans": plans, "moved": moved, "standins": standins, "held": held, "count": count, "slip": slip,
            "channel_delay": channel_delay, "strobe_delay": strobe_params["rise_delay_ps"][delay_code] * 1e-12,
            "sample": params["slicer"]["sample_ps"] * 1e-12,
            "deck_codes": {"pu": codes["pu_code"], "pd": codes["pd_code"], "vref": codes["vref_code"],
                           "delay": delay_code, "deskew": cells}}


def lane_figures(ctx, folder, setup, every_result, plot=True, cells=2 * SLICES):
    """The lane's figures from the results of its decks, the whole burst's first and the moved ones after.

    CELLS is the number of deskew cells on the decks' deskew supply.
    """
    vddq = ctx.params["vddq"]
    params, codes, streams, ranges = setup["params"], setup["codes"], setup["streams"], setup["ranges"]
    count, channel_delay = setup["count"], setup["channel_delay"]
    results, moved_results = every_result[:len(ranges)], every_result[len(ranges):]
    t_lane = setup["plans"][0]["burst"].t_preamble
    figures = {}

    # capture timing with the far slice's sampling moved, worst of both moves
    for name in ("rx_setup", "rx_hold", "demux_setup", "demux_hold"):
        figures[f"{name}_moved_ps"] = min(result[name] for result in moved_results) * 1e12
    figures["moved_read_errors"] = int(sum(result["wrong"].sum() for result in moved_results))
    figures["moved_read_bits"] = int(sum(result["wrong"].size for result in moved_results))

    # bits captured on rx_clk, at the trained slip
    wrong = merge_reads(count, ranges, [result["wrong"] for result in results])
    figures.update(read_errors=int(wrong.sum()), read_bits=count,
                   last_nibble_errors=int(results[-1]["wrong"][-4:].sum()))

    # capture timing, worst deck
    for name in ("rx_setup", "rx_hold", "demux_setup", "demux_hold"):
        figures[f"{name}_ps"] = min(result[name] for result in results) * 1e12

    # eye at the slicer input, decks joined on their own bits
    t_first = t_lane + 4 * TCK + channel_delay + bit_skew(dram.LANE_BIT)
    pieces = []
    for index, ((first, own, own_end, _), result) in enumerate(zip(ranges, results)):
        start = -np.inf if index == 0 else t_first + own * UI
        stop = np.inf if index == len(ranges) - 1 else t_first + own_end * UI
        pieces.append((result["time"], first * UI, start, stop, result["dq"], result["vref"]))
    t, dq, vref = stitch(pieces)
    data = streams["dq"]
    seen = measure.eye(t, dq, vref, data, UI, t_first)
    figures.update(eye_height_mv=seen["height"] * 1e3, eye_width_ui=seen["width"])
    if plot:
        measure.plot_eye(Path(folder) / "read_eye.png", t, dq, vref, UI,
                         t_first + seen["shift"] * UI, seen["centre"],
                         f"read eye at the slicer input, {ctx.corner}, transistors")

    # the model's eye over the same bits and neighbours, without random noise
    odt = analog.Byte(params).odt_ohm(codes["pu_code"])
    model_t, model_v = eye.read_waveform(params, odt, data, streams["left"], streams["right"])
    vref_level = vddq * (params["vref"]["low_frac"] + codes["vref_code"] * params["vref"]["step_frac"])
    modelled = measure.eye(model_t, model_v, vref_level, data, UI, channel_delay)
    figures["model_eye_height_mv"] = modelled["height"] * 1e3
    figures["model_eye_error_pct"] = abs(modelled["height"] / seen["height"] - 1) * 100

    # where each slicer group samples in the eye, at its own threshold
    for group in ("rise", "fall"):
        samples = np.concatenate([result["samples"][group] + first * UI
                                  for (first, _, _, _), result in zip(ranges, results)])
        margins = measure.sampling_margins(t, dq, vref, samples, data, t_first + seen["shift"] * UI, UI,
                                           centre=seen["centre"])
        figures[f"{group}_left_margin_ps"] = margins["left"] * 1e12
        figures[f"{group}_right_margin_ps"] = margins["right"] * 1e12

    # strobe insertion delay and arrival spread, from the deck that owns the middle bit
    (centre,) = [result for result in results if "insertion" in result]
    figures["strobe_insertion_ps"] = centre["insertion"] * 1e12
    figures["strobe_spread_ps"] = centre["spread"] * 1e12
    figures["slicer_clock_spread_ps"] = centre["clock_spread"] * 1e12

    # the far slice's held low slicer clocks, highest level over every deck
    figures["held_clock_mv"] = max(result["low_clock"] for result in every_result) * 1e3

    # VrefDQ over each deck's own bits
    figures["vref_ripple_mv"] = (max(result["vref_high"] for result in results)
                                 - min(result["vref_low"] for result in results)) * 1e3
    at_decision = np.concatenate([result["vref_at_decision"] for result in results])
    figures["vref_at_decision_mv"] = np.ptp(at_decision) * 1e3

    # energy per bit: the slice whole, shared parts over the eight bits
    # The deskew supply feeds the deskew cells that are transistors: in the
    # lane's decks the simulated slice's two, in the full decks all sixteen
    # of the byte. The four mid-code cells of the replica leaves and the
    # dividers sit on the strobe path's supply, with the shared parts.
    energy = {name: sum(result["energy"][name] for result in results) / count
              for name in results[0]["energy"]}
    for name, value in energy.items():
        figures[f"energy_{name}_pj"] = value * 1e12
    parts = read_energy(energy, cells=cells)
    figures["deskew_energy_pj"] = parts["deskew"] * 1e12
    figures["energy_pj"] = parts["total"] * 1e12
    return figures


# The side-by-side run's accuracy of each lane figure, lane's decks against
# the full decks: (kind, limit), where "equal" wants the same count, "ps",
# "mv" and "ui" a difference within the limit, and "pct" a ratio within it.
# The figures made of two crossings take twice the limit of one crossing.
ACCURACY = {
    "read_errors": ("equal", 0), "moved_read_errors": ("equal", 0), "last_nibble_errors": ("equal", 0),
    "strobe_insertion_ps": ("ps", 0.6), "strobe_spread_ps": ("ps", 0.6), "slicer_clock_spread_ps": ("ps", 0.6),
    "eye_height_mv": ("pct", 0.6), "eye_width_ui": ("ui", 0.005), "model_eye_height_mv": ("pct", 0.6),
    "energy_pj": ("pct", 1.0), "vref_ripple_mv": ("mv", 0.2), "vref_at_decision_mv": ("mv", 0.1),
}
ACCURACY.update({f"{name}{moved}_ps": ("ps", 0.5) for name in ("rx_setup", "rx_hold", "demux_setup", "demux_hold")
                 for moved in ("", "_moved")})
ACCURACY.update({f"{group}_{side}_margin_ps": ("ps", 0.5) for group in GROUPS for side in ("left", "right")})
CLOCK_LIMIT_PS = 0.3  # every slicer clock crossing
VREF_LIMIT_MV = 0.1  # VrefDQ at every decision of the simulated slice


def within(kind, limit, lane_value, full_value):
    """The difference of a figure as ACCURACY reads it, and whether it is within LIMIT."""
    if kind == "equal":
        difference = lane_value - full_value
        return difference, difference == 0
    if kind == "pct":
        if full_value == 0:
            raise ValueError("a relative accuracy of a figure that is zero")
        difference = (lane_value / full_value - 1) * 100
    elif kind in ("ps", "mv", "ui"):
        difference = lane_value - full_value
    else:
        raise ValueError(f"no accuracy of kind {kind!r}")
    return difference, abs(difference) <= limit


def edge_difference(lane_edges, full_edges):
    """The largest difference (s) between two lists of a pin's crossings, infinite if their counts differ."""
    lane_edges, full_edges = np.asarray(lane_edges, dtype=float), np.asarray(full_edges, dtype=float)
    if lane_edges.shape != full_edges.shape:
        return np.inf
    if lane_edges.size == 0:
        return 0.0
    return float(np.max(np.abs(lane_edges - full_edges)))


def compare_decks(lane, full):
    """Rows (figure, lane's, full's, difference, limit, within) of the lane's decks against the full decks.

    LANE and FULL are (figures, results) of the two sets of decks, the
    results in the same order. Besides the figures of ACCURACY, every slicer
    clock pin's crossings of every deck and VrefDQ at each decision of the
    simulated slice are compared one by one.
    """
    (lane_figures_, lane_results_), (full_figures, full_results) = lane, full
    if len(lane_results_) != len(full_results):
        raise ValueError("the two sets of decks differ in number")
    rows = []
    for name, (kind, limit) in ACCURACY.items():
        difference, ok = within(kind, limit, lane_figures_[name], full_figures[name])
        rows.append((name, lane_figures_[name], full_figures[name], difference, limit, ok))
    far = {slicer_clock(group, dram.LANE_BIT) for group in GROUPS}
    worst = {"far": 0.0, "load": 0.0}
    for lane_result, full_result in zip(lane_results_, full_results):
        if set(lane_result["clock_edges"]) != set(full_result["clock_edges"]):
            raise ValueError("the two sets of decks probe different slicer clocks")
        for pin in lane_result["clock_edges"]:
            kind = "far" if pin in far else "load"
            worst[kind] = max(worst[kind], edge_difference(lane_result["clock_edges"][pin],
                                                           full_result["clock_edges"][pin]))
    for kind, label in (("far", "far_clock_crossings_ps"), ("load", "load_clock_crossings_ps")):
        rows.append((label, np.nan, np.nan, worst[kind] * 1e12, CLOCK_LIMIT_PS, worst[kind] * 1e12 <= CLOCK_LIMIT_PS))
    vref = max(edge_difference(lane_result["vref_at_decision"], full_result["vref_at_decision"])
               for lane_result, full_result in zip(lane_results_, full_results))
    rows.append(("vref_at_decisions_mv", np.nan, np.nan, vref * 1e3, VREF_LIMIT_MV, vref * 1e3 <= VREF_LIMIT_MV))
    return rows


def ladder_level(vddq, code):
    """VrefDQ of the ladder's ideal string at CODE."""
    return vddq * (0.45 + 0.5 * code / 63)


def deskew_pins(code):
    """A deskew cell's code pins d0 to d5 on its instance line, each tied to the cells' supply or ground."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"deskew code {code!r} is not a whole number")
    return code_nodes(int(code), DESKEW_BITS, "vdd_deskew")


def lane_deck(ctx, plan, codes, channel_delay, reset_at=T_RESET, standins=None, held=None, dfe=False,
              segments=channel.SEGMENTS):
    """The whole read lane for one deck of a burst, with the DFE off unless DFE.

    PLAN gives the lane bit's DQ skew (s) under "skew" and its two deskew
    cells' codes under "cells"; CODES gives the trained codes of the rest.
    Without STANDINS every deskew cell and slicer is transistors and the
    stimulus sets breakpoints (the full deck). With STANDINS, a stand-in
    setting for each load slice's cell as {(group, slice): setting}, and
    HELD, the held slicer's capacitances as standin.held_slicer() gives
    them, the load slices' enabled cells are stood by standin.lines(),
    their held cells by standin.held_lines(), their held low slicers by
    capacitors on DQ and VrefL, and every bench source but the supplies'
    ramps is a B-source (the lane's deck).

    With DFE every slice's low slicers run on VrefL at CODES["vref_low"],
    the lane's deck stands each load low cell like its high twin, no held
    slicer is needed, and the load lines take PLAN["load_skews"] (s, one a
    bit) where the plan gives them. SEGMENTS is the channel of every line.
    """
    vddq = ctx.params["vddq"]
    vdd = ctx.params["vdd"]
    burst, gate, streams = plan["burst"], plan["gate"], plan["streams"]
    economy = standins is not None
    if economy:
        loads = {(group, index) for group in GROUPS for index in range(SLICES) if index != dram.LANE_BIT}
        if set(standins) != loads:
            raise ValueError("the stand-ins must be one for each load slice's rise and fall cell")
        if held is None and not dfe:
            raise ValueError("the lane's deck needs the held slicer's capacitances")
        for key in ("dq_f", "vref_f") if not dfe else ():
            value = held.get(key)
            if not (isinstance(value, float) and np.isfinite(value) and 0 < value < 20e-15):
                raise ValueError(f"a held slicer's {key} of {value!r} is not a capacitance of 0 to 20 fF")
    if held is not None and not economy:
        raise ValueError("the full deck keeps its held slicers as transistors")
    if held is not None and dfe:
        raise ValueError("with the DFE on no slicer is held")
    breakpoints = not economy

    # gate_open from the logic's flop
    launch = LOGIC_LAUNCH
    gate_points = [(0.0, 0.0), (gate["open_rise"] + launch - 10e-12, 0.0),
                   (gate["open_rise"] + launch + 10e-12, vdd),
                   (gate["close_rise"] + launch - 10e-12, vdd),
                   (gate["close_rise"] + launch + 10e-12, 0.0)]

    # The eye folds two UI from each bit at shifts up to 4 UI, so the run ends
    # one UI after the last bit's window at the slicer.
    stop = burst.t_data + channel_delay + plan["skew"] + (len(burst.bits) + 7) * UI
    probes = PROBES + DFE_PROBES if dfe else PROBES
    title = "nisdq read lane with the DFE on" if dfe else "nisdq read lane"
    deck = common_text(ctx, title, ctx.folder, reset_at, stop=stop if economy else None, segments=segments)
    deck += TOLERANCES
    deck += ".save " + " ".join(f"v({node})" for node in probes) + " "
    deck += " ".join(f"i(v{name})" for name in METERED) + "\n"
    # The lane starts from zero with its supplies ramped, because no DC
    # solution of the whole byte was found: sixteen slicers, the strobe latches
    # and the ladder's switch tree defeat gmin and source stepping. The ladder
    # decap starts at its tap voltage. The DRAM drives its idle level from the
    # start, so that the lines charge from both ends before the preamble.
    for name, level in SUPPLIES.items():
        deck += f"V{name} {name} 0 PWL(0 0 {RAMP:.3e} {{{level}}})\n"

    # DRAM and channel
    # Both neighbours keep their edges on the simulated bit's, as the
    # model's read waveform has them.
    far = dram.LANE_BIT
    before = plan["before"]
    skew = plan["skew"]
    deck += source("dq_level", "dram_dq", burst.dq(vddq, before=before["dq"], skew=skew), 0.001, breakpoints)
    deck += source("left_level", "dram_left", burst.dq(vddq, streams["left"], before["left"], skew), 0.001,
                   breakpoints)
    deck += source("right_level", "dram_right", burst.dq(vddq, streams["right"], before["right"], skew), 0.001,
                   breakpoints)
    deck += source("dqs_t_level", "dram_t", burst.dqs(vddq, False), 0.001, breakpoints)
    deck += source("dqs_c_level", "dram_c", burst.dqs(vddq, True), 0.001, breakpoints)
    enable = burst.enable(vddq, from_start=True)
    deck += f"Venable enable 0 {pwl(enable)}\n" if breakpoints else f"Benable enable 0 {bpwl(enable)}\n"
    deck += "\n".join([
        "Xdram_dq pin_dq dram_dq enable 0 dram_driver",
        "Xdram_t pin_t dram_t enable 0 dram_driver",
        "Xdram_c pin_c dram_c enable 0 dram_driver",
        "Xleft pin_left dram_left 0 aggressor",
        "Xright pin_right dram_right 0 aggressor",
        "Xline_dq pin_dq dq pin_left left pin_right right 0 channel3",
        "Xline_t pin_t dqs_t 0 channel1",
        "Xline_c pin_c dqs_c 0 channel1",
        "Xend_left left vddq_bench 0 neighbour_end",
        "Xend_right right vddq_bench 0 neighbour_end",
    ]) + "\n"

    # clocks
    deck += "Xclock clock_in clk4 clk4b vdd_clock 0 clock_buffer\n"
    deck += "Xtx_div clk4 reset tx_clk tx_clkb vdd_clock 0 divider\n"
    deck += source("gate_open", "gate_open", gate_points, 100, breakpoints)

    # strobe path
    delay_code, pu_code, pd_code = codes["delay"], codes["pu"], codes["pd"]
    leaves = " ".join(f"ck_r{index}" for index in range(SLICES)) + " " + \
        " ".join(f"ck_f{index}" for index in range(SLICES))
    deck += (f"Xstrobe dqs_t dqs_c gate_open tx_clk {code_nodes(gate['phase'], 2)} "
             f"{code_nodes(gate['close_phase'], 2)} clk4 reset "
             f"{code_nodes(delay_code // 8, 4)} {code_nodes(delay_code % 8, 3)} "
             f"{code_nodes(pu_code, 5)} {leaves} rx_clk ph_rise ph_fall "
             "vdd_strobe vddq_dqs 0 strobe_path\n")

    # VrefDQ ladder at the byte centre, spine to both ends
    deck += vref_spine(codes["vref"], "vddq_vref", "0", low_code=codes["vref_low"] if dfe else None)
    taps = {index: f"vref{index}" for index in range(SLICES)}

    # the simulated slice, at the far end of the tree, its cells at the plan's codes
    # With dfe_en low its low cells hold their slicers in precharge.
    trained, cells = codes["deskew"], plan["cells"]
    enable = "vdd_deskew" if dfe else "0"
    deck += (f"Xslice dq {taps[far]} vrefl{far} ck_r{far} ck_f{far} ph_rise ph_fall "
             + " ".join(RX_BITS) + " 0 0 0 0 tx_clk clk4 clk4b 0 vtie "
             f"{code_nodes(pu_code, 5)} {code_nodes(pd_code, 5)} "
             f"{deskew_pins(cells['rise'])} {deskew_pins(cells['fall'])} {enable} "
             "vdd_slice vdd_deskew vddq_dq 0 dq_slice\n")
    for node in RX_BITS:
        deck += f"Crx_{node} {node} 0 2f\n"

    # slicers of the other seven slices behind their deskew cells, as loads on the strobe and VrefDQ
    # Load slice N stands for bit N of the byte, on leaf N.
    if economy and dfe:
        deck += ("* The load slices' low slicers are transistors on VrefL, as their high slicers are on VrefH,\n"
                 "* each clocked by a stand-in of its own low deskew cell at its edge's trained code.\n")
    elif economy:
        deck += ("* The load slices' held low slicers stand as their input capacitance on DQ and on VrefL,\n"
                 f"* {held['dq_f'] * 1e15:.4f} fF and {held['vref_f'] * 1e15:.4f} fF, measured in this run of the "
                 "bench at this corner\n"
                 "* on a slicer whose clock a held deskew cell keeps low.\n")
    for index in range(SLICES):
        if index == far:
            continue
        load_skew = plan["load_skews"][index] if "load_skews" in plan else bit_skew(index)
        points = burst.dq(vddq, streams[f"load{index}"], skew=load_skew, delay=channel_delay)
        deck += source(f"load{index}", f"load_dq{index}", points, 40, breakpoints)
        deck += f"Cload_dq{index} load_dq{index} 0 200f\n"
        for group, leaf in (("rise", f"ck_r{index}"), ("fall", f"ck_f{index}")):
            clock = slicer_clock(group, index)
            if economy:
                deck += standin.lines(f"sd_{group}{index}", leaf, clock, "vdd_load", "0", standins[group, index])
            else:
                deck += (f"Xdeskew_{group}{index} {leaf} {deskew_pins(trained[group][index])} vdd_deskew "
                         f"{clock} vdd_deskew 0 deskew\n")
            deck += (f"Xload_{group}{index} load_dq{index} {taps[index]} {clock} "
                     f"load_{group[0]}p{index} load_{group[0]}n{index} vdd_load 0 slicer\n")

            # the low slicer of the same edge, on VrefL
            if economy and dfe:
                low = f"clk_{group[0]}l{index}"
                deck += standin.lines(f"sl_{group}{index}", leaf, low, "vdd_load", "0", standins[group, index])
                deck += (f"Xload_{group}_low{index} load_dq{index} vrefl{index} {low} "
                         f"load_{group[0]}lp{index} load_{group[0]}ln{index} vdd_load 0 slicer\n")
            elif economy:
                deck += standin.held_lines(f"sh_{group}{index}", leaf, "vdd_load", "0")
                deck += f"Cheld_dq_{group}{index} load_dq{index} 0 {held['dq_f']:.6e}\n"
                deck += f"Cheld_vref_{group}{index} vrefl{index} 0 {held['vref_f']:.6e}\n"
            else:
                low = f"clk_{group[0]}l{index}"
                deck += (f"Xdeskew_{group}_low{index} {leaf} {deskew_pins(trained[group][index])} {enable} "
                         f"{low} vdd_deskew 0 deskew\n")
                deck += (f"Xload_{group}_low{index} load_dq{index} vrefl{index} {low} "
                         f"load_{group[0]}lp{index} load_{group[0]}ln{index} vdd_load 0 slicer\n")

    vref_start = ladder_level(vddq, codes["vref"])
    spines = ["vref_c", "vrefl_c"] + list(taps.values()) + [f"vrefl{index}" for index in range(SLICES)]
    starts = {node: vref_start for node in spines}
    if dfe:
        starts.update({node: ladder_level(vddq, codes["vref_low"]) for node in spines if node.startswith("vrefl")})
    deck += ".ic " + " ".join(f"v({node})={starts[node]:.4f}" for node in spines) + "\n"
    deck += f".tran 0.5p {stop:.4e} 0 {LANE_STEP} uic\n.control\nrun\nrusage all\n"
    deck += "wrdata lane_nodes.txt " + " ".join(f"v({node})" for node in probes) + "\n"
    deck += "wrdata lane_supplies.txt " + " ".join(f"v{name}#branch" for name in METERED) + "\n"
    deck += ".endc\n.end\n"
    return deck


def lane_results(folder, plan, vdd, vddq, strobe_delay, channel_delay, slip, sample, dfe=False):
    """What one deck of the lane read, timed and spent, over the bits it owns.

    SLIP places the deck's first bit in the captured stream, as the
    deserialiser takes it, and SAMPLE is the slicer's sampling instant after
    its clock crossing. With DFE the deck ran with the DFE on, and its
    result also holds the nodes that it wrote, under "nodes".
    """
    burst, gate = plan["burst"], plan["gate"]
    data = burst.bits
    nodes = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / "lane_nodes.txt",
                                                         PROBES + DFE_PROBES if dfe else PROBES))
    currents = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / "lane_supplies.txt", METERED))
    t = nodes["time"]
    far = dram.LANE_BIT
    t_first = burst.t_data + channel_delay + plan["skew"]
    t_own = t_first + plan["own"][0] * UI, t_first + plan["own"][1] * UI
    result = {"time": t, "dq": nodes["dq"], "vref": nodes[f"vref{far}"]}

    # the far slice's low slicers stay in precharge with the DFE off, and are clocked with it on
    settled = t > LANE_RESET + RAMP
    result["low_clock"] = max(float(nodes[f"xslice.clk_{group}_low"][settled].max()) for group in GROUPS)
    if dfe:
        result["nodes"] = nodes
        lowest = min(float(nodes[f"xslice.clk_{group}_low"][settled].max()) for group in GROUPS)
        if lowest < 0.9 * vdd:
            raise spicerun.SimulationError(f"a low slicer's clock reached only {lowest:.3f} V with the DFE on "
                                           f"in {Path(folder).name}")
    elif result["low_clock"] > 0.1 * vdd:
        raise spicerun.SimulationError(f"a held low slicer's clock reached {result['low_clock']:.3f} V "
                                       f"in {Path(folder).name}")

    # Edges are judged where they take this deck's own bits. The burst's own
    # start and end stay with the first and the last deck.
    lagged = t_own[0] + LAG * UI, t_own[1] + LAG * UI
    start = t_first if plan["first"] else lagged[0]
    capture_stop = t_first + (len(data) + 8) * UI if plan["last"] else lagged[1]
    demux_stop = t_first + (len(data) + 4) * UI if plan["last"] else lagged[1]

    # bits captured on rx_clk
    captures = edges.crossings(t, nodes["rx_clk"], vdd / 2, 1)
    captures = captures[(captures > gate["open_at"]) & (captures < t[-1] - CAPTURE_HOLD)]
    early, late = [], []
    for capture in captures[1:]:
        for bit in ("rx0", "rx1", "rx2", "rx3"):
            early.append(measure.sample_bits(t, nodes[bit], vdd / 2, [capture - CAPTURE_SETUP])[0])
            late.append(measure.sample_bits(t, nodes[bit], vdd / 2, [capture + CAPTURE_HOLD])[0])
    _, _, result["wrong"] = slip_errors(early, late, data, slip)

    # all four rx_data bits valid together around each rx_clk edge
    in_burst = captures[(captures > start) & (captures < capture_stop)]
    changes = np.concatenate([edges.crossings(t, nodes[bit], vdd / 2, direction)
                              for bit in ("rx0", "rx1", "rx2", "rx3") for direction in (1, -1)])
    result["rx_setup"], result["rx_hold"] = capture_window(in_burst, changes)

    # each demultiplexer latch against its slicer, at the phase pins
    margins = []
    for bit, phase in (("xslice.bit_rise", "ph_rise"), ("xslice.bit_fall", "ph_fall")):
        closing = edges.crossings(t, nodes[phase], vdd / 2)
        closing = closing[(closing > start) & (closing < demux_stop)]
        decisions = edges.crossings(t, nodes[bit], vdd / 2)
        margins.append(capture_window(closing, decisions))
    result["demux_setup"] = min(margin[0] for margin in margins)
    result["demux_hold"] = min(margin[1] for margin in margins)

    # strobe insertion delay and arrival spread, on the rising edge of the burst's middle bit
    # Insertion runs to the far rise slicer's clock pin, at its trained
    # deskew code. The tree's spread is taken at the leaves, each on the
    # edge just ahead of its slicer's clock edge, and the clock pins' spread
    # with the trained codes in it.
    if plan["middle"] is not None:
        pads = nodes["dqs_t"] - nodes["dqs_c"]
        pad_edge = edges.first_after(edges.crossings(t, pads, 0.0, 1),
                                     burst.t_data + plan["middle"] * UI + channel_delay - UI / 2)
        expected = pad_edge + strobe_delay - UI / 2
        clocks, leaves = [], []
        for group, leaf, direction in (("rise", "ck_r", 1), ("fall", "ck_f", -1)):
            for index in range(SLICES):
                at_leaf, at_clock = leaf_arrival(t, nodes[f"{leaf}{index}"], nodes[slicer_clock(group, index)],
                                                 vdd / 2, direction, expected)
                leaves.append(at_leaf)
                clocks.append(at_clock)
        result["insertion"] = clocks[far] - pad_edge
        result["spread"] = max(leaves) - min(leaves)
        result["clock_spread"] = max(clocks) - min(clocks)

    # sampling instants of the far slice's rise and fall slicers over its own bits
    result["samples"] = {}
    for group in GROUPS:
        instants = edges.crossings(t, nodes[slicer_clock(group, far)], vdd / 2, 1) + sample
        result["samples"][group] = instants[(instants > t_own[0]) & (instants < t_own[1])]

    # every slicer clock pin's crossings from the burst's preamble on, for the
    # side-by-side comparison of decks; the supplies' ramp and the reset come before
    pins = [slicer_clock(group, index) for group in GROUPS for index in range(SLICES)]
    result["clock_edges"] = {}
    for pin in pins:
        found = edges.crossings(t, nodes[pin], vdd / 2)
        result["clock_edges"][pin] = found[found > burst.t_preamble]

    # VrefDQ at the far slice over the bits this deck owns
    window = (t > t_own[0]) & (t < t_own[1])
    result["vref_high"] = nodes[f"vref{far}"][window].max()
    result["vref_low"] = nodes[f"vref{far}"][window].min()
    decisions = np.concatenate([edges.crossings(t, nodes[slicer_clock(group, far)], vdd / 2, 1)
                                for group in GROUPS]) + sample
    decisions = decisions[(decisions > t_own[0]) & (decisions < t_own[1])]
    result["vref_at_decision"] = np.interp(decisions, t, nodes[f"vref{far}"])

    # energy over the same bits
    result["energy"] = {}
    for name in METERED:
        level = vddq if name.startswith("vddq") else vdd
        volts = np.full_like(currents["time"], level)
        result["energy"][name] = measure.energy(currents["time"], volts, currents[name], *t_own)
    return result


def leaf_arrival(t, leaf, clock, level, direction, expected):
    """A strobe edge at a tree leaf and at its slicer's clock pin behind the deskew cell, (leaf, clock) in s.

    The clock edge is the first of DIRECTION from EXPECTED on, and the leaf
    edge the last of the same direction ahead of it.
    """
    at_clock = edges.first_after(edges.crossings(t, clock, level, direction), expected)
    ahead = edges.crossings(t, leaf, level, direction)
    ahead = ahead[ahead < at_clock]
    if ahead.size == 0:
        raise ValueError(f"no leaf edge ahead of the slicer clock's at {at_clock:.4g} s")
    return float(ahead[-1]), at_clock


def read_energy(energy, slices=SLICES, cells=2 * SLICES):
    """Read energy per bit (J) from each supply's energy per bit of the deck, as {part: J}.

    The simulated slice counts whole. The strobe path, the DQS pads, the
    VrefDQ ladder and the clock buffer serve the byte, so each of them
    counts over the byte's bits. The deskew supply feeds CELLS enabled
    cells, and a bit has two. A held cell draws nothing, so the held low
    cells beside them are not counted.
    """
    if cells not in (2, 2 * slices):
        raise ValueError(f"the deskew supply feeds the simulated slice's two cells or the byte's {2 * slices}, "
                         f"not {cells!r}")
    own = energy["vdd_slice"] + energy["vddq_dq"]
    shared = (energy["vdd_strobe"] + energy["vddq_dqs"] + energy["vddq_vref"] + energy["vdd_clock"]) / slices
    cells = energy["vdd_deskew"] * 2 / cells
    return {"own": own, "shared": shared, "deskew": cells, "total": own + shared + cells}


def slip_errors(early, late, data, slip):
    """Errors of the captured stream against the burst, with the burst's first bit SLIP bits into it.

    EARLY and LATE hold each rx_data bit sampled before and after the rx_clk
    rises that follow the first one, which holds stale bits. A data bit is
    wrong when either of its samples is wrong, or when no edge captured it.
    Returns (errors, bits, wrong) with WRONG a flag for each data bit.
    """
    if len(early) != len(late):
        raise ValueError("early and late samples differ in length")
    if int(slip) != slip or slip < 0:
        raise ValueError(f"slip must be a whole number of bits, not {slip!r}")
    wrong = np.ones(len(data), dtype=bool)
    for position, bit in enumerate(data):
        index = position + int(slip)
        if index < len(early):
            wrong[position] = early[index] != bit or late[index] != bit
    return int(wrong.sum()), len(data), wrong


def capture_window(captures, changes):
    """Worst time from any rx_data change to the next rx_clk edge, and from an edge to the next change."""
    changes = np.sort(np.asarray(changes, dtype=float))
    if changes.size == 0 or len(captures) == 0:
        raise ValueError("no rx_data changes or no rx_clk edges")
    setup = hold = np.inf
    for capture in captures:
        before = changes[changes <= capture]
        after = changes[changes > capture]
        if before.size:
            setup = min(setup, capture - before[-1])
        if after.size:
            hold = min(hold, after[0] - capture)
    return setup, hold


# write path

def write_path(ctx, folder):
    vddq = ctx.params["vddq"]
    vdd = ctx.params["vdd"]
    figures = {}

    # ZQ codes from the logic's calibration on the model of the legs, beside the tx_clk edges
    clock = ctx.child("clock")
    (codes, comparator), clock_edges = spicerun.run_parallel(
        [lambda: zq_codes(ctx, folder), lambda: tx_clock_rises(clock, clock.folder)])
    pu_code, pd_code = codes["pu_code"], codes["pd_code"]
    figures.update(pu_code=pu_code, pd_code=pd_code, zq_flags=len(codes["status"]),
                   comparator_offset_mv=comparator["comparator_offset_mv"],
                   comparator_offset_lsb=comparator["comparator_offset_lsb"])

    data = measure.prbs7(BITS, SEEDS["dq"])
    words = [data[index:index + 4] for index in range(0, len(data), 4)]
    start = 2  # first tx_clk rise that launches a word
    launch = LOGIC_LAUNCH

    # Every node takes 1 Tohm to ground. The off load units of the slice's four
    # idle deskew cells float, and without it the operating point failed at tt
    # in source stepping on the serialiser latches.
    deck = common_text(ctx, "nisdq write path", folder) + TOLERANCES + ".option rshunt=1e12\n"
    deck += "Vtie vtie 0 {vdd}\n"
    deck += ".save v(dram) v(dq) v(tx_clk)\n"
    deck += "Vvdd_slice vdd_slice 0 {vdd}\nVvddq_dq vddq_dq 0 {vddq}\n"
    deck += "Vvdd_clock vdd_clock 0 {vdd}\nVvddq_bench vddq_bench 0 {vddq}\n"
    deck += "Xclock clock_in clk4 clk4b vdd_clock 0 clock_buffer\n"
    deck += "Xtx_div clk4 reset tx_clk tx_clkb vdd_clock 0 divider\n"
    for lane_bit in range(4):
        points = [(0.0, 0.0)]
        level = 0.0
        for index, word in enumerate(words):
            edge = clock_edges[start + index] + launch
            target = vdd if word[lane_bit] else 0.0
            if target != level:
                points += [(edge - 12.5e-12, level), (edge + 12.5e-12, target)]
                level = target
        deck += source(f"tx{lane_bit}", f"tx{lane_bit}", points, 100)

    # neighbours driven by our other slices, seen as 34 ohm PRBS sources
    t_data_guess = clock_edges[start] + SERIAL_LATENCY
    for name in ("left", "right"):
        deck += source(f"{name}_level", f"near_{name}",
                       nrz(measure.prbs7(BITS, SEEDS[name]), t_data_guess, UI, 0.0, vddq, 20e-12, vddq),
                       0.001)
        deck += f"X{name} {name} near_{name} 0 aggressor\n"
        deck += f"Xend_{name} far_{name} vddq_bench 0 neighbour_end\n"

    # the receive side idles, its deskew cells at the mid code
    mid = code_nodes(DESKEW_MID, DESKEW_BITS)
    deck += ("Xslice dq 0 0 0 0 0 0 " + " ".join(RX_BITS) + " tx0 tx1 tx2 tx3 tx_clk clk4 clk4b vtie 0 "
             f"{code_nodes(pu_code, 5)} {code_nodes(pd_code, 5)} {mid} {mid} 0 "
             "vdd_slice vdd_slice vddq_dq 0 dq_slice\n")
    deck += "Xline dram dq far_left left far_right right 0 channel3\n"
    deck += "Xdram dram vddq_bench 0 dram_receiver\n"

    stop = t_data_guess + (len(data) + 8) * UI
    deck += f".tran 0.5p {stop:.4e} 0 {LANE_STEP}\n.control\nrun\n"
    deck += "wrdata write_nodes.txt v(dram) v(dq) v(tx_clk)\n.endc\n.end\n"
    ctx.run("write", deck, timeout=3600)

    nodes = spicerun.distinct_times(
        spicerun.read_wrdata(Path(folder) / "write_nodes.txt", ["dram", "dq", "tx_clk"]))
    t = nodes["time"]
    high = vddq
    low = vddq * 34.0 / (34.0 + 48.0)
    threshold = (high + low) / 2
    t_first = t_data_guess + channel.delay()
    eye = measure.eye(t, nodes["dram"], threshold, data, UI, t_first)
    centre = t_first + eye["shift"] * UI + eye["centre"]
    times = centre + UI * np.arange(len(data) - eye["shift"] - 1)
    times = times[times < t[-1]]
    received = measure.sample_bits(t, nodes["dram"], threshold, times)
    errors, compared, offset = measure.compare_bits(received, data, 8)
    figures.update(write_errors=errors, write_bits=compared,
                   write_eye_height_mv=eye["height"] * 1e3, write_eye_width_ui=eye["width"])

    # the same write with the driver as the calibrated IBIS model of this corner
    neighbours = {name: measure.prbs7(BITS, SEEDS[name]) for name in ("left", "right")}
    model_t, model_pin = ibis_write(ctx.corner, pu_code, pd_code, data, neighbours, stop - t_data_guess)
    rebuilt = measure.eye(model_t, model_pin, threshold, data, UI, channel.delay())
    figures.update(ibis_eye_height_mv=rebuilt["height"] * 1e3, ibis_eye_width_ui=rebuilt["width"],
                   ibis_eye_error_pct=100 * abs(rebuilt["height"] - eye["height"]) / eye["height"])
    spicerun.progress(f"write: eye {eye['height'] * 1e3:.1f} mV on transistors, {rebuilt['height'] * 1e3:.1f} mV "
                      f"from the IBIS tables at codes {pu_code}/{pd_code}")
    measure.plot_eye(Path(folder) / "write_eye.png", t, nodes["dram"], threshold, UI, t_first, eye["centre"],
                     f"write eye at the DRAM pin, {ctx.corner}: transistors and IBIS model",
                     overlay=(model_t + t_data_guess, model_pin, t_first + (rebuilt["shift"] - eye["shift"]) * UI
                              + rebuilt["centre"] - eye["centre"]))
    return figures


def ibis_write(corner_name, pu_code, pd_code, data, neighbours, duration):
    """The DRAM pin with our driver as the calibrated file's model at the codes, from the serialiser's first edge.

    After the last word the serialiser repeats it, as the transistor deck's
    tx_data holds it.
    """
    text = IBIS_TABLES.read_text()
    column = ibis_file.CORNER_COLUMNS[corner_name]
    name = ibis_file.calibrated_model(text, column, pu_code, pd_code)
    driver = write_eye.driver_from_tables(ibis_file.read(text)[name], column)
    bits = list(data) + list(data[-4:]) * 3
    t, pin, _ = write_eye.write_waveform(driver, bits, neighbours["left"], neighbours["right"], duration)
    return t, pin


def zq_codes(ctx, folder):
    """The driver's codes that the logic's ZQ calibration finds on the model of the legs at ctx's corner.

    The comparator takes the offset of its worst seed of each sign, measured
    on transistors at the corner, and the sign that leaves the driver further
    from 34 ohm wins. Returns the codes and what training_offsets gives.
    """
    tables, offsets = spicerun.run_parallel(
        [lambda: legs.characterise(ctx.child("legs")),
         lambda: calibration.comparator_offsets(ctx.child("comparator"))], 2)
    params = corner.conditions(ctx) | {"legs": tables}
    path = Path(folder) / "legs.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    comparator = calibration.training_offsets(offsets, params)
    chosen, _ = corner.train_both_signs(path, folder, comparator["offsets_lsb"], zq_only=True)
    return chosen, comparator


def tx_clock_rises(ctx, folder, words=BITS // 4 + 8):
    """tx_clk rising edges after reset, from a short run of the clock buffer and divider."""
    stop = T_RESET + (words + 2) * 2 * TCK
    deck = common_text(ctx, "tx clock", folder) + "Vtie vtie 0 {vdd}\n"
    deck += "Xclock clock_in clk4 clk4b vtie 0 clock_buffer\n"
    deck += "Xtx_div clk4 reset tx_clk tx_clkb vtie 0 divider\n"
    deck += "Xmux4 0 0 0 0 tx_clk mux_a mux_b vtie 0 mux4to2\n"
    deck += f".tran 1p {stop:.4e} 0 {LANE_STEP}\n.control\nrun\nwrdata tx_clock.txt v(tx_clk)\n.endc\n.end\n"
    ctx.run("tx_clock", deck)
    wave = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / "tx_clock.txt", ["tx_clk"]))
    rises = edges.crossings(wave["time"], wave["tx_clk"], ctx.params["vdd"] / 2, 1)
    rises = rises[rises > T_RESET]
    if rises.size < words:
        raise spicerun.SimulationError("tx_clk does not toggle after reset")
    return rises


def comparison_table(corner_name, rows, outcomes):
    """The side-by-side comparison as text: each figure of both sets of decks, its difference and its limit."""
    lines = [f"# lane decks against full decks at {corner_name}: figure, lane, full, difference, limit, within"]
    for name, lane_value, full_value, difference, limit, ok in rows:
        lines.append(f"{name:28s} {lane_value:12.5g} {full_value:12.5g} {difference:+10.4g} {limit:8.4g} "
                     f"{'yes' if ok else 'NO'}")
    for label, (found, _) in outcomes.items():
        lines.append(f"# {label} decks: {found['deck_cpu_s']:.0f} s of ngspice CPU, {found['deck_timepoints']} "
                     f"timepoints, {found['simulated_bits']} simulated bits, {found['cpu_per_bit_s']:.2f} s a bit")
    return "\n".join(lines) + "\n"


# DFE lane
# The transistor read lane on the 9 dB long channel with the read DFE on, at ss.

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
        [lambda: corner.train_both_signs(params_path, folder, options=corner.DFE_TRAINING),
         lambda: strobe.tx_rises(clock, clock.folder, reset_at=LANE_RESET, ramp=RAMP)], 2)
    vref_high, vref_low = dfe.check_training(codes)
    skews = dfe.trained_skews(codes)
    rises = rises[0] + 2 * TCK * np.arange(200)
    strobe_params = params["strobe"]
    flight = channel.delay(channel.LONG_SEGMENTS) - channel.delay(channel.SEGMENTS)
    channel_delay = strobe_params["dram_to_pad_ps"] * 1e-12 + flight
    gate_delays = [value * 1e-12 for value in strobe_params["gate_open_ps"]]
    delay_code = codes["dqs_code"]
    slip = byte_slip(codes["slip"])
    cells = deskew_codes(codes)
    figures.update(pu_code=codes["pu_code"], pd_code=codes["pd_code"], vref_high_code=vref_high,
                   vref_low_code=vref_low, dfe_tap_codes=codes.get("dfe_tap", math.nan), dqs_code=delay_code,
                   gate_open_count=codes["gate_open_count"], gate_phase=codes["gate_phase"], slip=slip,
                   training_flags=len(codes["status"]), training_cycles=codes["training_cycles"],
                   lane_bit_skew_ps=skews[dram.LANE_BIT] * 1e12,
                   deskew_rise_code=cells["rise"][dram.LANE_BIT], deskew_fall_code=cells["fall"][dram.LANE_BIT])
    for sign, trained in runs.items():
        label = "plus" if sign > 0 else "minus"
        figures.update({f"{label}_vref_high_code": trained["vref_high_code"],
                        f"{label}_vref_low_code": trained["vref_low_code"]})
    spicerun.progress(f"DFE training: VrefH {vref_high}, VrefL {vref_low}, DQS {delay_code}, slip {slip}, "
                      f"deskew {codes['deskew_codes']}, flags {codes['status'] or 'none'}")
    command, t_lane = read_command(rises)

    # stand-ins of the load slices' cells; a low cell takes its edge's code, so it shares the setting
    loads = {(group, index): cells[group][index] for group in GROUPS for index in range(SLICES)
             if index != dram.LANE_BIT}
    settings, standin_figures = standin.calibrate(ctx, loads.values(), folder=Path(folder) / "standin")
    figures.update(standin_figures)
    standins = {key: settings[code] for key, code in loads.items()}

    # both decks of the burst, as the lane splits it, with the bits before each on every line
    ahead = int((t_lane + 4 * TCK - RAMP) / UI)
    streams = {"dq": measure.prbs7(count, SEEDS["dq"]),
               "left": measure.prbs7(count, SEEDS["left"]),
               "right": measure.prbs7(count, SEEDS["right"])}
    streams.update({f"load{index}": measure.prbs7(count, seed) for index, seed in enumerate(LOAD_SEEDS)})
    ranges = split_words(words, LANE_DECKS, HISTORY, FUTURE)
    middle = count // 2
    far_cells = {group: cells[group][dram.LANE_BIT] for group in GROUPS}
    load_skews = {index: float(skews[index]) for index in range(SLICES) if index != dram.LANE_BIT}
    plans = []
    for index, (first, own, own_end, end) in enumerate(ranges):
        burst = Burst(t_lane, streams["dq"][first:end])
        gate = gate_positions(codes, rises, command, (end - first) // dram.WORD_BITS, gate_delays)
        plans.append({"burst": burst, "gate": gate, "own": (own - first, own_end - first),
                      "first": index == 0, "last": index == len(ranges) - 1,
                      "middle": middle - first if own <= middle < own_end else None,
                      "before": {name: streams[name][max(first - ahead, 0):first] for name in ("dq", "left", "right")},
                      "streams": {name: bits[first:end] for name, bits in streams.items()},
                      "skew": float(skews[dram.LANE_BIT]), "load_skews": load_skews, "cells": dict(far_cells)})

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
            early.append(measure.sample_bits(t, nodes[name], vdd / 2, [capture - CAPTURE_SETUP])[0])
            late.append(measure.sample_bits(t, nodes[name], vdd / 2, [capture + CAPTURE_HOLD])[0])
    return early, late


def deck_dfe(result, plan, vdd, slip, sample, before, channel_delay):
    """One deck's DFE flags and decisions over every bit it carries, and the low slicers' instants over its own bits.

    The flags resolve the deck's bits on their own from dfe.BEFORE, the level DQ
    held ahead of the deck's first bit: the idle 1 for the burst's first
    deck, the bit before it for the others, whose lines carry the bits
    ahead of their own burst. The decisions are dfe.deck_decisions().
    """
    nodes, gate = result["nodes"], plan["gate"]
    t = nodes["time"]
    captures = edges.crossings(t, nodes["rx_clk"], vdd / 2, 1)
    captures = captures[(captures > gate["open_at"]) & (captures < t[-1] - CAPTURE_HOLD)]
    high = captured(t, nodes, ("rx0", "rx1", "rx2", "rx3"), captures, vdd)
    low = captured(t, nodes, ("rx4", "rx5", "rx6", "rx7"), captures, vdd)
    wrong = dfe.resolved_wrong(high[0], high[1], low[0], low[1], plan["burst"].bits, slip, before)
    decisions = dfe.deck_decisions(high, low, plan["burst"].bits, slip)

    burst = plan["burst"]
    t_first = burst.t_data + channel_delay + plan["skew"]
    start, stop = t_first + plan["own"][0] * UI, t_first + plan["own"][1] * UI
    low_samples = []
    for group in GROUPS:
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
        before = dfe.BEFORE if first == 0 else streams["dq"][first - 1]
        wrong, found, low_samples = deck_dfe(result, plan, ctx.params["vdd"], slip, sample, before, channel_delay)
        flags.append(wrong)
        decisions.append(found)
        lows.append(low_samples + first * UI)
    wrong = dfe.burst_wrong(count, ranges, decisions, streams["dq"])
    carried = merge_reads(count, ranges, flags)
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
        pieces.append((nodes["time"], first * UI, start, stop, nodes["dq"], nodes[f"vref{dram.LANE_BIT}"],
                       nodes[f"vrefl{dram.LANE_BIT}"]))
    t, dq, vref_high, vref_low = stitch(pieces)
    data = streams["dq"]

    # the plain eye, against the middle of the two thresholds
    plain = measure.eye(t, dq, (vref_high + vref_low) / 2, data, UI, t_first)
    middle = t_first + plain["shift"] * UI + plain["centre"]
    figures.update(dfe_plain_eye_height_mv=plain["height"] * 1e3, dfe_plain_eye_width_ui=plain["width"])

    # the conditional eye at the slicers' sampling instants, each half at its own threshold
    highs = np.concatenate([np.concatenate([result["samples"][group] for group in GROUPS]) + first * UI
                            for (first, _, _, _), result in zip(ranges, results)])
    lows = np.concatenate(lows)
    halves = dfe.conditional_heights(t, dq, vref_high, vref_low, highs, lows, data, middle, UI)
    figures.update(dfe_eye_height_mv=halves["height"] * 1e3,
                   dfe_eye_after_one_mv=halves["high"]["height"] * 1e3,
                   dfe_eye_after_zero_mv=halves["low"]["height"] * 1e3,
                   dfe_threshold_clearance_mv=min(min(halves[half]["upper"], -halves[half]["lower"])
                                                  for half, _ in dfe.HALVES) * 1e3)
    folded = dfe.conditional_fold(t, dq, vref_high, vref_low, data, middle, UI)
    figures["dfe_eye_best_phase_mv"] = folded["height"] * 1e3
    if plot:
        for half, _ in dfe.HALVES:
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
    modelled = dfe.conditional_fold(model_t, model_v, levels[0], levels[1], data, model_middle, UI)
    figures.update(model_dfe_eye_height_mv=modelled["height"] * 1e3,
                   dfe_model_error_pct=dfe.model_error_pct(modelled["height"], folded["height"]))

    # read timing of the high slicers' capture, worst deck
    for name in ("rx_setup", "rx_hold", "demux_setup", "demux_hold"):
        figures[f"{name}_ps"] = min(result[name] for result in results) * 1e12

    # energy per bit, as the lane counts it; the deskew supply feeds this bit's four cells alone
    energy = {name: sum(result["energy"][name] for result in results) / count for name in results[0]["energy"]}
    for name, value in energy.items():
        figures[f"energy_{name}_pj"] = value * 1e12
    parts = read_energy(energy, cells=2)
    figures["dfe_deskew_energy_pj"] = parts["deskew"] * 1e12
    figures["dfe_energy_pj"] = parts["total"] * 1e12
    figures["vref_high_ripple_mv"] = np.ptp(vref_high[t > t_first]) * 1e3
    figures["vref_low_ripple_mv"] = np.ptp(vref_low[t > t_first]) * 1e3
    figures["vddq_v"] = vddq
    return figures


def dfe_lane(ctx, folder, words=READ_WORDS):
    """The DFE bench's figures: training on the model of the long channel, then both decks on transistors."""
    setup = dfe_setup(ctx, folder, words)
    figures = dict(setup["figures"])
    names = [f"dfe{index}" for index in range(len(setup["plans"]))]
    children = [ctx.child(name) for name in names]
    jobs = [lambda child=child, plan=plan: child.run(
        "lane", lane_deck(child, plan, setup["deck_codes"], setup["channel_delay"], reset_at=LANE_RESET,
                               standins=setup["standins"], dfe=True, segments=channel.LONG_SEGMENTS),
        timeout=3600) for child, plan in zip(children, setup["plans"])]
    logs = spicerun.run_parallel(jobs, len(jobs))
    for child, log in zip(children, logs):
        spicerun.progress(spicerun.accounting_line(f"dfe {child.folder.name}", log))
    results = [lane_results(child.folder, plan, ctx.params["vdd"], ctx.params["vddq"], setup["strobe_delay"],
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
    parser.add_argument("bench", choices=["lane", "write", "dfe"])
    parser.add_argument("--compare", action="store_true",
                        help="run the full decks beside the lane's and compare their figures (lane only)")
    parser.add_argument("--words", type=int, default=READ_WORDS,
                        help="BL16 reads in the DFE lane's burst (fewer for a short trial run)")
    args, ctx = spicerun.bench_context(parser, argv, LEAVES)
    if args.compare and args.bench != "lane":
        parser.error("--compare runs with the lane bench only")
    if args.words != READ_WORDS and args.bench != "dfe":
        parser.error("--words sets the DFE lane's burst only")
    if args.words < LANE_DECKS:
        parser.error(f"--words must be at least {LANE_DECKS}")
    if args.compare:
        figures, outcomes, rows = read_lane(ctx, ctx.folder, compare=True)
        full, _ = outcomes["full"]
        figures.update({f"full_{name}": value for name, value in full.items()})
        table = comparison_table(ctx.corner, rows, outcomes)
        (Path(ctx.folder) / "compare.txt").write_text(table)
        print(table, end="")
        figures["compare_misses"] = sum(1 for row in rows if not row[-1])
    elif args.bench == "lane":
        figures = read_lane(ctx, ctx.folder)
    elif args.bench == "dfe":
        figures = dfe_lane(ctx, ctx.folder, args.words)
    else:
        figures = write_path(ctx, ctx.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
