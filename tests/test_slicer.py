import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import demux  # noqa: E402
import slicer  # noqa: E402
import spicerun  # noqa: E402


# decision offsets

def ripple_wave(early, late):
    """Clock rising at 100 ps in every 250 ps, Vref EARLY mV up for 10 ps after it, then LATE."""
    time = np.arange(0.0, 3000e-12, 0.5e-12)
    phase = (time - 100e-12) % 250e-12
    clk = np.where((phase < 125e-12) & (time >= 100e-12), 0.7, 0.0)
    vref = 0.6 + np.where(phase < 10e-12, early, np.where(phase < 125e-12, late, 0.0)) * 1e-3
    return time, vref, clk


def test_decision_offsets_known_answer():
    time, vref, clk = ripple_wave(-2.0, 0.5)
    early = slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 0.0, 5e-12)
    late = slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 0.0, 40e-12)
    assert early == pytest.approx(-2e-3, abs=1e-6)
    assert late == pytest.approx(0.5e-3, abs=1e-6)
    assert early.size == 12


def test_decision_offsets_uses_the_rising_edge():
    # Sampling after the falling edge would see the precharge level of zero
    time, vref, clk = ripple_wave(0.0, 1.0)
    sampled = slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 0.0, 40e-12)
    assert sampled == pytest.approx(1e-3, abs=1e-6)
    inverted = slicer.decision_offsets(time, vref, 0.7 - clk, 0.35, 0.6, 0.0, 40e-12)
    assert inverted == pytest.approx(0.0, abs=1e-6)


def test_decision_offsets_too_few_edges_or_garbled_raises():
    time, vref, clk = ripple_wave(-2.0, 0.5)
    with pytest.raises(ValueError):
        slicer.decision_offsets(time, vref, clk, 0.35, 0.6, 2.5e-9, 5e-12)
    with pytest.raises(ValueError):
        slicer.decision_offsets(time, vref, clk[:-1], 0.35, 0.6, 0.0, 5e-12)
    with pytest.raises(ValueError):
        slicer.decision_offsets(time, vref, np.zeros_like(clk), 0.35, 0.6, 0.0, 5e-12)


# transistor bench

def test_neutralisation_halves_the_kick_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=slicer.CELLS)
    figures = slicer.measure_kickback(ctx, 1) | slicer.measure_kickback(ctx, 0)
    assert figures["kick_peak_mv_kn1"] < 0.5 * figures["kick_peak_mv_kn0"]
    assert figures["kick_peak_mv_kn0"] > 1.0
    for label in demux.AMPLITUDES:
        assert 5 < figures[f"decision_ps_{label}_kn1"] < 60


# flip finder

def test_step_point_known_answer():
    x = np.arange(11.0)
    assert slicer.step_point(x, x <= 4, True) == pytest.approx(4.5)
    assert slicer.step_point(x, x > 6, False) == pytest.approx(6.5)


def test_step_point_swapped_direction_raises():
    # an early step must give the new level, so a curve that turns the other way is a fault
    x = np.arange(11.0)
    with pytest.raises(ValueError):
        slicer.step_point(x, x > 4, True)
    with pytest.raises(ValueError):
        slicer.step_point(x, x <= 6, False)


@pytest.mark.parametrize("decisions", [
    [True] * 11,
    [False] * 11,
    [True, True, False, True, False, False, False, False, False, False, False],
], ids=["never", "never_other", "twice"])
def test_step_point_without_one_flip_raises(decisions):
    with pytest.raises(ValueError):
        slicer.step_point(np.arange(11.0), np.array(decisions), True)


def test_step_point_garbled_raises():
    x = np.arange(11.0)
    with pytest.raises(ValueError):
        slicer.step_point(x[:-1], x <= 4, True)
    with pytest.raises(ValueError):
        slicer.step_point(x, (x <= 4).astype(float), True)
    with pytest.raises(ValueError):
        slicer.step_point(x[::-1], x <= 4, True)
    with pytest.raises(ValueError):
        slicer.step_point([], np.array([], dtype=bool), True)


# S-curve fit

def expected_counts(levels, offset, sigma, total):
    ones = np.round(total * stats.norm.cdf((np.asarray(levels) - offset) / sigma))
    return ones, np.full(len(levels), total)


@pytest.mark.parametrize("offset, sigma", [(0.7e-3, 1.5e-3), (-0.7e-3, 1.5e-3), (0.7e-3, 0.75e-3)])
def test_probit_fit_known_answer(offset, sigma):
    levels = np.arange(-3, 4) * 1e-3
    ones, totals = expected_counts(levels, offset, sigma, 100000)
    found_offset, found_sigma = slicer.probit_fit(levels, ones, totals)
    assert found_offset == pytest.approx(offset, abs=0.01e-3)
    assert found_sigma == pytest.approx(sigma, rel=0.01)


def test_probit_fit_on_sampled_decisions():
    # 7 levels of 100 decisions, as a bench would draw them
    rng = np.random.default_rng(3)
    levels = np.linspace(-3e-3, 3e-3, 7)
    totals = np.full(7, 100)
    ones = rng.binomial(totals, stats.norm.cdf((levels - 0.4e-3) / 1.2e-3))
    offset, sigma = slicer.probit_fit(levels, ones, totals)
    assert offset == pytest.approx(0.4e-3, abs=0.3e-3)
    assert sigma == pytest.approx(1.2e-3, rel=0.25)


def test_probit_fit_falling_curve_raises():
    levels = np.arange(-3, 4) * 1e-3
    ones, totals = expected_counts(levels, 0.0, 1.5e-3, 100)
    with pytest.raises(ValueError):
        slicer.probit_fit(levels, ones[::-1], totals)


@pytest.mark.parametrize("ones, totals", [
    ([0, 0, 0, 50, 100, 100, 100], [100] * 7),
    ([0, 0, 0, 100, 100, 100, 100], [100] * 7),
    ([0, 2, 30, 50, 101, 98, 100], [100] * 7),
    ([0, 2, -1, 50, 70, 98, 100], [100] * 7),
    ([0, 2, 30.5, 50, 70, 98, 100], [100] * 7),
    ([0, 2, 30, 50, 70, 98, 100], [100] * 7 + [100]),
    ([0, 2, 30, np.nan, 70, 98, 100], [100] * 7),
    ([0, 2, 30, 50, 70, 98, 0], [100] * 6 + [0]),
], ids=["one_inside", "step", "over", "negative", "fraction", "length", "nan", "empty_level"])
def test_probit_fit_garbled_raises(ones, totals):
    with pytest.raises(ValueError):
        slicer.probit_fit(np.arange(-3, 4) * 1e-3, ones, totals)


# aperture

def test_aperture_figures_known_answer():
    sample, aperture = slicer.aperture_figures({0.9: 1e-12, 0.5: 3e-12, 0.1: 6e-12})
    assert sample == pytest.approx(3e-12)
    assert aperture == pytest.approx(5e-12)


def test_aperture_figures_swapped_or_missing_raises():
    with pytest.raises(ValueError):
        slicer.aperture_figures({0.9: 6e-12, 0.5: 3e-12, 0.1: 1e-12})
    with pytest.raises(ValueError):
        slicer.aperture_figures({0.9: 1e-12, 0.1: 6e-12})
    with pytest.raises(ValueError):
        slicer.aperture_figures({0.9: 1e-12, 0.5: np.nan, 0.1: 6e-12})


def synthetic_cycles(lags, decisions, vdd=0.7):
    """Clock pins LAGS behind each source edge, output high or low in each cycle."""
    count = len(lags)
    time = np.arange(0.0, slicer.CLOCK_START + slicer.PERIOD * (count + 1), 0.25e-12)
    clock = np.zeros_like(time)
    out = np.zeros_like(time)
    for edge, lag, decided in zip(slicer.source_edges(count), lags, decisions):
        high = (time >= edge + lag - 5e-12) & (time < edge + lag + 120e-12)
        ramp = np.clip((time - (edge + lag - 5e-12)) / 10e-12, 0, 1)
        clock = np.where(high, vdd * ramp, clock)
        after = (time >= edge + lag + 30e-12) & (time < edge + slicer.PERIOD + lag + 30e-12)
        out = np.where(after, vdd if decided else 0.0, out)
    return {"time": time, "clk": clock, "out": out}


def test_cycle_decisions_known_answer():
    lags = [12e-12, 15e-12, 12e-12, 20e-12]
    decisions = [True, False, False, True]
    found_lags, found = slicer.cycle_decisions(synthetic_cycles(lags, decisions), 0.7, 4)
    assert found_lags == pytest.approx(lags, abs=0.1e-12)
    assert list(found) == decisions


def test_cycle_decisions_unresolved_or_missing_clock_raises():
    wave = synthetic_cycles([12e-12] * 4, [True, False, True, False])
    wave["out"] = np.full_like(wave["time"], 0.35)
    with pytest.raises(ValueError):
        slicer.cycle_decisions(wave, 0.7, 4)
    wave = synthetic_cycles([12e-12] * 4, [True, False, True, False])
    with pytest.raises(ValueError):
        slicer.cycle_decisions(wave, 0.7, 6)


def test_input_points_place_the_step():
    common = 0.5
    cycles = [(-5e-3, -5e-3, None), (-18e-3, 2e-3, 30e-12), (-18e-3, 2e-3, -10e-12)]
    text = slicer.input_points(cycles, common)
    values = np.array(text.replace("p", "").split(), dtype=float).reshape(-1, 2)
    time, volts = values[:, 0] * 1e-12, values[:, 1]
    edges = slicer.source_edges(3)
    assert np.interp(edges[0], time, volts) == pytest.approx(common - 5e-3)
    assert np.interp(edges[1] + 30e-12, time, volts) == pytest.approx(common - 8e-3)
    assert np.interp(edges[1] + 20e-12, time, volts) == pytest.approx(common - 18e-3)
    assert np.interp(edges[1] + 40e-12, time, volts) == pytest.approx(common + 2e-3)
    assert np.interp(edges[2] - 10e-12, time, volts) == pytest.approx(common - 8e-3)


# decision time

def toggling_output(delays):
    time = np.arange(0.0, 2.5e-9, 0.25e-12)
    edges = 100e-12 + 250e-12 * np.arange(len(delays))
    clock = np.zeros_like(time)
    out = np.zeros_like(time)
    level = 0.0
    for edge, delay in zip(edges, delays):
        clock[(time >= edge) & (time < edge + 125e-12)] = 0.7
        level = 0.7 - level
        out[time >= edge + delay] = level
    return time, clock, out


@pytest.mark.parametrize("delays", [[30e-12, 40e-12] * 4, [40e-12, 30e-12] * 4])
def test_worst_output_delay_picks_the_longest(delays):
    time, clock, out = toggling_output(delays)
    assert slicer.worst_output_delay(time, clock, out, 0.35, 0.0) == pytest.approx(40e-12, abs=0.5e-12)


def test_worst_output_delay_missing_toggle_raises():
    time, clock, out = toggling_output([30e-12] * 8)
    out[time > 1.2e-9] = out[np.searchsorted(time, 1.2e-9)]
    with pytest.raises(ValueError):
        slicer.worst_output_delay(time, clock, out, 0.35, 0.0)


# noise

def rolling_density(corner):
    frequency = np.logspace(7, 13, 61)
    return frequency, 5e-9 / np.sqrt(1 + (frequency / corner) ** 2)


def test_noise_spectrum_known_answer():
    frequency, density = rolling_density(3e11)
    flat, edge = slicer.noise_spectrum(frequency, density, 2e-12)
    assert flat == pytest.approx(5e-9, rel=0.01)
    assert 3e11 <= edge <= 3e11 * 10 ** 0.1


def test_noise_spectrum_source_band_above_flat_band_raises():
    frequency, density = rolling_density(3e11)
    with pytest.raises(ValueError):
        slicer.noise_spectrum(frequency, density, 1e-12)


def test_noise_spectrum_garbled_raises():
    frequency, density = rolling_density(3e11)
    with pytest.raises(ValueError):
        slicer.noise_spectrum(frequency, np.full_like(frequency, 5e-9), 1e-12)
    with pytest.raises(ValueError):
        slicer.noise_spectrum(frequency, -density, 1e-12)
    with pytest.raises(ValueError):
        slicer.noise_spectrum(frequency[::-1], density, 1e-12)
    with pytest.raises(ValueError):
        slicer.noise_spectrum(frequency[:20], density[:20], 1e-12)


def noise_values(text):
    values = np.array(text.replace("p", "").split(), dtype=float).reshape(-1, 2)
    return values[:, 0] * 1e-12, values[:, 1]


def test_noise_points_inside_windows_only():
    centres = 200e-12 + 250e-12 * np.arange(400)
    time, volts = noise_values(slicer.noise_points(centres, 2e-3, np.random.default_rng(1)))
    near = np.min(np.abs(time[:, None] - centres[None, :]), axis=1)
    assert np.all(near[volts != 0] <= max(-slicer.NOISE_WINDOW[0], slicer.NOISE_WINDOW[1]))
    inner = volts[(time > centres[0]) & (volts != 0)]
    assert np.std(inner) == pytest.approx(2e-3, rel=0.05)
    assert np.all(np.diff(time) > 0)


def test_noise_points_fixed_seed():
    centres = 200e-12 + 250e-12 * np.arange(10)
    first = slicer.noise_points(centres, 2e-3, np.random.default_rng(5))
    assert first == slicer.noise_points(centres, 2e-3, np.random.default_rng(5))
    assert first != slicer.noise_points(centres, 2e-3, np.random.default_rng(6))


def test_noise_points_garbled_raises():
    with pytest.raises(ValueError):
        slicer.noise_points([200e-12, 210e-12], 2e-3, np.random.default_rng(1))
    with pytest.raises(ValueError):
        slicer.noise_points([5e-12, 300e-12], 2e-3, np.random.default_rng(1))
    with pytest.raises(ValueError):
        slicer.noise_points([200e-12], 0.0, np.random.default_rng(1))
    with pytest.raises(ValueError):
        slicer.noise_points([], 2e-3, np.random.default_rng(1))


# offset sigma from the sizing

PAIR = """* test
.subckt slicer inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=12
Ninp midp inp tail vss nmos_lvt l=20n nfin={inp}
Ninn midn inn tail vss nmos_lvt l=20n nfin={inn}
.ends slicer
"""


def test_pair_offset_sigma_known_answer():
    assert slicer.pair_offset_sigma(PAIR.format(inp=10, inn=10)) == pytest.approx(15e-3 / np.sqrt(5))
    assert slicer.pair_offset_sigma(PAIR.format(inp=10, inn=40)) == pytest.approx(15e-3 * np.sqrt(0.125))
    assert slicer.pair_offset_sigma(PAIR.format(inp=40, inn=10)) == pytest.approx(15e-3 * np.sqrt(0.125))


def test_pair_offset_sigma_missing_device_raises():
    with pytest.raises(ValueError):
        slicer.pair_offset_sigma(PAIR.format(inp=10, inn=10).replace("Ninn", "Nother"))
    with pytest.raises(ValueError):
        slicer.pair_offset_sigma(PAIR.format(inp=10, inn=10).replace(".subckt slicer", ".subckt other"))
    with pytest.raises(ValueError):
        slicer.pair_offset_sigma(PAIR.format(inp=0, inn=10))


def test_slicer_fins_known_answer():
    assert slicer.slicer_fins(PAIR.format(inp=10, inn=12)) == {"Ntail": 12, "Ninp": 10, "Ninn": 12}
    with pytest.raises(ValueError):
        slicer.slicer_fins(PAIR.format(inp=10, inn=10).replace("Ntail", "Nfoot"))


# ladder line

def test_ladder_fit_known_answer():
    codes = np.array([0, 21, 42, 63])
    volts = 0.665 * (0.45 + codes * 0.5 / 63)
    low, step = slicer.ladder_fit(codes, volts, 0.665)
    assert low == pytest.approx(0.45, abs=1e-6)
    assert step == pytest.approx(0.5 / 63, rel=1e-6)
    assert slicer.ladder_fit(codes[::-1], volts[::-1], 0.665) == pytest.approx((low, step))


def test_ladder_fit_garbled_raises():
    codes = np.array([0, 21, 42, 63])
    volts = 0.7 * (0.45 + codes * 0.5 / 63)
    with pytest.raises(ValueError):
        slicer.ladder_fit(codes, volts[::-1], 0.7)
    with pytest.raises(ValueError):
        slicer.ladder_fit([21, 21], volts[:2], 0.7)
    with pytest.raises(ValueError):
        slicer.ladder_fit(codes, volts[:3], 0.7)
    bent = volts.copy()
    bent[1] += 0.7 * 2 * 0.5 / 63
    with pytest.raises(ValueError):
        slicer.ladder_fit(codes, bent, 0.7)
    with pytest.raises(ValueError):
        slicer.ladder_fit(codes, np.where(codes == 42, np.nan, volts), 0.7)


# both spines of the ladder

def spine_steps(tau_high, tau_low, vddq=0.7):
    """VrefH stepping from code 0 to 63 and VrefL from 63 to 0 at 2 ns, each with its own time constant."""
    time = np.arange(0.0, 32e-9, 10e-12)
    bottom, top = vddq * 0.45, vddq * 0.95
    after = np.clip(time - 2e-9, 0.0, None)
    return {"time": time,
            "vref": top + (bottom - top) * np.exp(-after / tau_high),
            "vref_low": bottom + (top - bottom) * np.exp(-after / tau_low),
            "supply": np.full_like(time, -139e-6)}


def test_settling_figures_take_the_slower_spine_in_either_order():
    # half a step of a full-scale step is ln(2 * 63) = 4.84 time constants away
    found = slicer.settling_figures(spine_steps(2e-9, 3e-9), 0.7)
    assert found["ladder_settle_high_ns"] == pytest.approx(2 * np.log(126), abs=0.02)
    assert found["ladder_settle_low_ns"] == pytest.approx(3 * np.log(126), abs=0.02)
    assert found["ladder_settle_ns"] == found["ladder_settle_low_ns"]
    swapped = slicer.settling_figures(spine_steps(3e-9, 2e-9), 0.7)
    assert swapped["ladder_settle_ns"] == swapped["ladder_settle_high_ns"] == pytest.approx(3 * np.log(126), abs=0.02)
    assert found["ladder_current_ua"] == pytest.approx(139.0)


def test_settling_figures_refuse_a_spine_that_never_arrives():
    wave = spine_steps(2e-9, 3e-9)
    wave["vref_low"] = np.full_like(wave["time"], 0.7 * 0.95)
    with pytest.raises(ValueError):
        slicer.settling_figures(wave, 0.7)


def levels_log(apart=0.0):
    lines = []
    for code in slicer.LADDER_CODES:
        level = 0.7 * (0.45 + code * 0.5 / 63)
        lines += [f"level{code} = {level:.6e}", f"low_level{code} = {level + apart:.6e}"]
    return "\n".join(lines) + "\n"


def test_ladder_levels_hold_vrefl_to_vrefh_at_each_code():
    levels = slicer.ladder_levels(levels_log())
    assert levels == pytest.approx(0.7 * (0.45 + np.array(slicer.LADDER_CODES) * 0.5 / 63))
    with pytest.raises(spicerun.SimulationError):
        slicer.ladder_levels(levels_log(apart=0.5e-3))
    with pytest.raises(spicerun.SimulationError):
        lines = levels_log().splitlines()
        slicer.ladder_levels("\n".join(line for line in lines if not line.startswith("low_level21")))


def test_settling_deck_steps_the_two_trees_opposite_ways(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=slicer.CELLS)
    deck = slicer.settling_deck(ctx, tmp_path / "settle.txt")
    assert "Xladder h0 h1 h2 h3 h4 h5 l0 l1 l2 l3 l4 l5 vref vref_low vddq vss vref_ladder" in deck
    assert "Vh5 h5_src 0 pwl(0 {vdd*0} 2000p {vdd*0} 2030p {vdd*1})" in deck
    assert "Vl5 l5_src 0 pwl(0 {vdd*1} 2000p {vdd*1} 2030p {vdd*0})" in deck


# input pair noise on transistors

def test_pair_noise_density_tt(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=slicer.CELLS)
    wave_file = tmp_path / "noise.txt"
    log = ctx.run("pair_noise", slicer.noise_deck(ctx, wave_file))
    slicer.check_sparse(log)
    spectrum = spicerun.read_wrdata(wave_file, ["density"])
    flat, edge = slicer.noise_spectrum(spectrum["time"], spectrum["density"], slicer.NOISE_STEP)
    # 8kT gamma / gm of a 10-fin pair near 100 uA a side
    assert 2e-9 < flat < 15e-9
    assert edge > 1 / (2 * slicer.NOISE_STEP)


def test_check_sparse_refuses_a_klu_log():
    with pytest.raises(spicerun.SimulationError):
        slicer.check_sparse("Using KLU as Direct Linear Solver\n")
