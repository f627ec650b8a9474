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
RAMP = 100e-12
SUPPLIES = {
    "vdd_slice": "vdd", "vddq_dq": "vddq", "vdd_strobe": "vdd", "vddq_dqs": "vddq",
    "vddq_vref": "vddq", "vdd_clock": "vdd", "vdd_load": "vdd", "vddq_bench": "vddq",
    "vtie": "vdd",
}
OPTIONS = ".option klu\n"  # several times faster than the default solver on the lane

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

    def dq(self, vddq, bits=None):
        return nrz(self.bits if bits is None else bits, self.t_data, UI, 0.0, vddq, EDGE, vddq)

    def enable(self, vddq):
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

def read_lane(ctx, folder, count=BITS):
    vddq = ctx.params["vddq"]
    vdd = ctx.params["vdd"]
    figures = {}

    driver = legs.driver_figures(ctx)
    pu_code, pd_code = driver["pu_code"], driver["pd_code"]
    vref_code = choose_vref_code(vddq, driver["odt_ohm"], line_ohms=channel.dc_resistance())
    table = strobe.delay_table(ctx)
    timing = gate_timing(ctx, folder, pu_code)
    channel_delay = timing["dram_to_rx"]

    data = measure.prbs7(count, SEEDS["dq"])
    burst = Burst(T_PREAMBLE, data)
    delay_code = choose_delay_code(np.asarray(table["delays_ps"]) * 1e-12, UI / 2 + SLICER_APERTURE)
    last_fall = burst.t_data + (len(data) - 1) * UI + channel_delay
    gate = choose_gate(timing, T_PREAMBLE, (last_fall, last_fall + 2 * UI))

    figures.update(pu_code=pu_code, pd_code=pd_code, vref_code=vref_code,
                   dqs_code=delay_code, gate_phase=gate["phase"])

    # gate_open from the logic, 30 ps after its tx_clk edges
    launch = timing["launch_after_tx_rise"]
    gate_points = [(0.0, 0.0), (gate["open_rise"] + launch - 10e-12, 0.0),
                   (gate["open_rise"] + launch + 10e-12, vdd),
                   (gate["close_rise"] + launch - 10e-12, vdd),
                   (gate["close_rise"] + launch + 10e-12, 0.0)]

    deck = common_text(ctx, "nisdq read lane", folder)
    # The lane starts from zero with its supplies ramped, because no DC
    # solution of the whole byte was found: sixteen slicers, the strobe latches
    # and the ladder's switch tree defeat gmin and source stepping. The ladder
    # decap starts at its tap voltage, and everything else settles in the 3 ns
    # before the preamble.
    for name, level in SUPPLIES.items():
        deck += f"V{name} {name} 0 PWL(0 0 {RAMP:.3e} {{{level}}})\n"
    # DRAM and channel
    deck += source("dq_level", "dram_dq", burst.dq(vddq), 0.001)
    deck += source("left_level", "dram_left",
                   burst.dq(vddq, measure.prbs7(count, SEEDS["left"])), 0.001)
    deck += source("right_level", "dram_right",
                   burst.dq(vddq, measure.prbs7(count, SEEDS["right"])), 0.001)
    deck += source("dqs_t_level", "dram_t", burst.dqs(vddq, False), 0.001)
    deck += source("dqs_c_level", "dram_c", burst.dqs(vddq, True), 0.001)
    deck += f"Venable enable 0 {pwl(burst.enable(vddq))}\n"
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
    leaves = " ".join(f"ck_r{index}" for index in range(SLICES)) + " " + \
        " ".join(f"ck_f{index}" for index in range(SLICES))
    deck += (f"Xstrobe dqs_t dqs_c gate_open tx_clk {code_nodes(gate['phase'], 2)} "
             f"{code_nodes(gate['close_phase'], 2)} clk4 reset "
             f"{code_nodes(delay_code // 8, 4)} {code_nodes(delay_code % 8, 3)} "
             f"{code_nodes(pu_code, 5)} {leaves} rx_clk ph_rise ph_fall "
             "vdd_strobe vddq_dqs 0 strobe_path\n")

    # VrefDQ ladder at the byte centre, spine to both ends
    deck += f"Xvref {code_nodes(vref_code, 6)} vref_c vddq_vref 0 vref_ladder\n"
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
        points = nrz(measure.prbs7(count, LOAD_SEEDS[index]), burst.t_data + channel_delay,
                     UI, 0.0, vddq, EDGE, vddq)
        deck += source(f"load{index}", f"load_dq{index}", points, 40)
        deck += f"Cload_dq{index} load_dq{index} 0 200f\n"
        deck += (f"Xload_rise{index} load_dq{index} {taps[index]} ck_r{index} "
                 f"load_rp{index} load_rn{index} vdd_load 0 slicer\n")
        deck += (f"Xload_fall{index} load_dq{index} {taps[index]} ck_f{index} "
                 f"load_fp{index} load_fn{index} vdd_load 0 slicer\n")

    vref_start = vddq * (0.45 + 0.5 * vref_code / 63)
    deck += ".ic " + " ".join(f"v({node})={vref_start:.4f}" for node in ["vref_c"] + list(taps.values())) + "\n"
    stop = burst.t_release + 1.2e-9
    probes = ["dq", taps[far], "dqs_t", "dqs_c", "rx_clk", "rx0", "rx1", "rx2", "rx3",
              "xslice.bit_rise", "xslice.bit_fall", "ph_rise", "ph_fall"]
    probes += [f"ck_r{index}" for index in range(SLICES)] + [f"ck_f{index}" for index in range(SLICES)]
    supplies = ["vdd_slice", "vddq_dq", "vdd_strobe", "vddq_dqs", "vddq_vref", "vdd_clock"]
    deck += f".tran 0.5p {stop:.4e} 0 {MAX_STEP} uic\n.control\nrun\n"
    deck += "wrdata lane_nodes.txt " + " ".join(f"v({node})" for node in probes) + "\n"
    deck += "wrdata lane_supplies.txt " + " ".join(f"v{name}#branch" for name in supplies) + "\n"
    deck += ".endc\n.end\n"
    ctx.run("lane", deck, timeout=3600)

    nodes = spicerun.read_wrdata(Path(folder) / "lane_nodes.txt", probes)
    currents = spicerun.read_wrdata(Path(folder) / "lane_supplies.txt", supplies)
    t = nodes["time"]

    t_first = burst.t_data + channel_delay

    # bits captured on rx_clk
    captures = edges.crossings(t, nodes["rx_clk"], vdd / 2, 1)
    captures = captures[(captures > gate["open_at"]) & (captures < t[-1] - CAPTURE_HOLD)]
    early, late = [], []
    for capture in captures[1:]:
        for bit in ("rx0", "rx1", "rx2", "rx3"):
            early.append(measure.sample_bits(t, nodes[bit], vdd / 2, [capture - CAPTURE_SETUP])[0])
            late.append(measure.sample_bits(t, nodes[bit], vdd / 2, [capture + CAPTURE_HOLD])[0])
    errors, compared, offset, wrong = read_errors(early, late, data)
    figures.update(read_errors=errors, read_bits=compared, word_offset=offset,
                   last_nibble_errors=int(wrong[-4:].sum()))

    # all four rx_data bits valid together around each rx_clk edge
    in_burst = captures[(captures > t_first) & (captures < t_first + (len(data) + 8) * UI)]
    changes = np.concatenate([edges.crossings(t, nodes[bit], vdd / 2, direction)
                              for bit in ("rx0", "rx1", "rx2", "rx3") for direction in (1, -1)])
    setup, hold = capture_window(in_burst, changes)
    figures.update(rx_setup_ps=setup * 1e12, rx_hold_ps=hold * 1e12)

    # each demultiplexer latch against its slicer, at the phase pins
    burst_window = (t_first, t_first + (len(data) + 4) * UI)
    margins = []
    for bit, phase in (("xslice.bit_rise", "ph_rise"), ("xslice.bit_fall", "ph_fall")):
        closing = edges.crossings(t, nodes[phase], vdd / 2)
        closing = closing[(closing > burst_window[0]) & (closing < burst_window[1])]
        decisions = edges.crossings(t, nodes[bit], vdd / 2)
        margins.append(capture_window(closing, decisions))
    figures.update(demux_setup_ps=min(margin[0] for margin in margins) * 1e12,
                   demux_hold_ps=min(margin[1] for margin in margins) * 1e12)

    # eye at the slicer input
    eye = measure.eye(t, nodes["dq"], nodes[taps[far]], data, UI, t_first)
    figures.update(eye_height_mv=eye["height"] * 1e3, eye_width_ui=eye["width"])
    measure.plot_eye(Path(folder) / "read_eye.png", t, nodes["dq"], nodes[taps[far]], UI,
                     t_first + eye["shift"] * UI, eye["centre"],
                     f"read eye at the slicer input, {ctx.corner}")

    # strobe insertion delay and arrival spread, on a mid-burst rising edge
    pads = nodes["dqs_t"] - nodes["dqs_c"]
    pad_edge = edges.first_after(edges.crossings(t, pads, 0.0, 1),
                                 burst.t_data + (len(data) // 2) * UI + channel_delay - UI / 2)
    expected = pad_edge + table["delays_ps"][delay_code] * 1e-12 - UI / 2
    arrivals = [edges.first_after(edges.crossings(t, nodes[f"ck_r{index}"], vdd / 2, 1), expected)
                for index in range(SLICES)]
    arrivals += [edges.first_after(edges.crossings(t, nodes[f"ck_f{index}"], vdd / 2, -1), expected)
                 for index in range(SLICES)]
    figures["strobe_insertion_ps"] = (arrivals[far] - pad_edge) * 1e12
    figures["strobe_spread_ps"] = (max(arrivals) - min(arrivals)) * 1e12

    # VrefDQ ripple over the burst at the far slice
    window = (t > t_first) & (t < t_first + len(data) * UI)
    vref = nodes[taps[far]][window]
    figures["vref_ripple_mv"] = (vref.max() - vref.min()) * 1e3
    decisions = np.concatenate([edges.crossings(t, nodes[f"ck_{side}{far}"], vdd / 2, 1)
                                for side in ("r", "f")]) + DECISION
    decisions = decisions[(decisions > t_first) & (decisions < t_first + len(data) * UI)]
    at_decision = np.interp(decisions, t, nodes[taps[far]])
    figures["vref_at_decision_mv"] = (at_decision.max() - at_decision.min()) * 1e3

    # energy per bit: the slice whole, shared parts over the eight bits
    t0, t1 = t_first, t_first + len(data) * UI
    bits = len(data)
    energy = {}
    for name, level in (("vdd_slice", vdd), ("vddq_dq", vddq), ("vdd_strobe", vdd),
                        ("vddq_dqs", vddq), ("vddq_vref", vddq), ("vdd_clock", vdd)):
        volts = np.full_like(currents["time"], level)
        energy[name] = measure.energy(currents["time"], volts, currents[name], t0, t1) / bits
    own = energy["vdd_slice"] + energy["vddq_dq"]
    shared = (energy["vdd_strobe"] + energy["vddq_dqs"] + energy["vddq_vref"]
              + energy["vdd_clock"]) / SLICES
    for name, value in energy.items():
        figures[f"energy_{name}_pj"] = value * 1e12
    figures["energy_pj"] = (own + shared) * 1e12
    return figures


def read_errors(early, late, data, idle=8):
    """Errors of the captured stream against the burst, at the best word offset.

    The stream starts with bits from before the burst, where DQ idles high, so
    the sent stream is the data behind IDLE ones. A data bit is wrong when
    either of its samples around the rx_clk edge is wrong, or when no edge
    captured it at all. Returns (errors, bits, offset, wrong) with WRONG a flag
    for each data bit.
    """
    if len(early) != len(late):
        raise ValueError("early and late samples differ in length")
    sent = [1] * idle + list(data)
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

    driver = legs.driver_figures(ctx)
    pu_code, pd_code = driver["pu_code"], driver["pd_code"]
    figures.update(pu_code=pu_code, pd_code=pd_code)

    data = measure.prbs7(BITS, SEEDS["dq"])
    words = [data[index:index + 4] for index in range(0, len(data), 4)]
    clock_edges = tx_clock_rises(ctx, folder)
    start = 2  # first tx_clk rise that launches a word
    launch = 30e-12

    deck = common_text(ctx, "nisdq write path", folder) + "Vtie vtie 0 {vdd}\n"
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
    deck += f".tran 0.5p {stop:.4e} 0 {MAX_STEP}\n.control\nrun\n"
    deck += "wrdata write_nodes.txt v(dram) v(dq) v(tx_clk)\n.endc\n.end\n"
    ctx.run("write", deck, timeout=3600)

    nodes = spicerun.read_wrdata(Path(folder) / "write_nodes.txt", ["dram", "dq", "tx_clk"])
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
    deck += f".tran 1p {stop:.4e} 0 {MAX_STEP}\n.control\nrun\nwrdata tx_clock.txt v(tx_clk)\n.endc\n.end\n"
    ctx.run("tx_clock", deck)
    wave = spicerun.read_wrdata(Path(folder) / "tx_clock.txt", ["tx_clk"])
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
