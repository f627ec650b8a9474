"""Read eye model: waveform against ngspice, statistical eye, margin and plot."""

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import channel  # noqa: E402
import edges  # noqa: E402
import eye  # noqa: E402
import measure  # noqa: E402

UI = 125e-12
PARAMS = {"vddq": 0.70}
LOW = 0.70 * (1 - 48 / (48 + 34 + channel.dc_resistance()))


# Parameters and building blocks
def test_number_and_table_name_what_is_wrong():
    params = {"vddq": 0.7, "slicer": {"noise_mv": True}, "strobe": {"rise_delay_ps": [1.0, "x"]}}
    assert eye.number(params, "vddq") == 0.7
    with pytest.raises(eye.ParameterError, match="slicer.aperture_ps"):
        eye.number(params, "slicer", "aperture_ps")
    with pytest.raises(eye.ParameterError, match="noise_mv"):
        eye.number(params, "slicer", "noise_mv")
    with pytest.raises(eye.ParameterError, match="rise_delay_ps"):
        eye.table(params, "strobe", "rise_delay_ps")
    with pytest.raises(eye.ParameterError, match="vref"):
        eye.table(params, "vref", "step_frac")


def test_pad_impedance():
    corner = 1 / (2 * np.pi * 48.0 * 200e-15)
    impedance = eye.pad(48.0, np.array([0.0, corner]))
    assert impedance[0] == pytest.approx(48.0)
    assert abs(impedance[1]) == pytest.approx(48.0 / np.sqrt(2))
    assert np.angle(impedance[1]) == pytest.approx(-np.pi / 4)


def test_pulse_responses_hold_the_dc_divider():
    t, responses = eye.pulse_responses(PARAMS, 48.0, 10e-9)
    per_bit = responses[:, ::125].sum(axis=1)
    assert per_bit[0] == pytest.approx(0.70 - LOW, abs=2e-3)
    assert abs(per_bit[1]) < 1e-3 and abs(per_bit[2]) < 1e-3
    assert t[np.argmax(responses[0])] == pytest.approx(456e-12, abs=20e-12)


def test_gaussian_helpers():
    assert eye.gaussian_tail(0.0) == pytest.approx(0.5)
    assert eye.gaussian_tail(-1.0) == pytest.approx(1 - eye.gaussian_tail(1.0))
    weights = eye._gaussian_weights(2.0, 0.1)
    position = (np.arange(weights.size) - weights.size // 2) * 0.1
    assert weights.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(weights * position**2)) == pytest.approx(2.0, rel=0.01)
    assert np.array_equal(eye._gaussian_weights(0.0, 0.1), [1.0])
    smeared = eye._smear(np.array([1.0, 1.0, 0.0, 0.0, 0.0]), np.array([0.25, 0.5, 0.25]))
    assert smeared == pytest.approx([1.0, 0.75, 0.25, 0.0, 0.0])


# read_waveform
def test_idle_line_stays_at_vddq():
    t, v = eye.read_waveform(PARAMS, 48.0, [1] * 16, [1] * 16, [1] * 16, lead=4)
    assert t[0] == pytest.approx(-4 * UI)
    assert np.allclose(v, 0.70, atol=1e-6)


def test_long_low_settles_to_the_divider():
    # the skin-effect tail takes nanoseconds to settle
    t, v = eye.read_waveform(PARAMS, 48.0, [0] * 96, None, None)
    assert v[np.searchsorted(t, 12e-9)] == pytest.approx(LOW, abs=1e-3)
    assert v[-1] > 0.65


def test_first_edge_arrives_after_the_channel_delay():
    t, v = eye.read_waveform(PARAMS, 48.0, [0] * 8, None, None)
    arrival = edges.crossings(t, v, (0.70 + LOW) / 2, -1)[0]
    # 370 ps of line and a few ps of pad RC behind the source's mid-ramp
    assert 375e-12 < arrival < 400e-12


def test_odt_sets_the_low_level():
    t, v = eye.read_waveform(PARAMS, 96.0, [0] * 96, None, None)
    expected = 0.70 * (1 - 96 / (96 + 34 + channel.dc_resistance()))
    assert v[np.searchsorted(t, 12e-9)] == pytest.approx(expected, abs=1e-3)


def test_long_channel_waveform():
    long_low = 0.70 * (1 - 48 / (48 + 34 + channel.dc_resistance(channel.LONG_SEGMENTS)))
    t, v = eye.read_waveform(PARAMS, 48.0, [0] * 96, None, None, segments=channel.LONG_SEGMENTS)
    assert v[np.searchsorted(t, 12.5e-9)] == pytest.approx(long_low, abs=1.5e-3)
    arrival = edges.crossings(t, v, (0.70 + long_low) / 2, -1)[0]
    # the lossier line's slower step reaches the middle level about 50 ps behind its delay
    assert channel.delay(channel.LONG_SEGMENTS) + 30e-12 < arrival < channel.delay(channel.LONG_SEGMENTS) + 70e-12
    short_t, short_v = eye.read_waveform(PARAMS, 48.0, [0] * 96, None, None)
    assert t[-1] - short_t[-1] == pytest.approx(channel.delay(channel.LONG_SEGMENTS) - channel.delay(), abs=1e-12)


def test_falling_neighbour_pushes_victim_up_on_either_side():
    quiet = [1] * 24
    falling = [1] * 8 + [0] * 16
    t, from_left = eye.read_waveform(PARAMS, 48.0, quiet, falling, None)
    _, from_right = eye.read_waveform(PARAMS, 48.0, quiet, None, falling)
    # the neighbour returns to idle after its last bit, so look before that
    bump = (from_left - 0.70)[t < 24 * UI]
    assert 3e-3 < bump.max() < 20e-3
    assert abs(bump.min()) < bump.max() / 2
    assert np.allclose(from_left, from_right, atol=1e-9)


def test_waveform_rejects_garbled_input():
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, 48.0, [0, 1, 2], None, None)
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, 48.0, [0, 1, 1], [0, 1], None)
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, -48.0, [0, 1, 1], None, None)
    with pytest.raises(ValueError):
        eye.read_waveform(PARAMS, 48.0, [0, 1, 1], None, None, step=0.7e-12)
    with pytest.raises(eye.ParameterError):
        eye.read_waveform({}, 48.0, [0, 1, 1], None, None)
    with pytest.raises(eye.ParameterError):
        eye.read_waveform({"vddq": float("nan")}, 48.0, [0, 1, 1], None, None)


# read_waveform against the ngspice ladder
@pytest.fixture(scope="module")
def spice_read(tmp_path_factory):
    bits = measure.prbs7(32, 0x7F)
    left = measure.prbs7(32, 0x15)
    right = measure.prbs7(32, 0x5A)
    folder = tmp_path_factory.mktemp("read")
    spice = eye.spice_read_waveform(folder, PARAMS, 48.0, bits, left, right, lead=2)
    model = eye.read_waveform(PARAMS, 48.0, bits, left, right, lead=2)
    return model, spice


def waveform_agreement(model, spice):
    """Worst point difference (V) and worst edge shift (s) at the middle level."""
    (t, v), (t_spice, v_spice) = model, spice
    assert np.array_equal(t, t_spice)
    middle = (v.max() + v.min()) / 2
    model_edges = edges.crossings(t, v, middle)
    spice_edges = edges.crossings(t, v_spice, middle)
    if model_edges.size != spice_edges.size or model_edges.size == 0:
        return np.inf, np.inf
    return np.abs(v - v_spice).max(), np.abs(model_edges - spice_edges).max()


def test_waveform_matches_ngspice(spice_read):
    model, spice = spice_read
    swing = model[1].max() - model[1].min()
    assert swing > 0.3
    difference, shift = waveform_agreement(model, spice)
    assert difference < 0.02 * swing
    assert shift < 1e-12


@pytest.fixture(scope="module")
def spice_read_long(tmp_path_factory):
    bits = measure.prbs7(32, 0x7F)
    left = measure.prbs7(32, 0x15)
    right = measure.prbs7(32, 0x5A)
    folder = tmp_path_factory.mktemp("read_long")
    long = channel.LONG_SEGMENTS
    spice = eye.spice_read_waveform(folder, PARAMS, 48.0, bits, left, right, lead=2, segments=long)
    model = eye.read_waveform(PARAMS, 48.0, bits, left, right, lead=2, segments=long)
    short = eye.read_waveform(PARAMS, 48.0, bits, left, right, lead=2)
    return model, spice, short


def test_long_waveform_matches_ngspice(spice_read_long):
    model, spice, short = spice_read_long
    swing = np.ptp(model[1])
    assert swing > 0.25
    difference, shift = waveform_agreement(model, spice)
    assert difference < 0.02 * swing
    assert shift < 1e-12
    t = model[0]
    on_short = (t, np.interp(t, short[0], short[1], right=short[1][-1]))
    assert waveform_agreement(on_short, spice)[0] > 0.05 * swing


def test_comparison_catches_a_late_model(spice_read):
    (t, v), spice = spice_read
    late = (t, np.interp(t - 3e-12, t, v))
    difference, shift = waveform_agreement(late, spice)
    assert shift > 1e-12


def test_comparison_catches_missing_crosstalk(spice_read):
    (t, _), spice = spice_read
    alone = eye.read_waveform(PARAMS, 48.0, measure.prbs7(32, 0x7F), None, None, lead=2)
    swing = np.ptp(alone[1])
    difference, _ = waveform_agreement(alone, spice)
    assert difference > 0.01 * swing


# Statistical eye on made-up pulses with known answers
VDDQ = 0.70
AMPLITUDE = 0.30
ARRIVAL = 400e-12
Q12 = 7.0345  # Q(x) = 1e-12
Q12_HALF = 6.9372  # Q(x) = 2e-12, one rail's pattern of probability one half


def trapezoid(t, amplitude, edge, start=ARRIVAL):
    corners = [start - edge / 2, start + edge / 2, start + UI - edge / 2, start + UI + edge / 2]
    return np.interp(t, corners, [0, amplitude, amplitude, 0])


def made_eye(victim, left=None, noise_v=0.0, jitter_s=0.0):
    t = np.arange(0, 3e-9, 1e-12)
    responses = np.zeros((3, t.size))
    responses[0] = victim(t)
    if left is not None:
        responses[1] = left(t)
    dc_drop = responses[0].sum() * 1e-12 / UI
    return eye.StatisticalEye(t, responses, dc_drop, VDDQ, noise_v, jitter_s)


def height(model):
    return eye.statistical_eye({}, 48.0, VDDQ - AMPLITUDE / 2, model=model)["height_mv"] * 1e-3


def width(model, threshold=VDDQ - AMPLITUDE / 2):
    return eye.statistical_eye({}, 48.0, threshold, model=model)["width_ps"] * 1e-12


def test_tail_point():
    assert eye.tail_point(1e-12) == pytest.approx(Q12, abs=1e-3)
    assert eye.tail_point(2e-12) == pytest.approx(Q12_HALF, abs=1e-3)


def test_single_cursor_height_loses_noise_at_both_rails():
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, 2e-12), noise_v=2e-3)
    assert height(model) == pytest.approx(AMPLITUDE - 2 * Q12 * 2e-3, abs=0.2e-3)


@pytest.mark.parametrize("lag", [-1, 1, 2])
def test_post_cursor_closes_the_eye_by_its_size(lag):
    # lags of one are the bits just after and before, lag 2 goes through the convolved rest
    def victim(t):
        return trapezoid(t, AMPLITUDE, 2e-12) + trapezoid(t, 0.04, 2e-12, ARRIVAL + lag * UI)

    assert height(made_eye(victim)) == pytest.approx(AMPLITUDE - 0.04, abs=0.2e-3)
    # the inner rail now holds half the patterns
    noisy = made_eye(victim, noise_v=5e-3)
    assert height(noisy) == pytest.approx(AMPLITUDE - 0.04 - 2 * Q12_HALF * 5e-3, abs=0.2e-3)


@pytest.mark.parametrize("coupling", [0.02, -0.02])
def test_crosstalk_of_either_sign_closes_by_its_size(coupling):
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, 2e-12), left=lambda t: trapezoid(t, coupling, 2e-12))
    assert height(model) == pytest.approx(AMPLITUDE - abs(coupling), abs=0.2e-3)


def test_pure_jitter_width():
    sigma = np.sqrt(3) * 1e-12
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, 2e-12), jitter_s=sigma)
    assert width(model) == pytest.approx(UI - 2 * Q12 * sigma, abs=0.2e-12)
    assert width(made_eye(lambda t: trapezoid(t, AMPLITUDE, 2e-12))) == pytest.approx(UI, abs=0.2e-12)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_threshold_off_centre_narrows_a_sloped_eye(offset):
    edge = 40e-12
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, edge))
    expected = UI - 2 * abs(offset) * edge / AMPLITUDE
    assert width(model, VDDQ - AMPLITUDE / 2 + offset) == pytest.approx(expected, abs=0.3e-12)


def test_threshold_band_takes_both_ends():
    edge = 40e-12
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, edge))
    middle = VDDQ - AMPLITUDE / 2
    phases, ber = model.bathtub(middle - 0.02, middle + 0.02)
    left, right = eye.open_window(phases, ber)
    assert right - left == pytest.approx(UI - 2 * 0.02 * edge / AMPLITUDE, abs=0.3e-12)
    with pytest.raises(ValueError):
        model.bathtub(middle + 0.02, middle - 0.02)
    with pytest.raises(ValueError):
        model.bathtub(float("nan"))


def test_closed_eye_has_no_width():
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, 2e-12))
    assert width(model, VDDQ + 0.01) == 0.0


def test_open_window_interpolates_and_picks_the_run():
    phases = np.arange(10.0)
    ber = np.array([1, 1e-6, 1e-14, 1e-14, 1e-6, 1, 1e-14, 1e-14, 1e-14, 1e-6])
    left, right = eye.open_window(phases, ber)
    assert (left, right) == pytest.approx((5 + 12 / 14, 8 + 2 / 8))
    assert eye.open_window(phases, ber, around=2.5) == pytest.approx((1.75, 3.25))
    assert all(np.isnan(eye.open_window(phases, np.ones(10))))
    with pytest.raises(ValueError):
        eye.open_window(phases, ber[:-1])
    with pytest.raises(ValueError):
        eye.open_window(phases, np.full(10, np.nan))


# Statistical eye on the channel
# slicer offsets of a byte in mV, bit 0 rise first, with a lone largest at bit 5 fall
OFFSETS_MV = [[1.0, -2.0], [3.0, 0.5], [-4.0, 2.5], [0.0, -1.5], [2.0, 3.5], [-1.0, -9.0], [4.5, 1.0], [-0.5, 2.0]]


def corner_params(vddq=0.665, noise_mv=0.8, offsets_mv=OFFSETS_MV):
    rise = [300.0 + 5 * code for code in range(128)]
    return {
        "vddq": vddq,
        "slicer": {"noise_mv": noise_mv, "aperture_ps": 5.0, "sample_ps": 5.0, "decision_ps": 40.0,
                   "offsets_mv": [list(pair) for pair in offsets_mv]},
        "vref": {"low_frac": 0.45, "step_frac": 0.5 / 63, "settle_ns": 14.0, "error_mv": 2.0},
        "strobe": {"rise_delay_ps": list(rise), "fall_delay_ps": [delay + 1.0 for delay in rise], "duty_error_ps": 3.0,
                   "tree_skew_ps": 0.5},
    }


def test_channel_eye_lies_under_the_prbs7_eye():
    params = corner_params()
    vref = 0.665 * (0.45 + 33 * 0.5 / 63)
    bits = measure.prbs7(136, 0x7F)
    t, v = eye.read_waveform(params, 48.0, bits, measure.prbs7(136, 0x15), measure.prbs7(136, 0x5A))
    prbs = measure.eye(t, v, vref, bits, UI, 375e-12, shifts=range(-2, 3))

    quiet = eye.StatisticalEye.from_channel(params, 48.0, noise_mv=0.0, jitter_ps={"none": 0.0})
    bare = eye.statistical_eye(params, 48.0, vref, model=quiet)
    assert prbs["height"] - 0.05 < bare["height_mv"] * 1e-3 < prbs["height"]
    assert prbs["width"] * UI - 20e-12 < bare["width_ps"] * 1e-12 < prbs["width"] * UI

    full = eye.statistical_eye(params, 48.0, vref)
    # ISI patterns near the inner rails are rare, so noise costs less than 14 sigma here
    assert bare["height_mv"] - 15 < full["height_mv"] < bare["height_mv"] - 2
    assert bare["width_ps"] - 2 * Q12 * np.sqrt(3) < full["width_ps"] < bare["width_ps"] - 5
    assert full["assumed"]["slicer_noise_mv_rms"] == 0.8
    assert full["assumed"]["jitter_ps_rms"] == pytest.approx(np.sqrt(3))


def test_eye_needs_its_parameters():
    params = corner_params()
    del params["slicer"]["noise_mv"]
    with pytest.raises(eye.ParameterError):
        eye.statistical_eye(params, 48.0, 0.47)
    params = corner_params(noise_mv=float("inf"))
    with pytest.raises(eye.ParameterError):
        eye.statistical_eye(params, 48.0, 0.47)
    with pytest.raises(ValueError):
        eye.statistical_eye(corner_params(), 48.0, 0.47, jitter_ps={"dq": -1.0})


# Timing margin
def test_delay_step_takes_the_largest_of_either_table():
    params = corner_params()
    params["strobe"]["rise_delay_ps"][40] += 4.0  # steps of 9 and 1 around code 40
    assert eye.delay_step(params, "rise") == pytest.approx(9.0)
    assert eye.delay_step(params, "fall") == pytest.approx(5.0)
    assert eye.delay_step(params, "rise", 41) == pytest.approx(5.0)
    assert eye.delay_step(params, "rise", 40) == pytest.approx(9.0)
    params["strobe"]["fall_delay_ps"][10] -= 7.0  # a backward step counts by its size
    assert eye.delay_step(params, "fall") == pytest.approx(12.0)
    with pytest.raises(ValueError):
        eye.delay_step(params, "rise", 128)
    params["strobe"]["rise_delay_ps"][3] = float("nan")
    with pytest.raises(eye.ParameterError):
        eye.delay_step(params, "rise")


def test_worst_row_in_either_order():
    rows = [{"margin_ps": 12.0, "bit": 0}, {"margin_ps": -3.0, "bit": 1}, {"margin_ps": 7.0, "bit": 2}]
    assert eye.worst(rows)["bit"] == 1
    assert eye.worst(rows[::-1])["bit"] == 1
    with pytest.raises(ValueError):
        eye.worst([])
    with pytest.raises(ValueError):
        eye.worst([{"margin_ps": float("nan")}])


def test_common_phase_is_the_middle_of_the_overlap():
    assert eye.common_phase([(0.0, 10.0), (2.0, 14.0)]) == pytest.approx(6.0)
    assert eye.common_phase([(2.0, 14.0), (0.0, 10.0)]) == pytest.approx(6.0)
    assert eye.common_phase([(np.nan, np.nan), (2.0, 14.0)]) == pytest.approx(8.0)
    with pytest.raises(ValueError):
        eye.common_phase([(np.nan, np.nan)])


def sloped_model(edge=40e-12):
    return made_eye(lambda t: trapezoid(t, AMPLITUDE, edge))


def test_margin_subtracts_every_loss():
    # The made-up eye sits at VDDQ 0.70 with its middle at 0.55 V, which is code 31.5;
    # the ladder's low end is moved so that code 32 lands there.
    params = corner_params(vddq=VDDQ, offsets_mv=np.zeros((8, 2)))
    params["vref"]["low_frac"] = (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * 0.5 / 63
    result = eye.timing_margin(params, 48.0, 32, model=sloped_model())
    band = VDDQ * 0.5 / 63 / 2 + 2e-3
    kept = UI - 2 * band * 40e-12 / AMPLITUDE
    # rise steps 5 ps, fall steps 5 ps, duty 3, aperture 5, tree 0.5
    assert result["margin_ps"] == pytest.approx(kept * 1e12 - 5 - 3 - 5 - 0.5, abs=0.3)
    assert result["assumed"]["threshold_band_mv"] == pytest.approx(band * 1e3)
    assert len(result["rows"]) == 16


def test_margin_worst_slicer_has_the_largest_offset():
    params = corner_params(vddq=VDDQ)
    params["vref"]["low_frac"] = (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * 0.5 / 63
    result = eye.timing_margin(params, 48.0, 32, model=sloped_model())
    assert (result["worst"]["bit"], result["worst"]["group"]) == (5, "fall")
    assert result["worst"]["offset_mv"] == -9.0
    assert result["margin_ps"] == pytest.approx(min(row["margin_ps"] for row in result["rows"]))
    assert [row["offset_mv"] for row in result["rows"]] == [value for pair in OFFSETS_MV for value in pair]

    # the same byte with the largest offset moved to bit 2 rise and its sign turned
    moved = np.array(OFFSETS_MV)
    moved[5, 1], moved[2, 0] = -4.0, 9.0
    params["slicer"]["offsets_mv"] = moved.tolist()
    result = eye.timing_margin(params, 48.0, 32, model=sloped_model())
    assert (result["worst"]["bit"], result["worst"]["group"]) == (2, "rise")
    assert result["worst"]["offset_mv"] == 9.0


def test_given_offsets_override_the_parameters():
    params = corner_params(vddq=VDDQ)
    params["vref"]["low_frac"] = (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * 0.5 / 63
    result = eye.timing_margin(params, 48.0, 32, model=sloped_model(), offsets_mv=np.zeros((8, 2)))
    assert all(row["offset_mv"] == 0.0 for row in result["rows"])
    assert result["assumed"]["offsets_mv"] == [[0.0, 0.0]] * 8


def test_margin_charges_each_group_its_own_step():
    params = corner_params(vddq=VDDQ, offsets_mv=np.zeros((8, 2)))
    params["vref"]["low_frac"] = (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * 0.5 / 63
    params["strobe"]["fall_delay_ps"][60] += 10.0
    result = eye.timing_margin(params, 48.0, 32, model=sloped_model())
    assert result["worst"]["group"] == "fall"
    params["strobe"]["fall_delay_ps"][60] -= 10.0
    params["strobe"]["rise_delay_ps"][60] += 10.0
    result = eye.timing_margin(params, 48.0, 32, model=sloped_model())
    assert result["worst"]["group"] == "rise"


def test_margin_needs_its_parameters():
    model = sloped_model()
    for section, key in (("slicer", "offsets_mv"), ("slicer", "aperture_ps"), ("vref", "error_mv"),
                         ("strobe", "duty_error_ps"), ("strobe", "tree_skew_ps"), ("strobe", "fall_delay_ps")):
        params = corner_params(vddq=VDDQ)
        del params[section][key]
        with pytest.raises(eye.ParameterError):
            eye.timing_margin(params, 48.0, 32, model=model)
    params = corner_params(vddq=VDDQ)
    params["vref"]["step_frac"] = float("nan")
    with pytest.raises(eye.ParameterError):
        eye.timing_margin(params, 48.0, 32, model=model)
    with pytest.raises(ValueError):
        eye.timing_margin(corner_params(vddq=VDDQ), 48.0, 64, model=model)
    for garbled in (np.zeros((7, 2)), np.full((8, 2), np.nan), [["a", "b"]] * 8):
        params = corner_params(vddq=VDDQ)
        params["slicer"]["offsets_mv"] = garbled
        with pytest.raises(ValueError):
            eye.timing_margin(params, 48.0, 32, model=model)


# Plot
def test_bathtub_plot_is_a_small_png(tmp_path):
    model = made_eye(lambda t: trapezoid(t, AMPLITUDE, 40e-12), noise_v=1e-3, jitter_s=1e-12)
    model.assumed = {"ber": 1e-12, "slicer_noise_mv_rms": 1.0, "jitter_ps_rms": 1.0}
    result = eye.statistical_eye({}, 48.0, VDDQ - AMPLITUDE / 2, model=model)
    path = eye.bathtub_plot(tmp_path / "bathtub.png", result, "made-up pulse, model")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 60_000
    broken = dict(result, ber=result["ber"][:-1])
    with pytest.raises(ValueError):
        eye.bathtub_plot(tmp_path / "broken.png", broken, "broken")


# Command line
def test_command_line(tmp_path, capsys):
    params = corner_params()
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    picture = tmp_path / "bathtub.png"
    assert eye.main([str(path), "--vref-code", "33", "--plot", str(picture), "--run", "test"]) == 0
    printed = capsys.readouterr().out
    assert "margin_ps = " in printed and "eye_height_mv = " in printed
    assert "assumed slicer_noise_mv_rms: 0.8" in printed
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    path.write_text("{garbled")
    with pytest.raises(json.JSONDecodeError):
        eye.main([str(path), "--vref-code", "33"])


@pytest.mark.parametrize("late", [0, 5])
def test_margin_loses_the_spread_of_the_byte_skew(late):
    params = corner_params(vddq=VDDQ, offsets_mv=np.zeros((8, 2)))
    params["vref"]["low_frac"] = (VDDQ - AMPLITUDE / 2) / VDDQ - 32 * 0.5 / 63
    model = sloped_model()
    plain = eye.timing_margin(params, 48.0, 32, model=model)
    skews = np.zeros(8)
    skews[late], skews[7 - late] = 4.0, -4.0
    skewed = eye.timing_margin(params, 48.0, 32, model=model, offsets_mv=np.zeros((8, 2)), skews_ps=skews)
    assert skewed["margin_ps"] == pytest.approx(plain["margin_ps"] - 8.0, abs=0.3)
    assert skewed["worst"]["bit"] in (late, 7 - late)
    with pytest.raises(ValueError):
        eye.timing_margin(params, 48.0, 32, model=model, skews_ps=np.zeros(7))
    with pytest.raises(ValueError):
        eye.timing_margin(params, 48.0, 32, model=model, skews_ps=np.full(8, np.nan))
