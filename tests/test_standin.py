import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import spicerun  # noqa: E402
import standin  # noqa: E402

VDD = 0.7


def setting(delay=150e-12, offset=0.0):
    return {"delay_s": delay, "offset_v": offset}


# the line and its text

def test_sections_are_at_most_ten_picoseconds_and_sum_to_the_delay():
    assert standin.sections(150e-12) == (15, pytest.approx(10e-12))
    count, tau = standin.sections(155e-12)
    assert count == 16 and count * tau == pytest.approx(155e-12)
    assert standin.sections(3e-12) == (1, pytest.approx(3e-12))
    for delay in (0.0, -5e-12, float("nan")):
        with pytest.raises(ValueError):
            standin.sections(delay)


def test_lines_hold_the_input_stage_the_offset_a_matched_line_and_a_four_transistor_driver():
    text = standin.lines("sd_rise3", "ck_r3", "clk_r3", "vdd_load", "0", setting(95e-12, -0.0125))
    rows = text.splitlines()
    # the cell's enable gate on the leaf, as the cell has it
    assert rows[1].split()[:6] == ["Nsd_rise3_pg1", "sd_rise3_x", "ck_r3", "vdd_load", "vdd_load", "pmos_lvt"]
    assert rows[3].split()[:6] == ["Nsd_rise3_ng1", "sd_rise3_x", "ck_r3", "sd_rise3_ng", "0", "nmos_lvt"]
    assert "Bsd_rise3_copy sd_rise3_e 0 V = 2*(v(ck_r3) - v(0) + -0.012500)" in rows
    inductors = [row for row in rows if row.startswith("Lsd_rise3_")]
    capacitors = [row for row in rows if row.startswith("Csd_rise3_") and row.split()[0][-1].isdigit()]
    assert len(inductors) == len(capacitors) == 10
    # each section: L = Z0 tau, C = tau / Z0, so its delay sqrt(LC) is tau and the ten sum to 95 ps
    tau = float(inductors[0].split()[3]) / standin.Z0
    assert float(capacitors[0].split()[3]) == pytest.approx(tau / standin.Z0)
    assert 10 * tau == pytest.approx(95e-12)
    assert "Rsd_rise3_s sd_rise3_e sd_rise3_l0 50" in rows and "Rsd_rise3_t sd_rise3_l10 0 50" in rows
    devices = [row for row in rows if row.startswith("N")]
    assert len(devices) == 10
    assert devices[-2].split()[1] == "clk_r3" and devices[-1].split()[1] == "clk_r3"
    assert devices[-4].split()[2] == "sd_rise3_l10"


def test_lines_refuse_a_wild_offset_or_no_delay():
    for bad in (setting(offset=0.5), setting(offset=float("nan")), setting(delay=0.0)):
        with pytest.raises(ValueError):
            standin.lines("s", "a", "b", "vdd", "0", bad)


# measurements

def square(t, first, period, high, edge=10e-12, pulses=10, level=VDD):
    """A clock of PULSES pulses from FIRST, each rising edge centred on its time, linear edges of EDGE."""
    v = np.zeros_like(t)
    for index in range(pulses):
        rise = first + index * period
        v = np.maximum(v, np.clip(np.minimum((t - rise) / edge + 0.5, (rise + high - t) / edge + 0.5), 0, 1))
    return v * level


def test_edge_delays_known_answer_keeps_rise_and_fall_apart():
    t = np.arange(0, 3e-9, 0.5e-12)
    leaf = square(t, 200e-12, 250e-12, 125e-12)
    # output rises 60 ps and falls 70 ps after the leaf
    out = square(t, 260e-12, 250e-12, 135e-12)
    rise, fall = standin.edge_delays(t, leaf, out, VDD, "known")
    assert rise == pytest.approx(60e-12, abs=0.01e-12)
    assert fall == pytest.approx(70e-12, abs=0.01e-12)


def test_edge_delays_refuse_a_spread_a_missing_edge_and_too_few_pulses():
    t = np.arange(0, 3e-9, 0.5e-12)
    leaf = square(t, 200e-12, 250e-12, 125e-12)
    wobbly = square(t, 260e-12, 250e-12, 135e-12)
    wobbly[(t > 1.95e-9) & (t < 2.1e-9)] = 0.0  # one pulse cut short
    with pytest.raises(spicerun.SimulationError):
        standin.edge_delays(t, leaf, wobbly, VDD, "wobbly")
    early = t < 1.0e-9
    with pytest.raises(spicerun.SimulationError):
        standin.edge_delays(t, leaf, np.where(early, square(t, 260e-12, 250e-12, 135e-12), 0.0), VDD, "stops")
    with pytest.raises(spicerun.SimulationError):
        standin.edge_delays(t, square(t, 200e-12, 250e-12, 125e-12, pulses=3), leaf, VDD, "short")


def test_input_charge_known_answer():
    t = np.arange(0, 3e-9, 0.2e-12)
    leaf = square(t, 200e-12, 250e-12, 125e-12, edge=20e-12)
    current = 0.4e-15 * np.gradient(leaf, t)
    assert standin.input_charge(t, leaf, current, VDD, "known") == pytest.approx(0.4e-15, rel=0.01)
    # a current of the wrong sign is not a capacitor
    with pytest.raises(spicerun.SimulationError):
        standin.input_charge(t, leaf, -current, VDD, "sign")


# settings

def linear_sweep(rise_at_zero=12e-12, fall_at_zero=15e-12, slope=-25e-12, delay=standin.D0):
    """A stand-in whose rising delay falls and whose falling delay rises with the offset, SLOPE s a volt each."""
    offsets = np.array(standin.OFFSETS)
    rises = delay + rise_at_zero + slope * offsets
    falls = delay + fall_at_zero - slope * offsets
    return offsets, rises, falls


def test_solve_known_answer():
    fit = standin.fit_offset(*linear_sweep())
    # wanted: the rise and the fall both 100 ps after the leaf
    delay, offset = standin.solve(100e-12, 100e-12, fit)
    # fall - rise = 3 ps - 2 * (-25 ps/V) * offset = 0  ->  offset = -0.06 V
    assert offset == pytest.approx(-0.06, abs=1e-4)
    assert delay == pytest.approx(100e-12 - 12e-12 - 25e-12 * 0.06, abs=0.01e-12)
    # the edges in the other order give the other sign
    _, other = standin.solve(100e-12, 106e-12, fit)
    assert other == pytest.approx(0.06, abs=1e-4)


def test_solve_refuses_an_asymmetry_beyond_the_sweep():
    fit = standin.fit_offset(*linear_sweep())
    with pytest.raises(ValueError):
        standin.solve(100e-12, 130e-12, fit)
    with pytest.raises(ValueError):
        standin.fit_offset([0.0, 0.1], [1e-10, 1e-10], [1e-10, 1e-10])


def test_correct_takes_out_both_errors_of_a_linear_stand_in():
    fit = standin.fit_offset(*linear_sweep())
    start = setting(120e-12, 0.02)
    # the stand-in came 0.4 ps late on its rise and 0.2 ps early on its fall
    moved = standin.correct(start, 0.4e-12, -0.2e-12, fit)
    rise_before = start["delay_s"] + np.polyval(fit[0], start["offset_v"])
    fall_before = start["delay_s"] + np.polyval(fit[1], start["offset_v"])
    rise_after = moved["delay_s"] + np.polyval(fit[0], moved["offset_v"])
    fall_after = moved["delay_s"] + np.polyval(fit[1], moved["offset_v"])
    assert rise_after == pytest.approx(rise_before - 0.4e-12, abs=1e-16)
    assert fall_after == pytest.approx(fall_before + 0.2e-12, abs=1e-16)


def test_calibrate_refuses_codes_off_the_cell(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    for codes in ([], [64], [-1]):
        with pytest.raises(ValueError):
            standin.calibrate(ctx, codes)


def test_deck_gives_every_unit_a_leaf_and_a_slicer(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    text, columns = standin.deck(ctx, "cal", [5, 40], [setting()])
    assert text.count("deskew\n") == 2 and "Xcell_k0 x_k0 vdd 0 vdd 0 0 0 vdd out_k0 vdd 0 deskew" in text
    assert "Xcell_k1 x_k1 0 0 0 vdd 0 vdd vdd out_k1 vdd 0 deskew" in text
    assert text.count(" slicer\n") == 3
    assert "Vq2 in_k2 x_k2 0" in text and "Ns2_pg1 s2_x x_k2 vdd vdd" in text
    assert columns == ["in_k0", "out_k0", "i(vq0)", "in_k1", "out_k1", "i(vq1)", "in_k2", "out_k2", "i(vq2)"]
