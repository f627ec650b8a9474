import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import analog  # noqa: E402
import dram  # noqa: E402
from byte_params import TO_PAD, VDDQ, params  # noqa: E402


def ideal_waveform(table, odt_ohm, bits, left, right, step=1e-12, lead=8, segments=None):
    """DQ at the pad with square edges, arriving TO_PAD after the DRAM, low at half VDDQ."""
    ui = 125e-12
    t = np.arange(-lead * ui, (len(bits) + 4) * ui + TO_PAD * 1e-12, step)
    index = np.floor((t - TO_PAD * 1e-12) / ui).astype(int)
    level = np.ones_like(t)
    inside = (index >= 0) & (index < len(bits))
    level[inside] = np.asarray(bits)[index[inside]]
    return t, np.where(level > 0, VDDQ, VDDQ / 2)


@pytest.fixture
def byte(monkeypatch):
    monkeypatch.setattr(analog, "read_waveform", ideal_waveform)
    model = analog.Byte(params())
    model.slicers.skew[:] = 0.0
    return model


def stream(result, bit):
    """The bits of BIT in time order, from the nibbles after the stale first one."""
    return [nibble[bit] >> k & 1 for _, nibble in result.nibbles[1:] for k in range(4)]


# DRAM

def test_pattern_is_prbs7_from_the_seed():
    assert dram.pattern(0, 10) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]
    assert dram.pattern(3, 20) != dram.pattern(4, 20)


def test_burst_edges():
    burst = dram.Burst(0.0, 1)
    edges = burst.strobe_edges()
    assert len(edges) == 1 + 4 + 18
    assert edges[0] == (1500.0, False)
    assert edges[1] == (1500.0 + 4 * 125.0, True)
    assert edges[-1] == (1500.0 + 25 * 125.0, False)
    assert burst.release == 1500.0 + 27 * 125.0


def test_seamless_reads_join_and_close_reads_raise():
    memory = dram.Dram()
    memory.read(0.0)
    memory.read(2000.0)
    assert len(memory.bursts) == 1 and memory.bursts[0].words == 2
    memory.read(7500.0)
    assert len(memory.bursts) == 2
    with pytest.raises(dram.DramError):
        memory.read(10000.0)


# reads

def test_clean_read_gives_the_word_behind_the_preamble(byte):
    byte.dram.read(0.0)
    vref = analog.VrefHistory(byte.slicers, 32)
    # code 22 samples 188 ps after each strobe edge, 1.5 UI: one bit late
    result = byte.read(1925.0, 4925.0, 22, vref, 20)
    assert (result.extra, result.missing) == (0, 0)
    assert sum(level for _, level in result.rx_clk) == 6
    for bit in range(8):
        assert stream(result, bit) == [1, 1, 1] + dram.pattern(bit, 16) + [1]
    # two UI later the word moves two places
    byte.finish(result)
    byte.dram.read(20000.0)
    result = byte.read(21925.0, 24925.0, 22 + 62, vref, 20)
    assert stream(result, 5) == [1] + dram.pattern(5, 16) + [1, 1, 1]


def test_nibble_order_puts_rx0_first(byte):
    byte.dram.read(0.0)
    result = byte.read(1925.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20)
    pattern = [1, 1, 1] + dram.pattern(2, 16) + [1]
    nibbles = [nibble[2] for _, nibble in result.nibbles[1:]]
    assert nibbles == [sum(pattern[4 * index + k] << k for k in range(4)) for index in range(5)]


def test_early_gate_passes_chatter(byte):
    byte.dram.read(0.0)
    result = byte.read(1550.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20)
    assert result.extra > 2
    assert result.missing == 0


def test_late_gate_loses_the_first_rise_and_a_nibble(byte):
    byte.dram.read(0.0)
    result = byte.read(2425.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20)
    assert result.missing == 1
    assert sum(level for _, level in result.rx_clk) == 5


def test_early_close_loses_the_postamble(byte):
    byte.dram.read(0.0)
    result = byte.read(1925.0, 4675.0, 22, analog.VrefHistory(byte.slicers, 32), 20)
    assert result.missing == 2
    assert result.shut == pytest.approx(1500.0 + 23 * 125.0 + 420.0)


def test_dead_strobe_gives_nothing(byte):
    byte.dram.read(0.0)
    byte.dead = True
    result = byte.read(1925.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20)
    assert result.nibbles == [] and result.passed == []


def test_vref_below_the_low_level_reads_all_ones(byte):
    byte.dram.read(0.0)
    result = byte.read(1925.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 0), 20)
    assert stream(result, 0) == [1] * 20


def test_slicer_offset_moves_the_threshold(byte):
    byte.dram.read(0.0)
    byte.slicers.offset[3, :] = 40.0
    # VrefDQ code 0 sits 35 mV below the low level, and 40 mV of offset lifts bit 3 above it
    vref = analog.VrefHistory(byte.slicers, 0)
    result = byte.read(1925.0, 4925.0, 22, vref, 20)
    assert stream(result, 3) == [1, 1, 1] + dram.pattern(3, 16) + [1]
    assert stream(result, 4) == [1] * 20


def test_vref_settles_to_half_a_step_in_settle_ns():
    slicers = analog.Slicers(params(), 1)
    history = analog.VrefHistory(slicers, 0)
    history.set(1000.0, 63)
    step = slicers.vref_mv(1) - slicers.vref_mv(0)
    target = slicers.vref_mv(63)
    assert abs(history.at(11000.0) - target) == pytest.approx(step / 2, rel=1e-6)
    assert abs(history.at(6000.0) - target) > 4 * step
    assert history.at(500.0) == pytest.approx(slicers.vref_mv(0))


def test_offsets_come_from_the_parameters():
    table = params()
    table["slicer"]["offsets_mv"] = [[float(bit), -2.0 * bit] for bit in range(8)]
    slicers = analog.Slicers(table, 1)
    assert slicers.offset[5].tolist() == [5.0, -10.0]
    assert np.array_equal(slicers.offset, analog.Slicers(table, 2).offset)


@pytest.mark.parametrize("garble", [
    lambda table: table["slicer"].pop("offsets_mv"),
    lambda table: table["slicer"].update(offsets_mv=[[0.0, 0.0]] * 7),
    lambda table: table["slicer"].update(offsets_mv=[[0.0, math.nan]] * 8),
    lambda table: table["slicer"].update(offsets_mv=[["x", 0.0]] * 8),
])
def test_missing_or_garbled_offsets_raise(garble):
    table = copy.deepcopy(params())
    garble(table)
    with pytest.raises((KeyError, ValueError)):
        analog.Slicers(table, 1)


def test_fixed_seed_draws():
    first, second = analog.Slicers(params(), 3), analog.Slicers(params(), 3)
    assert np.array_equal(first.skew, second.skew)
    assert np.all(np.abs(first.skew) <= analog.SKEW_PS)
    assert not np.array_equal(first.skew, analog.Slicers(params(), 4).skew)


# garbled parameters

def test_missing_or_garbled_parameters_raise():
    table = params()
    del table["strobe"]["fall_delay_ps"]
    with pytest.raises(KeyError):
        analog.Strobe(table)
    table = params()
    table["strobe"]["rise_delay_ps"] = table["strobe"]["rise_delay_ps"][:127]
    with pytest.raises(ValueError):
        analog.Strobe(table)
    table = params()
    table["strobe"]["dram_to_pad_ps"] = math.nan
    with pytest.raises(ValueError):
        analog.Strobe(table)
    table = params()
    table["strobe"]["static_window_ps"] = [900.0, 420.0]
    with pytest.raises(ValueError):
        analog.Strobe(table)
    table = copy.deepcopy(params())
    table["vref"]["settle_ns"] = 0.0
    with pytest.raises(ValueError):
        analog.Slicers(table, 1)
    table = params()
    table["slicer"]["sample_ps"] = "5"
    with pytest.raises(ValueError):
        analog.Slicers(table, 1)


def test_codes_out_of_range_raise(byte):
    byte.dram.read(0.0)
    with pytest.raises(ValueError):
        byte.read(1925.0, 4925.0, 128, analog.VrefHistory(byte.slicers, 32), 20)
    with pytest.raises(ValueError):
        analog.VrefHistory(byte.slicers, 64)


def test_vref_history_folds_old_changes_exactly():
    slicers = analog.Slicers(params(), 1)
    history = analog.VrefHistory(slicers, 0)
    for index in range(1, 21):
        history.set(100000.0 * index, index)
    history.set(2100000.0 + 500.0, 40)
    assert len(history.changes) <= 9
    assert history.at(2100000.0 + 400.0) == pytest.approx(slicers.vref_mv(20), abs=1e-6)
    settled = history.at(2100000.0 + 500.0 + 10000.0)
    step = slicers.vref_mv(1) - slicers.vref_mv(0)
    assert abs(settled - slicers.vref_mv(40)) == pytest.approx(step * 20 / 126, rel=1e-3)


# read DFE

def low_nibbles(result, bit):
    return [nibble[bit] >> 4 for _, nibble in result.nibbles[1:]]


def test_low_slicers_hold_zero_with_the_dfe_off(byte):
    byte.dram.read(0.0)
    result = byte.read(1925.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20,
                       vref_low=analog.VrefHistory(byte.slicers, 0))
    for bit in range(8):
        assert low_nibbles(result, bit) == [0] * 5
        assert stream(result, bit) == [1, 1, 1] + dram.pattern(bit, 16) + [1]


def test_low_slicers_decide_against_vref_low(byte):
    byte.dfe = True
    byte.dram.read(0.0)
    # VrefL at code 0 lies below the low level, so every low decision is a 1
    result = byte.read(1925.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20,
                       vref_low=analog.VrefHistory(byte.slicers, 0))
    for bit in range(8):
        assert low_nibbles(result, bit) == [15] * 5
        assert stream(result, bit) == [1, 1, 1] + dram.pattern(bit, 16) + [1]
    # and with both on code 32 the low slicers follow the high ones
    byte.finish(result)
    byte.dram.read(20000.0)
    vref = analog.VrefHistory(byte.slicers, 32)
    result = byte.read(21925.0, 24925.0, 22, vref, 20, vref_low=vref)
    for bit in range(8):
        assert [nibble[bit] >> 4 for _, nibble in result.nibbles[1:]] == \
               [nibble[bit] & 15 for _, nibble in result.nibbles[1:]]


def test_low_offset_moves_only_the_low_slicers(byte):
    byte.dfe = True
    byte.slicers.low_offset[2, :] = 400.0
    byte.dram.read(0.0)
    vref = analog.VrefHistory(byte.slicers, 32)
    result = byte.read(1925.0, 4925.0, 22, vref, 20, vref_low=vref)
    assert low_nibbles(result, 2) == [0] * 5
    assert stream(result, 2) == [1, 1, 1] + dram.pattern(2, 16) + [1]
    assert low_nibbles(result, 3) != [0] * 5


def test_low_offsets_from_the_parameters_or_reversed():
    table = params()
    table["slicer"]["offsets_mv"] = [[float(bit), -2.0 * bit] for bit in range(8)]
    slicers = analog.Slicers(table, 1)
    assert slicers.low_offset[0].tolist() == [-14.0, 7.0]
    assert slicers.low_offset[7].tolist() == [-0.0, 0.0]
    table["slicer"]["low_offsets_mv"] = [[1.5, -1.5]] * 8
    assert analog.Slicers(table, 1).low_offset[4].tolist() == [1.5, -1.5]
    table["slicer"]["low_offsets_mv"] = [[1.5, -1.5]] * 7
    with pytest.raises(ValueError):
        analog.Slicers(table, 1)


def test_long_channel_moves_the_strobe_by_its_extra_flight(monkeypatch):
    import channel
    monkeypatch.setattr(analog, "read_waveform", ideal_waveform)
    short = analog.Byte(params())
    long = analog.Byte(params(), segments=channel.LONG_SEGMENTS)
    extra = 1e12 * (channel.delay(channel.LONG_SEGMENTS) - channel.delay(channel.SEGMENTS))
    assert extra > 400.0
    assert short.flight_ps == 0.0 and long.flight_ps == pytest.approx(extra)
    for model in (short, long):
        model.dram.read(0.0)
    first = [edge[0] for edge in short.gate_input(1000.0, 8000.0) if edge[3] == "strobe"]
    later = [edge[0] for edge in long.gate_input(1000.0, 8000.0 + extra) if edge[3] == "strobe"]
    assert len(first) == len(later) == 22
    assert np.allclose(np.array(later) - np.array(first), extra)
    assert np.allclose(long.sampling_ps(40) - short.sampling_ps(40), extra)
