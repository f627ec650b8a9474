"""Channel ladder: loss, ngspice against the scikit-rf twin, crosstalk and file checks."""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import channel  # noqa: E402


def lossless(segments):
    return tuple(dataclasses.replace(segment, r_dc=0.0, skin=0.0, loss_tangent=0.0) for segment in segments)


def scaled_loss(segments, factor):
    return tuple(
        dataclasses.replace(segment, skin=segment.skin * factor, loss_tangent=segment.loss_tangent * factor)
        for segment in segments
    )


def arrival(time, voltage):
    """Time of the first crossing of half the peak, interpolated."""
    level = voltage.max() / 2
    index = int(np.argmax(voltage > level))
    if index == 0:
        raise ValueError("no rising crossing")
    before, after = voltage[index - 1], voltage[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def pulse_mismatch(time, reference, other):
    """Peak error (fraction), arrival shift (s) and RMS difference (fraction of peak)."""
    peak = reference.max()
    return (
        abs(other.max() - peak) / peak,
        abs(arrival(time, other) - arrival(time, reference)),
        np.sqrt(np.mean((other - reference) ** 2)) / peak,
    )


def agrees(mismatch):
    peak_error, shift, rms = mismatch
    return peak_error < 0.03 and shift < 5e-12 and rms < 0.01


@pytest.fixture(scope="module")
def spice_pulse(tmp_path_factory):
    return channel.spice_pulse_response(tmp_path_factory.mktemp("pulse"))


@pytest.fixture(scope="module")
def spice_pulse_long(tmp_path_factory):
    return channel.spice_pulse_response(tmp_path_factory.mktemp("pulse_long"), segments=channel.LONG_SEGMENTS)


@pytest.fixture(scope="module")
def spice_crosstalk(tmp_path_factory):
    return channel.spice_crosstalk(tmp_path_factory.mktemp("crosstalk"))


# Line values
def test_impedance_and_delay():
    rows = {name: (impedance, delay) for name, impedance, delay in channel.characteristic()}
    assert rows["board"][0] == pytest.approx(40.0, abs=0.1)
    assert rows["package"][0] == pytest.approx(40.0, abs=0.1)
    assert rows["board"][1] == pytest.approx(335e-12, abs=1e-12)
    assert rows["package"][1] == pytest.approx(35e-12, abs=1e-12)
    assert channel.delay() == pytest.approx(370e-12, abs=1e-12)
    assert channel.dc_resistance() == pytest.approx(0.75, abs=0.01)


@pytest.mark.parametrize("segment", channel.SEGMENTS, ids=lambda segment: segment.name)
def test_branches_follow_rlgc(segment):
    freq = np.logspace(np.log10(0.3e9), np.log10(12e9), 40)
    impedance, admittance = channel.line_per_metre(segment, freq)
    assert np.allclose(impedance.real, segment.resistance(freq), rtol=0.05)
    assert np.allclose(admittance.real, segment.conductance(freq), rtol=0.05)

    impedance, admittance = channel.line_per_metre(segment, [4e9])
    omega = 2 * np.pi * 4e9
    assert impedance.imag[0] / omega == pytest.approx(segment.inductance, rel=1e-9)
    assert admittance.imag[0] / omega == pytest.approx(segment.capacitance, rel=1e-9)


def test_insertion_loss_at_4ghz():
    loss = channel.insertion_loss_db(4e9)[0]
    assert loss == pytest.approx(4.0, abs=0.3)


def test_long_channel_loss_at_4ghz():
    loss = channel.insertion_loss_db(4e9, channel.LONG_SEGMENTS)[0]
    assert loss == pytest.approx(channel.LONG_LOSS_DB, abs=0.05)
    assert channel.LONG_LOSS_DB == 9.0
    shorter = (dataclasses.replace(channel.LONG_BOARD, length=120e-3, sections=240), channel.PACKAGE)
    assert channel.insertion_loss_db(4e9, shorter)[0] < 8.7


def test_long_channel_keeps_the_line_and_package():
    board, package = channel.LONG_SEGMENTS
    assert package == channel.PACKAGE
    assert dataclasses.replace(board, length=channel.BOARD.length, sections=channel.BOARD.sections) == channel.BOARD
    assert board.length / board.sections == pytest.approx(channel.BOARD.length / channel.BOARD.sections)
    assert channel.delay(channel.LONG_SEGMENTS) == pytest.approx(35e-12 + 6.7e-9 * board.length, abs=1e-13)
    assert channel.dc_resistance(channel.LONG_SEGMENTS) == pytest.approx(9.5 * board.length + 55.0 * 5e-3)


def test_loss_grows_with_frequency_and_factor():
    freq = np.array([1e9, 4e9, 12e9])
    loss = channel.insertion_loss_db(freq)
    assert np.all(np.diff(loss) > 0)
    doubled = channel.insertion_loss_db(4e9, scaled_loss(channel.SEGMENTS, 2))[0]
    assert doubled > 6.5


def test_twin_is_reciprocal_and_passive():
    freq = np.array([0.1e9, 1e9, 4e9, 12e9])
    for coupled in (False, True):
        s = channel.network(freq, coupled=coupled).s
        assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-9)
        assert np.all(np.linalg.svd(s, compute_uv=False) <= 1 + 1e-9)


def test_long_twin_is_reciprocal_and_passive():
    freq = np.array([0.1e9, 1e9, 4e9, 12e9])
    for coupled in (False, True):
        s = channel.network(freq, coupled=coupled, segments=channel.LONG_SEGMENTS).s
        assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-9)
        assert np.all(np.linalg.svd(s, compute_uv=False) <= 1 + 1e-9)


def test_return_loss():
    freq = np.linspace(0.5e9, 12e9, 24)
    s11 = channel.network(freq).s[:, 0, 0]
    assert np.all(20 * np.log10(np.abs(s11)) < -20)


# Inverse FFT with a known answer
def test_lossless_pulse_arrives_at_half_amplitude():
    time, voltage = channel.pulse_response(segments=lossless(channel.SEGMENTS))
    # A lossless ladder rings a few percent at the corners, so check the plateau.
    assert np.median(voltage[voltage > 0.25]) == pytest.approx(0.5, abs=0.01)
    assert voltage.max() < 0.55
    start = 100e-12 + 35e-12 / 2
    assert arrival(time, voltage) == pytest.approx(start + 370e-12, abs=2e-12)
    above = time[voltage > 0.25]
    assert above[-1] - above[0] == pytest.approx(125e-12, abs=3e-12)


def test_long_lossless_pulse_survives_the_chain_product():
    # far above the sections' cut-off the long ladder's chain matrix would overflow without its scaling
    time, voltage = channel.pulse_response(segments=lossless(channel.LONG_SEGMENTS))
    assert np.all(np.isfinite(voltage))
    assert np.median(voltage[voltage > 0.25]) == pytest.approx(0.5, abs=0.01)
    # the 0.5 mm sections' dispersion puts the half crossing about 3 ps late over 263 of them
    assert arrival(time, voltage) == pytest.approx(100e-12 + 35e-12 / 2 + channel.delay(channel.LONG_SEGMENTS),
                                                   abs=4e-12)


def test_chain_scaling_is_exact():
    # the short ladder passes the scaling threshold at 450 GHz but not the float range, so both ways work
    freq = np.array([1e9, 50e9, 450e9])
    _, exponent = channel._scaled_chain(freq, 1, channel.SEGMENTS)
    assert exponent[0] == 0 and exponent[-1] > 0
    chain = channel.chain_matrix(freq, 1, channel.SEGMENTS)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    unscaled = 1 / (a + b / 40.0 + 40.0 * (c + d / 40.0))
    _, far = channel.transfer_matrix(freq, np.full((3, 1), 40.0), np.full((3, 1), 40.0))
    assert far[:, 0, 0] == pytest.approx(unscaled, rel=1e-12)

    _, far = channel.transfer_matrix(freq, np.full((3, 1), 40.0), np.full((3, 1), 40.0), channel.LONG_SEGMENTS)
    assert np.all(np.isfinite(far)) and abs(far[-1, 0, 0]) < 1e-30


# ngspice against the twin
def test_spice_pulse_matches_twin(spice_pulse):
    time, spice = spice_pulse
    _, model = channel.pulse_response()
    assert spice.max() > 0.3
    mismatch = pulse_mismatch(time, model, spice)
    assert agrees(mismatch), mismatch


def test_comparison_catches_double_loss(spice_pulse):
    time, spice = spice_pulse
    _, model = channel.pulse_response(segments=scaled_loss(channel.SEGMENTS, 2))
    assert not agrees(pulse_mismatch(time, model, spice))


def test_comparison_catches_wrong_delay(spice_pulse):
    time, spice = spice_pulse
    slower = tuple(dataclasses.replace(segment, delay=segment.delay * 1.03) for segment in channel.SEGMENTS)
    _, model = channel.pulse_response(segments=slower)
    assert not agrees(pulse_mismatch(time, model, spice))


def test_long_spice_pulse_matches_twin(spice_pulse_long):
    time, spice = spice_pulse_long
    _, model = channel.pulse_response(segments=channel.LONG_SEGMENTS)
    assert 0.2 < spice.max() < 0.3
    mismatch = pulse_mismatch(time, model, spice)
    assert agrees(mismatch), mismatch


def test_long_comparison_catches_double_loss_and_wrong_delay(spice_pulse_long):
    time, spice = spice_pulse_long
    _, doubled = channel.pulse_response(segments=scaled_loss(channel.LONG_SEGMENTS, 2))
    assert not agrees(pulse_mismatch(time, doubled, spice))
    slower = tuple(dataclasses.replace(segment, delay=segment.delay * 1.03) for segment in channel.LONG_SEGMENTS)
    _, late = channel.pulse_response(segments=slower)
    assert not agrees(pulse_mismatch(time, late, spice))
    _, short = channel.pulse_response()
    assert not agrees(pulse_mismatch(time, short, spice))


# Crosstalk from a 34 ohm, 0.7 V step on aggressor 1
def test_far_end_crosstalk_range(spice_crosstalk):
    time, near, far = spice_crosstalk
    assert -16e-3 < far.min() < -8e-3
    assert far.max() < 3e-3
    assert 6e-3 < near.max() < 14e-3
    assert abs(far[-1]) < 1e-3


def test_crosstalk_matches_twin(spice_crosstalk):
    time, near, far = spice_crosstalk
    _, model_near, model_far = channel.crosstalk_response()
    assert far.min() == pytest.approx(model_far.min(), rel=0.05)
    assert near.max() == pytest.approx(model_near.max(), rel=0.05)
    assert np.sqrt(np.mean((far - model_far) ** 2)) < 0.5e-3


# Files
def test_written_netlist(tmp_path):
    path = channel.write_spice(tmp_path / "channel.sp")
    text = path.read_text()
    assert text.splitlines()[0].startswith("* Generated by model/channel.py")
    assert ".subckt channel1 in out vss" in text
    assert ".subckt channel3 vin vout a1in a1out a2in a2out vss" in text
    counts = channel.element_counts(text)
    assert counts["channel1"] > 1000
    assert counts["channel3"] > 3 * counts["channel1"]
    assert "rscale" not in text and "cscale" not in text


def test_written_long_netlist(tmp_path):
    short = channel.element_counts(channel.spice_text())
    text = channel.write_spice(tmp_path / "long.sp", channel.LONG_SEGMENTS).read_text()
    counts = channel.element_counts(text)
    sections = channel.LONG_BOARD.sections + channel.PACKAGE.sections
    assert f"* {sections} sections, total delay 882.5 ps" in text
    assert counts["channel1"] / short["channel1"] == pytest.approx(sections / 110, rel=0.01)
    assert text.count("\nKa") == sections


def test_command_line(tmp_path):
    netlist = tmp_path / "channel.sp"
    picture = tmp_path / "loss.png"
    assert channel.main(["--spice", str(netlist), "--plot", str(picture)]) == 0
    assert netlist.stat().st_size > 10000
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    long_netlist = tmp_path / "long.sp"
    assert channel.main(["--spice", str(long_netlist), "--long"]) == 0
    assert long_netlist.read_text() == channel.spice_text(channel.LONG_SEGMENTS)
