import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "ibis"))
sys.path.insert(0, str(ROOT / "bench"))
import channel  # noqa: E402
import ibis_file  # noqa: E402
import spicerun  # noqa: E402
import write_eye  # noqa: E402

CALIBRATED = ROOT / "ibis" / "nisdq_cal.ibs"
VDDQ = 0.7
OHM = 34.0
VOLTS = np.linspace(-0.735, 1.47, 64)
TIMES = np.arange(0.0, 250e-12, 2.5e-12)
RAMP = np.clip((TIMES - 20e-12) / 30e-12, 0.0, 1.0)


def linear_driver(ohm=OHM, c_comp=200e-15):
    """A driver of two equal resistors whose weights ramp in 30 ps: a Thevenin source of ku * VDDQ behind OHM."""
    return write_eye.IbisDriver(VDDQ, c_comp, VOLTS, -VOLTS / ohm, VOLTS / ohm, TIMES,
                                {"rising": RAMP, "falling": 1 - RAMP}, {"rising": 1 - RAMP, "falling": RAMP})


def emf_of(bits, t, ramp=RAMP):
    """ku * VDDQ of the linear driver at T."""
    weight = np.zeros(t.size)
    for index, edge in write_eye.edges_of(bits):
        start = index * write_eye.UI - write_eye.INPUT_EDGE / 2
        after = t >= start
        weight[after] = np.interp(t[after] - start, TIMES, ramp if edge == "rising" else 1 - ramp)
    return weight * VDDQ


# levels

def test_settled_levels_follow_the_resistive_divider():
    bits = [0] * 24 + [1] * 96
    t, pin, pad = write_eye.write_waveform(linear_driver(), bits, [1] * 120, [1] * 120, 120 * write_eye.UI)
    series = OHM + channel.dc_resistance()
    low = VDDQ * series / (series + write_eye.RECEIVER_OHM)
    assert pin[t < 0.1e-9].mean() == pytest.approx(low, abs=1e-3)
    assert pin[np.argmin(np.abs(t - 2.9e-9))] == pytest.approx(low, abs=2e-3)
    assert pin[-1] == pytest.approx(VDDQ, abs=2e-3)
    assert pad[-1] == pytest.approx(VDDQ, abs=2e-3)


def test_a_stronger_driver_pulls_lower():
    bits = [0] * 40
    _, weak, _ = write_eye.write_waveform(linear_driver(68.0), bits, [1] * 40, [1] * 40, 2e-9)
    _, strong, _ = write_eye.write_waveform(linear_driver(34.0), bits, [1] * 40, [1] * 40, 2e-9)
    assert strong[-1] < weak[-1] - 0.05


def test_the_first_bit_arrives_after_the_channel_delay():
    bits = [1] * 16
    t, pin, _ = write_eye.write_waveform(linear_driver(), bits, [1] * 16, [1] * 16, 1.5e-9)
    middle = (pin[0] + pin[-1]) / 2
    crossing = t[np.argmax(pin > middle)]
    assert channel.delay() < crossing < channel.delay() + 120e-12


def test_linear_driver_matches_ngspice(tmp_path):
    bits = [1, 0, 1, 1, 0, 0, 1, 0] * 3
    left, right = [0, 1] * 12, [1, 1, 0, 0] * 6
    duration, lead = 3e-9, 2e-9
    t, pin, pad = write_eye.write_waveform(linear_driver(), bits, left, right, duration)

    grid = np.arange(-lead, duration, 2e-12)

    def pwl(values):
        return "PWL(" + " ".join(f"{time + lead:.4e} {value:.5f}" for time, value in zip(grid, values)) + ")"

    channel.write_spice(tmp_path / "channel.sp")
    deck = "\n".join([
        "write through channel3 from a linear driver",
        ".include channel.sp",
        f"Vdrive drive 0 {pwl(emf_of(bits, grid))}",
        f"Rdrive drive dq {OHM}",
        "Ccomp dq 0 200f",
        f"Vleft left_src 0 {pwl(write_eye.nrz(left, grid, 0.0, VDDQ, 20e-12, VDDQ))}",
        "Rleft left_src left 34",
        f"Vright right_src 0 {pwl(write_eye.nrz(right, grid, 0.0, VDDQ, 20e-12, VDDQ))}",
        "Rright right_src right 34",
        f"Vvddq vddq 0 {VDDQ}",
        "Xline dram dq far_left left far_right right 0 channel3",
        "Rdram dram vddq 48",
        "Cdram dram 0 200f",
        "Rleft_end far_left vddq 48",
        "Cleft_end far_left 0 200f",
        "Rright_end far_right vddq 48",
        "Cright_end far_right 0 200f",
        ".option klu",
        f".tran 0.5p {duration + lead:.4e} 0 0.5p",
        ".control",
        "run",
        "wrdata write.txt v(dram) v(dq)",
        ".endc",
        ".end",
        "",
    ])
    spicerun.run_deck(tmp_path, "write", deck)
    trace = spicerun.read_wrdata(tmp_path / "write.txt", ["dram", "dq"])
    spice_pin = np.interp(t, trace["time"] - lead, trace["dram"])
    spice_pad = np.interp(t, trace["time"] - lead, trace["dq"])
    # a swing of some 380 mV; a wrong sign, gain or channel direction is off by tens of mV
    assert np.max(np.abs(pin - spice_pin)) < 5e-3
    assert np.mean(np.abs(pin - spice_pin)) < 0.3e-3
    assert np.max(np.abs(pad - spice_pad)) < 5e-3


# switching weights

def fixture_waves(ku, kd, ohm=OHM, c_comp=200e-15, step=0.05e-12):
    """Pad voltages of the linear driver into 50 ohm to VDDQ and to VSS, by forward Euler on a fine grid."""
    fine = np.arange(0.0, TIMES[-1] + step / 2, step)
    up, down = np.interp(fine, TIMES, ku), np.interp(fine, TIMES, kd)
    waves = {}
    for fixture, level in (("vddq", VDDQ), ("vss", 0.0)):
        pin = np.empty(fine.size)
        pin[0] = (up[0] * VDDQ / ohm + level / 50.0) / ((up[0] + down[0]) / ohm + 1 / 50.0)
        for n in range(1, fine.size):
            out = up[n - 1] * (VDDQ - pin[n - 1]) / ohm - down[n - 1] * pin[n - 1] / ohm
            pin[n] = pin[n - 1] + step * (out - (pin[n - 1] - level) / 50.0) / c_comp
        waves[fixture] = np.interp(TIMES, fine, pin)
    return waves


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_switching_recovers_the_weights(edge):
    ku = RAMP if edge == "rising" else 1 - RAMP
    kd = 1 - ku
    waves = fixture_waves(ku, kd)
    found_ku, found_kd = write_eye.switching(VOLTS, -VOLTS / OHM, VOLTS / OHM, TIMES, waves, VDDQ, 200e-15)
    assert np.max(np.abs(found_ku - ku)) < 0.03
    assert np.max(np.abs(found_kd - kd)) < 0.03


def test_switching_with_equal_waveforms_fails():
    wave = np.full(TIMES.size, 0.35)
    with pytest.raises(ValueError):
        write_eye.switching(VOLTS, -VOLTS / OHM, VOLTS / OHM, TIMES, {"vddq": wave, "vss": wave}, VDDQ, 200e-15)


def test_switching_rejects_a_waveform_off_the_grid():
    waves = fixture_waves(RAMP, 1 - RAMP)
    waves["vss"] = waves["vss"][:-1]
    with pytest.raises(ValueError):
        write_eye.switching(VOLTS, -VOLTS / OHM, VOLTS / OHM, TIMES, waves, VDDQ, 200e-15)


# the committed calibrated file

@pytest.fixture(scope="module")
def calibrated():
    text = CALIBRATED.read_text()
    return text, ibis_file.read(text)


@pytest.mark.parametrize("column", ["typ", "min", "max"])
def test_committed_driver_switches_each_way(calibrated, column):
    driver = write_eye.driver_from_tables(calibrated[1]["dq_calp0"], column)
    assert driver.ku["rising"][0] == pytest.approx(0.0, abs=0.05)
    assert driver.ku["rising"][-1] == pytest.approx(1.0, abs=0.05)
    assert driver.kd["rising"][0] == pytest.approx(1.0, abs=0.05)
    assert driver.kd["falling"][-1] == pytest.approx(1.0, abs=0.05)
    assert driver.ku["falling"][-1] == pytest.approx(0.0, abs=0.05)
    assert driver.vddq == {"typ": 0.7, "min": 0.665, "max": 0.735}[column]


def test_odt_model_does_not_drive(calibrated):
    with pytest.raises(ValueError):
        write_eye.driver_from_tables(calibrated[1]["odt_calp0"], "typ")


def test_calibrated_model_by_codes(calibrated):
    text = calibrated[0]
    codes = ibis_file.calibrated_codes(text)
    pu, pd = codes["min"][4]
    assert ibis_file.calibrated_model(text, "min", pu, pd) == "dq_calp0"
    pu, pd = codes["min"][0]
    assert ibis_file.calibrated_model(text, "min", pu, pd) == "dq_calm4"
    pu, pd = codes["typ"][8]
    assert ibis_file.calibrated_model(text, "typ", pu, pd) == "dq_calp4"


def test_calibrated_model_with_codes_it_lacks_fails(calibrated):
    pu, pd = ibis_file.calibrated_codes(calibrated[0])["min"][4]
    with pytest.raises(ValueError):
        ibis_file.calibrated_model(calibrated[0], "min", pd, pu + 9)


def test_calibrated_codes_without_notes_fail():
    with pytest.raises(ValueError):
        ibis_file.calibrated_codes("[IBIS Ver] 5.0\n[Notes]\nnothing here\n")


def test_c_comp_and_voltage_range_by_column(calibrated):
    model = calibrated[1]["dq_calp0"]
    assert model["c_comp"]["min"] > model["c_comp"]["typ"] > model["c_comp"]["max"]
    assert model["vddq"]["min"] < model["vddq"]["typ"] < model["vddq"]["max"]


def test_garbled_c_comp_fails(calibrated):
    text = calibrated[0].replace("C_comp        2.0000e-13", "C_comp        2.0000e-13 4", 1)
    with pytest.raises(ValueError):
        ibis_file.read(text)


def test_a_bit_that_is_not_0_or_1_fails():
    with pytest.raises(ValueError):
        write_eye.write_waveform(linear_driver(), [0, 1, 2], [1] * 3, [1] * 3, 1e-9)
