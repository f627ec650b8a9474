#!/usr/bin/env python3
"""DQ read channel (board plus package) as a lumped RLGC ladder, for ngspice and scikit-rf."""

import argparse
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import spicerun  # noqa: E402

Z0 = 40.0
UI = 125e-12
REFERENCE_FREQ = 4e9
PI2 = 2 * np.pi


class ChannelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segment:
    """One uniform stretch of line, values per metre.

    L and C are the totals at REFERENCE_FREQ, so Z0 and delay hold there.
    Coupling ratios are to each neighbour (Lm/L and Cm/C, C including Cm).
    """

    name: str
    length: float  # m
    delay: float  # s/m
    r_dc: float  # ohm/m
    skin: float  # ohm/m per sqrt(Hz)
    loss_tangent: float
    inductive_coupling: float
    capacitive_coupling: float
    sections: int

    @property
    def inductance(self):
        return Z0 * self.delay

    @property
    def capacitance(self):
        return self.delay / Z0

    def resistance(self, freq):
        return self.r_dc + self.skin * np.sqrt(freq)

    def conductance(self, freq):
        return PI2 * freq * self.capacitance * self.loss_tangent


# RLGC table
# Board: 50 mm of rough-copper trace on FR-4 class laminate (L 268 nH/m, C 167.5 pF/m).
# Package: 5 mm of narrow build-up routing (L 280 nH/m, C 175 pF/m), so its skin loss per metre is high.
# Lm/L is above Cm/C as in a microstrip, so far-end crosstalk is negative for a rising aggressor.
BOARD = Segment(
    name="board",
    length=50e-3,
    delay=6.7e-9,
    r_dc=9.5,
    skin=7.4e-3,
    loss_tangent=0.020,
    inductive_coupling=0.060,
    capacitive_coupling=0.045,
    sections=100,
)
PACKAGE = Segment(
    name="package",
    length=5e-3,
    delay=7.0e-9,
    r_dc=55.0,
    skin=20.6e-3,
    loss_tangent=0.010,
    inductive_coupling=0.060,
    capacitive_coupling=0.045,
    sections=10,
)

# The DRAM end (in) comes first, the package sits at our pad (out).
# Sections are 0.5 mm (3.4 ps). Halving their number moves the 12 GHz loss by 0.25 dB and its phase
# by 16 degrees, while 110 sections stay within 0.06 dB and 4 degrees of a ladder four times finer.
SEGMENTS = (BOARD, PACKAGE)

# Long channel for the read DFE
# The same board and package with the board lengthened to 9.0 dB at 4 GHz, which a root solve of
# insertion_loss_db over the length put at 126.5 mm. Its sections stay 0.5 mm long.
LONG_BOARD = dataclasses.replace(BOARD, length=126.5e-3, sections=253)
LONG_SEGMENTS = (LONG_BOARD, PACKAGE)
LONG_LOSS_DB = 9.0

# Skin and dielectric branches
# The corners are shared by every section, so branches meeting at a node merge exactly.
BRANCH_CORNERS = np.logspace(8, np.log10(5e10), 4)


def _fit_branches():
    """Weights that make sum(w * x^2 / (1 + x^2)) follow sqrt(f) and f, x = f / corner."""
    freq = np.logspace(8, np.log10(4e10), 400)
    ratio = freq[:, None] / BRANCH_CORNERS[None, :]
    shape = ratio**2 / (1 + ratio**2)
    sqrt_target = np.sqrt(freq)
    skin_weights, _ = nnls(shape / sqrt_target[:, None], np.ones_like(freq))
    linear_shape = shape * BRANCH_CORNERS[None, :]
    dielectric_weights, _ = nnls(linear_shape / freq[:, None], np.ones_like(freq))
    return skin_weights, dielectric_weights


SKIN_WEIGHTS, DIELECTRIC_WEIGHTS = _fit_branches()


def _per_metre(segment):
    """Ladder element values per metre for one segment."""
    corner_omega = PI2 * BRANCH_CORNERS
    reference_ratio = REFERENCE_FREQ / BRANCH_CORNERS

    # series: parallel R-L branches, r_k at high frequency, l_k below the corner
    skin_r = segment.skin * SKIN_WEIGHTS
    skin_l = skin_r / corner_omega
    internal_l = np.sum(skin_l / (1 + reference_ratio**2))

    # shunt: series R-C branches, 1/r_k at high frequency
    branch_g = PI2 * segment.capacitance * segment.loss_tangent * DIELECTRIC_WEIGHTS * BRANCH_CORNERS
    branch_c = branch_g / corner_omega
    dispersive_c = np.sum(branch_c / (1 + reference_ratio**2))

    external_l = segment.inductance - internal_l
    bulk_c = segment.capacitance - dispersive_c
    if external_l <= 0 or bulk_c <= 0:
        raise ChannelError(f"{segment.name}: loss too high for its L and C")
    return {
        "r_dc": segment.r_dc,
        "l": external_l,
        "corner_omega": corner_omega,
        "skin_r": skin_r,
        "skin_l": skin_l,
        "c": bulk_c,
        "branch_c": branch_c,
        "mutual_l": segment.inductive_coupling * external_l,
        "mutual_c": segment.capacitive_coupling * segment.capacitance,
    }


@dataclass
class Ladder:
    """Series elements between nodes 0..M and shunt elements at each node."""

    r_dc: np.ndarray
    l: np.ndarray
    skin_r: np.ndarray
    skin_l: np.ndarray
    mutual_l: np.ndarray
    c: np.ndarray
    branch_c: np.ndarray
    mutual_c: np.ndarray

    @property
    def branch_tau(self):
        return 1 / (PI2 * BRANCH_CORNERS)

    def series_impedance(self, s):
        """Self and mutual impedance of every section, shape (F, M)."""
        s = s[:, None]
        ratio = s[..., None] / (PI2 * BRANCH_CORNERS)
        skin = self.skin_r * ratio / (1 + ratio)
        return self.r_dc + s * self.l + skin.sum(axis=-1), s * self.mutual_l

    def shunt_admittance(self, s):
        """Self (total, mutual included) and mutual admittance of every node, shape (F, M+1)."""
        s = s[:, None]
        branches = s[..., None] * self.branch_c / (1 + s[..., None] * self.branch_tau)
        return s * self.c + branches.sum(axis=-1), s * self.mutual_c


def line_per_metre(segment, freq):
    """Series impedance and shunt admittance per metre that the ladder branches give."""
    values = _per_metre(segment)
    s = 1j * PI2 * np.asarray(freq, dtype=float)[:, None]
    ratio = s / values["corner_omega"]
    impedance = values["r_dc"] + s[:, 0] * values["l"] + np.sum(values["skin_r"] * ratio / (1 + ratio), axis=1)
    admittance = s[:, 0] * values["c"] + np.sum(s * values["branch_c"] / (1 + ratio), axis=1)
    return impedance, admittance


def build_ladder(segments=SEGMENTS):
    """Cascade the segments into one ladder with half shunts at each section end."""
    parts = {key: [] for key in ("r_dc", "l", "skin_r", "skin_l", "mutual_l")}
    nodes = sum(segment.sections for segment in segments) + 1
    c = np.zeros(nodes)
    branch_c = np.zeros((nodes, len(BRANCH_CORNERS)))
    mutual_c = np.zeros(nodes)

    first = 0
    for segment in segments:
        values = _per_metre(segment)
        step = segment.length / segment.sections
        for index in range(segment.sections):
            for key in parts:
                parts[key].append(values[key] * step)
            for node in (first + index, first + index + 1):
                c[node] += values["c"] * step / 2
                branch_c[node] += values["branch_c"] * step / 2
                mutual_c[node] += values["mutual_c"] * step / 2
        first += segment.sections

    return Ladder(
        r_dc=np.array(parts["r_dc"]),
        l=np.array(parts["l"]),
        skin_r=np.array(parts["skin_r"]),
        skin_l=np.array(parts["skin_l"]),
        mutual_l=np.array(parts["mutual_l"]),
        c=c,
        branch_c=branch_c,
        mutual_c=mutual_c,
    )


def characteristic(segments=SEGMENTS):
    """Z0 at REFERENCE_FREQ and delay of the whole channel."""
    rows = []
    for segment in segments:
        impedance = np.sqrt(segment.inductance / segment.capacitance)
        rows.append((segment.name, impedance, segment.delay * segment.length))
    return rows


def delay(segments=SEGMENTS):
    """End-to-end delay in seconds at REFERENCE_FREQ."""
    return sum(segment.delay * segment.length for segment in segments)


def dc_resistance(segments=SEGMENTS):
    """Series resistance of one line at DC in ohms."""
    return sum(segment.r_dc * segment.length for segment in segments)


# Frequency domain
# Conductor order inside: victim, then aggressor 1, then aggressor 2 (each next to the victim).
def _coupling_pattern(lines):
    pattern = np.zeros((lines, lines))
    if lines == 3:
        pattern[0, 1] = pattern[1, 0] = pattern[0, 2] = pattern[2, 0] = 1
    elif lines != 1:
        raise ValueError("the channel has one or three lines")
    return pattern


def chain_matrix(freq, lines=1, segments=SEGMENTS):
    """ABCD matrices (F, 2n, 2n) of the ladder, current out of the far end."""
    total, exponent = _scaled_chain(freq, lines, segments)
    return total * np.exp2(exponent)[:, None, None]


# Above the sections' cut-off the ABCD entries grow by a factor each section, and for the long
# channel they pass 1e308 below 500 GHz. The product is therefore kept divided by powers of two,
# which is exact.
SCALE_BITS = 600


def _section_matrices(freq, lines, segments):
    """The ladder's section count, and its series impedance and shunt admittance (F, n, n) by section and node."""
    ladder = build_ladder(segments)
    s = 1j * PI2 * np.asarray(freq, dtype=float)
    series, series_mutual = ladder.series_impedance(s)
    shunt, shunt_mutual = ladder.shunt_admittance(s)
    pattern = _coupling_pattern(lines)
    identity = np.eye(lines)

    def series_at(section):
        return series[:, section, None, None] * identity + series_mutual[:, section, None, None] * pattern

    def shunt_at(node):
        return shunt[:, node, None, None] * identity - shunt_mutual[:, node, None, None] * pattern

    return len(ladder.l), series_at, shunt_at


def _scaled_chain(freq, lines, segments):
    """Chain matrices as (total, exponent), the true matrix being total * 2**exponent per frequency."""
    sections, series_at, shunt_at = _section_matrices(freq, lines, segments)
    count = len(np.asarray(freq))

    def shunt_step(node):
        step = np.tile(np.eye(2 * lines, dtype=complex), (count, 1, 1))
        step[:, lines:, :lines] = shunt_at(node)
        return step

    def series_step(section):
        step = np.tile(np.eye(2 * lines, dtype=complex), (count, 1, 1))
        step[:, :lines, lines:] = series_at(section)
        return step

    total = shunt_step(0)
    exponent = np.zeros(count)
    for section in range(sections):
        total = total @ series_step(section) @ shunt_step(section + 1)
        large = np.abs(total).max(axis=(1, 2)) > 2.0**SCALE_BITS
        if large.any():
            total[large] *= 2.0**-SCALE_BITS
            exponent[large] += SCALE_BITS
    return total, exponent


def _walk_to_source(freq, source_impedance, load_impedance, segments):
    """Near-end and far-end voltages per volt of EMF on each line, (F, n, n) each, from the load back.

    The ABCD product of a long lossy line holds its growing wave only, so a
    solve on it goes singular above about 100 GHz on the long channel. We walk
    from the load instead: each series section passes its node's voltage on
    through (I + Z Y)^-1, which only ever attenuates, and the admittance seen
    upstream is Y (I + Z Y)^-1.
    """
    source_impedance = np.asarray(source_impedance, dtype=complex)
    lines = source_impedance.shape[1]
    sections, series_at, shunt_at = _section_matrices(freq, lines, segments)
    identity = np.eye(lines)

    admittance = (1 / np.asarray(load_impedance, dtype=complex))[..., None] * identity + shunt_at(sections)
    passed = np.broadcast_to(identity.astype(complex), admittance.shape).copy()
    for section in reversed(range(sections)):
        z = series_at(section)
        through = np.linalg.inv(identity + z @ admittance)
        passed = passed @ through
        admittance = admittance @ through + shunt_at(section)
    zs = source_impedance[..., None] * identity
    near = np.linalg.inv(identity + zs @ admittance)
    return near, passed @ near


def terminated(freq, source, source_impedance, load_impedance, segments=SEGMENTS):
    """Near and far end voltages for source EMFs (F, n) behind per-line impedances (F, n)."""
    source = np.asarray(source, dtype=complex)
    near, far = _walk_to_source(freq, source_impedance, load_impedance, segments)
    return (near @ source[..., None])[..., 0], (far @ source[..., None])[..., 0]


def transfer_matrix(freq, source_impedance, load_impedance, segments=SEGMENTS):
    """Near and far end voltages per volt of EMF on each line, (F, n, n) each.

    Column j holds the response to one volt on line j alone, so one walk
    serves every source. Impedances are (F, n) and may be complex.
    """
    return _walk_to_source(freq, source_impedance, load_impedance, segments)


def network(freq, coupled=False, segments=SEGMENTS):
    """scikit-rf network of the ladder in a 40 ohm reference, ports ordered like the subcircuit pins.

    channel1: in, out.  channel3: vin, vout, a1in, a1out, a2in, a2out.
    """
    freq = np.asarray(freq, dtype=float)
    if np.any(freq <= 0):
        raise ValueError("network needs frequencies above zero")
    lines = 3 if coupled else 1
    chain = chain_matrix(freq, lines, segments)
    a, b = chain[:, :lines, :lines], chain[:, :lines, lines:]
    c, d = chain[:, lines:, :lines], chain[:, lines:, lines:]
    c_inverse = np.linalg.inv(c)
    z = np.block([[a @ c_inverse, a @ c_inverse @ d - b], [c_inverse, c_inverse @ d]])
    unit = np.eye(2 * lines) * Z0
    s = (z - unit) @ np.linalg.inv(z + unit)

    # near/far blocks to pin order
    order = []
    for line in range(lines):
        order += [line, lines + line]
    s = s[:, order][:, :, order]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0, name="channel")


def s21(freq, segments=SEGMENTS):
    """Complex S21 of the single line, 40 ohm reference."""
    return network(freq, segments=segments).s[:, 1, 0]


def insertion_loss_db(freq, segments=SEGMENTS):
    return -20 * np.log10(np.abs(s21(np.atleast_1d(freq), segments)))


# Time domain
def trapezoid_spectrum(freq, amplitude, width, edge, start):
    """Spectrum of a trapezoid pulse: linear edges, width at half height, rise begins at start."""
    centre = start + (width + edge) / 2
    return amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-1j * PI2 * freq * centre)


def _time_grid(step, window):
    points = int(round(window / step))
    points += points % 2
    freq = np.arange(points // 2 + 1) / (points * step)
    return points, freq


def pulse_response(
    amplitude=1.0,
    width=UI,
    edge=35e-12,
    start=100e-12,
    duration=3e-9,
    step=1e-12,
    source_ohm=Z0,
    load_ohm=Z0,
    segments=SEGMENTS,
):
    """Far end voltage for a trapezoid pulse of open-circuit AMPLITUDE, by inverse FFT of the ladder.

    The FFT window is 20 ns so that the slow skin-effect tail does not wrap into the result.
    """
    window = max(20e-9, 4 * duration)
    points, freq = _time_grid(step, window)
    drive = trapezoid_spectrum(freq, amplitude, width, edge, start)
    _, far = terminated(freq, drive[:, None], np.full((len(freq), 1), source_ohm), np.full((len(freq), 1), load_ohm), segments)
    voltage = np.fft.irfft(far[:, 0], points) / step
    time = np.arange(points) * step
    keep = time <= duration + step / 2
    return time[keep], voltage[keep]


def crosstalk_response(
    amplitude=0.7,
    width=4e-9,
    edge=35e-12,
    start=100e-12,
    duration=3e-9,
    step=1e-12,
    aggressor_ohm=34.0,
    segments=SEGMENTS,
):
    """Victim near and far end voltages when aggressor 1 is driven and every other end sees 40 ohm.

    A long pulse stands in for a step, so its falling edge must lie beyond DURATION.
    """
    window = max(20e-9, 4 * (duration + width))
    points, freq = _time_grid(step, window)
    drive = np.zeros((len(freq), 3), dtype=complex)
    drive[:, 1] = trapezoid_spectrum(freq, amplitude, width, edge, start)
    source_impedance = np.tile([Z0, aggressor_ohm, Z0], (len(freq), 1))
    load_impedance = np.full((len(freq), 3), Z0)
    near, far = terminated(freq, drive, source_impedance, load_impedance, segments)
    time = np.arange(points) * step
    keep = time <= duration + step / 2
    near_victim = np.fft.irfft(near[:, 0], points) / step
    far_victim = np.fft.irfft(far[:, 0], points) / step
    return time[keep], near_victim[keep], far_victim[keep]


# SPICE netlist
# The line is a lumped ladder because LTRA stalls in these decks and TXL and CPL have no valid AC
# analysis in ngspice.
def _number(value):
    return f"{value:.6g}"


def _line_elements(ladder, line, first_pin, last_pin, ground_c):
    """Series and shunt elements of one conductor; returns netlist lines and the shunt node names."""
    sections = len(ladder.l)
    nodes = [first_pin] + [f"{line}{index}" for index in range(1, sections)] + [last_pin]
    text = []

    for index in range(sections):
        left, right = nodes[index], nodes[index + 1]
        after_r = f"{line}{index}r"
        after_l = f"{line}{index}l"
        text.append(f"R{line}{index} {left} {after_r} {_number(ladder.r_dc[index])}")
        text.append(f"L{line}{index} {after_r} {after_l} {_number(ladder.l[index])}")
        previous = after_l
        branches = len(BRANCH_CORNERS)
        for branch in range(branches):
            following = right if branch == branches - 1 else f"{line}{index}s{branch}"
            text.append(f"R{line}{index}s{branch} {previous} {following} {_number(ladder.skin_r[index, branch])}")
            text.append(f"L{line}{index}s{branch} {previous} {following} {_number(ladder.skin_l[index, branch])}")
            previous = following

    for index, node in enumerate(nodes):
        text.append(f"C{line}{index} {node} vss {_number(ground_c[index])}")
        for branch, tau in enumerate(ladder.branch_tau):
            capacitance = ladder.branch_c[index, branch]
            inner = f"{line}{index}d{branch}"
            text.append(f"R{line}{index}d{branch} {node} {inner} {_number(tau / capacitance)}")
            text.append(f"C{line}{index}d{branch} {inner} vss {_number(capacitance)}")
    return text, nodes


def spice_text(segments=SEGMENTS):
    ladder = build_ladder(segments)
    sections = len(ladder.l)
    rows = characteristic(segments)

    text = [
        "* Generated by model/channel.py, do not edit.",
        f"* {' + '.join(f'{name} {impedance:.1f} ohm {1e12 * seconds:.1f} ps' for name, impedance, seconds in rows)}",
        f"* {sections} sections, total delay {1e12 * delay(segments):.1f} ps, in = DRAM end, out = package end",
        "",
        ".subckt channel1 in out vss",
    ]
    body, _ = _line_elements(ladder, "v", "in", "out", ladder.c)
    text += body
    text += [".ends channel1", "", ".subckt channel3 vin vout a1in a1out a2in a2out vss"]

    # ground capacitance is what is left of the total after the mutual part
    victim, victim_nodes = _line_elements(ladder, "v", "vin", "vout", ladder.c - 2 * ladder.mutual_c)
    first, first_nodes = _line_elements(ladder, "a", "a1in", "a1out", ladder.c - ladder.mutual_c)
    second, second_nodes = _line_elements(ladder, "b", "a2in", "a2out", ladder.c - ladder.mutual_c)
    text += victim + first + second
    for index in range(sections):
        coupling = _number(ladder.mutual_l[index] / ladder.l[index])
        text.append(f"Ka{index} Lv{index} La{index} {coupling}")
        text.append(f"Kb{index} Lv{index} Lb{index} {coupling}")
    for index in range(sections + 1):
        mutual = _number(ladder.mutual_c[index])
        text.append(f"Cma{index} {victim_nodes[index]} {first_nodes[index]} {mutual}")
        text.append(f"Cmb{index} {victim_nodes[index]} {second_nodes[index]} {mutual}")
    text += [".ends channel3", ""]
    return "\n".join(text)


def write_spice(path, segments=SEGMENTS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice_text(segments))
    return path


def element_counts(text):
    """Elements inside each subcircuit of a netlist."""
    counts = {}
    name = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            counts[name] = 0
        elif line.startswith(".ends"):
            name = None
        elif name and line and line[0] not in "*.":
            counts[name] += 1
    return counts


def spice_pulse_response(folder, amplitude=1.0, width=UI, edge=35e-12, start=100e-12, duration=3e-9, step=1e-12,
                         segments=SEGMENTS):
    """The same pulse as pulse_response, through the written channel1 in ngspice, on the same time grid."""
    folder = Path(folder)
    write_spice(folder / "channel.sp", segments)
    deck = "\n".join(
        [
            "channel1 pulse response",
            ".include channel.sp",
            f"Vsource source 0 PULSE(0 {amplitude} {start} {edge} {edge} {width - edge} 1)",
            f"Rsource source in {Z0}",
            "Xchannel in out 0 channel1",
            f"Rload out 0 {Z0}",
            f".tran {step} {duration} 0 {step}",
            ".control",
            "run",
            "wrdata pulse.txt v(out)",
            ".endc",
            ".end",
            "",
        ]
    )
    spicerun.run_deck(folder, "pulse", deck)
    trace = spicerun.read_wrdata(folder / "pulse.txt", ["out"])
    time, voltage = trace["time"], trace["out"]
    grid = np.arange(0, duration + step / 2, step)
    return grid, np.interp(grid, time, voltage)


def spice_crosstalk(folder, amplitude=0.7, edge=35e-12, start=100e-12, duration=3e-9, step=1e-12, aggressor_ohm=34.0,
                    segments=SEGMENTS):
    """Victim near and far end in ngspice for a step on aggressor 1, other ends in 40 ohm."""
    folder = Path(folder)
    write_spice(folder / "channel.sp", segments)
    deck = "\n".join(
        [
            "channel3 crosstalk",
            ".include channel.sp",
            f"Vaggressor source 0 PULSE(0 {amplitude} {start} {edge} {edge} 1 2)",
            f"Raggressor source a1in {aggressor_ohm}",
            "Xchannel vin vout a1in a1out a2in a2out 0 channel3",
            f"Rvin vin 0 {Z0}",
            f"Rvout vout 0 {Z0}",
            f"Ra1out a1out 0 {Z0}",
            f"Ra2in a2in 0 {Z0}",
            f"Ra2out a2out 0 {Z0}",
            f".tran {step} {duration} 0 {step}",
            ".control",
            "run",
            "wrdata crosstalk.txt v(vin) v(vout)",
            ".endc",
            ".end",
            "",
        ]
    )
    spicerun.run_deck(folder, "crosstalk", deck)
    trace = spicerun.read_wrdata(folder / "crosstalk.txt", ["near", "far"])
    time, near, far = trace["time"], trace["near"], trace["far"]
    grid = np.arange(0, duration + step / 2, step)
    return grid, np.interp(grid, time, near), np.interp(grid, time, far)


# Plot
def plot_loss(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.logspace(7, np.log10(16e9), 400)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, segments, colour in (("short", SEGMENTS, "tab:blue"), ("long", LONG_SEGMENTS, "tab:green")):
        loss = 20 * np.log10(np.abs(s21(freq, segments)))
        marker = 20 * np.log10(np.abs(s21([REFERENCE_FREQ], segments)[0]))
        board = 1e3 * segments[0].length
        axes.plot(freq / 1e9, loss, color=colour, label=f"{label}, board {board:g} mm + package 5 mm")
        axes.plot([REFERENCE_FREQ / 1e9], [marker], "o", color="tab:red")
        axes.annotate(f"{marker:.2f} dB at 4 GHz", (REFERENCE_FREQ / 1e9, marker), xytext=(8, 8),
                      textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB, 40 ohm)")
    axes.set_title("DQ read channels")
    axes.set_xlim(0, 16)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, help="write channel1 and channel3 to this file")
    parser.add_argument("--long", action="store_true", help="write the long channel (9 dB) in place of the short one")
    parser.add_argument("--plot", type=Path, help="draw |S21| of both channels to this PNG")
    args = parser.parse_args(argv)

    for label, segments in (("short", SEGMENTS), ("long", LONG_SEGMENTS)):
        for name, impedance, seconds in characteristic(segments):
            print(f"{label:5s} {name:8s} Z0 {impedance:5.1f} ohm  delay {1e12 * seconds:6.1f} ps")
        print(f"{label:5s} insertion loss at 4 GHz {insertion_loss_db(REFERENCE_FREQ, segments)[0]:.2f} dB")
    if args.spice:
        path = write_spice(args.spice, LONG_SEGMENTS if args.long else SEGMENTS)
        counts = element_counts(path.read_text())
        print(f"wrote {path}: " + ", ".join(f"{name} {count} elements" for name, count in counts.items()))
    if args.plot:
        print(f"wrote {plot_loss(args.plot)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
