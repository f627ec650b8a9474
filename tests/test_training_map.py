import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import analog  # noqa: E402
import dram  # noqa: E402
from byte_params import TO_PAD, VDDQ, params  # noqa: E402
import training_map as trace  # noqa: E402

UI = 125e-12


def codes(**changes):
    """Gate open in the static preamble, close armed between the last data fall and the postamble fall."""
    found = {"pu_code": 20, "vref_code": 40, "dqs_code": 53, "gate_open_count": 3, "gate_phase": 3,
             "gate_close_count": 9, "gate_close_phase": 1, "slip": [2] * 8, "corner": "test"}
    found.update(changes)
    return found


def square_waveform(table, odt_ohm, bits, left, right, step=1e-12, lead=8, segments=None):
    """DQ at the pad with square edges, arriving TO_PAD after the DRAM, low at half VDDQ."""
    t = np.arange(-lead * UI, (len(bits) + 4) * UI + TO_PAD * 1e-12, step)
    index = np.floor((t - TO_PAD * 1e-12) / UI).astype(int)
    level = np.ones_like(t)
    inside = (index >= 0) & (index < len(bits))
    level[inside] = np.asarray(bits)[index[inside]]
    return t, np.where(level > 0, VDDQ, VDDQ / 2)


def slow_waveform(table, odt_ohm, bits, left, right, step=1e-12, lead=8, segments=None):
    """The square waveform through one pole of 60 ps, so that each bit leaves some of itself in the next."""
    t, v = square_waveform(table, odt_ohm, bits, left, right, step, lead)
    keep = np.exp(-step / 60e-12)
    return t, signal.lfilter([1 - keep], [1, -keep], v, zi=[keep * VDDQ])[0]


@pytest.fixture
def square(monkeypatch):
    monkeypatch.setattr(analog, "read_waveform", square_waveform)
    monkeypatch.setattr(analog.Slicers, "__init__", _no_skew(analog.Slicers.__init__))


def _no_skew(init):
    def wrapped(self, *args, **kwargs):
        init(self, *args, **kwargs)
        self.skew[:] = 0.0
    return wrapped


def passing_codes(grid, vref_code):
    row = list(grid["vref_codes"]).index(vref_code)
    return list(grid["dqs_codes"][grid["pass"][row]])


# map

def test_open_band_of_dqs_and_vref_codes(square):
    # Sampling 100 + 4c ps after each edge falls two bits late for c = 38..68,
    # where slip 2 holds the word, and VrefDQ clears the low level (VDDQ / 2)
    # from code 7 on.
    grid = trace.code_map(params(), codes(), vref_codes=[0, 6, 7, 63])
    assert passing_codes(grid, 7) == list(range(38, 69))
    assert passing_codes(grid, 63) == list(range(38, 69))
    assert passing_codes(grid, 0) == [] and passing_codes(grid, 6) == []
    assert not grid["extra"].any() and not grid["missing"].any()


def test_slip_moves_the_band_by_one_ui(square):
    later = trace.code_map(params(), codes(slip=[1] * 8), vref_codes=[32])
    earlier = trace.code_map(params(), codes(slip=[3] * 8), vref_codes=[32])
    assert passing_codes(later, 32) == list(range(69, 100))
    assert passing_codes(earlier, 32) == list(range(7, 38))
    assert earlier["rotated"][0, 50] and not earlier["rotated"][0, 20]


def test_low_vref_reads_every_zero_wrong(square):
    grid = trace.code_map(params(), codes(), vref_codes=[0, 32], dqs_codes=[50], words=2)
    zeros = sum(dram.pattern(bit, 32).count(0) for bit in range(8))
    assert grid["errors"][0, 0] == zeros
    assert grid["errors"][1, 0] == 0


def test_early_gate_fails_every_cell_on_chatter(square):
    grid = trace.code_map(params(), codes(gate_open_count=2), vref_codes=[32], dqs_codes=[50])
    assert grid["extra"][0, 0] > 0
    assert not grid["pass"].any() and not grid["rotated"].any()


def test_fanout_matches_one_read_per_code(square):
    table = params()
    table["slicer"]["offsets_mv"] = (30.0 * np.random.default_rng(3).normal(size=(8, 2))).tolist()
    trained = trace.check_codes(codes())
    fanout = trace.Fanout(table, seed=3)
    vref_codes = [5, 20, 40]
    together = trace.isolated_read(fanout, trained, trace.VrefLevels(fanout.slicers, vref_codes), 45, 1)
    single = analog.Byte(table, seed=3)
    for index, code in enumerate(vref_codes):
        alone = trace.isolated_read(single, trained, analog.VrefHistory(single.slicers, code), 45, 1)
        assert [[int(np.broadcast_to(value, (3,))[index]) for value in nibble] for _, nibble in together.nibbles] \
            == [nibble for _, nibble in alone.nibbles]


def test_words_written_and_serial_order():
    result = analog.Read()
    result.nibbles = [(0.0, [0] * 8)] + [(1.0, [0b0001] + [0] * 7), (2.0, [0b1000] + [0] * 7)] * 2 + [(3.0, [0] * 8)]
    assert trace.words_written(result, 1) == 1
    assert trace.words_written(result, 4) == 1
    result.nibbles = result.nibbles[:5]
    assert trace.words_written(result, 1) == 0
    serial = trace.serial_bits(result, 2)
    assert serial.shape == (8, 2, 16)
    assert list(serial[0, 1, :8]) == [1, 0, 0, 0, 0, 0, 0, 1]


def test_sync_check_skips_the_first_nine_and_last_two_bits():
    clean = dram.pattern(0, 32)
    assert not trace.sync_errors(clean, 2)
    # a flipped bit also spoils the predictions of the bits six and seven after it
    for index, judged in ((0, False), (1, False), (2, True), (29, True), (30, False), (31, False)):
        broken = list(clean)
        broken[index] ^= 1
        assert trace.sync_errors(broken, 2) == judged, index
    with pytest.raises(ValueError):
        trace.sync_errors(clean[:31], 2)


def test_cell_finds_codes_and_refuses_skipped_ones():
    grid = {"vref_codes": np.array([0, 10, 20]), "dqs_codes": np.array([5, 7])}
    assert trace.cell(grid, 20, 5) == (2, 0)
    assert trace.cell(grid, 0, 7) == (0, 1)
    with pytest.raises(ValueError):
        trace.cell(grid, 10, 6)


# sweeps

def test_middle_wraps_like_the_registers():
    assert trace.middle(2, 3, 4) == 3
    assert trace.middle(2, 4, 4) == 3
    assert trace.middle(0, 64, 6) == 31
    assert trace.middle(0, 16, 4) == 7


def test_sweeps_follow_the_sequencer():
    def window(vref_code, dqs_code):
        return 20 <= vref_code <= 50 and 16 <= dqs_code <= 40

    steps = trace.sweeps(window)
    assert steps["coarse"]["dqs"] == list(range(0, 128, 8))
    assert set(steps["coarse"]["vref"]) == {32}
    assert steps["coarse"]["code"] == 24
    assert steps["vref"]["dqs"][0] == 24 and steps["vref"]["code"] == 35
    assert steps["center"]["dqs"] == list(range(8, 42))
    assert steps["center"]["code"] == 28
    assert steps["trained"] == {"vref_code": 35, "dqs_code": 28}


def test_coarse_takes_the_first_longest_run_when_none_is_whole():
    def window(vref_code, dqs_code):
        return 25 <= vref_code <= 40 and (dqs_code <= 20 or 100 <= dqs_code <= 120)

    steps = trace.sweeps(window)
    assert steps["coarse"]["code"] == 8
    assert steps["vref"]["code"] == 32
    assert steps["center"]["dqs"][0] == 0 and steps["center"]["dqs"][-1] == 121
    assert steps["center"]["code"] == 110


def test_failed_sweeps_keep_the_codes_before():
    steps = trace.sweeps(lambda vref_code, dqs_code: False)
    assert steps["coarse"]["code"] is None and steps["vref"]["code"] is None
    assert steps["center"]["code"] is None and steps["center"]["dqs"][-1] == 127
    assert steps["trained"] == {"vref_code": 32, "dqs_code": 0}


def test_replayed_training_lands_inside_the_passing_region(square, monkeypatch):
    monkeypatch.setattr(analog, "read_waveform", slow_waveform)
    table = params()
    table["slicer"]["offsets_mv"] = (10.0 * np.random.default_rng(5).normal(size=(8, 2))).tolist()
    steps = trace.sweeps(trace.SweepTest(table, codes(), seed=5))
    point = steps["trained"]
    assert steps["center"]["code"] is not None

    # The sweeps judge without a slip, so the point is held against the slip that reads it clean.
    bands = {}
    for slip in range(5):
        grid = trace.code_map(table, codes(slip=[slip] * 8, **point), vref_codes=[point["vref_code"]], seed=5)
        if point["dqs_code"] in passing_codes(grid, point["vref_code"]):
            bands[slip] = passing_codes(grid, point["vref_code"])
    assert len(bands) == 1
    band = next(iter(bands.values()))
    assert abs(point["dqs_code"] - (band[0] + band[-1]) / 2) <= 2
    assert len(band) > 10


# garbled input

@pytest.mark.parametrize("change", [
    {"slip": [2] * 7}, {"slip": [2] * 7 + [5]}, {"gate_phase": 4}, {"pu_code": True},
    {"vref_code": "34"}, {"dqs_code": 128}, {"corner": "ss"},
])
def test_garbled_codes_raise(change):
    with pytest.raises(ValueError):
        trace.code_map(params(), codes(**change), vref_codes=[0], dqs_codes=[0])


def test_missing_code_or_parameter_raises():
    trained = codes()
    del trained["gate_close_count"]
    with pytest.raises(KeyError):
        trace.code_map(params(), trained, vref_codes=[0], dqs_codes=[0])
    table = params()
    del table["strobe"]["fall_delay_ps"]
    with pytest.raises(KeyError):
        trace.code_map(table, codes(), vref_codes=[0], dqs_codes=[0])
    table = params()
    table["strobe"]["rise_delay_ps"] = table["strobe"]["rise_delay_ps"][:100]
    with pytest.raises(ValueError):
        trace.code_map(table, codes(), vref_codes=[0], dqs_codes=[0])


@pytest.mark.parametrize("vref_codes, dqs_codes, words", [
    ([], [0], 1), ([64], [0], 1), ([3, 2], [0], 1), ([0], [-1], 1), ([0], [0], 0), ([0], [0], 9),
])
def test_bad_code_lists_raise(vref_codes, dqs_codes, words):
    with pytest.raises(ValueError):
        trace.code_map(params(), codes(), vref_codes=vref_codes, dqs_codes=dqs_codes, words=words)


# figure and command line

def _steps():
    return trace.sweeps(lambda vref_code, dqs_code: 20 <= vref_code <= 50 and 16 <= dqs_code <= 40)


def test_plot_is_a_small_png(square, tmp_path):
    grid = trace.code_map(params(), codes(), vref_codes=range(0, 64, 9))
    path = trace.plot(tmp_path / "trace.png", params(), codes(), grid, _steps(), run="unit")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 80_000


def test_plot_refuses_a_map_of_the_wrong_shape(square, tmp_path):
    grid = trace.code_map(params(), codes(), vref_codes=[10, 20], dqs_codes=[40, 50])
    grid["pass"] = grid["pass"][:1]
    with pytest.raises(ValueError):
        trace.plot(tmp_path / "trace.png", params(), codes(), grid, _steps())


def test_command_line_refuses_garbled_files(tmp_path):
    table = tmp_path / "params.json"
    table.write_text(json.dumps(params()))
    broken = tmp_path / "codes.json"
    broken.write_text('{"pu_code": 20, ')
    with pytest.raises(SystemExit):
        trace.main([str(table), str(broken), "--out", str(tmp_path / "trace.png")])
    broken.write_text("[1, 2]")
    with pytest.raises(SystemExit):
        trace.main([str(table), str(broken), "--out", str(tmp_path / "trace.png")])
    with pytest.raises(SystemExit):
        trace.main([str(table), str(tmp_path / "none.json"), "--out", str(tmp_path / "trace.png")])
    assert not (tmp_path / "trace.png").exists()


def test_command_line_writes_the_figure_and_figures(square, tmp_path, capsys):
    table = tmp_path / "params.json"
    table.write_text(json.dumps(params()))
    found = tmp_path / "codes.json"
    found.write_text(json.dumps(codes(vref_code=35, dqs_code=53)))
    assert trace.main([str(table), str(found), "--out", str(tmp_path / "trace.png")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["trained_pass"] == "1"
    assert printed["pass_dqs_at_trained_vref"] == "38..68 (31 codes)"
    assert printed["pass_vref_at_trained_dqs"] == "7..63 (57 codes)"
    assert (tmp_path / "trace.png").stat().st_size < 80_000
