"""Rise slicer and its 1:2 demultiplexer at the divider timing."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
from edges import crossings  # noqa: E402

CELLS = ["slicer", "demux1to2"]
UI = 125e-12
START = 250e-12
VREF = 0.5
AMPLITUDES = {"small": 0.005, "large": 0.19}

# Bits seen by the rise slicer, one per strobe rise. The alternating head makes
# every decision a transition at the demux input, which sets the worst margins.
RISE_BITS = [1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1]

# Fall divider F, which clocks the rise slicer demux, high 175 to 425 ps after the bit-0 strobe rise
PHASE_RISE = 175e-12
PHASE_HIGH = 250e-12

# Vref seen by one slicer: the ladder output and an eighth of its decap, because
# eight slicers kick it on the same edge.
VREF_OHM = 5e3
VREF_FARAD = 50e-15


def decision_times(edges, events, window):
    """Delay from each clock edge to the first event after it within WINDOW."""
    edges = np.asarray(edges, dtype=float)
    events = np.sort(np.asarray(events, dtype=float))
    if edges.size == 0:
        raise ValueError("no clock edges")
    delays = []
    for edge in edges:
        later = events[(events > edge) & (events <= edge + window)]
        if later.size == 0:
            raise ValueError(f"no decision within {window:.3g} s of the edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    return np.array(delays)


def latch_margins(events, closing):
    """Setup and hold of a latch, per closing edge with data events on both sides.

    Setup runs from the last data event before a closing edge to that edge, hold
    from the edge to the next data event.
    """
    events = np.sort(np.asarray(events, dtype=float))
    closing = np.asarray(closing, dtype=float)
    setup, hold = [], []
    for edge in closing:
        before = events[events < edge]
        after = events[events > edge]
        if before.size and after.size:
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise ValueError("no closing edge has data events on both sides")
    return np.array(setup), np.array(hold)


def dq_source(bits, amplitude):
    """PWL text for DQ, each bit centred on its strobe edge with 20 ps transitions."""
    points = [(0.0, VREF + (amplitude if bits[0] else -amplitude))]
    for index, bit in enumerate(bits):
        level = VREF + (amplitude if bit else -amplitude)
        start = START + index * UI - UI / 2 - 10e-12
        points += [(start, points[-1][1]), (start + 20e-12, level)]
    return " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in points)


def dq_bits():
    """Every UI of the lane, with the odd bits (the fall slicer's) opposite to their neighbour."""
    bits = []
    for bit in RISE_BITS:
        bits += [bit, 1 - bit]
    return bits


def deck(ctx, amplitude, wave_file, neutral=1):
    stop = START + len(RISE_BITS) * 2 * UI + 100e-12
    phase_start = START + PHASE_RISE - 12e-12
    return f"""rise slicer into demux1to2
{ctx.includes()}
Vdd vdd 0 {{vdd}}
Vclk vdd_clk 0 {{vdd}}
Vss vss 0 0

* strobe through the last tree inverter
Vstrobe strobe_src 0 pulse({{vdd}} 0 {(START - 25e-12) * 1e12:.2f}p 20p 20p {UI * 1e12 - 20:.2f}p {2 * UI * 1e12:.2f}p)
Rstrobe strobe_src strobe_b 50
Nckp clk strobe_b vdd_clk vdd_clk pmos_lvt l=20n nfin=4
Nckn clk strobe_b vss vss nmos_lvt l=20n nfin=4

* DQ and VrefDQ
Vdq dq_src 0 pwl({dq_source(dq_bits(), amplitude)})
Rdq dq_src inp 50
Vvref vref_src 0 {VREF}
Rvref vref_src inn {VREF_OHM:g}
Cvref inn 0 {VREF_FARAD:g}

* divider phase
Vph ph_src 0 pulse(0 {{vdd}} {phase_start * 1e12:.2f}p 20p 20p {PHASE_HIGH * 1e12 - 20:.2f}p {4 * UI * 1e12:.2f}p)
Rph ph_src ph 100

Xslicer inp inn clk d outn vdd vss slicer kn={neutral}
Xdemux d ph qa qb vdd vss demux1to2
Cqa qa 0 2f
Cqb qb 0 2f

.tran 0.5p {stop * 1e12:.0f}p 0 0.5p
.control
run
wrdata {wave_file} v(clk) v(ph) v(xdemux.pht) v(d) v(xslicer.topp) v(xslicer.topn) v(xdemux.mo) v(qa) v(qb) v(inn) i(vdd)
.endc
.end
"""


WAVES = ["clk", "ph", "pht", "d", "topp", "topn", "mo", "qa", "qb", "inn", "supply"]


def analyse(wave, vdd):
    """Decision times, latch margins and bit checks of one run, in seconds."""
    half = vdd / 2
    time = wave["time"]
    edges = crossings(time, wave["clk"], half, 1)
    edges = edges[edges > START - UI]
    if len(edges) < len(RISE_BITS):
        raise ValueError(f"{len(edges)} strobe rises, expected {len(RISE_BITS)}")
    edges = edges[: len(RISE_BITS)]

    split = np.abs(wave["topp"] - wave["topn"])
    resolved = crossings(time, split, half, 1)
    decisions = decision_times(edges, resolved, 2 * UI)

    data = np.sort(np.concatenate([crossings(time, wave["d"], half, 1),
                                   crossings(time, wave["d"], half, -1)]))
    toggles = [k for k in range(1, len(RISE_BITS)) if RISE_BITS[k] != RISE_BITS[k - 1]]
    outputs = decision_times(edges[toggles], data, 2 * UI)
    inside = data[(data > edges[1]) & (data < edges[-1] + UI)]
    extra = len(inside) - len(toggles)
    master = np.sort(np.concatenate([crossings(time, wave["mo"], half, 1),
                                     crossings(time, wave["mo"], half, -1)]))
    phase_rise = crossings(time, wave["pht"], half, 1)
    phase_fall = crossings(time, wave["pht"], half, -1)
    margins = {
        "qa_master": latch_margins(data, phase_rise),
        "qa_slave": latch_margins(master, phase_fall),
        "qb_latch": latch_margins(data, phase_fall),
    }

    # Slicer and demux energy per bit, over whole strobe periods
    span = (time >= edges[1]) & (time <= edges[-1])
    current = -np.trapezoid(wave["supply"][span], time[span]) / (edges[-1] - edges[1])
    energy = current * vdd * 2 * UI

    # Nibble capture on the rise of R, 550 ps after each even strobe rise
    errors = 0
    checked = 0
    for pair in range(len(RISE_BITS) // 2 - 1):
        at = edges[2 * pair] + 550e-12
        qa = np.interp(at, time, wave["qa"]) > half
        qb = np.interp(at, time, wave["qb"]) > half
        errors += int(qa != bool(RISE_BITS[2 * pair])) + int(qb != bool(RISE_BITS[2 * pair + 1]))
        checked += 2
    if checked == 0:
        raise ValueError("no nibble checked")
    return {
        "decisions": decisions,
        "outputs": outputs,
        "extra": extra,
        "energy": energy,
        "margins": margins,
        "errors": errors,
        "checked": checked,
    }


def run(ctx, label, amplitude, neutral=1):
    wave_file = Path(ctx.folder) / f"demux_{label}.txt"
    if wave_file.exists():
        wave_file.unlink()
    ctx.run(f"demux_{label}", deck(ctx, amplitude, wave_file, neutral))
    return spicerun.read_wrdata(wave_file, WAVES)


def measure(ctx):
    """Margins in ps, decision times in ps and bit errors at both amplitudes."""
    vdd = ctx.params["vdd"]
    figures = {}
    for label, amplitude in AMPLITUDES.items():
        result = analyse(run(ctx, label, amplitude), vdd)
        for latch, (setup, hold) in result["margins"].items():
            figures[f"{latch}_setup_ps_{label}"] = 1e12 * setup.min()
            figures[f"{latch}_hold_ps_{label}"] = 1e12 * hold.min()
        figures[f"decision_min_ps_{label}"] = 1e12 * result["decisions"].min()
        figures[f"decision_max_ps_{label}"] = 1e12 * result["decisions"].max()
        figures[f"clk_to_d_min_ps_{label}"] = 1e12 * result["outputs"].min()
        figures[f"clk_to_d_max_ps_{label}"] = 1e12 * result["outputs"].max()
        figures[f"energy_fj_per_bit_{label}"] = 1e15 * result["energy"]
        figures[f"d_extra_edges_{label}"] = result["extra"]
        figures[f"bit_errors_{label}"] = result["errors"]
        figures[f"bits_checked_{label}"] = result["checked"]
    return figures


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    if len(sys.argv) > 2:
        folder = Path(sys.argv[2])
    else:
        folder = spicerun.ROOT / "build" / "bench" / f"demux_{corner}"
    ctx = spicerun.Context(folder=folder, corner=corner, cells=CELLS)
    for name, value in measure(ctx).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
