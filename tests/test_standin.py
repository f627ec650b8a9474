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


# held cells and slicers

def test_held_lines_keep_the_cell_input_stage_with_its_enable_low():
    rows = standin.held_lines("sh_fall2", "ck_f2", "vdd_load", "0").splitlines()
    devices = [row.split() for row in rows if row.startswith("N")]
    assert len(devices) == 6
    by_name = {fields[0]: fields for fields in devices}
    # the leaf reaches both gates of the enable stage, the enable gate sits at ground
    assert by_name["Nsh_fall2_pg1"][2] == "ck_f2" and by_name["Nsh_fall2_ng1"][2] == "ck_f2"
    assert by_name["Nsh_fall2_pg2"][1:3] == ["sh_fall2_x", "0"]
    assert by_name["Nsh_fall2_ng2"][1:4] == ["sh_fall2_ng", "0", "0"]
    assert [by_name[name][-1] for name in ("Nsh_fall2_pg1", "Nsh_fall2_ng1", "Nsh_fall2_pa", "Nsh_fall2_na")] == [
        "nfin=3", "nfin=4", "nfin=3", "nfin=2"]


def test_held_schedule_toggles_dq_then_steps_vref_at_both_dq_levels():
    edges, dq, ref, stop = standin.held_schedule(0.7, 0.5)
    cycles, hold = standin.HELD_CYCLES, standin.HELD_HOLD
    assert [rising for _, rising in edges["dq"][:2 * cycles]] == [True, False] * cycles
    t = np.arange(0, stop, 0.5e-12)
    dq_wave = np.interp(t, *zip(*dq))
    ref_wave = np.interp(t, *zip(*ref))
    # VrefL holds while DQ toggles, and DQ holds while VrefL steps
    for phase, level in (("ref_low", 0.0), ("ref_high", 0.7)):
        for at, _ in edges[phase]:
            assert np.interp(at, t, dq_wave) == pytest.approx(level)
    first_ref = edges["ref_low"][0][0]
    assert np.ptp(ref_wave[t < first_ref - standin.EDGE]) == 0.0
    assert ref_wave.min() == pytest.approx(0.5 - standin.HELD_STEP)
    assert ref_wave.max() == pytest.approx(0.5 + standin.HELD_STEP)
    assert stop == pytest.approx(edges["ref_high"][-1][0] + 2 * hold)


def held_wave(dq_f=0.9e-15, vref_f=0.6e-15, clock=0.0, vddq=0.665, level=0.5, step=0.5e-12):
    """What a held-slicer run gives with linear capacitors DQ_F and VREF_F in place of the slicer."""
    _, dq, ref, stop = standin.held_schedule(vddq, level)
    t = np.arange(0, stop + 5e-12, step)
    dq_wave = np.interp(t, *zip(*dq))
    ref_wave = np.interp(t, *zip(*ref))
    return {"time": t, "in_held": square(t, 200e-12, 250e-12, 125e-12, pulses=40),
            "clk": np.full_like(t, clock), "dq": dq_wave, "ref": ref_wave,
            "i(vq_dq)": dq_f * np.gradient(dq_wave, t), "i(vq_ref)": vref_f * np.gradient(ref_wave, t),
            "i(vdd_slicer)": np.full_like(t, -1e-9)}


def test_held_figures_give_a_linear_capacitor_its_value():
    found = standin.held_figures(held_wave(), VDD, 0.665, 0.5)
    assert found["dq_f"] == pytest.approx(0.9e-15, rel=0.02)
    assert found["vref_f"] == pytest.approx(0.6e-15, rel=0.02)
    # 1 nA from 0.7 V for a UI
    assert found["energy_j"] == pytest.approx(0.7 * 1e-9 * standin.UI, rel=1e-3)
    assert found["clock_v"] == 0.0


def test_held_figures_follow_a_doubled_capacitor_and_keep_dq_and_vref_apart():
    single = standin.held_figures(held_wave(0.9e-15, 0.6e-15), VDD, 0.665, 0.5)
    double = standin.held_figures(held_wave(1.8e-15, 0.6e-15), VDD, 0.665, 0.5)
    assert double["dq_f"] == pytest.approx(2 * single["dq_f"], rel=1e-6)
    assert double["vref_f"] == pytest.approx(single["vref_f"], rel=1e-6)
    swapped = standin.held_figures(held_wave(0.6e-15, 0.9e-15), VDD, 0.665, 0.5)
    assert swapped["dq_f"] == pytest.approx(0.6e-15, rel=0.02) and swapped["vref_f"] == pytest.approx(0.9e-15, rel=0.02)


def test_held_figures_refuse_a_sign_flip_a_clock_that_runs_and_a_short_run():
    wave = held_wave()
    wave["i(vq_dq)"] = -wave["i(vq_dq)"]
    with pytest.raises(spicerun.SimulationError):
        standin.held_figures(wave, VDD, 0.665, 0.5)
    with pytest.raises(spicerun.SimulationError, match="clock"):
        standin.held_figures(held_wave(clock=0.2), VDD, 0.665, 0.5)
    wave = held_wave()
    short = wave["time"] < 5e-9
    with pytest.raises(spicerun.SimulationError, match="stopped"):
        standin.held_figures({name: values[short] for name, values in wave.items()}, VDD, 0.665, 0.5)
    wave = held_wave()
    wave["in_held"] = np.zeros_like(wave["time"])
    with pytest.raises(spicerun.SimulationError, match="toggle"):
        standin.held_figures(wave, VDD, 0.665, 0.5)


def test_held_slicer_fails_on_a_missing_or_garbled_output(tmp_path, monkeypatch):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    monkeypatch.setattr(standin.spicerun, "run_deck", lambda folder, name, text, timeout=1800: "")
    with pytest.raises((spicerun.SimulationError, OSError, ValueError)):
        standin.held_slicer(ctx, 0.5, folder=tmp_path / "missing")

    def garbled(folder, name, text, timeout=1800):
        (Path(folder) / f"{name}.txt").write_text("0.0 0.1 0.0\n1e-12 nan\n")
        return ""

    monkeypatch.setattr(standin.spicerun, "run_deck", garbled)
    (tmp_path / "garbled").mkdir()
    with pytest.raises((spicerun.SimulationError, ValueError)):
        standin.held_slicer(ctx, 0.5, folder=tmp_path / "garbled")


def test_held_deck_clocks_its_slicer_through_a_held_cell(tmp_path):
    ctx = spicerun.Context(folder=tmp_path, corner="tt", cells=[])
    text, columns = standin.held_deck(ctx, "held_slicer", 0.5)
    rows = text.splitlines()
    cell = next(row for row in rows if row.startswith("Xcell ")).split()
    # mid code, enable at ground, output on the slicer's clock
    assert cell[1] == "in_held" and cell[2:8] == ["0", "0", "0", "0", "0", "vdd"] and cell[8:10] == ["0", "clk"]
    assert "Xslicer dq ref clk outp outn vdd_slicer 0 slicer" in rows
    assert "Vq_dq dq_src dq 0" in rows and "Vq_ref ref_src ref 0" in rows
    assert columns == ["in_held", "clk", "dq", "ref", "i(vq_dq)", "i(vq_ref)", "i(vdd_slicer)"]
    text, _ = standin.held_deck(ctx, "held_cap", 0.5, load=["Cdq dq 0 1f", "Cref ref 0 1f"])
    assert "Xslicer" not in text and "Cdq dq 0 1f" in text.splitlines()
