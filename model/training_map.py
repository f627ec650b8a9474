#!/usr/bin/env python3
"""Pass and fail of the byte's read path over VrefDQ and DQS codes at the trained gate, with the training sweeps."""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import analog  # noqa: E402
import dram  # noqa: E402
import spicerun  # noqa: E402

BITS = dram.BITS
WORD_BITS = dram.WORD_BITS
VREF_CODES = 64
DQS_CODES = 128

# registers and sequencer
RESET_VREF = 32
RESET_SLIP = 2
SWEEP_WORDS = 8
SEAMLESS_PS = dram.SEAMLESS_TX * dram.TX_PERIOD
COARSE_STEPS = 16
COARSE_CODES = 8

CODE_RANGES = {"gate_open_count": 32, "gate_phase": 4, "gate_close_count": 32, "gate_close_phase": 4,
               "pu_code": 32, "vref_code": VREF_CODES, "dqs_code": DQS_CODES}


# inputs

def _whole(value, name, limit):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < limit:
        raise ValueError(f"{name} must be a whole number in 0..{limit - 1}, not {value!r}")
    return int(value)


def check_codes(codes):
    """The trained codes that the map needs, each in its register's range."""
    if not isinstance(codes, dict):
        raise ValueError("codes must be a JSON object")
    found = {}
    for name, limit in CODE_RANGES.items():
        if name not in codes:
            raise KeyError(f"codes have no {name}")
        found[name] = _whole(codes[name], name, limit)
    slip = codes.get("slip")
    if not isinstance(slip, list) or len(slip) != BITS:
        raise ValueError(f"codes.slip must list {BITS} slips, not {slip!r}")
    found["slip"] = [_whole(value, f"slip of bit {bit}", 5) for bit, value in enumerate(slip)]
    return found


def _code_list(values, name, limit):
    try:
        listed = list(values)
    except TypeError as error:
        raise ValueError(f"{name} must be a sequence of codes") from error
    if not listed:
        raise ValueError(f"{name} is empty")
    listed = [_whole(value, name, limit) for value in listed]
    if any(later <= earlier for earlier, later in zip(listed, listed[1:])):
        raise ValueError(f"{name} must rise")
    return np.array(listed)


def _corner(params, codes):
    corner = params.get("corner")
    if "corner" in codes and codes["corner"] != corner:
        raise ValueError(f"codes are from corner {codes['corner']!r}, params from {corner!r}")
    return corner


# one isolated read

class VrefLevels:
    """VrefDQ settled at each of CODES, for one read that decides them all."""

    def __init__(self, slicers, codes):
        self.histories = [analog.VrefHistory(slicers, int(code)) for code in codes]


class Fanout(analog.Byte):
    """A Byte whose read decides every VrefDQ code of a VrefLevels at once.

    Each decision becomes an array over the codes. Byte.read builds its
    nibbles with | and <<, which act on arrays as they do on ints, so the
    nibbles come back as arrays too.
    """

    def _decide(self, clocks, groups, vref, odt, vref_low=None):
        if not isinstance(vref, VrefLevels):
            return super()._decide(clocks, groups, vref, odt, vref_low)
        if clocks.size == 0:
            return []
        stack = np.array([super(Fanout, self)._decide(clocks, groups, history, odt)
                          for history in vref.histories])
        return [[stack[:, edge, bit] for bit in range(BITS)] for edge in range(clocks.size)]


def isolated_read(byte, codes, vref, dqs_code, words):
    """WORDS seamless reads after an idle bus, with the gate and ZQ code of CODES."""
    byte.dram = dram.Dram()
    byte.rest = analog.Rest()
    launch = 0.0
    for word in range(words):
        byte.dram.read(launch + word * SEAMLESS_PS)
    last = launch + (words - 1) * SEAMLESS_PS
    gate_open = launch + codes["gate_open_count"] * dram.TX_PERIOD + byte.strobe.open[codes["gate_phase"]]
    arm = last + codes["gate_close_count"] * dram.TX_PERIOD + byte.strobe.close[codes["gate_close_phase"]]
    return byte.read(gate_open, arm, dqs_code, vref, codes["pu_code"])


def serial_bits(result, count):
    """Bits of each slice in time order from the nibbles after the stale first one: (BITS, COUNT, n)."""
    nibbles = [[np.broadcast_to(np.asarray(value, dtype=int), (count,)) for value in nibble]
               for _, nibble in result.nibbles[1:]]
    if not nibbles:
        return np.zeros((BITS, count, 0), dtype=int)
    nibbles = np.array(nibbles)
    serial = (nibbles[..., None] >> np.arange(4)) & 1
    return serial.transpose(1, 2, 0, 3).reshape(BITS, count, -1)


def words_written(result, words):
    """Words the deserialiser writes: one at the fifth nibble after the stale one, then one every four."""
    return min(words, max(0, (len(result.nibbles) - 2) // 4))


def slip_errors(serial, written):
    """Wrong bits of each slip (0 to 4), slice and column of SERIAL against the training pattern."""
    count = written * WORD_BITS
    errors = np.zeros((5, BITS, serial.shape[1]), dtype=int)
    for bit in range(BITS):
        expected = np.array(dram.pattern(bit, count))
        for slip in range(5):
            errors[slip, bit] = np.count_nonzero(serial[bit, :, slip:slip + count] != expected, axis=1)
    return errors


def sync_errors(stream, words):
    """Whether a bit's stream breaks the PRBS7 recurrence where the sweeps' checker looks.

    The checker predicts each bit from the seven before it and skips the
    first word's lowest nine bits and the last word's top two.
    """
    stream = np.asarray(stream)
    if stream.ndim != 1 or stream.size < words * WORD_BITS:
        raise ValueError(f"a stream of {words} words needs {words * WORD_BITS} bits")
    index = np.arange(9, words * WORD_BITS - 2)
    return bool(np.any(stream[index] != stream[index - 7] ^ stream[index - 6]))


# the map

def code_map(params, codes, vref_codes=range(VREF_CODES), dqs_codes=range(DQS_CODES), words=1, seed=7):
    """Wrong bits and pass for each VrefDQ and DQS code, one isolated read of WORDS BL16 words.

    The gate, ZQ pull-up code and slips are the trained ones from CODES, and
    VrefDQ has settled at its code. A cell passes with no wrong bit and no
    extra or missing strobe edge at the gate. A failing cell in which every
    bit would read clean at some other slip is marked as rotated.
    """
    trained = check_codes(codes)
    corner = _corner(params, codes)
    vref_codes = _code_list(vref_codes, "vref_codes", VREF_CODES)
    dqs_codes = _code_list(dqs_codes, "dqs_codes", DQS_CODES)
    _whole(words, "words", 9)
    if words < 1:
        raise ValueError("a read holds at least one word")

    byte = Fanout(params, seed=seed, skews_ps=codes.get("skews_ps"))
    levels = VrefLevels(byte.slicers, vref_codes)
    shape = (vref_codes.size, dqs_codes.size)
    errors = np.zeros(shape, dtype=int)
    rotated = np.zeros(shape, dtype=bool)
    extra = np.zeros(shape, dtype=int)
    missing = np.zeros(shape, dtype=int)
    for column, dqs_code in enumerate(dqs_codes):
        result = isolated_read(byte, trained, levels, int(dqs_code), words)
        written = words_written(result, words)
        by_slip = slip_errors(serial_bits(result, vref_codes.size), written)
        unwritten = (words - written) * WORD_BITS * BITS
        errors[:, column] = by_slip[trained["slip"], np.arange(BITS)].sum(axis=0) + unwritten
        rotated[:, column] = (by_slip.min(axis=0) == 0).all(axis=0) & (unwritten == 0)
        extra[:, column] = result.extra
        missing[:, column] = result.missing
    return {
        "vref_codes": vref_codes, "dqs_codes": dqs_codes, "words": words, "seed": seed, "corner": corner,
        "skews": "bench" if codes.get("skews_ps") is not None else "seeded",
        "errors": errors, "extra": extra, "missing": missing,
        "pass": (errors == 0) & (extra == 0) & (missing == 0),
        "rotated": rotated & (errors > 0) & (extra == 0) & (missing == 0),
    }


def cell(grid, vref_code, dqs_code):
    """Row and column of a code pair in GRID, or ValueError when the grid skipped it."""
    rows = np.flatnonzero(grid["vref_codes"] == vref_code)
    columns = np.flatnonzero(grid["dqs_codes"] == dqs_code)
    if rows.size != 1 or columns.size != 1:
        raise ValueError(f"VrefDQ {vref_code}, DQS {dqs_code} is not in the map")
    return int(rows[0]), int(columns[0])


# training sweeps

class SweepTest:
    """The sweeps' read test: SWEEP_WORDS seamless words, judged by the self-synchronising checkers.

    The slip stays at its reset value until the bit-slip step, and a test
    whose words do not all arrive times out as a fail.
    """

    def __init__(self, params, codes, seed=7):
        self.codes = check_codes(codes)
        self.byte = analog.Byte(params, seed=seed, skews_ps=codes.get("skews_ps"))
        self.results = {}

    def __call__(self, vref_code, dqs_code):
        key = (vref_code, dqs_code)
        if key not in self.results:
            vref = analog.VrefHistory(self.byte.slicers, vref_code)
            result = isolated_read(self.byte, self.codes, vref, dqs_code, SWEEP_WORDS)
            serial = serial_bits(result, 1)[:, 0]
            window = SWEEP_WORDS * WORD_BITS
            passed = (words_written(result, SWEEP_WORDS) == SWEEP_WORDS
                      and not any(sync_errors(serial[bit, RESET_SLIP:RESET_SLIP + window], SWEEP_WORDS)
                                  for bit in range(BITS)))
            self.results[key] = passed
        return self.results[key]


class Runs:
    """The sequencer's run tracking: the longest passing run, and the first one with a fail on each side."""

    def __init__(self):
        self.start = self.length = self.best_start = self.best_length = 0
        self.seen_fail = False
        self.complete = None

    def add(self, index, passed):
        if passed:
            if self.length == 0:
                self.start = index
            self.length += 1
            if self.length > self.best_length:
                self.best_start, self.best_length = self.start, self.length
        else:
            if self.length and self.complete is None and self.seen_fail:
                self.complete = (self.start, self.length)
            self.length = 0
            self.seen_fail = True


def middle(start, length, width):
    """The sequencer's middle of a run, start + (length - 1) / 2, in registers WIDTH bits wide."""
    mask = (1 << width) - 1
    return (start + (((length & mask) - 1) & mask) // 2) & mask


def sweeps(test, reset_vref=RESET_VREF):
    """The coarse DQS, VrefDQ and centering sweeps as the sequencer runs them, with TEST judging each setting.

    TEST(vref_code, dqs_code) gives pass or fail. Each sweep lists the codes
    it visited, their results and the code it chose (None when it failed
    and left the code before it in force). Time-outs are not modelled.
    """
    vref_code, dqs_code, coarse_start = reset_vref, 0, 0

    # coarse DQS
    visited = [index * COARSE_CODES for index in range(COARSE_STEPS)]
    results = [test(vref_code, code) for code in visited]
    runs = Runs()
    for index, passed in enumerate(results):
        runs.add(index, passed)
    coarse = None
    if runs.complete is not None:
        start, length = runs.complete
        coarse, coarse_start = middle(start, length, 4), (start - 1) & 15
    elif runs.best_length:
        start, length = runs.best_start, runs.best_length
        coarse, coarse_start = middle(start, length, 4), max(start - 1, 0)
    if coarse is not None:
        coarse *= COARSE_CODES
        dqs_code = coarse
    steps = {"coarse": {"vref": [vref_code] * len(visited), "dqs": visited, "pass": results, "code": coarse}}

    # VrefDQ
    visited = list(range(VREF_CODES))
    results = [test(code, dqs_code) for code in visited]
    runs = Runs()
    for index, passed in enumerate(results):
        runs.add(index, passed)
    chosen = None
    if runs.best_length:
        chosen = middle(runs.best_start, runs.best_length, 6)
        vref_code = chosen
    steps["vref"] = {"vref": visited, "dqs": [dqs_code] * len(visited), "pass": results, "code": chosen}

    # centering: from the coarse window's start, through a fail, a pass and the next fail
    visited, results = [], []
    code, state, first_pass, centre = coarse_start * COARSE_CODES, 0, None, None
    while True:
        passed = test(vref_code, code)
        visited.append(code)
        results.append(passed)
        if state == 2 and not passed:
            centre = (first_pass + code - 1) >> 1 & 127
            break
        if state == 0 and not passed:
            state = 1
        elif state == 1 and passed:
            state, first_pass = 2, code
        if code == DQS_CODES - 1:
            break
        code += 1
    steps["center"] = {"vref": [vref_code] * len(visited), "dqs": visited, "pass": results, "code": centre}
    steps["trained"] = {"vref_code": vref_code, "dqs_code": dqs_code if centre is None else centre}
    return steps


# figure

def skew_label(grid):
    # the training's own skews when its codes file names them; the deskew
    # codes stay at 32, as the sweeps before the deskew step see them
    if grid.get("skews") == "bench":
        return "bench skews, deskew 32"
    return f"skew seed {grid['seed']}"


def plot(path, params, codes, grid, steps=None, run=None):
    """Pass and fail over VrefDQ (y) and DQS code (x), the sweeps and the trained point. Small PNG."""
    from matplotlib.colors import ListedColormap
    from matplotlib.figure import Figure

    trained = check_codes(codes)
    corner = _corner(params, codes)
    if steps is None:
        steps = sweeps(SweepTest(params, codes, grid["seed"]))
    passing = np.asarray(grid["pass"], dtype=bool)
    rotated = np.asarray(grid["rotated"], dtype=bool)
    vref_codes, dqs_codes = np.asarray(grid["vref_codes"]), np.asarray(grid["dqs_codes"])
    if passing.shape != (vref_codes.size, dqs_codes.size) or rotated.shape != passing.shape:
        raise ValueError("the map's flags do not match its codes")

    def edges(values):
        between = (values[1:] + values[:-1]) / 2 if values.size > 1 else np.array([])
        return np.concatenate([[values[0] - 0.5], between, [values[-1] + 0.5]])

    figure = Figure(figsize=(6.0, 4.0), dpi=80)
    axes = figure.add_subplot()
    shades = ["#d9d9d9", "#cfe3f2", "#9ccf8f"]
    axes.pcolormesh(edges(dqs_codes), edges(vref_codes), np.where(passing, 2, np.where(rotated, 1, 0)),
                    cmap=ListedColormap(shades), vmin=0, vmax=2, shading="flat")
    for shade, label in zip(shades, ("fails", "clean at another slip", "passes")):
        axes.fill_between([], [], color=shade, label=label)
    styles = {"coarse": ("tab:blue", "o", 16, "coarse DQS sweep"),
              "vref": ("tab:purple", "s", 5, "VrefDQ sweep"),
              "center": ("tab:orange", "D", 5, "centering sweep")}
    for name, (colour, marker, size, label) in styles.items():
        step = steps[name]
        results = np.asarray(step["pass"], dtype=bool)
        dqs, vref = np.asarray(step["dqs"]), np.asarray(step["vref"])
        axes.scatter(dqs[results], vref[results], s=size, marker=marker, color=colour, linewidths=0.5,
                     label=label)
        axes.scatter(dqs[~results], vref[~results], s=size, marker=marker, facecolors="none",
                     edgecolors=colour, linewidths=0.5)
    axes.scatter([trained["dqs_code"]], [trained["vref_code"]], s=90, marker="*", color="black",
                 label=f"trained: VrefDQ {trained['vref_code']}, DQS {trained['dqs_code']}")
    axes.set_xlim(-0.5, DQS_CODES - 0.5)
    axes.set_ylim(-0.5, VREF_CODES - 0.5)
    axes.set_xlabel("DQS delay code")
    axes.set_ylabel("VrefDQ code")
    words = grid["words"]
    title = f"{corner}: read path pass map, model, run {run or corner}"
    axes.set_title(f"{title}\n{words}-word reads at the trained gate, ZQ pull-up {trained['pu_code']}, "
                   f"{skew_label(grid)}; sweeps of {SWEEP_WORDS} words", fontsize=8)
    axes.legend(fontsize=6, loc="upper right", framealpha=0.8, title="hollow: the logic's test failed",
                title_fontsize=6)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    path = Path(path)
    figure.savefig(path)
    return path


# command line

def _load(path, what):
    try:
        value = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"cannot read the {what} {path}: {error}")
    if not isinstance(value, dict):
        raise SystemExit(f"the {what} {path} is not a JSON object")
    return value


def _span(codes):
    return f"{codes.min()}..{codes.max()} ({codes.size} codes)" if codes.size else "none"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pass map of the model's read path at the trained gate.")
    parser.add_argument("params", type=Path, help="block parameters of one corner (JSON)")
    parser.add_argument("codes", type=Path, help="codes from a training run (JSON)")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    parser.add_argument("--words", type=int, default=1, help="BL16 words in each read of the map")
    parser.add_argument("--seed", type=int, default=7, help="seed of the bit skews and the strobe leaves' clock spread")
    parser.add_argument("--run", help="the run that made the files, for the title")
    args = parser.parse_args(argv)

    params = _load(args.params, "params")
    codes = _load(args.codes, "codes file")
    started = time.time()
    spicerun.progress(f"trace: map of {VREF_CODES} x {DQS_CODES} codes, {args.words}-word reads")
    grid = code_map(params, codes, words=args.words, seed=args.seed)
    spicerun.progress(f"trace: map done in {time.time() - started:.1f} s, replaying the sweeps")
    steps = sweeps(SweepTest(params, codes, args.seed))
    run = args.run or f"{args.params.name} + {args.codes.name}"
    plot(args.out, params, codes, grid, steps, run)

    trained = check_codes(codes)
    row, column = cell(grid, trained["vref_code"], trained["dqs_code"])
    passing = grid["pass"]
    print(f"# model, corner {grid['corner']}, {args.words}-word isolated reads, run {run}")
    print(f"pass_cells = {int(passing.sum())}")
    print(f"cells = {passing.size}")
    print(f"trained_pass = {int(passing[row, column])}")
    print(f"trained_errors = {int(grid['errors'][row, column])}")
    print(f"pass_dqs_at_trained_vref = {_span(grid['dqs_codes'][passing[row]])}")
    print(f"pass_vref_at_trained_dqs = {_span(grid['vref_codes'][passing[:, column]])}")
    for name in ("coarse", "vref", "center"):
        print(f"sweep_{name}_code = {steps[name]['code']}")
    print(f"sweep_trained = {steps['trained']['vref_code']} {steps['trained']['dqs_code']}")
    print(f"# wrote {args.out}, {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
