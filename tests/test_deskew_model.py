"""Per-bit deskew in the model: the bench skews, the bit-level byte and the timing margin."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE))

import analog  # noqa: E402
import dram  # noqa: E402
import eye  # noqa: E402
from byte_params import params as byte_params  # noqa: E402
from test_analog import ideal_waveform, stream  # noqa: E402
from test_eye import AMPLITUDE, UI, VDDQ, corner_params, sloped_model  # noqa: E402

RISE_STEP = 2.0
FALL_STEP = 4.0  # twice the rise step, so that a swapped table shows


def tables(rise_step=RISE_STEP, fall_step=FALL_STEP):
    return {"rise_ps": [30.0 + rise_step * code for code in range(64)],
            "fall_ps": [31.0 + fall_step * code for code in range(64)]}


def codes_for(moves):
    """16 codes from {(bit, group): code}, the rest at mid code."""
    codes = [32] * 16
    for (bit, group), code in moves.items():
        codes[2 * bit + group] = code
    return codes


# bench skews

def test_bench_skews_span_a_fifth_of_a_ui_with_the_lane_bit_latest():
    skews = np.array(dram.BIT_SKEWS_PS)
    assert skews.shape == (8,)
    assert np.all(np.abs(skews) <= 0.2 * dram.UI)
    assert skews[dram.LANE_BIT] == pytest.approx(0.2 * dram.UI)
    assert skews.argmax() == dram.LANE_BIT
    assert len(set(skews.tolist())) == 8
    assert np.sum(np.abs(skews) <= 5) >= 2
    assert skews.min() <= -20 and np.sort(skews)[-2] >= 15


# the bit-level byte

@pytest.fixture
def square(monkeypatch):
    monkeypatch.setattr(analog, "read_waveform", ideal_waveform)
    table = byte_params()
    table["deskew"] = tables(4.0, 8.0)
    return table


def read_bits(byte, *bits):
    byte.dram.read(0.0)
    # code 22 samples 188 ps after each strobe edge, the middle of the next bit
    result = byte.read(1925.0, 4925.0, 22, analog.VrefHistory(byte.slicers, 32), 20)
    return [stream(result, bit) for bit in bits]


def test_given_skews_replace_the_seeded_ones(square):
    seeded = analog.Byte(square)
    assert np.all(np.abs(seeded.slicers.skew) <= analog.SKEW_PS)
    given = analog.Byte(square, skews_ps=dram.BIT_SKEWS_PS)
    assert given.slicers.skew.tolist() == list(dram.BIT_SKEWS_PS)
    assert np.array_equal(given.slicers.clock, seeded.slicers.clock)
    for wrong in ([0.0] * 7, [math.nan] * 8, "abc"):
        with pytest.raises(ValueError):
            analog.Byte(square, skews_ps=wrong)


def test_deskew_code_brings_a_late_bit_back(square):
    expected = [1, 1, 1] + dram.pattern(4, 16) + [1]
    skews = [0.0] * 8
    skews[4] = 70.0  # samples 118 ps into the bit, which is the bit before
    byte = analog.Byte(square, skews_ps=skews)
    byte.slicers.clock[:] = 0.0
    assert read_bits(byte, 4) != [expected]

    # rise 18 codes of 4 ps, fall 9 codes of 8 ps: both 72 ps later
    byte = analog.Byte(square, skews_ps=skews)
    byte.slicers.clock[:] = 0.0
    byte.set_deskew(codes_for({(4, 0): 50, (4, 1): 41}))
    assert byte.deskew_shift[4].tolist() == [72.0, 72.0]
    assert read_bits(byte, 4, 3) == [expected, [1, 1, 1] + dram.pattern(3, 16) + [1]]


def test_codes_are_two_per_bit_rise_first(square):
    skews = [0.0] * 8
    skews[2] = 70.0
    byte = analog.Byte(square, skews_ps=skews)
    byte.slicers.clock[:] = 0.0
    byte.set_deskew(codes_for({(2, 0): 50}))  # the rise slicer only
    assert byte.deskew.shape == (8, 2) and byte.deskew[2].tolist() == [50, 32]
    got, = read_bits(byte, 2)
    right = [1, 1, 1] + dram.pattern(2, 16) + [1]
    # the rise slicer decides the even positions of the stream
    assert all(got[index] == right[index] for index in range(0, 20, 2))
    assert any(got[index] != right[index] for index in range(1, 20, 2))

    same = analog.Byte(square, skews_ps=skews)
    same.set_deskew(np.array(codes_for({(2, 0): 50})).reshape(8, 2))
    assert np.array_equal(same.deskew, byte.deskew)


def test_sampling_instants_follow_the_delay_code_and_the_tree():
    byte = analog.Byte(byte_params())
    byte.slicers.clock[:] = 0.0
    byte.slicers.clock[6, 1] = 2.5
    instants = byte.sampling_ps(22)
    assert instants.shape == (8, 2)
    assert instants[0, 0] == pytest.approx(375.0 + 188.0)
    assert instants[6, 1] == pytest.approx(375.0 + 188.0 + 2.5)
    with pytest.raises(ValueError):
        byte.sampling_ps(128)


@pytest.mark.parametrize("codes", [
    [33] * 15, [32] * 17, [[32] * 3] * 8, [64] + [32] * 15, [-1] + [32] * 15,
    [32.5] + [32] * 15, [True] + [32] * 15, ["32"] + [32] * 15,
])
def test_bad_codes_raise(square, codes):
    byte = analog.Byte(square)
    with pytest.raises(ValueError):
        byte.set_deskew(codes)


def garbled_tables():
    short = tables()
    short["rise_ps"] = short["rise_ps"][:63]
    backward = tables()
    backward["fall_ps"][40] = backward["fall_ps"][38]
    flat = tables()
    flat["rise_ps"][10] = flat["rise_ps"][9]
    broken = tables()
    broken["fall_ps"][5] = math.nan
    missing = tables()
    del missing["fall_ps"]
    return [short, backward, flat, broken, missing, {"rise_ps": "x", "fall_ps": "y"}]


@pytest.mark.parametrize("garbled", garbled_tables())
def test_bad_tables_raise(garbled):
    table = byte_params()
    table["deskew"] = garbled
    with pytest.raises(ValueError):
        analog.Byte(table)


def test_mid_code_needs_no_table_and_others_do():
    table = byte_params()
    byte = analog.Byte(table)
    assert byte.deskew.tolist() == [[32, 32]] * 8
    assert not byte.deskew_shift.any()
    byte.set_deskew([32] * 16)
    with pytest.raises(eye.ParameterError):
        byte.set_deskew(codes_for({(0, 1): 31}))


# timing margin with deskew

def margin_params():
    params = corner_params(vddq=VDDQ, offsets_mv=np.zeros((8, 2)))
    params["vref"]["low_frac"] = (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * 0.5 / 63
    params["deskew"] = tables()
    return params


@pytest.fixture(scope="module")
def model():
    return sloped_model()


def full_window():
    band = VDDQ * 0.5 / 63 / 2 + 2e-3
    return (UI - 2 * band * 40e-12 / AMPLITUDE) * 1e12


def centred(model):
    """Sampling instants at the middle of an unskewed window, on read_waveform's time axis."""
    row = eye.timing_margin(margin_params(), 48.0, 32, 60, model=model)["rows"][0]
    return np.full((8, 2), model.centre * 1e12 + (row["left_ps"] + row["right_ps"]) / 2)


def test_a_late_slicer_gets_the_code_that_moves_it(model):
    params = margin_params()
    skews = np.zeros(8)
    skews[3] = 20.0
    ideal = eye.ideal_deskew_codes(params, 48.0, 32, model=model, skews_ps=skews, sample_ps=centred(model))
    assert ideal == codes_for({(3, 0): 42, (3, 1): 37})

    result = eye.deskew_margin(params, 48.0, 32, 60, ideal, model=model, skews_ps=skews,
                               sample_ps=centred(model))
    rows = {(row["bit"], row["group"]): row for row in result["rows"]}
    assert rows[3, "rise"]["shift_ps"] == pytest.approx(20.0)
    assert rows[3, "fall"]["shift_ps"] == pytest.approx(20.0)
    for row in result["rows"]:
        assert row["kept_ps"] == pytest.approx(full_window(), abs=0.3)
    # one deskew step (2 ps rise, 4 ps fall) and the 5 ps aperture
    assert rows[3, "rise"]["margin_ps"] == pytest.approx(full_window() - 2 - 5, abs=0.3)
    assert result["margin_ps"] == pytest.approx(full_window() - 4 - 5, abs=0.3)
    assert result["worst"]["group"] == "fall"


def test_a_table_of_twice_the_step_moves_twice_as_far(model):
    params = margin_params()
    params["deskew"] = tables(fall_step=2 * FALL_STEP)
    skews = np.zeros(8)
    skews[3] = 24.0
    codes = codes_for({(3, 0): 44, (3, 1): 38})  # right for 2 and 4 ps steps
    result = eye.deskew_margin(params, 48.0, 32, 60, codes, model=model, skews_ps=skews,
                               sample_ps=centred(model))
    assert (result["worst"]["bit"], result["worst"]["group"]) == (3, "fall")
    assert result["worst"]["shift_ps"] == pytest.approx(48.0)
    assert result["worst"]["kept_ps"] == pytest.approx(full_window() - 48.0, abs=0.3)
    ideal = eye.ideal_deskew_codes(params, 48.0, 32, model=model, skews_ps=skews, sample_ps=centred(model))
    assert ideal == codes_for({(3, 0): 44, (3, 1): 35})


@pytest.mark.parametrize("first, second, expected", [
    ({(1, 0): 35}, {(6, 1): 34}, (6, "fall")),  # 6 ps and 8 ps off
    ({(1, 0): 37}, {(6, 1): 33}, (1, "rise")),  # 10 ps and 4 ps off
])
def test_worst_slicer_in_either_order(model, first, second, expected):
    params = margin_params()
    result = eye.deskew_margin(params, 48.0, 32, 60, codes_for(first | second), model=model,
                               sample_ps=centred(model))
    assert (result["worst"]["bit"], result["worst"]["group"]) == expected
    off = abs(result["worst"]["shift_ps"])
    step = RISE_STEP if expected[1] == "rise" else FALL_STEP
    assert result["margin_ps"] == pytest.approx(full_window() - 2 * off - step - 5, abs=0.3)


def test_common_point_centres_the_byte_and_the_others_move(model):
    params = margin_params()
    skews = np.zeros(8)
    skews[3] = 24.0
    # the overlap's middle is 12 ps late, so bit 3 moves +12 and the rest -12
    ideal = eye.ideal_deskew_codes(params, 48.0, 32, model=model, skews_ps=skews)
    assert ideal == [26, 29] * 3 + [38, 35] + [26, 29] * 4
    result = eye.deskew_margin(params, 48.0, 32, 60, ideal, model=model, skews_ps=skews)
    assert result["margin_ps"] == pytest.approx(full_window() - 4 - 5, abs=0.3)
    assert result["assumed"]["sampling"] == "middle of the windows' overlap"


def test_mid_code_margin_is_the_timing_margin(model):
    params = margin_params()
    skews = np.array([-25.0, 3.0, -12.0, -2.0, 18.0, -21.0, 9.0, 25.0])
    plain = eye.timing_margin(params, 48.0, 32, 60, model=model, skews_ps=skews)
    mid = eye.margin_mid_code(params, 48.0, 32, 60, model=model, skews_ps=skews)
    assert mid["margin_ps"] == plain["margin_ps"]
    assert mid["worst"] == plain["worst"]
    # all codes at 32 keep what the common strobe keeps, less a deskew step and the aperture only
    deskewed = eye.deskew_margin(params, 48.0, 32, 60, [32] * 16, model=model, skews_ps=skews)
    losses = 5.0 + 3.0 + 0.5  # delay step, duty error, tree skew of corner_params
    assert deskewed["margin_ps"] == pytest.approx(plain["margin_ps"] + losses - FALL_STEP, abs=1e-6)
    assert plain["margin_ps"] == pytest.approx(full_window() - 50.0 - 5 - 3 - 5 - 0.5, abs=0.3)


def test_sampling_instants_a_ui_apart_are_the_same_bit(model):
    params = margin_params()
    instants = centred(model)
    instants[:, 1] += UI * 1e12  # the fall slicers sample the odd bit
    instants[5, 0] += 3.0
    result = eye.deskew_margin(params, 48.0, 32, 60, [32] * 16, model=model, sample_ps=instants)
    assert (result["worst"]["bit"], result["worst"]["group"]) == (5, "rise")
    assert result["worst"]["kept_ps"] == pytest.approx(full_window() - 6.0, abs=0.3)


def test_deskew_margin_refuses_bad_tables_and_codes(model):
    for garbled in garbled_tables():
        params = margin_params()
        params["deskew"] = garbled
        with pytest.raises(ValueError):
            eye.deskew_margin(params, 48.0, 32, 60, [32] * 16, model=model)
    params = margin_params()
    del params["deskew"]
    with pytest.raises(eye.ParameterError):
        eye.deskew_margin(params, 48.0, 32, 60, [32] * 16, model=model)
    params = margin_params()
    for codes in ([32] * 15, [64] * 16, [[32, 32, 32]] * 8, [31.0] * 16):
        with pytest.raises(ValueError):
            eye.deskew_margin(params, 48.0, 32, 60, codes, model=model)
    with pytest.raises(ValueError):
        eye.deskew_margin(params, 48.0, 32, 60, [32] * 16, model=model, sample_ps=np.zeros((8, 3)))
    with pytest.raises(ValueError):
        eye.deskew_margin(params, 48.0, 32, 60, [32] * 16, model=model, sample_ps=np.full((8, 2), np.nan))
