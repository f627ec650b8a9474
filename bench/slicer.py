"""Slicer kickback, clock load and the shared VrefDQ ladder."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import demux  # noqa: E402
import spicerun  # noqa: E402

CELLS = ["slicer", "demux1to2", "vref_ladder"]
SETTLE_CODE_FROM = 0
SETTLE_CODE_TO = 63
RIPPLE_CODE = 32
RIPPLE_SLICERS = 16


def code_sources(code_from, code_to, at):
    """Sources for c0..c5 stepping from one code to another at time AT."""
    lines = []
    for bit in range(6):
        before = (code_from >> bit) & 1
        after = (code_to >> bit) & 1
        lines.append(
            f"Vc{bit} c{bit}_src 0 pwl(0 {{vdd*{before}}} {at * 1e12:.0f}p {{vdd*{before}}} "
            f"{at * 1e12 + 30:.0f}p {{vdd*{after}}})"
        )
        lines.append(f"Rc{bit} c{bit}_src c{bit} 100")
    return "\n".join(lines)


def settling_time(time, wave, start, final, tolerance):
    """Time after START at which WAVE last leaves FINAL +- TOLERANCE."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be equal arrays")
    after = time >= start
    if not np.any(after):
        raise ValueError("no samples after the start")
    if abs(wave[-1] - final) > tolerance:
        raise ValueError("wave has not settled by the end of the run")
    outside = np.where(after & (np.abs(wave - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    return time[outside[-1] + 1] - start


def kick_figures(wave, vref, skip, half):
    """Peak Vref error, and its part that follows the decision, over strobe rises."""
    time = wave["time"]
    edges = demux.crossings(time, wave["clk"], half, 1)
    edges = edges[edges > skip]
    grid = np.arange(0, 2 * demux.UI, 1e-12)
    groups = {True: [], False: []}
    for edge in edges[:-1]:
        segment = np.interp(edge + grid, time, wave["inn"]) - vref
        decided = np.interp(edge + 60e-12, time, wave["d"]) > half
        groups[decided].append(segment)
    if not groups[True] or not groups[False]:
        raise ValueError("kickback needs decisions of both signs")
    ones = np.mean(groups[True], axis=0)
    zeros = np.mean(groups[False], axis=0)
    peak = max(abs(s).max() for s in groups[True] + groups[False])
    return peak, np.abs(ones - zeros).max()


def decision_offsets(time, vref, clk, half, tap, start, delay):
    """Vref less TAP at DELAY after each rising CLK edge past START."""
    edges = demux.crossings(time, clk, half, 1)
    edges = edges[(edges > start) & (edges + delay < time[-1])]
    if edges.size < 4:
        raise ValueError("too few clock edges for a decision offset")
    return np.interp(edges + delay, time, vref) - tap


def measure_kickback(ctx, neutral):
    """Kick on inn at 5 mV, and the worst decision time at both input amplitudes."""
    vdd = ctx.params["vdd"]
    figures = {}
    for label, amplitude in demux.AMPLITUDES.items():
        wave = demux.run(ctx, f"kick_{label}_kn{neutral}", amplitude, neutral)
        result = demux.analyse(wave, vdd)
        if result["errors"]:
            raise ValueError(f"{result['errors']} bit errors at {label} amplitude, kn={neutral}")
        figures[f"decision_ps_{label}_kn{neutral}"] = 1e12 * result["decisions"].max()
        figures[f"clk_to_d_ps_{label}_kn{neutral}"] = 1e12 * result["outputs"].max()
        if label == "small":
            peak, dependent = kick_figures(wave, demux.VREF, 1e-9, vdd / 2)
            figures[f"kick_peak_mv_kn{neutral}"] = 1e3 * peak
            figures[f"kick_decision_mv_kn{neutral}"] = 1e3 * dependent
    return figures


def measure_clock_load(ctx, neutral=1):
    """Charge drawn by the clock pin on one rising edge, over vdd."""
    deck = f"""slicer clock load
.param wire=1
{ctx.includes()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vck clk 0 pulse(0 {{vdd}} 100p 20p 20p 105p 250p)
Vp inp 0 0.505
Vn inn 0 0.5
Xslicer inp inn clk outp outn vdd vss slicer kn={neutral}
Xdemux outp 0 qa qb vdd vss demux1to2
.tran 0.5p 600p 0 0.5p
.control
run
meas tran qclk integ i(vck) from=340p to=460p
.endc
.end
"""
    log = ctx.run(f"clock_load_kn{neutral}", deck)
    found = spicerun.measures(log)
    if "qclk" not in found or "failed" in log:
        raise spicerun.SimulationError("clock charge not measured")
    return {f"clk_cap_ff_kn{neutral}": 1e15 * abs(found["qclk"]) / ctx.params["vdd"]}


def measure_settling(ctx):
    vddq = ctx.params["vddq"]
    step = 0.5 / 63 * vddq
    wave_file = Path(ctx.folder) / "settle.txt"
    deck = f"""VrefDQ ladder settling
.param wire=1
{ctx.includes()}
Vddq vddq 0 {{vddq}}
Vss vss 0 0
{code_sources(SETTLE_CODE_FROM, SETTLE_CODE_TO, 2e-9)}
Xladder c0 c1 c2 c3 c4 c5 vref vddq vss vref_ladder
.tran 1p 32n 0 1p
.control
run
wrdata {wave_file} v(vref) i(vddq)
.endc
.end
"""
    ctx.run("settle", deck)
    wave = spicerun.read_wrdata(wave_file, ["vref", "supply"])
    final = vddq * (0.45 + 0.5 * SETTLE_CODE_TO / 63)
    start_level = vddq * (0.45 + 0.5 * SETTLE_CODE_FROM / 63)
    return {
        "ladder_settle_ns": 1e9 * settling_time(wave["time"], wave["vref"], 2e-9, final, step / 2),
        "ladder_start_error_mv": 1e3 * (wave["vref"][0] - start_level),
        "ladder_final_error_mv": 1e3 * (wave["vref"][-1] - final),
        "ladder_current_ua": 1e6 * abs(wave["supply"][0]),
    }


def measure_ripple(ctx, neutral, decision):
    """Sixteen slicers on one ladder, half on each strobe edge, from the operating point.

    The two halves take their clocks from matched branches, as in the strobe tree,
    so the precharge kick of one half lands on the evaluation kick of the other.
    """
    wave_file = Path(ctx.folder) / f"ripple_kn{neutral}.txt"
    rng = np.random.default_rng(7)
    lines = []
    for index in range(RIPPLE_SLICERS):
        edge = "strobe_b" if index < RIPPLE_SLICERS // 2 else "strobe"
        bits = rng.integers(0, 2, 90)
        points = " ".join(
            f"{(k * demux.UI + 50e-12) * 1e12:.0f}p {0.5 + (0.19 if b else -0.19):.3f} "
            f"{(k * demux.UI + 70e-12) * 1e12:.0f}p {0.5 + (0.19 if b else -0.19):.3f}"
            for k, b in enumerate(bits)
        )
        lines += [
            f"Vdq{index} dq{index}_src 0 pwl(0 0.5 {points})",
            f"Rdq{index} dq{index}_src dq{index} 50",
            f"Nckp{index} clk{index} {edge} vdd vdd pmos_lvt l=20n nfin=4",
            f"Nckn{index} clk{index} {edge} vss vss nmos_lvt l=20n nfin=4",
            f"Xslicer{index} dq{index} vref clk{index} d{index} dn{index} vdd vss slicer kn={neutral}",
            f"Xdemux{index} d{index} 0 qa{index} qb{index} vdd vss demux1to2",
        ]
    slicers = "\n".join(lines)
    code = "\n".join(
        f"Vc{bit} c{bit} 0 {{vdd*{(RIPPLE_CODE >> bit) & 1}}}" for bit in range(6)
    )
    deck = f"""VrefDQ ripple from sixteen slicers
.param wire=1
{ctx.includes()}
Vdd vdd 0 {{vdd}}
Vddq vddq 0 {{vddq}}
Vss vss 0 0
{code}
Xladder c0 c1 c2 c3 c4 c5 vref vddq vss vref_ladder
Vstrobe strobe_src 0 pulse(0 {{vdd}} 100p 20p 20p 105p 250p)
Rstrobe strobe_src strobe 50
Vstrobe_b strobe_b_src 0 pulse({{vdd}} 0 100p 20p 20p 105p 250p)
Rstrobe_b strobe_b_src strobe_b 50
{slicers}
.tran 1p 8n 0 1p
.control
run
wrdata {wave_file} v(vref) v(clk0) v(clk{RIPPLE_SLICERS - 1})
.endc
.end
"""
    ctx.run(f"ripple_kn{neutral}", deck, timeout=3600)
    wave = spicerun.read_wrdata(wave_file, ["vref", "rise_clk", "fall_clk"])
    time = wave["time"]
    tap = ctx.params["vddq"] * (0.45 + 0.5 * RIPPLE_CODE / 63)
    late = time > 4e-9
    vref = wave["vref"][late]
    figures = {
        f"ripple_pp_mv_kn{neutral}": 1e3 * (vref.max() - vref.min()),
        f"ripple_shift_mv_kn{neutral}": 1e3 * (vref.mean() - tap),
        f"ripple_start_error_mv_kn{neutral}": 1e3 * (wave["vref"][0] - tap),
    }

    # Vref as each group decides
    for group in ("rise", "fall"):
        sampled = decision_offsets(time, wave["vref"], wave[f"{group}_clk"],
                                   ctx.params["vdd"] / 2, tap, 4e-9, decision)
        figures[f"decide_offset_mv_{group}_kn{neutral}"] = 1e3 * sampled.mean()
        figures[f"decide_spread_mv_{group}_kn{neutral}"] = 1e3 * (sampled.max() - sampled.min())
    return figures


def measure(ctx, ripple=True):
    """Every figure for kn=1 (the product) and kn=0 (no neutralisation)."""
    figures = {}
    for neutral in (1, 0):
        figures |= measure_kickback(ctx, neutral)
        figures |= measure_clock_load(ctx, neutral)
        if ripple:
            decision = 1e-12 * figures[f"decision_ps_small_kn{neutral}"]
            figures |= measure_ripple(ctx, neutral, decision)
    figures["kick_peak_ratio"] = figures["kick_peak_mv_kn1"] / figures["kick_peak_mv_kn0"]
    figures |= measure_settling(ctx)
    return figures


def main():
    options = [arg for arg in sys.argv[1:] if arg.startswith("--")]
    args = [arg for arg in sys.argv[1:] if not arg.startswith("--")]
    if set(options) - {"--no-ripple"}:
        raise SystemExit(f"unknown option in {options}")
    corner = args[0] if args else "tt"
    folder = Path(args[1]) if len(args) > 1 else spicerun.ROOT / "build" / "bench" / f"slicer_{corner}"
    ctx = spicerun.Context(folder=folder, corner=corner, cells=CELLS)
    for name, value in measure(ctx, "--no-ripple" not in options).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
