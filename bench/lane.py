"""Read lane and write path of nisdq at one corner, on transistors.

    python3 bench/lane.py lane     the whole read lane (the `lane` bench)
    python3 bench/lane.py write    serialiser and driver into the DRAM (the `write` bench)

Under signoff the corner comes from the environment; elsewhere give
--corner NAME and, optionally, --folder DIR.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402
import edges  # noqa: E402
import legs  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import strobe  # noqa: E402

LEAVES = [
    "clock_buffer", "divider", "mux4to2", "mux2to1", "predriver",
    "pod_leg_up", "pod_leg_down", "pad", "vref_ladder", "slicer",
    "demux1to2", "dqs_receiver", "dqs_gate", "delay_line", "strobe_tree",
]

UI = 125e-12
TCK = 2 * UI
EDGE = 43.75e-12  # DRAM edge, 0-100 %, so 10-90 % is 35 ps
BITS = 136  # 34 nibbles: 127 PRBS7 bits and room for the word alignment
SLICES = 8
PITCH_UM = 40.0
SEEDS = {"dq": 0x7F, "left": 0x15, "right": 0x5A}
LOAD_SEEDS = [0x0B, 0x21, 0x33, 0x47, 0x52, 0x66, 0x71]
T_RESET = 1.0e-9
T_PREAMBLE = 3.0e-9
SLICER_APERTURE = 5e-12
DECISION = 15e-12  # slicer clock edge to its decision at 5 mV, tt
SERIAL_LATENCY = 495e-12  # word launch to its first bit at the mux2to1 output
CAPTURE_SETUP = 15e-12
CAPTURE_HOLD = 15e-12
MAX_STEP = "1p"
# The lane and write decks step at most 2 ps. Against 1 ps at ss it moved the
# strobe edges by 0.6 ps, but no margin by more than 0.5 ps and no eye figure by
# more than 0.6 %.
LANE_STEP = "2p"
LANE_DECKS = 3
HISTORY = 24  # bits of the burst a lane deck carries ahead of its own
FUTURE = 4  # bits a lane deck carries after its own
LAG = 2  # UI from a bit at the slicer input to the demultiplexer and rx_clk edges that take it
T_LANE = 2.0e-9  # static preamble of the lane decks, two tx_clk periods ahead of the gate bench's
RAMP = 100e-12
SUPPLIES = {
    "vdd_slice": "vdd", "vddq_dq": "vddq", "vdd_strobe": "vdd", "vddq_dqs": "vddq",
    "vddq_vref": "vddq", "vdd_clock": "vdd", "vdd_load": "vdd", "vddq_bench": "vddq",
    "vtie": "vdd",
}
OPTIONS = ".option klu\n"  # several times faster than the default solver on the lane
# The lane and write decks converge to 1 nA and 10 uV. Their signals are
# microamps and millivolts, and the default 1 pA and 1 uV cost 5 % more
# iterations without moving an edge by 0.01 ps.
TOLERANCES = ".option abstol=1e-9 vntol=1e-5\n"
PROBES = ["dq", "vref7", "dqs_t", "dqs_c", "rx_clk", "rx0", "rx1", "rx2", "rx3",
          "xslice.bit_rise", "xslice.bit_fall", "ph_rise", "ph_fall"]
PROBES += [f"ck_r{index}" for index in range(SLICES)] + [f"ck_f{index}" for index in range(SLICES)]
METERED = ["vdd_slice", "vddq_dq", "vdd_strobe", "vddq_dqs", "vddq_vref", "vdd_clock"]

LEVELS = [ROOT / "spice" / "dq_slice.sp", ROOT / "spice" / "strobe_path.sp"]
DRAM_MODEL = ROOT / "bench" / "dram.sp"


# stimulus

def pwl(points):
    """ngspice PWL text from (time, value) pairs, times forced to increase."""
    lines = []
    last = -1.0
    for time, value in points:
        time = max(time, last + 1e-15)
        lines.append(f"+ {time:.6e} {value:.6g}")
        last = time
    return "PWL(\n" + "\n".join(lines) + " )"


def nrz(bits, t_start, ui, low, high, edge, idle):
    """Levels for BITS from T_START, each change a linear ramp of EDGE centred on its bit edge."""
    points = [(0.0, idle)]
    level = idle
    for index, bit in enumerate(list(bits) + [None]):
        target = idle if bit is None else (high if bit else low)
        edge_time = t_start + index * ui
        if target != level:
            points += [(edge_time - edge / 2, level), (edge_time + edge / 2, target)]
            level = target
    return points


def source(name, node, points, ohms):
    """A bench source behind a real resistance."""
    return f"V{name} {node}_src 0 {pwl(points)}\nR{name} {node}_src {node} {ohms}\n"


def code_nodes(value, width):
    """Static code pins, LSB first, tied to the high or low rail."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join("vtie" if (value >> bit) & 1 else "0" for bit in range(width))


def wire_pi(name, a, b, length_um, load_f="0"):
    """One pi section of byte-spanning upper metal, as the strobe tree uses."""
    return (
        f"R{name} {a} {b} {{{length_um}*1.0*rscale}}\n"
        f"C{name}a {a} 0 {{{length_um}*0.1f*wire*cscale}}\n"
        f"C{name}b {b} 0 {{{length_um}*0.1f*wire*cscale + {load_f}}}\n"
    )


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

    def dq(self, vddq, bits=None, before=()):
        """A DQ-like line: BITS from t_data, with the bits BEFORE just ahead of them."""
        bits = list(self.bits if bits is None else bits)
        return nrz(list(before) + bits, self.t_data - len(before) * UI, UI, 0.0, vddq, EDGE, vddq)

    def enable(self, vddq, from_start=False):
        if from_start:
            return [(0.0, vddq), (self.t_release, vddq), (self.t_release + 5e-12, 0.0)]
        start = self.t_preamble - EDGE
        return [(0.0, 0.0), (start - 5e-12, 0.0), (start, vddq),
                (self.t_release, vddq), (self.t_release + 5e-12, 0.0)]


def common_text(ctx, title, folder):
    channel_file = Path(folder) / "channel.sp"
    channel.write_spice(channel_file)
    text = [f"{title}", ".param wire=1", OPTIONS, ctx.includes()]
    text += [f".include {level}" for level in LEVELS]
    text += [f".include {DRAM_MODEL}", f".include {channel_file}"]
    text += [
        "Vclock clock_src 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)",
        "Rclock clock_src clock_in 50",
        f"Vreset reset_src 0 PWL(0 {{vdd}} {T_RESET:.4e} {{vdd}} {T_RESET + 20e-12:.4e} 0)",
        "Rreset reset_src reset 100",
    ]
    return "\n".join(text) + "\n"


# characterisation at the corner

def choose_vref_code(vddq, odt_ohms, dram_ohms=34.0, line_ohms=0.0):
    """VrefDQ code nearest the middle of the read levels (45 % + k 0.79 %)."""
    low = vddq * (dram_ohms + line_ohms) / (dram_ohms + line_ohms + odt_ohms)
    middle = (vddq + low) / 2 / vddq
    code = int(round((middle - 0.45) / 0.5 * 63))
    if not 0 <= code <= 63:
        raise ValueError(f"read levels put VrefDQ at {middle:.3f} VDDQ, outside the ladder")
    return code


def choose_delay_code(delays, target):
    """Delay code whose strobe insertion delay lands nearest TARGET modulo one UI."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0 or not np.all(np.isfinite(delays)):
        raise ValueError("garbled delay table")
    error = (delays - target + UI / 2) % UI - UI / 2
    return int(np.argmin(np.abs(error)))


def gate_timing(ctx, folder, pu_code):
    """When the DQS preamble reaches the gate and when each gate phase opens and closes.

    The gate delays and the static preamble come from the strobe path's
    characterisation at this corner, and the tx_clk rises from a short deck
    with the lane's own clock and reset.
    """
    measured = strobe.measured(ctx, pu_code)
    rises = strobe.tx_rises(ctx, folder)
    window = measured["path"]["static_window"]
    return {
        "dram_to_rx": window[0],
        "static_window": window,
        # tx_clk runs on after this short deck, one period each 2 tCK
        "tx_rises": rises[0] + 2 * TCK * np.arange(400),
        "open_after_tx_rise": list(measured["gate"]["open"]),
        "close_after_tx_rise": list(measured["gate"]["close"]),
        "launch_after_tx_rise": strobe.LAUNCH,
    }


def choose_gate(timing, t_preamble, t_close_window, margin=20e-12):
    """tx_clk edges and the open and close phases for gate_open, as training picks them.

    The gate must open inside the static preamble as seen at its input, and
    have its close armed between the last data fall and the postamble fall,
    so that it shuts on the postamble fall.
    """
    window = (t_preamble + timing["static_window"][0], t_preamble + timing["static_window"][1])
    gate = {"open": timing["open_after_tx_rise"], "close": timing["close_after_tx_rise"]}
    return strobe.choose_positions(gate, timing["tx_rises"], window, t_close_window, margin)


# read lane

def split_burst(count, decks=LANE_DECKS, history=HISTORY, future=FUTURE):
    """Bit ranges (first, own, own_end, end) of the decks that carry one burst side by side.

    Each deck owns bits own..own_end-1, and carries HISTORY bits before them
    and FUTURE bits after them, so that the channel and the receiver see the
    bits around its own. Decks are whole nibbles and about equally long.
    """
    if count <= 0 or any(value < 0 or value % 4 for value in (count, history, future)):
        raise ValueError(f"{count} bits with {history} and {future} around each deck are not whole nibbles")
    if int(decks) != decks or decks < 1:
        raise ValueError(f"cannot split a burst into {decks!r} decks")
    length = -(-(count + (history + future) * (decks - 1)) // (4 * decks)) * 4
    ranges = []
    own = 0
    for index in range(decks):
        first = max(own - history, 0)
        if index == decks - 1:
            own_end = end = count
        else:
            end = min(first + length, count)
            own_end = end - future
        if own_end <= own:
            raise ValueError(f"{count} bits leave deck {index} of {decks} with none of its own")
        ranges.append((first, own, own_end, end))
        own = own_end
    return ranges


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


def read_lane(ctx, folder, count=BITS):
    vddq = ctx.params["vddq"]
    vdd = ctx.params["vdd"]
    figures = {}

    # characterisation, the delay table beside the legs and gate timing
    def legs_and_gate():
        child = ctx.child("gate")
        driver = legs.driver_figures(child)
        return driver, gate_timing(child, child.folder, driver["pu_code"])

    table, (driver, timing) = spicerun.run_parallel(
        [lambda: strobe.delay_table(ctx.child("delay")), legs_and_gate])
    pu_code, pd_code = driver["pu_code"], driver["pd_code"]
    vref_code = choose_vref_code(vddq, driver["odt_ohm"], line_ohms=channel.dc_resistance())
    delay_code = choose_delay_code(np.asarray(table["delays_ps"]) * 1e-12, UI / 2 + SLICER_APERTURE)
    channel_delay = timing["dram_to_rx"]

    # One deck of the whole burst would outrun the bench's time limit, so
    # three decks run side by side, each with its own preamble and the bits
    # around its own, and their waveforms are joined on bit edges. The
    # channel's slowest dielectric branch (1.6 ns) remembers about 40 bits,
    # and eight bits of history left a deck's first bits up to 12 mV off, so
    # DQ and both neighbours also carry the bits before each deck's burst from
    # the start of its run. VrefDQ drifts as the slicers run, which the 24 bits
    # of each deck's burst ahead of its own bits follow only in part.
    ahead = int((T_LANE + 4 * TCK - RAMP) / UI)
    streams = {"dq": measure.prbs7(count, SEEDS["dq"]),
               "left": measure.prbs7(count, SEEDS["left"]),
               "right": measure.prbs7(count, SEEDS["right"])}
    streams.update({f"load{index}": measure.prbs7(count, seed) for index, seed in enumerate(LOAD_SEEDS)})
    ranges = split_burst(count, LANE_DECKS, HISTORY, FUTURE)
    middle = count // 2
    plans = []
    for index, (first, own, own_end, end) in enumerate(ranges):
        burst = Burst(T_LANE, streams["dq"][first:end])
        last_fall = burst.t_data + (end - first - 1) * UI + channel_delay
        gate = choose_gate(timing, T_LANE, (last_fall, last_fall + 2 * UI))
        plans.append({"burst": burst, "gate": gate, "own": (own - first, own_end - first),
                      "first": index == 0, "last": index == len(ranges) - 1,
                      "middle": middle - first if own <= middle < own_end else None,
                      "before": {name: streams[name][max(first - ahead, 0):first]
                                 for name in ("dq", "left", "right")},
                      "streams": {name: bits[first:end] for name, bits in streams.items()}})
    if len({plan["gate"]["phase"] for plan in plans}) != 1:
        raise ValueError("the decks of one burst chose different gate phases")
    figures.update(pu_code=pu_code, pd_code=pd_code, vref_code=vref_code,
                   dqs_code=delay_code, gate_phase=plans[0]["gate"]["phase"])

    codes = {"pu": pu_code, "pd": pd_code, "vref": vref_code, "delay": delay_code}
    children = [ctx.child(f"lane{index}") for index in range(len(plans))]
    spicerun.run_parallel([
        lambda child=child, plan=plan: child.run(
            "lane", lane_deck(child, plan, codes, timing, channel_delay), timeout=3600)
        for child, plan in zip(children, plans)])
    strobe_delay = table["delays_ps"][delay_code] * 1e-12
    results = [lane_results(child.folder, plan, vdd, vddq, strobe_delay, channel_delay)
               for child, plan in zip(children, plans)]

    # bits captured on rx_clk
    wrong = merge_reads(count, ranges, [result["wrong"] for result in results])
    figures.update(read_errors=int(wrong.sum()), read_bits=count, word_offset=results[0]["offset"],
                   last_nibble_errors=sum(int(result["wrong"][-4:].sum()) for result in results))

    # capture timing, worst deck
    for name in ("rx_setup", "rx_hold", "demux_setup", "demux_hold"):
        figures[f"{name}_ps"] = min(result[name] for result in results) * 1e12

    # eye at the slicer input, decks joined on their own bits
    t_first = T_LANE + 4 * TCK + channel_delay
    pieces = []
    for index, ((first, own, own_end, _), result) in enumerate(zip(ranges, results)):
        start = -np.inf if index == 0 else t_first + own * UI
        stop = np.inf if index == len(ranges) - 1 else t_first + own_end * UI
        pieces.append((result["time"], first * UI, start, stop, result["dq"], result["vref"]))
    t, dq, vref = stitch(pieces)
    data = streams["dq"]
    eye = measure.eye(t, dq, vref, data, UI, t_first)
    figures.update(eye_height_mv=eye["height"] * 1e3, eye_width_ui=eye["width"])
    measure.plot_eye(Path(folder) / "read_eye.png", t, dq, vref, UI,
                     t_first + eye["shift"] * UI, eye["centre"],
                     f"read eye at the slicer input, {ctx.corner}")

    # strobe insertion delay and arrival spread, from the deck that owns the middle bit
    (centre,) = [result for result in results if "insertion" in result]
    figures["strobe_insertion_ps"] = centre["insertion"] * 1e12
    figures["strobe_spread_ps"] = centre["spread"] * 1e12

    # VrefDQ over each deck's own bits
    figures["vref_ripple_mv"] = (max(result["vref_high"] for result in results)
                                 - min(result["vref_low"] for result in results)) * 1e3
    at_decision = np.concatenate([result["vref_at_decision"] for result in results])
    figures["vref_at_decision_mv"] = np.ptp(at_decision) * 1e3

    # energy per bit: the slice whole, shared parts over the eight bits
    energy = {name: sum(result["energy"][name] for result in results) / count
              for name in results[0]["energy"]}
    own = energy["vdd_slice"] + energy["vddq_dq"]
    shared = (energy["vdd_strobe"] + energy["vddq_dqs"] + energy["vddq_vref"]
              + energy["vdd_clock"]) / SLICES
    for name, value in energy.items():
        figures[f"energy_{name}_pj"] = value * 1e12
    figures["energy_pj"] = (own + shared) * 1e12
    return figures


def lane_deck(ctx, plan, codes, timing, channel_delay):
    """The whole read lane for one deck of the burst."""
    vddq = ctx.params["vddq"]
    vdd = ctx.params["vdd"]
    burst, gate, streams = plan["burst"], plan["gate"], plan["streams"]

    # gate_open from the logic, 30 ps after its tx_clk edges
    launch = timing["launch_after_tx_rise"]
    gate_points = [(0.0, 0.0), (gate["open_rise"] + launch - 10e-12, 0.0),
                   (gate["open_rise"] + launch + 10e-12, vdd),
                   (gate["close_rise"] + launch - 10e-12, vdd),
                   (gate["close_rise"] + launch + 10e-12, 0.0)]

    deck = common_text(ctx, "nisdq read lane", ctx.folder) + TOLERANCES
    deck += ".save " + " ".join(f"v({node})" for node in PROBES) + " "
    deck += " ".join(f"i(v{name})" for name in METERED) + "\n"
    # The lane starts from zero with its supplies ramped, because no DC
    # solution of the whole byte was found: sixteen slicers, the strobe latches
    # and the ladder's switch tree defeat gmin and source stepping. The ladder
    # decap starts at its tap voltage. The DRAM drives its idle level from the
    # start, so that the lines charge from both ends before the preamble.
    for name, level in SUPPLIES.items():
        deck += f"V{name} {name} 0 PWL(0 0 {RAMP:.3e} {{{level}}})\n"

    # DRAM and channel
    before = plan["before"]
    deck += source("dq_level", "dram_dq", burst.dq(vddq, before=before["dq"]), 0.001)
    deck += source("left_level", "dram_left", burst.dq(vddq, streams["left"], before["left"]), 0.001)
    deck += source("right_level", "dram_right", burst.dq(vddq, streams["right"], before["right"]), 0.001)
    deck += source("dqs_t_level", "dram_t", burst.dqs(vddq, False), 0.001)
    deck += source("dqs_c_level", "dram_c", burst.dqs(vddq, True), 0.001)
    deck += f"Venable enable 0 {pwl(burst.enable(vddq, from_start=True))}\n"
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
    deck += source("gate_open", "gate_open", gate_points, 100)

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
    deck += f"Xvref {code_nodes(codes['vref'], 6)} vref_c vddq_vref 0 vref_ladder\n"
    taps = {}
    for side, slices in (("a", [3, 2, 1, 0]), ("b", [4, 5, 6, 7])):
        previous = "vref_c"
        for step, index in enumerate(slices):
            node = f"vref{index}"
            length = PITCH_UM / 2 if step == 0 else PITCH_UM
            deck += wire_pi(f"vref{index}", previous, node, length)
            taps[index] = node
            previous = node

    # the simulated slice, at the far end of the tree
    far = SLICES - 1
    deck += (f"Xslice dq {taps[far]} ck_r{far} ck_f{far} ph_rise ph_fall rx0 rx1 rx2 rx3 "
             "0 0 0 0 tx_clk clk4 clk4b 0 vtie "
             f"{code_nodes(pu_code, 5)} {code_nodes(pd_code, 5)} vdd_slice vddq_dq 0 dq_slice\n")
    for node in ("rx0", "rx1", "rx2", "rx3"):
        deck += f"Crx_{node} {node} 0 2f\n"

    # slicers of the other seven slices, as loads on the strobe and VrefDQ
    for index in range(far):
        points = nrz(streams[f"load{index}"], burst.t_data + channel_delay, UI, 0.0, vddq, EDGE, vddq)
        deck += source(f"load{index}", f"load_dq{index}", points, 40)
        deck += f"Cload_dq{index} load_dq{index} 0 200f\n"
        deck += (f"Xload_rise{index} load_dq{index} {taps[index]} ck_r{index} "
                 f"load_rp{index} load_rn{index} vdd_load 0 slicer\n")
        deck += (f"Xload_fall{index} load_dq{index} {taps[index]} ck_f{index} "
                 f"load_fp{index} load_fn{index} vdd_load 0 slicer\n")

    vref_start = vddq * (0.45 + 0.5 * codes["vref"] / 63)
    deck += ".ic " + " ".join(f"v({node})={vref_start:.4f}" for node in ["vref_c"] + list(taps.values())) + "\n"
    # The eye folds two UI from each bit at shifts up to 4 UI, so the run ends
    # one UI after the last bit's window.
    stop = burst.t_data + channel_delay + (len(burst.bits) + 7) * UI
    deck += f".tran 0.5p {stop:.4e} 0 {LANE_STEP} uic\n.control\nrun\n"
    deck += "wrdata lane_nodes.txt " + " ".join(f"v({node})" for node in PROBES) + "\n"
    deck += "wrdata lane_supplies.txt " + " ".join(f"v{name}#branch" for name in METERED) + "\n"
    deck += ".endc\n.end\n"
    return deck


def lane_results(folder, plan, vdd, vddq, strobe_delay, channel_delay):
    """What one deck of the lane read, timed and spent, over the bits it owns."""
    burst, gate = plan["burst"], plan["gate"]
    data = burst.bits
    nodes = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / "lane_nodes.txt", PROBES))
    currents = spicerun.distinct_times(spicerun.read_wrdata(Path(folder) / "lane_supplies.txt", METERED))
    t = nodes["time"]
    far = SLICES - 1
    t_first = burst.t_data + channel_delay
    t_own = t_first + plan["own"][0] * UI, t_first + plan["own"][1] * UI
    result = {"time": t, "dq": nodes["dq"], "vref": nodes[f"vref{far}"]}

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
    _, _, result["offset"], result["wrong"] = read_errors(early, late, data, before=plan["before"]["dq"])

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
    if plan["middle"] is not None:
        pads = nodes["dqs_t"] - nodes["dqs_c"]
        pad_edge = edges.first_after(edges.crossings(t, pads, 0.0, 1),
                                     burst.t_data + plan["middle"] * UI + channel_delay - UI / 2)
        expected = pad_edge + strobe_delay - UI / 2
        arrivals = [edges.first_after(edges.crossings(t, nodes[f"ck_r{index}"], vdd / 2, 1), expected)
                    for index in range(SLICES)]
        arrivals += [edges.first_after(edges.crossings(t, nodes[f"ck_f{index}"], vdd / 2, -1), expected)
                     for index in range(SLICES)]
        result["insertion"] = arrivals[far] - pad_edge
        result["spread"] = max(arrivals) - min(arrivals)

    # VrefDQ at the far slice over the bits this deck owns
    window = (t > t_own[0]) & (t < t_own[1])
    result["vref_high"] = nodes[f"vref{far}"][window].max()
    result["vref_low"] = nodes[f"vref{far}"][window].min()
    decisions = np.concatenate([edges.crossings(t, nodes[f"ck_{side}{far}"], vdd / 2, 1)
                                for side in ("r", "f")]) + DECISION
    decisions = decisions[(decisions > t_own[0]) & (decisions < t_own[1])]
    result["vref_at_decision"] = np.interp(decisions, t, nodes[f"vref{far}"])

    # energy over the same bits
    result["energy"] = {}
    for name in METERED:
        level = vddq if name.startswith("vddq") else vdd
        volts = np.full_like(currents["time"], level)
        result["energy"][name] = measure.energy(currents["time"], volts, currents[name], *t_own)
    return result


def read_errors(early, late, data, idle=8, before=()):
    """Errors of the captured stream against the burst, at the best word offset.

    The stream starts with bits from before the burst, so the sent stream is
    the data behind IDLE bits: the last of BEFORE, the bits that DQ carried
    ahead of the data, and ones where DQ idles high. A data bit is wrong when
    either of its samples around the rx_clk edge is wrong, or when no edge
    captured it at all. Returns (errors, bits, offset, wrong) with WRONG a flag
    for each data bit.
    """
    if len(early) != len(late):
        raise ValueError("early and late samples differ in length")
    before = ([1] * idle + list(before))[-idle:] if idle else []
    sent = before + list(data)
    _, _, offset = measure.compare_bits(early, sent, idle + 8)
    wrong = np.ones(len(data), dtype=bool)
    for index, (first, second) in enumerate(zip(early, late)):
        position = index + offset - idle
        if 0 <= position < len(data):
            wrong[position] = first != data[position] or second != data[position]
    return int(wrong.sum()), len(data), offset, wrong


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

    # leg codes beside the tx_clk edges
    clock = ctx.child("clock")
    driver, clock_edges = spicerun.run_parallel(
        [lambda: legs.driver_figures(ctx.child("legs")), lambda: tx_clock_rises(clock, clock.folder)])
    pu_code, pd_code = driver["pu_code"], driver["pd_code"]
    figures.update(pu_code=pu_code, pd_code=pd_code)

    data = measure.prbs7(BITS, SEEDS["dq"])
    words = [data[index:index + 4] for index in range(0, len(data), 4)]
    start = 2  # first tx_clk rise that launches a word
    launch = 30e-12

    deck = common_text(ctx, "nisdq write path", folder) + TOLERANCES + "Vtie vtie 0 {vdd}\n"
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

    deck += ("Xslice dq 0 0 0 0 0 rx0 rx1 rx2 rx3 tx0 tx1 tx2 tx3 tx_clk clk4 clk4b vtie 0 "
             f"{code_nodes(pu_code, 5)} {code_nodes(pd_code, 5)} vdd_slice vddq_dq 0 dq_slice\n")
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
    return figures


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["lane", "write"])
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        ctx = spicerun.Context(folder=args.folder, corner=args.corner, cells=LEAVES)
    except spicerun.UnknownCorner as error:
        parser.error(str(error))
    if args.bench == "lane":
        figures = read_lane(ctx, ctx.folder)
    else:
        figures = write_path(ctx, ctx.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
