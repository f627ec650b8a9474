"""The byte's geometry and bit timing, and the lane decks' settings and sources, shared by the benches that build them."""

from pathlib import Path

DRAM_MODEL = Path(__file__).resolve().parent / "dram.sp"

UI = 125e-12
TCK = 2 * UI
# tx_data and gate_open reach the analog byte this long after the tx_clk rise
# that decided them: they leave the logic's flops on the fall after it, and
# mux4to2 and dqs_gate take them on the next fall, 750 ps after that rise.
# The benches launch them in the middle of the arrival range that the flow
# measured over its slow and fast corners, to the launch sweep's 10 ps: 370.6
# to 586.5 ps on the extracted routed logic in its run of 2026-12-22.
LOGIC_LAUNCH = 480e-12
SLICES = 8
PITCH_UM = 40.0  # slice pitch along the byte
LADDER_TAPS = {"a": [3, 2, 1, 0], "b": [4, 5, 6, 7]}  # from the byte centre to each end

EDGE = 43.75e-12  # DRAM edge, 0-100 %, so 10-90 % is 35 ps
LOAD_SEEDS = [0x0B, 0x21, 0x33, 0x47, 0x52, 0x66, 0x71]  # PRBS7 seeds of the other seven slices, loads on the strobe and VrefDQ
# The lane and write decks step at most 2 ps. Against 1 ps at ss it moved the
# strobe edges by 0.6 ps, but no margin by more than 0.5 ps and no eye figure by
# more than 0.6 %.
LANE_STEP = "2p"
OPTIONS = ".option klu\n"  # several times faster than the default solver on the lane
# The lane and write decks converge to 1 nA and 10 uV. Their signals are
# microamps and millivolts, and the default 1 pA and 1 uV cost 5 % more
# iterations without moving an edge by 0.01 ps.
TOLERANCES = ".option abstol=1e-9 vntol=1e-5\n"


def code_nodes(value, width, high="vtie"):
    """Static code pins, LSB first, tied to the HIGH rail or to ground."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return " ".join(high if (value >> bit) & 1 else "0" for bit in range(width))


def wire_pi(name, a, b, length_um, load_f="0"):
    """One pi section of byte-spanning upper metal, as the strobe tree uses."""
    return (
        f"R{name} {a} {b} {{{length_um}*1.0*rscale}}\n"
        f"C{name}a {a} 0 {{{length_um}*0.1f*wire*cscale}}\n"
        f"C{name}b {b} 0 {{{length_um}*0.1f*wire*cscale + {load_f}}}\n"
    )


def vref_spine(code, supply, ground, low_code=None):
    """The VrefDQ ladder at the byte centre and its two spines to both ends.

    VrefH reaches slice N at vrefN and VrefL at vreflN. LOW_CODE is VrefL's
    code, the same as VrefH's unless given, as with the DFE off.
    """
    low_code = code if low_code is None else low_code
    text = f"Xvref {code_nodes(code, 6)} {code_nodes(low_code, 6)} vref_c vrefl_c {supply} {ground} vref_ladder\n"
    for spine in ("vref", "vrefl"):
        for slices in LADDER_TAPS.values():
            previous = f"{spine}_c"
            for step, index in enumerate(slices):
                length = PITCH_UM / 2 if step == 0 else PITCH_UM
                text += wire_pi(f"{spine}{index}", previous, f"{spine}{index}", length)
                previous = f"{spine}{index}"
    return text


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


def bpwl(points):
    """The same points as pwl() as a B-source's pwl of time, which sets no breakpoints.

    A V source's PWL makes ngspice stop on every corner and restart there
    with a tenth of its last step; a B-source's value is only evaluated at
    the steps that the circuit's own error control takes. ngspice's pwl
    function runs on along its last segment, so the last value is held by
    one more point a microsecond later.
    """
    points = list(points)
    if not points:
        raise ValueError("a B-source pwl needs two points or more")
    points.append((points[-1][0] + 1e-6, points[-1][1]))
    pairs = []
    last = -1.0
    for time, value in points:
        time = max(time, last + 1e-15)
        pairs.append(f"+ {time:.6e}, {value:.6g}")
        last = time
    if len(pairs) < 2:
        raise ValueError("a B-source pwl needs two points or more")
    return "V = pwl(time,\n" + ",\n".join(pairs) + " )"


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


def source(name, node, points, ohms, breakpoints=True):
    """A bench source behind a real resistance: a V source's PWL, or without BREAKPOINTS a B-source's pwl."""
    if breakpoints:
        return f"V{name} {node}_src 0 {pwl(points)}\nR{name} {node}_src {node} {ohms}\n"
    return f"B{name} {node}_src 0 {bpwl(points)}\nR{name} {node}_src {node} {ohms}\n"
