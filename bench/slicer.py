"""Slicer and VrefDQ ladder benches, and their parameters for the model."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize, stats

sys.path.insert(0, str(Path(__file__).resolve().parent))
import demux  # noqa: E402
import spicerun  # noqa: E402
from edges import crossings  # noqa: E402

CELLS = ["slicer", "demux1to2", "vref_ladder"]
SETTLE_CODE_FROM = 0
SETTLE_CODE_TO = 63
RIPPLE_CODE = 32
RIPPLE_SLICERS = 16


def code_sources(code_from, code_to, at, prefix="c"):
    """Sources for PREFIX0..PREFIX5 stepping from one code to another at time AT."""
    lines = []
    for bit in range(6):
        before = (code_from >> bit) & 1
        after = (code_to >> bit) & 1
        node = f"{prefix}{bit}"
        lines.append(
            f"V{node} {node}_src 0 pwl(0 {{vdd*{before}}} {at * 1e12:.0f}p {{vdd*{before}}} "
            f"{at * 1e12 + 30:.0f}p {{vdd*{after}}})"
        )
        lines.append(f"R{node} {node}_src {node} 100")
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


SETTLE_WAVES = ["vref", "vref_low", "supply"]


def settling_deck(ctx, wave_file, max_step="1p"):
    """Both spines of the ladder stepping full scale at once, VrefH up and VrefL down."""
    return f"""VrefDQ ladder settling
{ctx.includes()}
Vddq vddq 0 {{vddq}}
Vss vss 0 0
{code_sources(SETTLE_CODE_FROM, SETTLE_CODE_TO, 2e-9, "h")}
{code_sources(SETTLE_CODE_TO, SETTLE_CODE_FROM, 2e-9, "l")}
Xladder h0 h1 h2 h3 h4 h5 l0 l1 l2 l3 l4 l5 vref vref_low vddq vss vref_ladder
.tran 1p 32n 0 {max_step}
.control
run
wrdata {wave_file} v(vref) v(vref_low) i(vddq)
.endc
.end
"""


def settling_figures(wave, vddq):
    """Settling of either spine to half a step after its full-scale step, the slower of the two as ladder_settle_ns."""
    step = 0.5 / 63 * vddq
    top = vddq * (0.45 + 0.5 * SETTLE_CODE_TO / 63)
    bottom = vddq * (0.45 + 0.5 * SETTLE_CODE_FROM / 63)
    high = 1e9 * settling_time(wave["time"], wave["vref"], 2e-9, top, step / 2)
    low = 1e9 * settling_time(wave["time"], wave["vref_low"], 2e-9, bottom, step / 2)
    return {
        "ladder_settle_ns": max(high, low),
        "ladder_settle_high_ns": high,
        "ladder_settle_low_ns": low,
        "ladder_start_error_mv": 1e3 * max(abs(wave["vref"][0] - bottom), abs(wave["vref_low"][0] - top)),
        "ladder_final_error_mv": 1e3 * max(abs(wave["vref"][-1] - top), abs(wave["vref_low"][-1] - bottom)),
        "ladder_current_ua": 1e6 * abs(wave["supply"][0]),
    }


def measure_settling(ctx):
    wave_file = Path(ctx.folder) / "settle.txt"
    ctx.run("settle", settling_deck(ctx, wave_file))
    wave = spicerun.read_wrdata(wave_file, SETTLE_WAVES)
    return settling_figures(wave, ctx.params["vddq"])


def ripple_deck(ctx, neutral, wave_file, loaded=True, stop=8e-9):
    """Sixteen slicers on one ladder, half on each strobe edge, from the operating point.

    The two halves take their clocks from matched branches, as in the strobe tree,
    so the precharge kick of one half lands on the evaluation kick of the other.
    """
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
        ]
        if loaded:
            lines.append(f"Xdemux{index} d{index} 0 qa{index} qb{index} vdd vss demux1to2")
    slicers = "\n".join(lines)
    code = "\n".join(
        f"Vc{bit} c{bit} 0 {{vdd*{(RIPPLE_CODE >> bit) & 1}}}" for bit in range(6)
    )
    return f"""VrefDQ ripple from sixteen slicers
{ctx.includes()}
Vdd vdd 0 {{vdd}}
Vddq vddq 0 {{vddq}}
Vss vss 0 0
{code}
Xladder c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 vref vref_low vddq vss vref_ladder
Vstrobe strobe_src 0 pulse(0 {{vdd}} 100p 20p 20p 105p 250p)
Rstrobe strobe_src strobe 50
Vstrobe_b strobe_b_src 0 pulse({{vdd}} 0 100p 20p 20p 105p 250p)
Rstrobe_b strobe_b_src strobe_b 50
{slicers}
.tran 1p {stop * 1e12:.0f}p 0 1p
.control
run
wrdata {wave_file} v(vref) v(clk0) v(clk{RIPPLE_SLICERS - 1})
.endc
.end
"""


RIPPLE_WAVES = ["vref", "rise_clk", "fall_clk"]


def ripple_samples(wave, vdd, tap, start, decision):
    """Vref less TAP at DECISION after every clock edge of both groups past START."""
    return {group: decision_offsets(wave["time"], wave["vref"], wave[f"{group}_clk"],
                                    vdd / 2, tap, start, decision)
            for group in ("rise", "fall")}


def measure_ripple(ctx, neutral, decision):
    wave_file = Path(ctx.folder) / f"ripple_kn{neutral}.txt"
    ctx.run(f"ripple_kn{neutral}", ripple_deck(ctx, neutral, wave_file), timeout=3600)
    wave = spicerun.read_wrdata(wave_file, RIPPLE_WAVES)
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
    for group, sampled in ripple_samples(wave, ctx.params["vdd"], tap, 4e-9, decision).items():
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


# Parameters for the model

# clock, sources and reading
PERIOD = 250e-12
CLOCK_START = 100e-12
CLOCK_EDGE = 20e-12
SOURCE_OHM = 50
LEVEL_EDGE = 10e-12
STEP_EDGE = 4e-12
READ_AFTER = 235e-12
LEAD_CYCLES = 2
COMMON_FRACTION = 0.71

# offset, aperture and decision time
OFFSET_RAMP = np.round(np.arange(-4e-3, 4.01e-3, 0.5e-3), 6)
APERTURE_SPAN = 20e-3
APERTURE_WEIGHTS = (0.9, 0.5, 0.1)
COARSE_DELAYS = np.arange(-40e-12, 88e-12, 8e-12)
FINE_POINTS = 17
OVERDRIVE = 5e-3
DECISION_CYCLES = 10

# Input noise is a seeded PWL of 1 ps samples around each sampling instant, not
# trrandom. trrandom holds each value for its whole step over the whole period, so a
# step near the 4 to 5 ps aperture under-states the noise, and a 1 ps step is several
# times slower for the same S-curve.
NOISE_STEP = 1e-12
NOISE_WINDOW = (-20e-12, 25e-12)
NOISE_BAND = (1e9, 20e9)
SCURVE_STEPS = np.arange(-2, 3)
SCURVE_SPACING = 0.8
SCURVE_DECISIONS = 100
SCURVE_SEEDS = (1, 2, 3, 4)

# ladder and mismatch
OFFSET_SEEDS = range(1, 17)  # the byte's slicers, bit 0 rise, bit 0 fall, bit 1 rise, ...
LOW_OFFSET_SEEDS = range(17, 33)  # the DFE's low slicers, in the same order
LADDER_CODES = (0, 21, 42, 63)
RIPPLE_STOP = 2.5e-9
RIPPLE_SETTLED = 1e-9
MISMATCH_ONE_FIN = 15e-3
WORKERS = 2


def step_point(x, decisions, first):
    """Midpoint of the one interval of X where DECISIONS turn from FIRST to its opposite."""
    x = np.asarray(x, dtype=float)
    decisions = np.asarray(decisions)
    if x.ndim != 1 or x.shape != decisions.shape or x.size < 2:
        raise ValueError("x and decisions must be equal 1-D arrays of two points or more")
    if decisions.dtype != bool:
        raise ValueError("decisions must be booleans")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise ValueError("x must be finite and increasing")
    if decisions[0] != first or decisions[-1] == first:
        raise ValueError(f"decisions do not run from {first} to {not first}")
    turns = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if turns.size != 1:
        raise ValueError(f"decisions turn {turns.size} times, expected once")
    return 0.5 * (x[turns[0]] + x[turns[0] + 1])


def probit_fit(levels, ones, totals):
    """Offset and sigma of a normal S-curve, by maximum likelihood on counts of ones."""
    x = np.asarray(levels, dtype=float)
    k = np.asarray(ones, dtype=float)
    n = np.asarray(totals, dtype=float)
    if x.ndim != 1 or x.shape != k.shape or x.shape != n.shape or x.size < 3:
        raise ValueError("levels, ones and totals must be equal 1-D arrays of three or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(k)) and np.all(np.isfinite(n))):
        raise ValueError("non-finite input")
    if np.any(n < 1) or np.any(k < 0) or np.any(k > n) or np.any(k != np.round(k)):
        raise ValueError("counts must be whole, with 0 <= ones <= totals and totals >= 1")
    inside = (k > 0) & (k < n)
    if inside.sum() < 2:
        raise ValueError("fewer than two levels inside the transition")

    # start from a straight line through the probits, in units of the level span
    scale = np.ptp(x)
    u = (x - x.mean()) / scale
    slope, intercept = np.polyfit(u[inside], stats.norm.ppf(k[inside] / n[inside]), 1)
    if slope <= 0:
        raise ValueError("P(1) falls with the input")

    def cost(p):
        z = (u - p[0]) / np.exp(p[1])
        return -np.sum(k * stats.norm.logcdf(z) + (n - k) * stats.norm.logcdf(-z))

    start = [-intercept / slope, -np.log(slope)]
    found = optimize.minimize(cost, start, method="Nelder-Mead",
                              options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    if not found.success:
        raise ValueError(f"probit fit did not converge: {found.message}")
    offset = x.mean() + scale * found.x[0]
    sigma = scale * np.exp(found.x[1])
    if not (np.isfinite(offset) and np.isfinite(sigma) and sigma > 0):
        raise ValueError("probit fit gave no finite sigma")
    return float(offset), float(sigma)


def aperture_figures(flips):
    """Sampling instant and 10-90 % aperture from the step times at weights 0.9, 0.5, 0.1.

    A step at the 0.9 flip leaves 90 % of the slicer's sensitivity after it, so the
    three times must come in that order.
    """
    try:
        early, middle, late = (float(flips[weight]) for weight in APERTURE_WEIGHTS)
    except KeyError as exc:
        raise ValueError(f"no flip time for weight {exc.args[0]}") from exc
    if not all(np.isfinite([early, middle, late])):
        raise ValueError("non-finite flip time")
    if not early < middle < late:
        raise ValueError("flip times are not in the order of their weights")
    return middle, late - early


def noise_spectrum(frequency, density, step):
    """Flat input-referred density over NOISE_BAND, and the frequency where it leaves 3 dB.

    STEP is the sample spacing of the noise source, whose band 1/(2 STEP) must lie
    inside the flat part.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise ValueError("frequency and density must be equal 1-D arrays")
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("density must be finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase")
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if band.sum() < 2:
        raise ValueError("fewer than two points inside the reference band")
    flat = float(np.median(density[band]))
    above = frequency > NOISE_BAND[1]
    away = np.nonzero(above & (np.abs(20 * np.log10(density / flat)) > 3))[0]
    if away.size == 0:
        raise ValueError("density stays flat to the end of the sweep, so its band is unknown")
    edge = float(frequency[away[0]])
    if 1 / (2 * step) > edge:
        raise ValueError(f"noise source band {0.5 / step:.3g} Hz is above the flat band {edge:.3g} Hz")
    return flat, edge


def slicer_fins(netlist, devices=("Ntail", "Ninp", "Ninn")):
    """Fin counts of DEVICES in the slicer subcircuit of a netlist."""
    body = re.search(r"^\.subckt\s+slicer\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no slicer subcircuit in the netlist")
    fins = {}
    for device in devices:
        line = re.search(rf"^{device}\s.*\bnfin=(\d+)", body.group(1), re.MULTILINE | re.IGNORECASE)
        if not line:
            raise ValueError(f"no fin count for {device}")
        fins[device] = int(line.group(1))
        if fins[device] < 1:
            raise ValueError(f"{device} has no fins")
    return fins


def pair_offset_sigma(netlist, one_fin=MISMATCH_ONE_FIN):
    """Input-referred offset sigma of the slicer's input pair from its fin counts."""
    fins = slicer_fins(netlist, ("Ninp", "Ninn"))
    return one_fin * np.sqrt(sum(1.0 / count for count in fins.values()))


def ladder_fit(codes, volts, vddq):
    """VrefDQ = vddq * (low + code * step), least squares over the measured codes."""
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if codes.ndim != 1 or codes.shape != volts.shape or np.unique(codes).size < 2:
        raise ValueError("need two distinct codes or more, each with a level")
    if not (np.all(np.isfinite(volts)) and vddq > 0):
        raise ValueError("non-finite level or supply")
    step, low = np.polyfit(codes, volts / vddq, 1)
    if step <= 0:
        raise ValueError("ladder level does not rise with the code")
    residual = np.abs(volts / vddq - (low + step * codes)).max()
    if residual > step / 2:
        raise ValueError(f"ladder is off a straight line by {residual / step:.2f} step")
    return float(low), float(step)


def worst_output_delay(time, clock, output, half, start):
    """Longest delay from a rising clock crossing to the next output crossing, after START."""
    edges = crossings(time, clock, half, 1)
    edges = edges[(edges > start) & (edges + PERIOD / 2 < time[-1])]
    toggles = crossings(time, output, half)
    if edges.size < 2:
        raise ValueError("fewer than two clock edges")
    delays = demux.decision_times(edges, toggles, PERIOD / 2)
    return float(delays.max())


# decks

def source_edges(count):
    """50 % points of the source clock's rising edges."""
    return CLOCK_START + CLOCK_EDGE / 2 + PERIOD * np.arange(count)


def input_points(cycles, common):
    """PWL of inp for cycles of (level before, level after, step time or None)."""
    edges = source_edges(len(cycles))
    points = [(0.0, common + cycles[0][0])]
    for edge, (before, after, step) in zip(edges, cycles):
        change = edge - PERIOD / 2 + 25e-12
        points += [(change, points[-1][1]), (change + LEVEL_EDGE, common + before)]
        if step is not None:
            points += [(edge + step - STEP_EDGE / 2, common + before),
                       (edge + step + STEP_EDGE / 2, common + after)]
    return " ".join(f"{t * 1e12:.3f}p {v:.6f}" for t, v in points)


def noise_points(centres, rms, rng):
    """PWL of white noise, RMS per NOISE_STEP sample, inside NOISE_WINDOW of each centre.

    Outside the windows the source sits at zero, where the slicer does not listen.
    """
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or np.any(np.diff(centres) <= NOISE_WINDOW[1] - NOISE_WINDOW[0]):
        raise ValueError("centres must increase by more than the noise window")
    if not rms > 0:
        raise ValueError("rms must be positive")
    offsets = np.arange(NOISE_WINDOW[0], NOISE_WINDOW[1] + NOISE_STEP / 2, NOISE_STEP)
    points = []
    for centre in centres:
        values = rng.normal(0.0, rms, offsets.size)
        values[0] = values[-1] = 0.0
        points += zip(centre + offsets, values)
    if points[0][0] <= 0:
        raise ValueError("the first noise window starts before time zero")
    return "0 0 " + " ".join(f"{t * 1e12:.3f}p {v:.4e}" for t, v in points)


def slicer_deck(ctx, title, cycles, wave_file, loaded=False, noise=None):
    """One slicer behind a strobe-tree leaf, its inputs from 50 ohm sources.

    With LOADED the output drives a demultiplexer as in the simulated slice, otherwise
    it is left open as on the lane's other fifteen slicers. NOISE is a pair of PWL
    texts for the sources in series with inp and inn.
    """
    common = COMMON_FRACTION * ctx.params["vddq"]
    stop = CLOCK_START + PERIOD * (len(cycles) + 0.5)
    if noise is None:
        inputs = f"Rp in_p_src inp {SOURCE_OHM}\nRn in_n_src inn {SOURCE_OHM}"
    else:
        inputs = (f"Rp in_p_src in_p {SOURCE_OHM}\nRn in_n_src in_n {SOURCE_OHM}\n"
                  f"Vnoise_p in_p inp pwl({noise[0]})\nVnoise_n in_n inn pwl({noise[1]})")
    load = ""
    if loaded:
        phase_start = CLOCK_START + demux.PHASE_RISE - 12e-12
        load = (f"Vph ph_src 0 pulse(0 {{vdd}} {phase_start * 1e12:.2f}p 20p 20p "
                f"{demux.PHASE_HIGH * 1e12 - 20:.2f}p {2 * PERIOD * 1e12:.2f}p)\n"
                "Rph ph_src ph 100\nXdemux outp ph qa qb vdd vss demux1to2\nCqa qa 0 2f\nCqb qb 0 2f")
    return f"""{title}
{ctx.includes()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* clock through the strobe tree's leaf stages
Vclock clock_src 0 pulse(0 {{vdd}} {CLOCK_START * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p {CLOCK_EDGE * 1e12:.0f}p 105p {PERIOD * 1e12:.0f}p)
Rclock clock_src clock_in 50
Nleaf_p clock_mid clock_in vdd vdd pmos_lvt l=20n nfin=2
Nleaf_n clock_mid clock_in vss vss nmos_lvt l=20n nfin=2
Ndrive_p clk clock_mid vdd vdd pmos_lvt l=20n nfin=4
Ndrive_n clk clock_mid vss vss nmos_lvt l=20n nfin=4
Cwire_mid clock_mid vss {{0.15f*wire*cscale}}
Cwire_clk clk vss {{0.15f*wire*cscale}}

* inputs
Vp in_p_src 0 pwl({input_points(cycles, common)})
Vn in_n_src 0 {common:.6f}
{inputs}

Xslicer inp inn clk outp outn vdd vss slicer
{load}

.tran 0.5p {stop * 1e12:.0f}p 0 1p
.control
run
wrdata {wave_file} v(clk) v(outp)
.endc
.end
"""


def cycle_decisions(wave, vdd, count):
    """Clock lag behind the source and the decision of each cycle."""
    time = wave["time"]
    source = source_edges(count)
    pins = crossings(time, wave["clk"], vdd / 2, 1)
    lags = []
    for edge in source:
        later = pins[(pins > edge) & (pins < edge + PERIOD / 2)]
        if later.size == 0:
            raise ValueError(f"no slicer clock edge after the source edge at {edge:.4g} s")
        lags.append(later[0] - edge)
    levels = np.interp(source + READ_AFTER, time, wave["out"])
    if np.any(np.abs(levels - vdd / 2) < vdd / 4):
        raise ValueError("an output is still between the rails when it is read")
    return np.array(lags), levels > vdd / 2


class Runs:
    """Decks on at most WORKERS ngspice processes, each in a folder of its own."""

    def __init__(self, ctx, workers=WORKERS):
        self.ctx = ctx
        self.pool = ThreadPoolExecutor(workers)

    def submit(self, name, deck_text):
        return self.pool.submit(spicerun.run_deck, Path(self.ctx.folder) / name, name, deck_text)

    def wave(self, name, build, names=("clk", "out")):
        """Submit the deck BUILD(wave file) and return a future of its waveforms."""
        folder = Path(self.ctx.folder) / name
        wave_file = folder / f"{name}.txt"
        if wave_file.exists():
            wave_file.unlink()
        deck_text = build(wave_file)
        return self.pool.submit(self._run_and_read, folder, name, deck_text, wave_file, list(names))

    @staticmethod
    def _run_and_read(folder, name, deck_text, wave_file, names):
        log = spicerun.run_deck(folder, name, deck_text)
        return log, spicerun.read_wrdata(wave_file, names)

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def noise_deck(ctx, wave_file):
    common = COMMON_FRACTION * ctx.params["vddq"]
    fins = slicer_fins(Path(ctx.netlist).read_text())
    return f"""input pair noise at the evaluation bias
{ctx.includes()}
* KLU gives wrong .noise results, so the sparse solver is named here
.option sparse
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vcm cm 0 {common:.6f}
Vin inp cm dc 0 ac 1

* The drains are held about 10 mV under vdd, where they start evaluation, by
* noiseless 100 ohm stand-ins. Their current noise is read as voltage.
Ntail tail vdd vss vss nmos_lvt l=20n nfin={fins["Ntail"]}
Ninp midp inp tail vss nmos_lvt l=20n nfin={fins["Ninp"]}
Ninn midn cm tail vss nmos_lvt l=20n nfin={fins["Ninn"]}
Rload_p vdd midp 100 noisy=0
Rload_n vdd midn 100 noisy=0

.control
op
noise v(midp, midn) vin dec 10 1e7 1e13
setplot noise1
wrdata {wave_file} inoise_spectrum
.endc
.end
"""


def ladder_deck(ctx):
    lines = ["VrefDQ ladder levels", ctx.includes().rstrip(),
             "Vddq vddq 0 {vddq}", "Vss vss 0 0"]
    control = [".control", "op"]
    for code in LADDER_CODES:
        bits = [f"c{bit}_{code}" for bit in range(6)]
        for bit, net in enumerate(bits):
            lines.append(f"Vc{bit}_{code} {net} 0 {{vddq*{(code >> bit) & 1}}}")
        lines.append(f"Xladder{code} {' '.join(bits)} {' '.join(bits)} vref{code} vref_low{code} vddq vss vref_ladder")
        control += [f"let level{code} = v(vref{code})", f"print level{code}",
                    f"let low_level{code} = v(vref_low{code})", f"print low_level{code}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def ladder_levels(log, tolerance=1e-4):
    """VrefH at each of LADDER_CODES, with VrefL at the same code held to it within TOLERANCE (V)."""
    found = spicerun.measures(log)
    missing = [code for code in LADDER_CODES if f"level{code}" not in found or f"low_level{code}" not in found]
    if missing:
        raise spicerun.SimulationError(f"no ladder level for code {missing[0]}")
    for code in LADDER_CODES:
        apart = found[f"low_level{code}"] - found[f"level{code}"]
        if abs(apart) > tolerance:
            raise spicerun.SimulationError(f"VrefL sits {apart * 1e3:.2f} mV from VrefH at code {code}")
    return np.array([found[f"level{code}"] for code in LADDER_CODES])


def check_sparse(log):
    if "using sparse" not in log.lower():
        raise spicerun.SimulationError("the noise run did not report the sparse solver")


def characterise(ctx, offsets, workers=WORKERS, statistical=True, low_offsets=False):
    """The slicer and vref parameters of the model at the context's corner.

    OFFSETS(ctx, seeds, workers) gives the offsets in mV of seeded slicer
    copies; the byte's sixteen slicers (offsets_mv, bit 0 rise, bit 0 fall,
    bit 1 rise, ...) take those of seeds 1 to 16, found on one worker of
    this pool. With LOW_OFFSETS the DFE's sixteen low slicers
    (low_offsets_mv, same order) take seeds 17 to 32 on another worker.

    Without STATISTICAL the noise S-curve and the VrefDQ ripple of sixteen
    slicers are left out, with their keys (noise_mv, error_mv): training at
    bit level needs neither, and only the statistical eye does.
    """
    vdd = ctx.params["vdd"]
    vddq = ctx.params["vddq"]
    runs = Runs(ctx, workers)
    try:
        # The pool takes decks in order, so the long ripple deck goes first beside
        # the offset ramp, and the chain that leads to the S-curve follows the ramp.
        if statistical:
            noise = runs.wave("pair_noise", lambda f: noise_deck(ctx, f), ["density"])
        ramp_cycles = ([(OFFSET_RAMP[0], OFFSET_RAMP[0], None)] * LEAD_CYCLES
                       + [(level, level, None) for level in OFFSET_RAMP]
                       + [(level, level, None) for level in OFFSET_RAMP[::-1]])
        ramp = runs.wave("offset_ramp", lambda f: slicer_deck(ctx, "slicer offset ramp", ramp_cycles, f))
        if statistical:
            ripple = runs.wave("vref_ripple", lambda f: ripple_deck(ctx, 1, f, loaded=False, stop=RIPPLE_STOP),
                               RIPPLE_WAVES)

        # The offset search holds one worker for its rounds.
        searches = {"offsets_mv": runs.pool.submit(offsets, ctx, OFFSET_SEEDS, 1)}
        if low_offsets:
            searches["low_offsets_mv"] = runs.pool.submit(offsets, ctx, LOW_OFFSET_SEEDS, 1)

        # offset, from the flips of a rising and a falling ramp
        _, wave = ramp.result()
        _, decided = cycle_decisions(wave, vdd, len(ramp_cycles))
        count = len(OFFSET_RAMP)
        rising = step_point(OFFSET_RAMP, decided[LEAD_CYCLES:LEAD_CYCLES + count], False)
        falling = step_point(OFFSET_RAMP, decided[LEAD_CYCLES + count:][::-1], False)
        offset = 0.5 * (rising + falling)
        spicerun.progress(f"slicer offset {1e3 * offset:.2f} mV, ramp flips {1e3 * rising:.2f} mV rising "
                          f"and {1e3 * falling:.2f} mV falling")

        # sampling instant and aperture, coarse then fine
        flips = {}
        lags = []
        brackets = {weight: COARSE_DELAYS for weight in APERTURE_WEIGHTS}
        for stage in ("coarse", "fine"):
            cycles = [(offset - APERTURE_SPAN / 2,) * 2 + (None,)] * LEAD_CYCLES
            for weight in APERTURE_WEIGHTS:
                before = offset - weight * APERTURE_SPAN
                after = offset + (1 - weight) * APERTURE_SPAN
                cycles += [(before, after, delay) for delay in brackets[weight]]
            _, wave = runs.wave(f"aperture_{stage}", lambda f, c=cycles, n=stage: slicer_deck(
                ctx, f"slicer aperture, {n}", c, f)).result()
            stage_lags, decided = cycle_decisions(wave, vdd, len(cycles))
            lags = stage_lags[LEAD_CYCLES:]
            start = LEAD_CYCLES
            for weight in APERTURE_WEIGHTS:
                delays = brackets[weight]
                flip = step_point(delays, decided[start:start + delays.size], True)
                flips[weight] = flip - stage_lags[start:start + delays.size].mean()
                step = delays[1] - delays[0]
                brackets[weight] = np.linspace(flip - step / 2, flip + step / 2, FINE_POINTS)
                start += delays.size
        sample, aperture = aperture_figures(flips)
        spicerun.progress(f"slicer sampling instant {1e12 * sample:.2f} ps, aperture {1e12 * aperture:.2f} ps, "
                          f"clock pin {1e12 * lags.mean():.1f} ps after the source")

        if statistical:
            # noise used in the S-curve
            log, spectrum = noise.result()
            check_sparse(log)
            density, flat_edge = noise_spectrum(spectrum["time"], spectrum["density"], NOISE_STEP)
            source_rms = density / np.sqrt(2) / np.sqrt(2 * NOISE_STEP)
            expected = density * np.sqrt(0.8 / (2 * aperture))
            levels = offset + SCURVE_SPACING * expected * SCURVE_STEPS
            spicerun.progress(
                f"slicer noise: {1e9 * density:.2f} nV/rtHz input-referred, flat to {flat_edge / 1e9:.0f} GHz; "
                f"seeded PWL of {1e3 * source_rms:.3f} mV rms a {1e12 * NOISE_STEP:.0f} ps sample on each input; "
                f"{1e3 * expected:.3f} mV rms expected over the aperture")

            # S-curve with seeded noise, levels in a fixed shuffled order
            per_deck = SCURVE_DECISIONS // len(SCURVE_SEEDS)
            orders = []
            scurves = []
            for seed in SCURVE_SEEDS:
                rng = np.random.default_rng(seed)
                order = rng.permutation(np.repeat(np.arange(levels.size), per_deck))
                cycles = [(levels[0],) * 2 + (None,)] * LEAD_CYCLES + [(levels[i],) * 2 + (None,) for i in order]
                centres = source_edges(len(cycles)) + lags.mean() + sample
                noise_text = (noise_points(centres, source_rms, rng), noise_points(centres, source_rms, rng))
                orders.append(order)
                scurves.append(runs.wave(f"scurve_{seed}", lambda f, c=cycles, t=noise_text: slicer_deck(
                    ctx, "slicer S-curve with input noise", c, f, noise=t)))

        # clock to output at 5 mV, into the demultiplexer, and the ladder
        toggle_cycles = [(offset - OVERDRIVE, offset - OVERDRIVE, None)] * LEAD_CYCLES + [
            (offset + sign * OVERDRIVE,) * 2 + (None,) for sign in [1, -1] * (DECISION_CYCLES // 2)]
        decision = runs.wave("decision", lambda f: slicer_deck(
            ctx, "slicer decision at 5 mV", toggle_cycles, f, loaded=True))
        settle = runs.wave("vref_settle", lambda f: settling_deck(ctx, f, "10p"), SETTLE_WAVES)
        ladder = runs.submit("vref_levels", ladder_deck(ctx))

        if statistical:
            ones = np.zeros(levels.size)
            totals = np.zeros(levels.size)
            for order, future in zip(orders, scurves):
                _, wave = future.result()
                _, decided = cycle_decisions(wave, vdd, LEAD_CYCLES + order.size)
                np.add.at(ones, order, decided[LEAD_CYCLES:])
                np.add.at(totals, order, 1)
            noise_offset, sigma = probit_fit(levels, ones, totals)
            spicerun.progress("slicer S-curve P(1): " + ", ".join(
                f"{1e3 * (level - offset):+.2f} mV {one / total:.2f}" for level, one, total in zip(levels, ones, totals))
                + f"; probit offset {1e3 * noise_offset:.2f} mV, sigma {1e3 * sigma:.3f} mV")

        measured = {key: np.reshape(search.result(), (len(OFFSET_SEEDS) // 2, 2)).tolist()
                    for key, search in searches.items()}

        _, wave = decision.result()
        decision_time = worst_output_delay(wave["time"], wave["clk"], wave["out"], vdd / 2,
                                           source_edges(LEAD_CYCLES + 1)[-1] - PERIOD / 4)

        # VrefDQ ladder
        low, step = ladder_fit(LADDER_CODES, ladder_levels(ladder.result()), vddq)
        _, wave = settle.result()
        settle_ns = settling_figures(wave, vddq)["ladder_settle_ns"]
        if statistical:
            _, wave = ripple.result()
            tap = vddq * (low + RIPPLE_CODE * step)
            sampled = ripple_samples(wave, vdd, tap, RIPPLE_SETTLED, sample)
            at_decisions = np.concatenate(list(sampled.values()))
    finally:
        runs.close()

    # The offset sigma is computed from the pair's fins, for comparison with the measured offsets.
    offset_sigma = pair_offset_sigma(Path(ctx.netlist).read_text())
    parts = {
        "slicer": {
            "aperture_ps": 1e12 * aperture,
            "sample_ps": 1e12 * sample,
            "decision_ps": 1e12 * decision_time,
            "offset_sigma_mv": 1e3 * offset_sigma,
            **measured,
        },
        "vref": {
            "low_frac": low,
            "step_frac": step,
            "settle_ns": float(settle_ns),
        },
    }
    if statistical:
        parts["slicer"]["noise_mv"] = 1e3 * sigma
        parts["vref"]["error_mv"] = 1e3 * float(np.ptp(at_decisions))
    return parts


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
